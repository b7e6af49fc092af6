# HD3 against output swing

Run on 2026-12-20 at commit abc1234, at ss_cold (ss, 1.62 V, -40 °C), with tia_core extracted from its layout. It took 3.0 min of wall time with 3 simulations at a time.

| Swing set, Vpp | Swing measured, Vpp | HD3, dBc | Status |
|---|---|---|---|
| 0.4 | 0.399 | -81.5 | simulated |
| 0.8 | 0.797 | -63.3 | simulated |
| 1.2 | 1.193 | -52.0 | simulated |
