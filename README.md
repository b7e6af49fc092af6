# argbeat-tia

argbeat-tia is the beat-frequency receive channel of an automotive FMCW radar on SKY130. A fully differential transimpedance amplifier turns the differential current of a passive down-conversion mixer into 2.0 kΩ of voltage for the ADC from 100 kHz to 20 MHz, or 1.0 kΩ in its short range, while a DC servo nulls the TX-to-RX leakage, a large low-frequency current that would otherwise saturate the channel. It runs from one 1.62 to 1.98 V supply between -40 and 125 °C, on the kit's 1.8 V devices, res_high_po and cap_mim_m3_1.

```
                         gain_trim[3:0]   short_range
                                |              |
         +---- rfb, side n: A (1 kOhm + trim) || B (1 kOhm + trim, switched), outn to inp ----+
         |                                                                                    |
         |   +---- rfb, side p: A || B, outp to inn -------------------------------------+    |
         |   |                                                                           |    |
  inp ---+---|-------+                        +------------------------------------------+----|--- outp
             |       |     ota: two-stage     |                                               |
  inn -------+-------+      Miller, FD        +-----------------------------------------------+--- outn
                     +-----------+------------+
                                 | cmc
                  cmfb: R sense of outp and outn <---- vcm
     servo: gm1 senses outp, outn -> Cint -> Gm2 injects into inp, inn
                  bias: mirror tree <---- ibias (10 uA)
```

A differential current that enters inp and leaves inn gives `v(outp) - v(outn) = 2 kΩ · i` in the long range and `1 kΩ · i` in the short one. Each side has two equal feedback networks, A and B, each a main resistor with a 4-bit parallel trim, 1 kΩ at the nominal code. A is always in. B is switched in by short_range at the virtual-ground end, so the feedback halves and the one trim code found at 27 °C serves both ranges. The servo senses the outputs, integrates on a MIM capacitor and injects the correcting current into the virtual grounds, so the lower band edge sits near 8 kHz and 50 µA of leakage leaves under 0.5 mV on the output at the three sign-off corners (the run of the Results) and 3.05 mV at ss, 1.62 V, 125 °C (the crossed-corner run on the schematic in `doc/design_notes.md`).

## Results

Every binding row of the specification and every row of the project is met with the core extracted from its layout, in both ranges. The figures below are from one run of `signoff run signoff/tia.toml` and one of `signoff run signoff/tia_core.toml` on 2026-12-20, in a clean checkout of commit 14cbd4f. The servo and the bias tree are still schematics, so signoff labels the channel's rows "met on the schematic". Both runs ended in SIGNOFF PASS. The channel's run met all 25 rows and caught its three planted faults, and the core's run was DRC clean, matched LVS (201 devices, 16 ports), met both core rows and caught the layout's fault. `.ci/run` on a clean clone of commit 58fb494, whose circuits, benches and layout are those of 14cbd4f, printed the same figures, every one. A row that runs at both temperature ends gives its typical figure at tt as -40 °C / 125 °C.

| row | figure | limit | tt | worst corner | met |
|---|---|---|---|---|---|
| function_typical | channel error, % | ≤ 10 | 0.64 | (tt only) | yes |
| function | channel error, % | ≤ 10 | 0.64 | 3.69 at ff_hot | yes |
| startup | settling from a supply ramp, µs | ≤ 200 | 46.3 | 59.1 at ss_cold | yes |
| transimpedance | Z at 1 MHz, kΩ | 1.8 to 2.2 | 1.989 | 2.076 at ff_hot | yes |
| lower_edge | lower -3 dB edge, kHz | ≤ 30 | 8.54 / 7.23 | 12.4 at ff_hot, -40 °C | yes |
| upper_edge | upper -3 dB edge, MHz | ≥ 20 | 52.1 / 37.5 | 28.8 at ss_cold, 125 °C | yes |
| ota_phase_margin | OTA loop, codes 0 and 15, degrees | ≥ 55 | 74.2 / 70.9 | 62.5 at ff_hot, 125 °C | yes |
| cmfb_phase_margin | common-mode loop, degrees | ≥ 55 | 81.0 / 71.4 | 63.6 at ff_hot, 125 °C | yes |
| servo_phase_margin | servo loop, degrees | ≥ 55 | 76.8 / 77.9 | 76.6 at ss_cold, -40 °C | yes |
| noise | input noise at 1 MHz, 125 °C, pA/√Hz | ≤ 10 | 9.11 | 9.25 at ss_cold | yes |
| noise_stretch | the same | ≤ 6 (stretch) | 9.11 | 9.25 at ss_cold | no, listed in `signoff/pending` |
| hd3 | HD3 at 1 MHz, 0.8 Vpp, dBc | ≤ -50 | (ss_cold only) | -63.2 at ss_cold | yes |
| hd3_stretch | the same | ≤ -60 (stretch) | (ss_cold only) | -63.2 at ss_cold | yes |
| offset | mean ± 3σ of the output offset, 100 samples, mV | -10 to 10 | (ss_cold only) | -3.49 to 3.90 at ss_cold | yes |
| offset_yield | share of samples in the gain and common-mode window | ≥ 0.98 | (ss_cold only) | 1.00 at ss_cold | yes |
| power | idle supply power, mW | ≤ 5 | 3.28 | (tt only) | yes |
| model_noise | model against transistor output noise, dB | ≤ 1.5 | 0.077 | (tt only) | yes |
| core_phase_margin | core alone, codes 0 and 15, degrees | ≥ 55 | 75.8 / 71.9 | 63.6 at ff_hot, 125 °C | yes |

