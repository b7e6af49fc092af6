# argbeat-tia datasheet

argbeat-tia is the beat-frequency receive channel of a 77 GHz FMCW radar, built on SKY130. A fully differential transimpedance amplifier takes the differential current of a passive down-conversion mixer and hands the ADC 2.0 kΩ of voltage from 100 kHz to 20 MHz, while a DC servo cancels the TX-to-RX leakage before it reaches the output. It runs from one 1.62 to 1.98 V supply between -40 and 125 °C, draws 3.3 mW, and its core (OTA, common-mode feedback and feedback networks) is drawn and extracted.

## What sets it apart

The leakage is cancelled as a current at the virtual grounds, not as a voltage after the gain. A gm-C integrator senses the outputs through a resistive attenuator and a degenerated input pair, and a second degenerated pair steers the correcting current into inp and inn. The output therefore never carries the 100 mV that 50 µA of leakage would otherwise put on it, and the full 0.8 Vpp swing stays for the targets. The integrating capacitor returns to the same reference that the injection pair compares against, so the integrator powers up at its operating point and the channel settles from a supply ramp in under 60 µs. The gain is trimmed once at 27 °C by a static 4-bit code and held over temperature, as a production trim would be.

## Block diagram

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

A differential current that enters inp and leaves inn gives `v(outp) - v(outn) = 2 kΩ · i`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | mixer current into virtual grounds; the input common mode follows the output's |
| outp, outn | output | to the ADC; 0.8 Vpp differential full scale around vcm |
| vcm | input | output common-mode reference, nominally vdd/2; draws no DC current |
| ibias | input | 10 µA reference current, sourced into the pin |
| gain_trim0 to gain_trim3 | input | static gain trim code, CMOS levels; code 8 is nominal |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 °C |
| source | passive mixer, 2 kΩ differential with 1 pF a side |
| load | ADC, 2 pF differential |
| leakage current | up to 50 µA differential at the beat of the TX-to-RX path (about 2 kHz for 100 ps) |
| trim | code found at 27 °C for 2.0 kΩ at 1 MHz, then held; it is a static input |

No logic acts while the channel runs. The trim code is a static input set once after the 27 °C search, so the specification's checks on logic (a self-checking bench, a reset test and a routed flow) have nothing to judge here.

## Electrical characteristics

Over the three sign-off corners: tt (1.8 V, typical passives), ss_cold (ss, 1.62 V, high passives) and ff_hot (ff, 1.98 V, low passives), each at its own temperature (27, -40 and 125 °C) and, where the row asks for it, at both -40 and 125 °C. Typical is tt at 27 °C unless the conditions say otherwise. The trim code is the one found at 27 °C (8 at tt, 14 at ss_cold, 2 at ff_hot). The source column says where each figure comes from.

