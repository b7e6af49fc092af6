# argbeat-tia datasheet

argbeat-tia is the beat-frequency receive channel of a 77 GHz FMCW radar, built on SKY130. A fully differential transimpedance amplifier takes the differential current of a passive down-conversion mixer and hands the ADC 2.0 kΩ of voltage from 100 kHz to 20 MHz, or 1.0 kΩ in its short range for near targets, while a DC servo cancels the TX-to-RX leakage before it reaches the output. It runs from one 1.62 to 1.98 V supply between -40 and 125 °C, draws 3.28 mW (4.14 mW in the short range), and its core (OTA, common-mode feedback and feedback networks) is drawn and extracted.

## What sets it apart

The leakage is cancelled as a current at the virtual grounds, not as a voltage after the gain. A gm-C integrator senses the outputs through a resistive attenuator and a degenerated input pair, and a second degenerated pair steers the correcting current into inp and inn. The output therefore never carries the 100 mV that 50 µA of leakage would otherwise put on it, and the full 0.8 Vpp swing stays for the targets. The integrating capacitor returns to the same reference that the injection pair compares against, so the integrator powers up at its operating point and the channel settles from a supply ramp in under 60 µs. The gain is trimmed once at 27 °C by a static 4-bit code and held over temperature, as a production trim would be.

## Block diagram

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

A differential current that enters inp and leaves inn gives `v(outp) - v(outn) = 2 kΩ · i` in the long range and `1 kΩ · i` in the short range.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | mixer current into virtual grounds; the input common mode follows the output's |
| outp, outn | output | to the ADC; 0.8 Vpp differential full scale at 1 MHz, around vcm |
| vcm | input | output common-mode reference, nominally vdd/2; draws no DC current |
| ibias | input | 10 µA reference current, sourced into the pin |
| gain_trim0 to gain_trim3 | input | static gain trim code, CMOS levels; code 8 is nominal |
| short_range | input | range select, CMOS level; low gives 2.0 kΩ, high gives 1.0 kΩ |

## Modes

| mode | short_range | transimpedance | what changes |
|---|---|---|---|
| long range | low | 2.0 kΩ | network B of each side is switched out |
| short range | high | 1.0 kΩ | network B is switched in beside A with the same trim code, and the OTA's output sinks take 0.25 mA more a side |

Both networks of a side are the same 1 kΩ with the same 4-bit trim, so the code found at 27 °C in the long range trims the short range too, and the two ranges keep a ratio of 0.4993 to 0.5008 at that code over the corners and temperature ends, and of 0.4983 to 0.5026 at any code. Change the range between chirps. A change settles within about half a microsecond with the leakage nulled, because the servo's injected current stays where it was, and the servo's high-pass corner halves in the short range with the transimpedance.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 °C |
| source | passive mixer, 2 kΩ differential with 1 pF a side |
| load | ADC, 2 pF differential, as one capacitor between outp and outn |
| leakage current | up to 50 µA differential at the beat of the TX-to-RX path (about 2 kHz for 100 ps) |
| trim | code found at 27 °C for 2.0 kΩ at 1 MHz in the long range, then held; it is a static input |
| range | static while a chirp runs |

Capacitance from each output to ground loads the common-mode loop, which the floating 2 pF does not. Sampling capacitors of 4 pF a side (the same 2 pF differentially) fail the 55° common-mode phase margin at ff_hot.

No logic acts while the channel runs. The trim code is a static input set once after the 27 °C search, and the range gates in the feedback network are static CMOS gates of a static input, so the specification's checks on logic (a self-checking bench, a reset test and a routed flow) have nothing to judge here.

## Electrical characteristics

Over the three sign-off corners: tt (1.8 V, typical passives), ss_cold (ss, 1.62 V, high passives) and ff_hot (ff, 1.98 V, low passives), each at its own temperature (27, -40 and 125 °C) and, where the row asks for it, at both -40 and 125 °C. Typical is tt at 27 °C unless the conditions say otherwise. The trim code is the one found at 27 °C in the long range (8 at tt, 14 at ss_cold, 2 at ff_hot) and serves both ranges. Min, typ and max are the long range's, and the short-range column gives the lowest and highest figure of the short range under the same conditions. The source column says where each figure comes from. Every run below was made on 2026-12-20 in a clean checkout of commit 14cbd4f, with the core extracted from its layout and the servo and bias tree as schematics with estimated wire loads.