The short range's rows are the project's own, in `signoff/tia.toml` and `signoff/tia_core.toml` beside the locked includes, and they gate CI like the locked rows.

| row | figure, short range | limit | tt | worst corner | met |
|---|---|---|---|---|---|
| short_transimpedance | Z at 1 MHz, kΩ | 0.9 to 1.1 | 0.972 / 1.038 | 1.040 at ff_hot, 125 °C | yes |
| range_ratio | Z_short / Z_long at 1 MHz, worst of codes 0, 1, 2, 4, 8, 15 and the searched one | 0.4925 to 0.5075 | 0.4988 / 0.5009 | 0.5026 at ss_cold, -40 °C | yes |
| short_lower_edge | lower -3 dB edge, kHz | ≤ 30 | 4.68 / 3.94 | 6.85 at ff_hot, -40 °C | yes |
| short_upper_edge | upper -3 dB edge, MHz | ≥ 20 | 61.0 / 43.9 | 32.7 at ss_cold, 125 °C | yes |
| short_ota_phase_margin | OTA loop, codes 0 and 15, degrees | ≥ 55 | 76.5 / 73.7 | 65.2 at ff_hot, 125 °C | yes |
| short_function | channel error against 1.0 kΩ, % | ≤ 10 | 0.75 | 3.91 at ff_hot | yes |
| short_noise | input noise at 1 MHz, 125 °C, pA/√Hz | ≤ 15 | 13.2 | 13.4 at ss_cold | yes |
| short_hd3 | HD3 at 1 MHz, 0.8 Vpp, dBc | ≤ -50 | (ss_cold only) | -60.7 at ss_cold | yes |
| short_power | idle supply power, mW | ≤ 5 | 4.14 | (tt only) | yes |
| range_switch | settling after a range change, either way, µs | ≤ 5 | 0.47 | 0.47 at every corner | yes |
| short_core_phase_margin | core alone, codes 0 and 15, degrees | ≥ 55 | 77.8 / 74.7 | 66.0 at ff_hot, 125 °C | yes |

The trim search settled on code 8 at tt, 14 at ss_cold and 2 at ff_hot. range_ratio reads 0.4993 to 0.5008 at the searched code, and falls steadily from code 0 to code 15, by up to 0.0023 at ss_cold, -40 °C. range_switch reads the end of the last one-period window that is not yet within 1 % of the new tone and 10 mV of the null, so a channel that switches at once reads about one period of the 2 MHz tone, and that is what every corner gave, with the tone's amplitude moving by 0.4995 to 0.5011 and 1.996 to 2.002 across the two edges. The ac bench also prints figures that no row judges. The transimpedance peaks below the band, by 9.6 % over its 1 MHz value at ss_cold, -40 °C (at most 5.8 % in the short range), and sags at the top of the band, to 1.72 kΩ at 20 MHz at ss_cold, 125 °C (0.89 kΩ in the short range). At 2 kHz, the leakage beat, it is 13.8 dB under its 1 MHz value at tt and 10.0 dB at ss_cold, 125 °C (z_2k_db), 7.4 to 8.7 dB at tt's two temperature ends in the short range, where the servo's corner halves. `doc/datasheet.md` gives the rest.

## Set-up and test

With the sky130A kit installed (here under /opt/pdk), these two commands install what the project uses and run its whole test, the same as CI:

```
export PDK_ROOT=/opt/pdk
bash .ci/run
```

