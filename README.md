# argbeat-tia

argbeat-tia is the beat-frequency receive channel of an automotive FMCW radar on SKY130. A fully differential transimpedance amplifier turns the differential current of a passive down-conversion mixer into 2.0 kΩ of voltage for the ADC from 100 kHz to 20 MHz, while a DC servo nulls the TX-to-RX leakage, a large low-frequency current that would otherwise saturate the channel. It runs from one 1.62 to 1.98 V supply between -40 and 125 °C, on the kit's 1.8 V devices, res_high_po and cap_mim_m3_1.

```
                              gain_trim[3:0]
                                    |
         +-------- rfb, side n: 1 kOhm + trim, outn to inp --------+
         |                                                         |
         |   +---- rfb, side p: 1 kOhm + trim, outp to inn ----+   |
         |   |                                                 |   |
  inp ---+---|-------+                        +----------------+---|--- outp
             |       |     ota: two-stage     |                    |
  inn -------+-------+      Miller, FD        +--------------------+--- outn
                     +-----------+------------+
                                 | cmc
                  cmfb: R sense of outp and outn <---- vcm
     servo: gm1 senses outp, outn -> Cint -> Gm2 injects into inp, inn
                  bias: mirror tree <---- ibias (10 uA)
```

A differential current that enters inp and leaves inn gives `v(outp) - v(outn) = 2 kΩ · i`. Each side has a 1 kΩ feedback network (outn to inp, outp to inn) with a 4-bit parallel trim. The servo senses the outputs, integrates on a MIM capacitor and injects the correcting current into the virtual grounds, so the lower band edge sits near 8 kHz and 50 µA of leakage leaves a fraction of a millivolt on the output (0.21 mV with the 2 MHz tone on, channel bench at tt with the core extracted).

## Ports of `tia`

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | mixer current; virtual ground, common mode follows the output's |
| outp, outn | output | to the ADC; 0.8 Vpp differential full scale |
| vcm | input | output common-mode reference from the ADC, nominally vdd/2; draws no DC current |
| ibias | input | reference current, 10 µA sourced into the pin |
| gain_trim0 to gain_trim3 | input | static gain trim code, CMOS levels; code 8 is nominal |

The trim code is chosen at 27 °C for a 2.0 kΩ transimpedance at 1 MHz and held over temperature, as a production trim would be. Every bench that judges gain runs the same search first (`benches/trim_search.ctl`).

## Blocks

| file | block |
|---|---|
| `ip/ota.spice` | two-stage Miller OTA, lvt NMOS input pair, lvt PMOS second stage, nulling resistors |
| `ip/cmfb.spice` | resistive sensing, PMOS-input error pair onto the OTA's first-stage sinks |
| `ip/rfb.spice` | both sides' feedback networks with the trim switches at the virtual grounds |
| `ip/tia_core.spice` | OTA, CMFB and feedback, the drawn core; the OTA outputs come out on ota_outp and ota_outn |
| `ip/servo.spice` | gm-C integrator servo with current injection |
| `ip/bias.spice` | mirror tree from ibias |
| `ip/tia.spice` | top level, joining ota_outp to outp and ota_outn to outn |
| `layout/tia_core.tcl` | layout of tia_core, drawn by Magic from the kit's device generators |

The core (OTA, CMFB and both feedback networks) is drawn; the servo and the bias tree stay schematic, with estimated wire loads. `make layout` runs the Magic script, which writes `build/layout/tia_core.gds`, and every bench of `signoff/tia.toml` simulates the netlist that signoff extracts from it (capacitance only). The script draws each block as its own cell and stacks them on one vertical axis, OTA on top, feedback networks in the middle and CMFB at the bottom, with every p-side device left of the axis and its n-side twin mirrored to the right. The input pair is a common-centroid quad (A B B A, 8 fingers a unit) with a dummy at each end. Both feedback networks share two interdigitated resistor rows with a dummy segment at each end: the eight 5.73 µm main segments alternate sides, and the 30 trim units (0.69 µm) alternate sides with each branch spread so that its centroid sits on the row's centre. The Miller capacitors are columns of four 24 µm MIM units at the outer edges, and the CMFB's sense strings and feed-forward capacitors mirror each other about the axis.

![tia_core layout](doc/img/tia_core_layout.png)

## Model