- A: `signoff run signoff/tia.toml` and `signoff run signoff/tia_core.toml`, the README's run.
- B: `signoff sim signoff/tia.toml hd3 --corner tt,ff_hot --at short_range=0,1`, cmfb_loop in the same way at the three corners with short_range = 1, and ac at tt with short_range = 1.
- C: the model bench, at tt in run A and at ss_cold and ff_hot with `signoff sim signoff/tia.toml model`, with parameters fitted to block simulations of the extracted core.
- D: the sweep tables under `doc/sweeps/`, each naming its run.

| parameter | conditions | min | typ | max | short range | unit | source |
|---|---|---|---|---|---|---|---|
| transimpedance | 1 MHz, every corner at both temperature ends | 1.947 (tt, -40 °C) | 1.989 | 2.077 (tt, 125 °C) | 0.972 to 1.040 | kΩ | A |
| range ratio | Z_short / Z_long at 1 MHz, the searched code | 0.4993 (ff_hot, -40 °C) | 0.4993 to 0.4999 (tt) | 0.5008 (ff_hot, 125 °C) | | | A |
| range ratio | the same, codes 0, 1, 2, 4, 8 and 15 | 0.4983 (ff_hot, -40 °C, code 15) | 0.4988 to 0.5009 (tt) | 0.5026 (ss_cold, -40 °C, code 0) | | | A |
| transimpedance at 20 MHz | the same | 1.724 (ss_cold, 125 °C) | 1.869 | 2.064 (ff_hot, 125 °C) | 0.885 to 1.028 | kΩ | A |
| transimpedance at 2 kHz | the leakage beat, against its 1 MHz value | -17.8 (ff_hot, -40 °C) | -13.8 | -10.0 (ss_cold, 125 °C) | -11.9 to -5.0 | dB | A |
| peaking below the band | highest point under 100 kHz against 1 MHz | 8.1 (ss_cold, 125 °C) | 8.6 | 9.6 (ss_cold, -40 °C) | 4.9 to 5.8 | % | A |
| lower -3 dB edge | every corner at both temperature ends | 5.23 (ss_cold, 125 °C) | 8.07 | 12.4 (ff_hot, -40 °C) | 2.83 to 6.85 | kHz | A |
| upper -3 dB edge | the same | 28.8 (ss_cold, 125 °C) | 45.7 | 66.1 (ff_hot, -40 °C) | 32.7 to 80.3 (52.9 at tt, 27 °C, B) | MHz | A |
| gain trim step | 16 codes, code 8 nominal, tt | | 2.4 | | | % | D |
| input current noise | 1 MHz, 125 °C, mixer noise excluded | 9.10 (ff_hot) | 9.11 (tt, 125 °C) | 9.25 (ss_cold) | 13.1 to 13.4 | pA/√Hz | A |
| input current noise | 1 MHz, 27 °C | | 7.83 | | | pA/√Hz | C |
| output noise | 100 kHz to 20 MHz, 125 °C | 77.0 (ss_cold) | 77.7 (tt, 125 °C) | 78.6 (ff_hot) | 56.0 to 56.1 | µV rms | A |
| HD3 | 1 MHz, 0.8 Vpp differential out | | -71.2 | -63.2 (ss_cold) | -64.2 (tt) to -59.1 (ff_hot) | dBc | A at ss_cold, B at tt and ff_hot |
| HD3 | 1 MHz, 1.2 Vpp, ss_cold | | | -58.6 | -53.0 | dBc | D |
| output offset after the servo | 100 mismatch samples, ss_cold, 50 µA of leakage, mean ± 3σ | -3.49 | | 3.90 | | mV | A |
| gain and common-mode yield | the same samples, Z within 10 % and common mode within 50 mV | 100 | | | | % | A |
| leakage residual | 50 µA, with a 2 MHz tone on | -0.24 (ff_hot) | 0.21 | 0.42 (ss_cold) | -0.24 to 0.42 | mV | A |
| leakage range | residual under 1 mV, ss_cold (less at ss, 1.62 V, 125 °C, see below) | 60 | | | 60 | µA | D |
| leakage left at 2 kHz | 50 µA tone, against its unnulled 100 mV | -15.6 (ff_hot) | -13.7 | -11.5 (ss_cold) | | dB | C |
| channel error | 2 MHz tone with 50 µA of leakage, larger of gain error and residual | 0.60 (ss_cold) | 0.64 | 3.69 (ff_hot) | 0.42 to 3.91 | % | A |
| settling from power-up | supply ramp of 10 µs, leakage present | 38.2 (ff_hot) | 46.3 | 59.1 (ss_cold) | | µs | A |
| settling after a range change | either way, 50 µA of leakage and a 2 MHz tone | | 0.47 | 0.47 | | µs | A |
| supply power | idle, tt, 1.8 V, 27 °C | | 3.28 | | 4.14 | mW | A |
| OTA loop phase margin | codes 0 and 15, both temperature ends | 62.5 (ff_hot, 125 °C) | 70.9 to 75.9 (tt) | | 65.2 to 84.6 | ° | A |
| CMFB loop phase margin | the same | 63.6 (ff_hot, 125 °C) | 71.4 to 82.2 (tt) | | 69.1 to 94.1 | ° | A, B |
| servo loop phase margin | the same | 76.6 (ss_cold, -40 °C) | 76.8 to 81.2 (tt) | | | ° | A |
| core loop phase margin | the core alone, codes 0 and 15, both temperature ends | 63.6 (ff_hot, 125 °C) | 71.9 to 77.5 (tt) | | 66.0 to 86.1 | ° | A |
| target SNR after the range FFT | car of 100 m² at 99.90 m (87 nA) | 29.4 (ff_hot) | 30.6 | 31.9 (ss_cold) | | dB | C |
| target SNR after the range FFT | bicycle of 2 m² at 100.05 m (12 nA) | 12.2 (ff_hot) | 13.2 | 14.5 (ss_cold) | | dB | C |
| model against transistors | output noise, 100 kHz to 20 MHz | | 0.08 | 0.09 (ss_cold) | | dB | C |