## Ports of `tia`

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | mixer current; virtual ground, common mode follows the output's |
| outp, outn | output | to the ADC, 2 pF between outp and outn; 0.8 Vpp differential full scale at 1 MHz |
| vcm | input | output common-mode reference from the ADC, nominally vdd/2; draws no DC current |
| ibias | input | reference current, 10 µA sourced into the pin |
| gain_trim0 to gain_trim3 | input | static gain trim code, CMOS levels; code 8 is nominal |
| short_range | input | range select, CMOS level; low gives 2.0 kΩ, high gives 1.0 kΩ |

| mode | short_range | transimpedance | supply power, tt | input noise, 1 MHz, 125 °C |
|---|---|---|---|---|
| long range | low | 2.0 kΩ | 3.28 mW | 9.11 pA/√Hz |
| short range | high | 1.0 kΩ | 4.14 mW | 13.2 pA/√Hz |

short_range is static while a chirp runs and changes between chirps. A change settles within about half a microsecond with the leakage nulled (range_switch bench, 0.47 µs at every corner in the run of the Results), because the servo's injected current stays where it was. In the short range the OTA's output sinks take 0.25 mA more a side for the 500 Ω of feedback. A 0.8 Vpp output at 20 MHz fails in both ranges. It comes out compressed and strongly distorted, because the OTA has little loop gain left at the top of the band.

The trim code is chosen at 27 °C for a 2.0 kΩ transimpedance at 1 MHz and held over temperature, as a production trim would be. Every bench that judges gain runs the same search first (`benches/trim_search.ctl`), in the long range, and then sets the range it runs in.

## Blocks

| file | block |
|---|---|
| `ip/ota.spice` | two-stage Miller OTA, lvt NMOS input pair, lvt PMOS second stage, nulling resistors, output sinks switched by the range |
| `ip/cmfb.spice` | resistive sensing, PMOS-input error pair onto the OTA's first-stage sinks |
| `ip/rfb.spice` | both sides' feedback networks A and B, the trim and range switches at the virtual grounds, and their static gates |
| `ip/tia_core.spice` | OTA, CMFB and feedback, the drawn core; the OTA outputs come out on ota_outp and ota_outn |
| `ip/servo.spice` | gm-C integrator servo with current injection |
| `ip/bias.spice` | mirror tree from ibias |
| `ip/tia.spice` | top level, joining ota_outp to outp and ota_outn to outn |
| `layout/ota.tcl`, `layout/rfb.tcl`, `layout/cmfb.tcl` | one Magic script a block, drawn from the kit's device generators |
| `layout/draw.tcl` | the drawing helpers that the blocks share |
| `layout/tia_core.tcl` | places the three blocks, joins them and labels the ports of tia_core |

The core (OTA, CMFB and both feedback networks) is drawn; the servo and the bias tree stay schematic, with estimated wire loads. `make layout` runs the Magic scripts, which write `build/layout/tia_core.gds`, and every bench of `signoff/tia.toml` simulates the netlist that signoff extracts from it (capacitance only). Each block is its own cell, and tia_core stacks them on one vertical axis, OTA on top, feedback networks in the middle and CMFB at the bottom, with every p-side device left of the axis and its n-side twin mirrored to the right. The input pair is a common-centroid quad (A B B A, 8 fingers a unit) with a dummy at each end. The four feedback networks (A and B of both sides) share one main row of sixteen 5.73 µm segments and two trim rows of thirty 0.69 µm units, each row with a dummy at each end. Every network's main segments, and each of its trim branches, have their centroid on the row's centre. The segments are joined by wide m3 and m4 lanes just below and above their bodies, so that each network's series wiring stays under 4.5 Ω, and no metal but the kit's head contacts lies over any resistor body. B's main switches (500 µm of lvt NMOS a side) and all trim switches sit on the virtual-ground tracks, and the trim and range gates sit on the axis. The Miller capacitors are columns of four 24 µm MIM units at the outer edges, the switched sinks sit beside the OTA's output sinks, and the CMFB's sense strings and feed-forward capacitors mirror each other about the axis.

![tia_core layout](doc/img/tia_core_layout.png)

## Model