`argbeat/model.py` is a behavioural model of the channel in Python (numpy, scipy). The core is a second-order transimpedance, the servo a transconductance with a DC gain, three poles and a large-signal curve that sets its range, and the core adds a cubic term for HD3. Noise is referred to the input as a current from three sources: the feedback resistors' 4kT/Z, the core's input voltage noise through the noise gain |1/Zs + 1/Z|, and the servo's injected current. Its command bench (`argbeat/model_bench.py`, bench `model` of `signoff/tia.toml`) runs three block decks from `benches/model/` through the header and netlist that signoff supplies at the same corner, fits the parameters (`argbeat/fit.py`), and holds the model's output noise from 100 kHz to 20 MHz against the whole channel's .noise (row model_noise). It then pushes one chirp through the model (`argbeat/chirp.py`): 1 GHz in 51.2 µs at 40 MS/s, a car of 100 m² on bin 666 (99.90 m) and a bicycle of 2 m² one range cell behind it on bin 667, a 2 kHz leakage tone of 50 µA, noise drawn from the model's spectrum with a fixed seed, and the cubic term. The target currents follow the radar equation of *77 GHz SiGe BiCMOS FMCW RADAR for Automotive Applications* (Section 2.2.1) with the system figures of its Section 3.1.2 (1 dBm, 20 dBi, 77 GHz), 30 dB of LNA gain (Section 3.7.2) and 5 dB of mixer gain (Section 3.9.2), which gives 87 nA and 12 nA of beat current. The range FFT uses a rectangular window, and each target's SNR is read at its own bin.

The design is explained in `doc/design_notes.md` (what failed on the way and why) and `doc/design_review.rst` (the review of the plan and where each finding is covered). `doc/datasheet.md` is written for the radar team that integrates the channel.

## Results

The extracted figures below are from one run of `signoff run signoff/tia.toml` on 2026-12-20, on the tree of the commit that carries this README, with the core extracted from its layout and the servo and bias tree as schematics. signoff labels these rows "met on the schematic", because part of the channel is still a schematic. The schematic figures are from a run of the same benches earlier the same day, at commit 2ee6dd6, with a scratch copy of that configuration that leaves out the core's layout key (not committed). No circuit has changed since, and the benches changed since then print the same figures. The verdict of the extracted run was SIGNOFF PASS: every binding row was met, and both planted circuit faults were caught. `signoff run signoff/tia_core.toml` on the same tree gave SIGNOFF PASS (DRC clean, LVS match, core_phase_margin met, the layout's fault caught).

| row | figure | limit | schematic, tt | schematic, worst corner | extracted core, tt | extracted core, worst corner | met |
|---|---|---|---|---|---|---|---|
| function_typical | channel error, % | ≤ 10 | 1.05 | (tt only) | 0.95 | (tt only) | yes |
| function | channel error, % | ≤ 10 | 1.05 | 2.09 at ss_cold | 0.95 | 0.95 at tt | yes |
| startup | settling from a supply ramp, µs | ≤ 200 | 46.4 | 59.5 at ss_cold | 46.3 | 58.8 at ss_cold | yes |
| transimpedance | Z at 1 MHz, kΩ | 1.8 to 2.2 | 1.985 | 1.967 at ss_cold | 1.987 | 2.014 at ff_hot | yes |
| lower_edge | lower -3 dB edge, kHz | ≤ 30 | 8.53 (-40 °C), 7.17 (125 °C) | 12.4 at ff_hot, -40 °C | 8.54 (-40 °C), 7.17 (125 °C) | 12.4 at ff_hot, -40 °C | yes |
| upper_edge | upper -3 dB edge, MHz | ≥ 20 | 53.7 (-40 °C), 39.0 (125 °C) | 30.1 at ss_cold, 125 °C | 51.8 (-40 °C), 37.5 (125 °C) | 29.0 at ss_cold, 125 °C | yes |
| ota_phase_margin | OTA loop, codes 0 and 15, degrees | ≥ 55 | 73.8 | 66.9 at ff_hot, -40 °C | 73.3 | 66.3 at ff_hot, -40 °C | yes |
| cmfb_phase_margin | common-mode loop, degrees | ≥ 55 | 75.4 | 68.9 at ff_hot, 125 °C | 71.7 | 65.4 at ff_hot, 125 °C | yes |
| servo_phase_margin | servo loop, degrees | ≥ 55 | 76.8 | 76.6 at ss_cold, -40 °C | 76.8 | 76.6 at ss_cold, -40 °C | yes |
| noise | input noise at 1 MHz, 125 °C, pA/√Hz | ≤ 10 | 8.93 | 9.12 at ss_cold | 8.93 | 9.11 at ss_cold | yes |
| noise_stretch | the same | ≤ 6 (stretch) | 8.93 | 9.12 at ss_cold | 8.93 | 9.11 at ss_cold | no, listed in `signoff/pending` |
| hd3 | HD3 at 1 MHz, 0.8 Vpp, dBc | ≤ -50 | (ss_cold only) | -67.7 at ss_cold | (ss_cold only) | -63.3 at ss_cold | yes |
| hd3_stretch | the same | ≤ -60 (stretch) | (ss_cold only) | -67.7 at ss_cold | (ss_cold only) | -63.3 at ss_cold | yes |
| offset | mean ± 3σ of the output offset, 100 samples, mV | -10 to 10 | (ss_cold only) | -3.59 to 4.16 at ss_cold | (ss_cold only) | -3.77 to 4.44 at ss_cold | yes |
| offset_yield | share of samples in the gain and common-mode window | ≥ 0.98 | (ss_cold only) | 1.00 at ss_cold | (ss_cold only) | 1.00 at ss_cold | yes |
| power | idle supply power, mW | ≤ 5 | 3.27 | (tt only) | 3.27 | (tt only) | yes |
| core_phase_margin | core alone, codes 0 and 15, degrees | ≥ 55 | | | 74.5 | 67.9 at ff_hot, -40 °C | yes (`signoff/tia_core.toml`) |
| model_noise | model against transistor output noise, dB | ≤ 1.5 | not run | (tt only) | 0.071 | (tt only) | yes |

