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

A differential current that enters inp and leaves inn gives `v(outp) - v(outn) = 2 kΩ · i`. Each side has a 1 kΩ feedback network (outn to inp, outp to inn) with a 4-bit parallel trim. The servo senses the outputs, integrates on a MIM capacitor and injects the correcting current into the virtual grounds, so the lower band edge sits near 8 kHz and 50 µA of leakage leaves a fraction of a millivolt on the output (0.21 mV with the 2 MHz tone on, channel bench at tt).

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
| `ip/tia_core.spice` | OTA, CMFB and feedback, the core to be drawn; the OTA outputs come out on ota_outp and ota_outn |
| `ip/servo.spice` | gm-C integrator servo with current injection |
| `ip/bias.spice` | mirror tree from ibias |
| `ip/tia.spice` | top level, joining ota_outp to outp and ota_outn to outn |

The design is explained in `doc/design_notes.md` (what failed on the way and why) and `doc/design_review.rst` (the review of the plan and where each finding is covered).

## Results

Every figure below is from one run of `make test` (`signoff run signoff/tia.toml`) on 2026-12-19, on the tree of the commit that carries this README. All blocks are simulated as schematics with estimated wire loads, because the core is not drawn yet. The verdict of that run was SIGNOFF OPEN: every binding row that has a bench was met, and the model's row stands in `signoff/pending`.

| row | figure | limit | tt | worst corner | met |
|---|---|---|---|---|---|
| function_typical | channel error, % | ≤ 10 | 1.08 | (tt only) | yes, schematic |
| function | channel error, % | ≤ 10 | 1.08 | 2.32 at ss_cold | yes, schematic |
| startup | settling from a supply ramp, µs | ≤ 200 | 46.4 | 59.7 at ss_cold | yes, schematic |
| transimpedance | Z at 1 MHz, kΩ | 1.8 to 2.2 | 1.984 | 1.962 at ss_cold | yes, schematic |
| lower_edge | lower -3 dB edge, kHz | ≤ 30 | 8.51 (-40 °C), 7.18 (125 °C) | 12.4 at ff_hot, -40 °C | yes, schematic |
| upper_edge | upper -3 dB edge, MHz | ≥ 20 | 54.4 (-40 °C), 39.5 (125 °C) | 30.7 at ss_cold, 125 °C | yes, schematic |
| ota_phase_margin | OTA loop, codes 0 and 15, degrees | ≥ 55 | 73.3 | 66.7 at ff_hot, -40 °C | yes, schematic |
| cmfb_phase_margin | common-mode loop, degrees | ≥ 55 | 74.4 | 68.1 at ff_hot, 125 °C | yes, schematic |
| servo_phase_margin | servo loop, degrees | ≥ 55 | 76.9 | 76.7 at ss_cold, -40 °C | yes, schematic |
| noise | input noise at 1 MHz, 125 °C, pA/√Hz | ≤ 10 | 8.92 | 9.11 at ss_cold | yes, schematic |
| noise_stretch | the same | ≤ 6 (stretch) | 8.92 | 9.11 at ss_cold | no, listed in `signoff/pending` |
| hd3 | HD3 at 1 MHz, 0.8 Vpp, dBc | ≤ -50 | (ss_cold only) | -67.7 at ss_cold | yes, schematic |
| hd3_stretch | the same | ≤ -60 (stretch) | (ss_cold only) | -67.7 at ss_cold | yes, schematic |
| offset | mean ± 3σ of the output offset, 100 samples, mV | -10 to 10 | (ss_cold only) | -4.03 to 4.45 at ss_cold | yes, schematic |
| offset_yield | share of samples in the gain and common-mode window | ≥ 0.98 | (ss_cold only) | 1.00 at ss_cold | yes, schematic |
| power | idle supply power, mW | ≤ 5 | 3.27 | (tt only) | yes, schematic |
| model_noise | model against transistor output noise, dB | ≤ 1.5 | none | none | no, the model is not built (`signoff/pending`) |

At tt and 27 °C the same run gave a lower edge of 8.06 kHz and an upper edge of 48.4 MHz (ac bench), so the schematic keeps the 27 MHz that the core needs to survive extraction. The trim search settled on code 8 at tt, 14 at ss_cold and 2 at ff_hot.

## Tools and test

The project needs ngspice, Python 3 with numpy, scipy and matplotlib, pytest, and `signoff`, the machine's sign-off command (read `signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make test` | the project's own tests (pytest), then `signoff run` on every configuration in `signoff/`; this is what CI runs |
| `make sim` | the channel bench at tt, printing its figures |
| `make lock` | compares the locked limits with the copy they were taken from |

`.ci/run` installs the Python packages and calls `make test`. The locked limits are `signoff/tia.limits.toml`, copied unchanged; `signoff/tia.toml` adds the cells, benches and simulator settings. Benches are plain ngspice decks in `benches/`, and `argbeat/post.py` reads the data files that some of them write (channel error, HD3, band edges and loop gain from a pair of Tian probes).