`argbeat/model.py` is a behavioural model of the channel in Python (numpy, scipy). The core is a second-order transimpedance, the servo a transconductance with a DC gain, three poles and a large-signal curve that sets its range, and the core adds a cubic term for HD3. Noise is referred to the input as a current from three sources: the feedback resistors' 4kT/Z, the core's input voltage noise through the noise gain |1/Zs + 1/Z|, and the servo's injected current. Its command bench (`argbeat/model_bench.py`, bench `model` of `signoff/tia.toml`) runs three block decks from `benches/model/` through the header and netlist that signoff supplies at the same corner, fits the parameters (`argbeat/fit.py`), and holds the model's output noise from 100 kHz to 20 MHz against the whole channel's .noise (row model_noise). It then pushes one chirp through the model (`argbeat/chirp.py`): 1 GHz in 51.2 µs at 40 MS/s, a car of 100 m² on bin 666 (99.90 m) and a bicycle of 2 m² one range cell behind it on bin 667, a 2 kHz leakage tone of 50 µA, noise drawn from the model's spectrum with a fixed seed, and the cubic term. The target currents follow the radar equation of *77 GHz SiGe BiCMOS FMCW RADAR for Automotive Applications* (Section 2.2.1) with the system figures of its Section 3.1.2 (1 dBm, 20 dBi, 77 GHz), 30 dB of LNA gain (Section 3.7.2) and 5 dB of mixer gain (Section 3.9.2), which gives 87 nA and 12 nA of beat current. The range FFT uses a rectangular window, and each target's SNR is read at its own bin.

The design is explained in `doc/design_notes.md` (what failed on the way and why) and `doc/design_review.rst` (the review of the plan and where each finding is covered). `doc/datasheet.md` is written for the radar team that integrates the channel.

## Tools and test

The project needs ngspice, Magic, Netgen and KLayout with the sky130A kit under $PDK_ROOT, make, Python 3 with numpy, scipy and matplotlib, pytest, and `signoff`, the machine's sign-off command (read `signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make test` | the layout, the project's own tests (pytest), then `signoff run` on every configuration in `signoff/`; this is what CI runs |
| `make layout` | draws tia_core with Magic into `build/layout/tia_core.gds` |
| `make layout-png` | redraws the generated picture `doc/img/tia_core_layout.png` from that GDS with KLayout |
| `make sim` | the channel bench at tt, printing its figures |
| `make lock` | compares the locked limits with the copy they were taken from |
| `make plots` | runs the benches that the datasheet's curves need (about 11 minutes on 8 cores, most of it the 320 µs leakage step) and draws the generated PNGs under `doc/img/` with `argbeat/plots.py` |
| `make sweep-hd3` | HD3 at 1 MHz against 0.2 to 1.2 Vpp at ss_cold in both ranges, into `doc/sweeps/hd3.md` |
| `make sweep-codes` | Z at 1 MHz at all 16 trim codes at tt, ss_cold and ff_hot, into `doc/sweeps/codes.md` |
| `make sweep-leak` | the leakage residual against 0 to 100 µA at ss_cold in both ranges, into `doc/sweeps/leak.md` |

A whole `.ci/run` takes about 7 minutes on 8 cores (409 s for commit 58fb494, 89 s of it pytest). `signoff run signoff/tia.toml -j 2` held to two cores took 752 s, so CI should take about a quarter of an hour on a machine with 2 cores, which was not run in full. `.ci/run` installs make with apt (and Debian's ngspice, Magic, Netgen or KLayout only where the machine lacks its own), installs the Python packages with pip, stops with a message naming any tool that is still missing, and calls `make test`. The locked limits are `signoff/tia.limits.toml` and `signoff/tia_core.limits.toml`, copied unchanged. `signoff/tia.toml` adds the cells, benches and simulator settings of the whole channel, and `signoff/tia_core.toml` those of the drawn core alone (DRC, LVS, the core_loop bench and the layout's planted fault, `tests/faults/`). Benches are plain ngspice decks in `benches/`, and `argbeat/post.py` reads the data files that some of them write (channel error in either range, HD3, band edges, input noise at 1 MHz, settling after a range change, the range ratio over trim codes and loop gain from a pair of Tian probes). Every deck but startup's takes its operating-point guesses from `benches/nodeset.inc` (or `nodeset_core.inc`), without which each operating point of the extracted channel needs gmin stepping. The codes bench is used by `make sweep-codes` alone and the leakage_step bench by `make plots` alone, and no row names either, so `signoff run` leaves them out. `argbeat/sweeps.py` writes the sweep tables from the logs of `signoff sim`. `signoff/tia.toml` also holds the project's own rows for the short range and lists three planted faults of `tests/faults/`: a bias mirror ten times too wide, caught by the power row, the servo's integrating capacitor at a tenth of its value, caught by the noise row at ff_hot, 125 °C, and network B's bit-1 gate wired to gain_trim2 in the schematic and the layout alike, caught by range_ratio.