- A: `signoff run signoff/tia.toml` of 2026-12-20, on the working tree that was committed as c23574b. The core is extracted from its layout, and the servo and bias tree are schematics with estimated wire loads. `.ci/run` on a clean clone of commit 4165949 printed the same figures, every one.
- B: `signoff sim signoff/tia.toml hd3` at tt and at ff_hot, 2026-12-20, commit cb1ef76, core extracted.
- C: the model bench, `signoff sim signoff/tia.toml model` at the three corners, 2026-12-20, commit c366b22, with parameters fitted to block simulations of the extracted core.
- D: the sweep tables under `doc/sweeps/`, each naming its run, core extracted.
- E: `signoff run signoff/tia_core.toml` in that `.ci/run` of commit 4165949, the core alone, extracted.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| transimpedance | 1 MHz, every corner at both temperature ends | 1.947 (tt, -40 °C) | 1.987 | 2.066 (ss_cold, 125 °C) | kΩ | A |
| transimpedance at 20 MHz | the same | 1.720 (ss_cold, 125 °C) | 1.859 | 1.945 (ff_hot, 125 °C) | kΩ | A |
| peaking below the band | highest point under 100 kHz against 1 MHz | 8.1 | 8.6 | 9.7 (ss_cold, -40 °C) | % | A |
| lower -3 dB edge | the same | 5.22 (ss_cold, 125 °C) | 8.07 | 12.4 (ff_hot, -40 °C) | kHz | A |
| upper -3 dB edge | the same | 29.0 (ss_cold, 125 °C) | 46.0 | 67.7 (ff_hot, -40 °C) | MHz | A |
| gain trim step | 16 codes, code 8 nominal | | 2.4 | | % | D |
| input current noise | 1 MHz, 125 °C, mixer noise excluded | 8.82 (ff_hot) | 8.93 (tt, 125 °C) | 9.11 (ss_cold) | pA/√Hz | A |
| input current noise | 1 MHz, 27 °C | | 7.70 | | pA/√Hz | C |
| output noise | 100 kHz to 20 MHz, 125 °C | 74.2 (ff_hot) | 75.1 (tt, 125 °C) | 75.3 (ss_cold) | µV rms | A |
| HD3 | 1 MHz, 0.8 Vpp differential out | | -72.0 | -53.5 (ff_hot) | dBc | B; -63.3 at ss_cold from A |
| HD3 | 1 MHz, 1.2 Vpp, ss_cold | | | -59.0 | dBc | D |
| output offset after the servo | 100 mismatch samples, ss_cold, 50 µA of leakage, mean ± 3σ | -3.77 | | 4.44 | mV | A |
| gain and common-mode yield | the same samples, Z within 10 % and common mode within 50 mV | 100 | | | % | A |
| leakage residual | 50 µA, with a 2 MHz tone on, after 300 µs | -0.24 (ff_hot) | 0.21 | 0.42 (ss_cold) | mV | A |
| leakage range | residual under 1 mV, ss_cold | 60 | | | µA | D |
| leakage left at 2 kHz | 50 µA tone, against its unnulled 100 mV | | -13.7 | -11.5 (ss_cold) | dB | C |
| channel error | 2 MHz tone with 50 µA of leakage, larger of gain error and residual | 0.26 (ff_hot) | 0.95 | | % | A |
| settling from power-up | supply ramp of 10 µs, leakage present | 38.6 (ff_hot) | 46.3 | 58.8 (ss_cold) | µs | A |
| supply power | idle, tt, 1.8 V, 27 °C | | 3.27 | | mW | A |
| OTA loop phase margin | codes 0 and 15, both temperature ends | 66.3 (ff_hot, -40 °C) | 73.3 to 75.5 (tt) | | ° | A |
| CMFB loop phase margin | the same | 65.4 (ff_hot, 125 °C) | 71.7 to 79.2 (tt) | | ° | A |
| servo loop phase margin | the same | 76.6 (ss_cold, -40 °C) | 76.8 to 78.0 (tt) | | ° | A |
| core loop phase margin | the core alone, codes 0 and 15, both temperature ends | 67.9 (ff_hot, -40 °C) | 74.5 to 77.2 (tt) | | ° | E |
| target SNR after the range FFT | car of 100 m² at 99.90 m (87 nA) | 29.5 (ff_hot) | 30.7 | 32.0 (ss_cold) | dB | C |
| target SNR after the range FFT | bicycle of 2 m² at 100.05 m (12 nA) | 12.2 (ff_hot) | 13.2 | 14.6 (ss_cold) | dB | C |
| model against transistors | output noise, 100 kHz to 20 MHz | | 0.07 | 0.08 (ss_cold) | dB | C |

The specification holds HD3 at ss, 1.62 V, -40 °C, where it is -63.3 dBc. At ff_hot it is 10 dB worse (-53.5 dBc), inside the -50 dBc limit but not the -60 dBc goal, so plan the ADC's full scale with that corner in mind. The leakage range is set by the injection stage, which runs out of current between 60 and 70 µA at ss_cold. Past that point the residual grows quickly, to 5.9 mV at 80 µA and 35.8 mV at 100 µA.

## Typical curves

Each plot is generated by `make plots` (`argbeat/plots.py`) and names its own run under it.

![Transimpedance against frequency at the three corners, extracted core](img/transimpedance.png)

![Input-referred current noise against frequency at 125 °C](img/input_noise.png)

![Servo response to a 50 µA leakage step](img/leakage_step.png)

![Monte Carlo output offset at ss_cold, 100 samples](img/offset_histogram.png)

![HD3 at 1 MHz against output amplitude at ss_cold](img/hd3_amplitude.png)

![Range profile of one chirp with the car, the bicycle and the leakage](img/range_profile.png)

![Layout of the drawn core](img/tia_core_layout.png)

## Application notes

The ADC should sample through an anti-alias filter. The channel's own upper edge is 46 MHz at tt, so without a filter its noise from 20 to about 60 MHz folds into the band. In the model's chirp at tt the floor near the targets is 4.4 µV a bin with the folded noise and 2.7 µV with the noise cut at 20 MHz, about 4 dB of SNR for every target.

The servo's high-pass sits near 8 kHz, only four times above a 2 kHz leakage beat, so 14 dB of the leakage tone remains at the output (20.7 mV of 100 mV at tt). Through a rectangular window its skirt lifts the range profile's floor near bin 0. In the model's chirp at tt the skirt falls to the level of the noise by bin 100 (15 m) and to under half of it by bin 300 (45 m). A Hann window lowers the skirt, but it also merges targets one range cell apart.

The transimpedance peaks by up to 9.7 % between 20 and 45 kHz, below the band, where the servo's loop phase runs out. That is a beat of about 1 to 2 bins, so only objects within about 0.4 m of the antenna see the extra gain.