`doc/datasheet.md` gives the rest: minimum, typical and maximum over the corners, the model's radar figures, the sweeps and the datasheet's curves. The trim search settled on code 8 at tt, 14 at ss_cold and 2 at ff_hot, on the schematic and on the extracted core alike. At tt and 27 °C the extracted run gave a lower edge of 8.07 kHz and an upper edge of 46.0 MHz (ac bench). The ac bench also prints three figures that no row judges. The transimpedance peaks below the band, by 9.7 % over its 1 MHz value at ss_cold, -40 °C (z_100k_kohm is 2.056 kΩ there), and sags at the top of the band, to 1.72 kΩ at 20 MHz at ss_cold, 125 °C (z_20m_kohm), 14 % under 2.0 kΩ.

## Tools and test

The project needs ngspice, Magic, Netgen and KLayout with the sky130A kit under $PDK_ROOT, make, Python 3 with numpy, scipy and matplotlib, pytest, and `signoff`, the machine's sign-off command (read `signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make test` | the layout, the project's own tests (pytest), then `signoff run` on every configuration in `signoff/`; this is what CI runs |
| `make layout` | draws tia_core with Magic into `build/layout/tia_core.gds` |
| `make layout-png` | redraws the generated picture `doc/img/tia_core_layout.png` from that GDS with KLayout |
| `make sim` | the channel bench at tt, printing its figures |
| `make lock` | compares the locked limits with the copy they were taken from |
| `make plots` | runs the benches that the datasheet's curves need (about 30 minutes, most of it the 100-sample Monte Carlo) and draws the generated PNGs under `doc/img/` with `argbeat/plots.py` |
| `make sweep-hd3` | HD3 at 1 MHz against 0.2 to 1.2 Vpp at ss_cold, into `doc/sweeps/hd3.md` |
| `make sweep-codes` | Z at 1 MHz at all 16 trim codes at tt, ss_cold and ff_hot, into `doc/sweeps/codes.md` |
| `make sweep-leak` | the leakage residual against 0 to 100 µA at ss_cold, into `doc/sweeps/leak.md` |

`.ci/run` installs make with apt (and Debian's ngspice, Magic, Netgen or KLayout only where the machine lacks its own), installs the Python packages with pip, stops with a message naming any tool that is still missing, and calls `make test`. The locked limits are `signoff/tia.limits.toml` and `signoff/tia_core.limits.toml`, copied unchanged. `signoff/tia.toml` adds the cells, benches and simulator settings of the whole channel, and `signoff/tia_core.toml` those of the drawn core alone (DRC, LVS, the core_loop bench and the layout's planted fault, `tests/faults/`). Benches are plain ngspice decks in `benches/`, and `argbeat/post.py` reads the data files that some of them write (channel error, HD3, band edges and loop gain from a pair of Tian probes). The codes bench is used by `make sweep-codes` alone, and no row names it, so `signoff run` leaves it out. `argbeat/sweeps.py` writes the sweep tables from the logs of `signoff sim`. `signoff/tia.toml` also lists the two planted circuit faults of `tests/faults/`: a bias mirror ten times too wide, caught by the power row, and the servo's integrating capacitor at a tenth of its value, caught by the noise row at ff_hot, 125 °C.