HD3 at 0.8 Vpp is -63.2 dBc at ss, 1.62 V, -40 °C, where the specification holds it, and -63.7 dBc at ff_hot. In the short range the output stage drives 500 Ω of feedback a side and HD3 rises to -60.7 dBc at ss_cold and -59.1 dBc at ff_hot, so plan the ADC's full scale in that range with ff_hot in mind. The leakage range is set by the injection stage, which runs out of current between 60 and 70 µA at ss_cold in either range. Past that point the residual grows quickly, to 5.8 mV at 80 µA and 35.7 mV at 100 µA in the long range, and to 4.3 and 19.1 mV in the short range, where the same current error meets half the gain. The range ends sooner at ss, 1.62 V, 125 °C, where 50 µA already leaves 3.05 mV (crossed-corner run on the schematic at commit 5b59fe5, in `doc/design_notes.md`).

## Typical curves

Each plot is generated by `make plots` (`argbeat/plots.py`), here in a clean checkout of commit 65368cf, whose circuits, benches and layout are those of 14cbd4f, and names its own run under it. The curves are of the long range, except the HD3 curve, which gives both.

![Transimpedance against frequency at the three corners, extracted core](img/transimpedance.png)

![Input-referred current noise against frequency at 125 °C](img/input_noise.png)

![Servo response to a 50 µA leakage step](img/leakage_step.png)

![Monte Carlo output offset at ss_cold, 100 samples](img/offset_histogram.png)

![HD3 at 1 MHz against output amplitude at ss_cold, both ranges](img/hd3_amplitude.png)

![Range profile of one chirp with the car, the bicycle and the leakage](img/range_profile.png)

![Layout of the drawn core](img/tia_core_layout.png)

## Application notes

The ADC should sample through an anti-alias filter. The channel's own upper edge at tt, 27 °C is 45.7 MHz in the long range and 52.9 MHz in the short one (52.1 and 61.0 MHz at -40 °C), so without a filter its noise from 20 to about 60 MHz folds into the band. In the model's chirp at tt the floor near the targets was 4.4 µV a bin with the folded noise and 2.7 µV with the noise cut at 20 MHz, about 4 dB of SNR for every target (model bench at commit cb1ef76, before the short range, in `doc/design_notes.md`).

The servo's high-pass sits near 8 kHz, only four times above a 2 kHz leakage beat, so 14 dB of the leakage tone remains at the output (20.7 mV of 100 mV at tt). Through a rectangular window its skirt lifts the range profile's floor near bin 0. In the model's chirp at tt (same run as above) the skirt fell to the level of the noise by bin 100 (15 m) and to under half of it by bin 300 (45 m). A Hann window lowers the skirt, but it also merges targets one range cell apart.

In the short range the servo's corner halves with the transimpedance, to 2.8 to 6.9 kHz, so the 2 kHz beat is taken down by only 5.0 to 11.9 dB against its 1 MHz level (z_2k_db of the ac bench), against 10.0 to 17.8 dB in the long range. The leakage current is the same in both ranges, so at half the gain the beat leaves about the same voltage at the output: 18 to 21 mV for a 50 µA beat at tt's two temperature ends in the short range, against 20 mV at tt in the long range.

The transimpedance peaks by up to 9.6 % between 20 and 45 kHz (5.8 % in the short range), below the band, where the servo's loop phase runs out. That is a beat of about 1 to 2 bins, so only objects within about 0.4 m of the antenna see the extra gain.
