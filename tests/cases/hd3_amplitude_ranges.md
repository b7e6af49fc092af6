# HD3 against output swing

Run on 2026-12-20 at commit abc1234, at ss_cold (ss, 1.62 V, -40 °C), with tia_core extracted from its layout. It took 3.0 min of wall time with 3 simulations at a time.

| Range | Swing set, Vpp | Swing measured, Vpp | HD3, dBc | Status |
|---|---|---|---|---|
| long | 0.4 | 0.399 | -69.6 | simulated |
| long | 0.8 | 0.797 | -63.4 | simulated |
| short | 0.4 | 0.398 | -68.3 | simulated |
| short | 0.8 | 0.796 | -60.7 | simulated |
| short | 1.2 | 1.191 | -53.0 | simulated |
