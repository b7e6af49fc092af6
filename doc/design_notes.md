# Design notes

Failures met while bringing up the design, in the order they turned up, with cause and fix. Each figure names the run that showed it. "signoff sim BENCH CORNER" means `signoff sim signoff/tia.toml BENCH --corner CORNER`, on the schematic until the core was drawn and on the extracted core after.

## Core stuck at 0 V with a diode-loaded CMFB

The first operating point at tt put both outputs at 0.5 mV and the first-stage outputs at 1.66 V (scratch operating-point deck of the core with the bias tree). The CMFB error pair drove a plain diode on cmc, so the OTA's common-mode sinks could reach only twice their nominal current, which is less than the PMOS loads carry once the input pair is off. This is the state that finding R2 of the design review describes. A start-up kick was tried first (a follower, then a PMOS switch, pulling cmc up while sense was below about 0.4 V). It left an intermediate equilibrium at 0.42 V output common mode with the kick half on, and at ss, 1.62 V, -40 °C no threshold fits between the input pair's turn-on (about 0.7 V) and vcm (0.81 V).

Fix: cmc took the sense-side current less 0.6 of the vcm-side current through a subtracting mirror, so the diode carried 10 µA nominally and the whole 50 µA tail from a cold start. The sinks then reached five times their nominal current and overpowered the loads with the input pair off. The kick was removed.

## Latch at 0.47 V output common mode at ss, 1.62 V, -40 °C

A version with split tails and 30 kΩ of degeneration between the error pair's sources (to lower the common-mode loop gain) settled at 0.47 V from a supply ramp (scratch start-up transient of the core at ss, 1.62 V, -40 °C). The degeneration spread the pair's steering over ±0.3 V, so the sinks only outweighed the loads far below vcm, where the input pair was still off. The degeneration was dropped, and the error pair works in weak inversion, where it steers fully within about 0.1 V.

## Output common mode 81 mV high at ff, 1.98 V, 125 °C

The second-stage PMOS was wide enough that 500 µA needed only 0.29 V of source-gate voltage at ff, 125 °C. The first-stage loads were left with 0.29 V and fell short of the pair's current, and the CMFB ran out of range on the low side. The second-stage PMOS was halved (W = 60 µm), which leaves the loads about 0.4 V.

## Noise of 16.5 pA/√Hz at 125 °C

The first noise run gave 16.5 pA/√Hz at ss_cold and 16.0 at tt, both at 125 °C (signoff sim noise). A per-device breakdown (scratch `.noise` deck at tt, 125 °C, integrated over 995 kHz to 1.005 MHz) put 9.3 pA/√Hz on each common-mode sink, mostly flicker from 4 µm² of gate, and 5.5 pA/√Hz on each input device. Against their gm of 1.38 mS, that implies a thermal noise of about 1.8 times 4kT·gm for the 0.5 µm lvt devices, far more than the long-channel 2/3 that the noise budget assumed. The sinks went to W/L = 2/1 (four times the area at the same W/L), the input pair to W = 160 µm at 150 µA a side, and the loads and sinks were scaled to suit. The same breakdown then gave 8.7 pA/√Hz for the core alone, and the noise bench 8.97 pA/√Hz at tt, 125 °C with an early draft of the servo.

## Phase margins after the noise changes

The wider input pair raised the loop crossover to 55 to 62 MHz and the margin fell to 48° (signoff sim ota_loop tt). The Miller capacitors went from 2.9 pF to 4.6 pF, and the nulling resistors from 360 Ω to about 610 Ω, which gives at least 65° at ff, 1.98 V, -40 °C and code 15 while keeping the upper edge at 31 MHz at ss, 1.62 V, 125 °C. A larger resistor (690 Ω, with 5 pF) gave 72° but cut the upper edge at ss, 125 °C to 25.8 MHz, under the 27 MHz design target.

The common-mode margin dropped to 52° at tt, 125 °C. Two things set it, by an estimate worked from the operating point. The cmc diode carried 10 µA, so its pole sat near the crossover once the sinks grew. The error pair's gate capacitance (about 0.25 pF) against 0.13 pF of feed-forward capacitance across the sense resistors halved the sense gain above about 13 MHz, a lag of up to 19°. The CMFB tail was doubled to 100 µA, the error pair made smaller (W/L = 40/0.35), and the feed-forward capacitors raised to 0.5 pF each. The margin is now at least 65° (signoff sim cmfb_loop at every corner).

## A Monte Carlo sample latched at 0.3 V

Two of the 100 samples of offset_mc at ss_cold came out with the output common mode 350 to 510 mV low and the servo pinned at its rail (signoff sim offset_mc ss_cold, with an early draft of the servo). In sample 26 the input pair carried nothing, and the common-mode sinks at their cold-start maximum (about 250 µA, 2.5 times the CMFB tail) only matched the loads' 200 µA once mismatch was added. The subtracting mirror went from 0.6 to 0.7 of the vcm side, which lifts the cold-start maximum to about 330 µA (6.7 times the nominal sink current), and the CMFB loop kept at least 65° of margin. All 100 samples then stayed in the window.

## Trim search pinned at code 15 at ss_cold

At ss, 1.62 V, -40 °C with high resistors the search ended on code 15 at 2.03 kΩ (signoff sim ac ss_cold). The transmission gates of the trim branches had grown to a sizeable part of the 6.25 kΩ branch at 0.81 V of gate drive. The switches were made three times wider, the step raised to 24 µS (2.4 %), and the main resistor set to 1255 Ω. The search now lands on code 8 at tt, 14 at ss_cold and 2 at ff_hot, each with a code to spare.

## HD3 bench started from a wrong operating point

The first hd3 run at ss_cold gave -37.7 dBc at 0.25 Vpp. The harness's vcm and ibias sources carried a start-up ramp, and a transient's own operating point takes a ramp's value at t = 0, so the tone ran while the channel powered up. The ramp is now switched on by a deck parameter (power_up) that only the startup bench sets. The same bench then gave -69 dBc at ss_cold.

## Servo margins

The servo was first sized in its own scratch testbench, an ideal model of the TIA around the servo, which is not kept in the project. Four figures there sat close to their budgets, and they are worth watching once the core is extracted.

| figure | budget | worst seen | where |
|---|---|---|---|
| injected noise at 1 MHz, 125 °C | ≤ 3 pA/√Hz | 3.03 pA/√Hz | ff, 1.98 V, low resistors |
| integrator gain with a 0.8 Vpp tone at 100 kHz | ≥ 46 dB | 46.8 dB | ss, 1.62 V, -40 °C |
| correction range | ≥ ±75 µA | +77.8 µA | ss, 1.62 V, high resistors |
| common-mode part of the injected current | ≤ 5 µA | 69 µA for about 30 µs | power-up, while vint still lags vref |

Most of the servo's noise comes from Gm2 and its 1.4 kΩ degeneration, which is near the floor for a 0.25 mS stage, and a smaller Gm2 would cost correction range at 1.62 V. The common-mode current during power-up flows while the CMFB is still bringing the outputs up, and the startup bench settles in 59.7 µs at ss_cold with it.

## Crossed corners

Before drawing, each block's shortest bench was run once at the crossings that the specification's ranges allow, beyond the three locked corners: `signoff sim` of a scratch configuration holding the locked limits with these seven corners added (not committed), on the schematic with the drawable passives (commit 5b59fe5), one bench and corner a run. The blocks are covered by ota_loop (OTA), cmfb_loop and startup (CMFB), servo_loop (servo), power (bias) and ac (feedback network and trim), and the channel bench runs the whole chain. Benches with both temperature ends run at -40 and 125 °C whatever the corner's own temperature, and the table gives the worse of the two.

| corner | process, vdd, temp, res and cap | trim code | Z at 1 MHz, kΩ | lower edge, kHz | upper edge, MHz | OTA margin, ° | CMFB margin, ° | servo margin, ° | start-up, µs | power, mW | channel error, % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | ss, 1.62 V, 125 °C, high | 14 | 1.97 to 2.06 | 6.22 | 30.0 | 80.2 | 82.1 | 76.6 | 73.2 | 2.90 | 3.05 |
| ff_hot_low | ff, 1.62 V, 125 °C, low | 2 | 1.95 to 2.02 | 11.9 | 47.4 | 66.8 | 69.9 | 77.4 | 40.9 | 2.94 | 0.37 |
| ff_cold_high | ff, 1.98 V, -40 °C, low | 2 | 1.95 to 2.01 | 12.4 | 49.2 | 67.1 | 69.0 | 77.2 | 34.6 | 3.68 | 2.64 |
| ss_rc_low | ss, 1.62 V, -40 °C, low | 2 | 1.96 to 2.07 | 11.9 | 48.5 | 66.7 | 68.0 | 77.5 | 38.1 | 2.77 | 2.20 |
| ff_rc_high | ff, 1.98 V, 125 °C, high | 13 | 1.97 to 2.04 | 6.46 | 30.5 | 81.3 | 83.1 | 76.3 | 64.5 | 3.75 | 1.45 |
| sf_cold_low | sf, 1.62 V, -40 °C, typical | 8 | 1.95 to 2.08 | 8.36 | 37.3 | 75.0 | 76.9 | 76.8 | 48.8 | 2.73 | 2.93 |
| fs_cold_low | fs, 1.62 V, -40 °C, typical | 8 | 1.95 to 1.99 | 8.39 | 37.1 | 73.4 | 76.0 | 77.2 | 44.3 | 2.85 | 2.56 |

No block stopped working and no row was missed at any crossing, so no case was added to the project's configuration. Two figures are worth watching. The channel's leakage residual at ss, 1.62 V, 125 °C is 3.05 mV, seven times the 0.43 mV of the locked ss_cold corner in the same configuration, with the integrator ending at 1.20 V (1.18 V at ss_cold). We first read that as the integrator near the top of its range at 1.62 V, but the leakage sweep at ss_cold (`doc/sweeps/leak.md`) shows the integrator still rising, to 1.40 V at 100 µA, while the residual grows from 0.61 mV at 60 µA to 35.8 mV at 100 µA. So the range ends where Gm2 runs out of current to steer, not where the integrator runs out of swing. The model's servo deck agrees: its correcting current levels off at about 91 µA at tt (leakage sweep of the servo around an ideal core). The upper edge at ss with high passives and 125 °C is 30.0 MHz, the lowest of all corners and the least margin against extraction.

## Passives in drawable units

The kit's Magic generators draw res_high_po only at five widths and MIM units of at most 30 µm a side, so the core's passives were re-expressed before drawing. Each resistor that is drawn in segments is written on the schematic as the same series segments, because the extraction keeps every segment's heads. Lengths were set by an operating-point run of each form at tt (scratch deck, not kept) so that the total matched the old single device.

| device | before | drawn as |
|---|---|---|
| main feedback resistor, each side | w = 2, l = 6.5 (1255.8 Ω) | 4 segments, w = 5.73, l = 4.26 |
| trim branches 0 to 3 | w = 1, l = 123.35 to 14.4 | 8, 4, 2 and 1 units of w = 0.69, l = 9.62 (5.06 kΩ) |
| CMFB sense, each side | w = 1, l = 147 (48.1 kΩ) | 4 segments, w = 0.69, l = 24.43 |
| nulling resistors | w = 2, l = 2.5 (606 Ω) | w = 2.85, l = 4.07 |
| Miller capacitors | 48 × 48 µm | four 24 × 24 µm units |

The trim search then landed on code 8 at tt, 14 at ss_cold and 2 at ff_hot (signoff sim ac, schematic at commit 5b59fe5), the same codes as before and inside 1 to 14. The upper edge at ss_cold, 125 °C stayed at 30.0 MHz.

## Drawing the core

Three small failures came up while drawing, each found by the drc item of a scratch analog configuration on one block.

- The kit's via procedures (`sky130::via1_draw` and the others) refused a minimum box given under `units microns`, with "Via1 width must be at least 0.26um", because they read the box in internal units. The script switches units around each call.
- Gate pads that the generator draws on both ends of a finger, but that only one end uses, failed the m1 minimum area (0.083 µm²) in the feedback network's switches and inverters. They are enlarged or barred to the gate that drives them.
- The MIM generator always adds an m4 strip with via3 on one side for the bottom plate, so outp and outn (Miller capacitors) and the sense node (CMFB capacitors) reach m4 there. The core's own m4 (the cmc riser over the feedback networks) keeps clear of both.

## HD3 on the extracted core

HD3 at ss_cold fell from -67.7 dBc on the schematic to -63.3 dBc on the extracted core (the two runs of the README's table), still 3.3 dB inside the stretch row. The extracted hd3 deck of that run was run again twice with ngspice and signoff's start-up settings: with all 536 extracted wiring capacitors removed it gave -63.26 dBc, and with the width-specific resistor models of the extraction replaced by the generic res_high_po it gave -63.30 dBc. Neither the wiring nor the resistor models cause the drop, so it comes from the devices as drawn (fingers split into separate devices, drawn junction areas and the CMFB bias devices folded into 2 µm fingers). It was not pinned down further. The largest wiring capacitances are 206 fF between the nets of the two plates of each Miller capacitor, beside the MIM devices themselves (4.5 % of 4.6 pF), 32 fF from each OTA output to the ib_ota bias line and 24 fF from each output to the CMFB sense node.

## Channel model

The model (`argbeat/model.py`) takes its parameters from three block decks that its command bench runs through signoff's header and netlist at the corner in hand (`benches/model/`). The core deck runs the core and bias tree without the servo, from the mixer model into the ADC load, after the 27 °C trim search. A second-order fit of its ac response gives the natural frequency and Q, its output noise less the feedback resistors' 4kT/Z gives the amplifier's input voltage noise (white level, 1/f corner and slope), and a 1 MHz transient at 0.8 Vpp gives the cubic term. The servo deck closes the servo around an ideal 2 kΩ core. Its leakage sweep gives the large-signal transfer (and so the range), a drive in series with its inputs gives the transconductance (DC gain and three poles), and its output noise gives a white current and a voltage noise that is integrated like the signal. The third deck is the whole channel's .noise, the transistor figure that the model is held to.

The first run at tt put the model's output noise from 100 kHz to 20 MHz 0.07 dB over the channel's (60.83 against 60.34 µV), 0.08 dB at ss_cold and 0.07 dB at ff_hot (`signoff sim` of the model bench, 2026-12-20, commit cb1ef76, extracted core). Core and servo noise add almost exactly in power, so the sources are close to uncorrelated. The model's own figures agree with the benches that judge the rows. The leakage residual is 0.22 mV at tt (0.21 mV from the channel bench), and HD3 is -63.0 dBc at ss_cold (-63.3 dBc from the hd3 bench).

Three things turned up while building it.

- The servo's high-pass sits only about four times above the 2 kHz leakage tone, so the tone is taken down by only 13.7 dB at tt (20.7 mV left of 100 mV). Through a rectangular window, its skirt is far above the noise near bin 0 and still about as large as the noise at bin 300. A floor taken over the whole profile gave the bicycle 8.1 dB of SNR at tt, and a floor taken within 64 bins of the targets gave 13.2 dB. The bench uses the local floor, as a radar's detector uses reference cells next to the cell under test.
- The ADC samples the channel's output without an anti-alias filter, so noise up to the channel's own upper edge (46 MHz at tt) and beyond folds into the band. In the model's record at tt, the floor near the targets is 4.4 µV per bin with folding and 2.7 µV with the noise cut off at 20 MHz, so a filter ahead of the ADC would be worth about 4 dB of SNR to the user.
- The cubic term at ff_hot gives -53.3 dBc at 0.8 Vpp, against -63.0 dBc at ss_cold, where the locked row judges it. The hd3 bench run at ff_hot confirmed it with -53.5 dBc (`signoff sim` hd3 ff_hot, same day and commit, extracted core). That meets the binding -50 dBc but not the -60 dBc stretch, which the specification gives at ss, 1.62 V, -40 °C alone. The datasheet quotes the ff_hot figure as the maximum. Its cause was not looked into.

The longer sweeps give two more checks of the model at ss_cold, each against the model bench's parameters of the same corner (model run above, with `Channel.residual_v` and `Channel.hd3_dbc` evaluated from its model_parameters.json).

| leakage, µA | 0 | 25 | 50 | 60 | 70 | 80 | 90 | 100 |
|---|---|---|---|---|---|---|---|---|
| residual, channel bench (`make sweep-leak`), mV | 0.183 | 0.270 | 0.423 | 0.613 | 1.43 | 5.87 | 18.5 | 35.8 |
| residual, model, mV | 0.186 | 0.273 | 0.429 | 0.624 | 1.45 | 5.84 | 18.1 | 35.2 |

| swing, Vpp | 0.2 | 0.4 | 0.8 | 1.2 |
|---|---|---|---|---|
| HD3, hd3 bench (`make sweep-hd3`), dBc | -75.5 | -69.4 | -63.3 | -59.0 |
| HD3, model, dBc | -87.1 | -75.1 | -63.0 | -56.0 |

The servo's large-signal curve carries the leakage range well, knee included. The cubic term does not carry HD3 away from 0.8 Vpp. On transistors HD3 rises about 6 dB for each doubling of the swing, not the 12 dB of a pure cubic, so the model reads 11.6 dB low at 0.2 Vpp and 3 dB high at 1.2 Vpp. The model's HD3 is therefore quoted at 0.8 Vpp alone, and the datasheet's curve is the bench's.

## Planted circuit faults

Two slips in the schematic blocks stand as faults of `signoff/tia.toml`, each a patch under `tests/faults/`. Both blocks stay schematic, so no build step is needed.

`bias_reference_width.patch` types the width of the bias tree's 10 µA mirror into the PMOS diode as 50 µm for 5 µm, so every block gets ten times its bias. The power row catches it at tt with 9.67 mW against 5 mW (3.27 mW without it). The three bias outputs carry 96 to 97 µA in place of 10.15 µA (operating point of a scratch clone at commit c366b22 with the patch applied), and the power bench runs to its end.

`servo_cint_digit.patch` draws the servo's integrating capacitor with a length of 12.2 µm for 122 µm, about a tenth of its 30 pF. The 20 pF on gm1's output node sits in parallel with Cint at low frequency, so the lower edge only rises about 2.3 times, to 28.3 kHz at worst (ff_hot, -40 °C), and stays inside its 30 kHz limit (`signoff sim` of the ac bench at every corner and temperature end, on a scratch clone at commit c366b22 with the patch applied). The noise of gm1 now reaches Gm2 far less filtered, and the noise row catches it at ff_hot, 125 °C with 10.29 pA/√Hz against 10 (8.82 without it). Both catches are from the faults check of the `signoff run signoff/tia.toml` of 2026-12-20 on the tree committed as c23574b. The catch has only 2.9 % of margin, so a later cut in the channel's noise can let this fault through, and the faults check will then fail. A slip that the lower edge catches with more margin was looked for: gm1's degeneration drawn at a tenth of its length fails the lower edge only at ff_hot, -40 °C (32.2 kHz, the same kind of scratch ac run), with 7 % of margin, so it was not taken. The model moves with it. Its figures at tt, without and with the patch (model bench, `signoff sim` at commit c366b22, extracted core):

| model figure | without | with the patch |
|---|---|---|
| lower edge, kHz (model_flow_khz) | 8.52 | 18.9 |
| leakage left at 2 kHz, dB of 100 mV (model_leak_db) | -13.7 | -20.3 |
| input noise at 1 MHz, pA/√Hz (model_in_1mhz_pa) | 7.70 | 7.79 |
| output noise from 100 kHz to 20 MHz, µV (model_out_uv) | 60.8 | 62.5 |
| against the transistors, dB (noise_error_db) | 0.07 | 0.13 |

The model still follows the transistors under the fault, because it takes the servo's transfer and noise from the patched block.

## Main switch of network B

The short range puts network B beside A, and B's main resistor reaches the virtual ground through a switch. The plan asked for at most 12 Ω there at ss, 1.62 V, -40 °C and at most 0.5 pF added to each virtual ground with B off. Both cannot hold at once. The virtual ground sits at vdd/2, so the switch has 0.81 V of gate drive at ss_cold, less its body effect. A scratch deck on the kit's binned models gave 120 Ω for a 100 µm lvt NMOS (l = 0.15) and 580 Ω for a 100 µm lvt PMOS (l = 0.35) there, against 29 and 141 Ω at tt. With signoff's ss_cold header, the drawn 500 µm of NMOS gives 25.1 Ω on and 0.259 pF off, and B's four trim switches add 0.035 pF (scratch decks, not kept). Scaled from that, 12 Ω would take about 1050 µm and 0.54 pF for the main switch alone.

The 12 Ω served the range ratio, where R_on adds to B's main resistor only. Its share of the ratio is R_on · G_main² / (2 G_A), about 0.6 % at ss_cold for 25 Ω against the ratio's ±1.5 %. So the switch is 500 µm of lvt NMOS without a PMOS, which at ss_cold would add a fifth of the NMOS's conductance for as much capacitance, and it adds 0.29 pF to each virtual ground with B off. The binned models of the kit refuse an lvt device wider than 100 µm at l = 0.15, so the schematic writes it as five devices of 100 µm.

## Range ratio at ff_hot, 125 °C

With networks A and B in place and nothing else changed, range_ratio read 0.4997 to 0.5028 at tt and ss_cold and at ff_hot, -40 °C, but 0.5086 at ff_hot, 125 °C (signoff sim range_ratio on the schematic at the three corners and both temperature ends). B's main switch was not the cause: its share of B's voltage was 0.38 %. A's main segment carried 50.85 % of its long-range current in the short range, so in the long range 1.5 % more of the input current went elsewhere.

The OTA's gain had collapsed at ff_hot, 125 °C. The loop gain from ota_loop's Tian data there was 24 at 100 kHz and 20∠-40° at 1 MHz in the long range, so 1/T has a real part of several percent. The mixer's 2 kΩ takes a share of the input current set by the voltage left at the virtual grounds, which is 3.4 % of the output in the long range and 1.8 % in the short one, and that difference moved the ratio. The first-stage loads had 0.41 V across them against a vdsat near 0.36 V (operating point at ff_hot, commit d3c46fa's OTA), which is the triode edge that also set HD3 to -53.5 dBc there.

The second-stage PMOS went from l = 0.35 to l = 0.5 at the same width, which raises its Vsg and leaves the loads 0.61 V at ff_hot (0.70 V in the short range), while the input pair keeps 0.50 V at ss_cold (0.44 V in the short range). The longer device moved the output pole, so the nulling resistors went from l = 4.07 to 5.3 (about 750 Ω). Of the four trials (l = 0.5 with the resistor unchanged, at l = 5.3 and at l = 6.5, and w = 48 at l = 5.3), l = 5.3 kept the upper edge at 29.7 MHz at ss_cold, 125 °C on the schematic, while 6.5 gave more margin but 26.8 MHz. After the change, on the schematic: range_ratio 0.4993 to 0.5008 and an OTA margin of at least 63.9° in the long range and 65.0° in the short one (signoff sim of range_ratio and ota_loop on a scratch copy of the configuration that points at the trial netlist, not kept), and HD3 at 0.8 Vpp of -64.0 dBc at ff_hot and -67.3 dBc at ss_cold in the long range, -59.2 and -63.0 dBc in the short one (signoff sim hd3 on the schematic at the three corners, both ranges).

## OTA loop below the servo's corner

Once the phase-margin measurement refused a loop that is not negative feedback at its lowest frequency (finding V1), every ota_loop run failed: at 100 Hz the loop read 100 to 160 at -178 to -179° (signoff sim ota_loop on the schematic, every corner, both ranges). The CMFB loop read 0° there and the servo loop -77 to -83°. With the OTA's outputs broken, the servo still closes a loop of its own through the feedback resistors, and without the OTA's inversion in it that loop has the opposite sign. The loop as broken therefore holds a right-half-plane pole below the servo's corner, and its return ratio starts at -180° and comes round to about -15° by 100 kHz. Its crossover and margin near 40 MHz are those of the OTA. The OTA's loop is now swept from 100 kHz, above the servo's band, so the check on the sign reads the OTA's own loop. The CMFB, servo and core loops are still swept from 100 Hz.

## Sign-off time with network B drawn

The first whole run with the short range drawn, `signoff run signoff/tia.toml` at commit 1ca55f6 in a clean checkout, took 2811 s, of which 2608 s were the rows, against about 15 minutes for all of CI before. The extracted core had grown from about 480 devices to 851, 200 of them the 5 µm fingers of B's two main switches. The rows' run folders put 6146 s of simulation in the six channel runs and 6132 s in the 100 Monte Carlo samples. Every operating point of the extracted channel fails ngspice's direct Newton step and goes through gmin stepping, about 6 s each, and a sample of offset_mc holds ten of them.

Two changes brought it down, each timed on a 40 µs copy of that run's channel deck at tt, one thread: 192 s as it was, 110 s with KLU and 86 s with KLU and B's main switches as one device a side. The decks without .noise now take KLU (`benches/solver.inc`), which gave the same figures as the default solver in the ac bench at tt. B's main switches are drawn as 50 fingers of 10 µm a side in place of 100 of 5 µm, with the rfb block 5 µm taller for them, which keeps their 500 µm. `signoff run signoff/tia_core.toml` passed with them (DRC, LVS, both core rows and the layout's fault). The whole run at commit be5a4b9 then took 1617 s, 1504 s of it the rows, whose simulations added up to about 9,800 s on 8 cores. The three short-range channel runs came last, because signoff starts the runs in the order of the rows and the locked rows come first, so the project's transient rows now lead its own rows, and the trim-search test runs its three corners in one `signoff sim`.

`.ci/run` on a clean clone of commit b920180 then took 2128 s on 8 cores: pytest 138 s, the channel's configuration 1725 s of rows and 156 s of faults, and the core's about 145 s. Every figure of both configurations equalled the run at be5a4b9 that the README and the datasheet quote. The rows alone took 221 s longer than at be5a4b9, with every run slower by about 15 %. The three short-range channel runs still started only once the last Monte Carlo sample had, 15.5 minutes in, and took 13 minutes. CI therefore stays over the 30 minutes it aims at, after two attempts (the solver and the switch's fingers, then the test and the order of the rows), and the overrun stands in `signoff/pending`.

## Drawing the short range

Three things came up while drawing network B and the new OTA devices, each found by DRC or LVS of the block alone (scratch extraction and Netgen compare of the cell against its subcircuit, and KLayout's DRC deck) before `signoff run signoff/tia_core.toml`.

- One trim row of 60 units cannot hold all four networks' branches with each branch's centroid on the row's centre, because the four single-unit branches (bit 3 of A and B, both sides) would all need the two middle positions while side p mirrors side n. The trim units are in two rows of 30, each laid out like the old single row and each holding branches of all four networks (row 1 has A's branches 0 and 3 and B's 1 and 2, row 2 the rest). The main row holds all sixteen main segments, and every network's four segments have their centroid on the row's centre.
- The longer nulling resistors (l = 5.3) moved the generator's guard ring down, so the ring's vias at their old place landed on the resistor's lower terminal and would have shorted it to vss. They moved with the ring.
- The generator staggers the gate contacts of l = 0.15 fingers top and bottom, so the range switches of the OTA's sinks and B's main switches have their top and bottom gate bars tied beside the device.

The drawn core grew from 35,702 to 42,324 µm² (tia_core.area_um2 of the README's core run).

## Sign-off at an eighth of its cost

At d56f6be the run folders of `signoff run signoff/tia.toml` held 10,983 s of ngspice, counted as the time from a folder's run.sp being written to its run.log last being written (clean clone, `-j 6`, 2026-12-20, with other simulations sharing the machine; the figures of that run are the "d56f6be" column below). Three things made it dear. Every operating point of the extracted channel failed the direct Newton step and took dynamic gmin stepping, 2 to 4 s each, and a Monte Carlo sample held ten of them, seven in the trim search. The channel bench simulated 320 µs at a 10 ns ceiling to judge 20 µs of tone. The hd3 and range_switch benches ran 20 and 50 µs at 2 and 5 ns.

Each lever was first timed on one bench at one corner.

- Operating points. On a Monte Carlo sample at ss_cold (scratch deck from a run folder of offset_mc), the op took 3.97 s of gmin stepping, 0.15 s of Newton with every node set to its solution, and still gmin stepping with nodesets of vdd/2 on outp, outn, inp and inn alone. Setting groups of nodes to their solved values showed what held Newton back. The first stage's outputs (xota_x1 and xota_x2) are high-impedance nodes whose value the second stage's Vsg sets, and a guess of vdd - 0.8 V anywhere from 0.4 to 0.9 V let Newton converge. At -40 °C the range gates of rfb (range_b and range_on) stalled it too, because static CMOS swinging to a rail from mid-rail sits in deep weak inversion there. The servo's integrator at 0.585 vdd rescued further samples. `benches/nodeset.inc` sets these from the circuit: vdd/2 on the four, vdd - 0.8 V on the first stage's outputs, the deck's range on the gates and 0.585 vdd on vref, vint and vo1. Over 54 operating points (three corners, -40, 27 and 125 °C, both ranges, codes 0, 8 and 15, scratch decks) Newton converged in 52, and in all 96 of the trim search's (27 °C, every code, either range's guesses). In the 14cbd4f run below, 16 of the 100 samples and three other runs (one ac, two ota_loop, all in the short range at -40 °C) still fell back to gmin stepping, with the same figures. The startup bench keeps no nodesets, because it shows the start from zero.
- Trim search. The search now runs codes 0 and 15 and then the code under a straight line in 1/|Z| between the bracket's ends, which closes the bracket in one or two runs: four ac runs in place of an op and seven. It found the same code in every run and every sample as the old one, and the same trim_z27_ohm in all 100 samples (the two runs below). The corner's temperature is read from `$temp`, so the op that read it is gone.
- A breakpoint that cost accuracy. The harness's vcm, range and reference sources carried constant pwl waveforms for the startup bench's ramps, which leave a breakpoint at 10 µs. After it ngspice kept backward Euler at the 10 ns ceiling for the rest of the run. The channel's tone read 1.98602 kΩ at tt before 10 µs and 1.98318 kΩ after it (scratch copy of the channel deck, 150 µs), a run forced to order 1 (`method=gear maxord=1`) read 1.98311 kΩ, and a scratch run of the ac bench at tt gives 1.98735 kΩ at 2 MHz. The old channel figures were therefore about 0.2 % low. The sources are now plain dc, and the startup bench gives them its ramps with `alter`.
- Channel. The leakage is held from the operating point on, and the tone is two half-amplitude sines, the second starting half a period later in phase with the first, so it carries no net charge and leaves the servo no slow tail. The post reads 1.5 to 6.5 µs on the simulator's own steps, because linearizing onto a 10 ns grid that the steps no longer met after the tone's breakpoints took 0.16 % off the tone. At the default reltol the operating point stopped with the integrator about 1 mV off, which the servo settled over some 40 µs and which moved the residual by up to 0.22 mV at ff_hot. At reltol 1e-4 it starts within 10 µV of its settled mean. The 10 ns ceiling is 50 points a period, and 20 ns lost 0.7 % of the tone. At ss_cold in the short range the bench read 0.996064 kΩ against 0.996054 kΩ at a 2 ns ceiling and reltol 1e-5, and at tt 1.98708 kΩ against the ac bench's 1.98735 kΩ at 2 MHz. One run fell from about 570 s to 15 s.
- hd3. The same two-part tone, 8 µs at a 10 ns ceiling with HD3 over the last 5 µs. At ss_cold it read -63.23 dBc in the long range against -63.38 before, and -60.74 dBc in the short range against -60.74. The old window, 15 to 20 µs, caught the slope of the servo's tail from a tone started at phase 0, which leaked into the 3 MHz bin, and removing a fitted line from the old record gives -63.18 dBc. 12.5 ns moved HD3 by 0.3 dB in the short range and 16 ns by up to 3 dB. One run at ss_cold fell from 184 s to 38 s (scratch runs of one corner while the machine was shared).
- range_switch. Edges at 6 and 16 µs, a 26 µs run at a 10 ns ceiling, the record linearized at 5 ns, since printed times on a 10 ns grid trip the post's step check by rounding. The settling times stayed within 0.005 µs and the transimpedances within 0.1 % at all three corners, and one run fell from about 210 s to 60 s (the same kind of scratch runs).
- offset_mc. A sample runs the trim search and one ac run at 1 MHz whose operating point it keeps (`keepopinfo`), which gives Z, the offset and the common mode. Two samples at ss_cold took 8 and 16 s, the second with one gmin fallback, against about 31 s each before.

Each bench's seconds, summed over its run folders, before (the d56f6be run above) and after (`signoff run signoff/tia.toml` in a clean clone of 14cbd4f, 2026-12-20, 8 cores, nothing else running):

| bench | runs | before, s | after, s |
|---|---|---|---|
| channel | 6 | 3,983 | 89 |
| offset_mc | 100 | 3,693 | 416 |
| range_switch | 3 | 598 | 120 |
| hd3 | 2 | 481 | 33 |
| ac | 15 | 478 | 80 |
| ota_loop, cmfb_loop, servo_loop | 24 | 669 | 165 |
| noise | 6 | 283 | 34 |
| startup | 3 | 202 | 164 |
| range_ratio | 6 | 197 | 50 |
| power | 2 | 35 | 14 |
| the three faults' reruns | 10 | 365 | 78 |
| all run folders | 177 | 10,983 | 1,242 |
| model (command bench, its three decks) | 3 | 190 | 111 |

The whole run took 276 s, against 2,060 s for the d56f6be run, and ended in SIGNOFF PASS with every fault caught. `signoff run signoff/tia.toml -j 2` in a clean clone of 14cbd4f, held to two cores with `taskset` while other simulations ran on the rest, took 752 s (1,284 s of ngspice), against 97 minutes for a clean clone of d56f6be on two cores alone. `.ci/run` on a clean clone of 58fb494 (the same circuits, benches and layout) with an empty HOME took 409 s on 8 cores: 322 tests passed in 89 s, both configurations ended in SIGNOFF PASS with every figure equal to the 14cbd4f runs, and the channel's run folders held 1,237 s of ngspice. The last recorded CI run before the change, of b920180, took 2,128 s. range_ratio now runs seven codes in place of one (W3 of the review), and startup keeps its gmin stepping.

Every row at every corner, in three runs: d56f6be (as above), the levers alone (`signoff run signoff/tia.toml -j 6` on the tree whose circuits, benches and layout are those of 292f2c5, other work sharing the machine) and the levers with the redrawn feedback wiring (the 14cbd4f run above). A stretch row has the figure of its binding row and is left out.

| row | unit | where | d56f6be | levers | levers and W2 |
|---|---|---|---|---|---|
| function | % | tt | 0.8411 | 0.6462 | 0.6422 |
| function | % | ss_cold | 0.7976 | 0.6026 | 0.5993 |
| function | % | ff_hot | 3.477 | 3.681 | 3.686 |
| startup | µs | tt | 46.3 | 46.3 | 46.3 |
| startup | µs | ss_cold | 59.1 | 59.1 | 59.1 |
| startup | µs | ff_hot | 38.2 | 38.2 | 38.2 |
| transimpedance | kΩ | tt | 1.989 | 1.989 | 1.989 |
| transimpedance | kΩ | ss_cold | 1.995 | 1.995 | 1.995 |
| transimpedance | kΩ | ff_hot | 2.075 | 2.076 | 2.076 |
| lower_edge | kHz | tt, -40 °C | 8.54 | 8.54 | 8.54 |
| lower_edge | kHz | tt, 125 °C | 7.225 | 7.225 | 7.225 |
| lower_edge | kHz | ss_cold, -40 °C | 6.295 | 6.295 | 6.295 |
| lower_edge | kHz | ss_cold, 125 °C | 5.23 | 5.23 | 5.23 |
| lower_edge | kHz | ff_hot, -40 °C | 12.37 | 12.37 | 12.37 |
| lower_edge | kHz | ff_hot, 125 °C | 10.35 | 10.35 | 10.35 |
| upper_edge | MHz | tt, -40 °C | 52.04 | 52.04 | 52.07 |
| upper_edge | MHz | tt, 125 °C | 37.4 | 37.39 | 37.48 |
| upper_edge | MHz | ss_cold, -40 °C | 39.26 | 39.26 | 39.39 |
| upper_edge | MHz | ss_cold, 125 °C | 28.67 | 28.67 | 28.79 |
| upper_edge | MHz | ff_hot, -40 °C | 66.26 | 66.26 | 66.06 |
| upper_edge | MHz | ff_hot, 125 °C | 47.66 | 47.65 | 47.58 |
| ota_phase_margin | ° | tt, -40 °C | 74.83 | 74.84 | 74.2 |
| ota_phase_margin | ° | tt, 125 °C | 71.37 | 71.39 | 70.85 |
| ota_phase_margin | ° | ss_cold, -40 °C | 83.08 | 83.08 | 82.46 |
| ota_phase_margin | ° | ss_cold, 125 °C | 78.67 | 78.67 | 78.17 |
| ota_phase_margin | ° | ff_hot, -40 °C | 65.34 | 65.34 | 64.7 |
| ota_phase_margin | ° | ff_hot, 125 °C | 63.08 | 63.08 | 62.53 |
| cmfb_phase_margin | ° | tt, -40 °C | 80.96 | 80.97 | 80.99 |
| cmfb_phase_margin | ° | tt, 125 °C | 71.37 | 71.39 | 71.4 |
| cmfb_phase_margin | ° | ss_cold, -40 °C | 88.87 | 88.87 | 88.89 |
| cmfb_phase_margin | ° | ss_cold, 125 °C | 78.8 | 78.8 | 78.82 |
| cmfb_phase_margin | ° | ff_hot, -40 °C | 71.81 | 71.81 | 71.83 |
| cmfb_phase_margin | ° | ff_hot, 125 °C | 63.61 | 63.61 | 63.62 |
| servo_phase_margin | ° | tt, -40 °C | 76.84 | 76.84 | 76.84 |
| servo_phase_margin | ° | tt, 125 °C | 77.86 | 77.86 | 77.86 |
| servo_phase_margin | ° | ss_cold, -40 °C | 76.6 | 76.6 | 76.6 |
| servo_phase_margin | ° | ss_cold, 125 °C | 77.7 | 77.7 | 77.7 |
| servo_phase_margin | ° | ff_hot, -40 °C | 77.22 | 77.22 | 77.22 |
| servo_phase_margin | ° | ff_hot, 125 °C | 78.13 | 78.13 | 78.13 |
| noise | pA/√Hz | tt, 125 °C | 9.111 | 9.111 | 9.112 |
| noise | pA/√Hz | ss_cold, 125 °C | 9.246 | 9.246 | 9.246 |
| noise | pA/√Hz | ff_hot, 125 °C | 9.094 | 9.096 | 9.096 |
| hd3 | dBc | ss_cold | -63.38 | -63.23 | -63.23 |
| offset | mV | ss_cold, mean ± 3σ of 100 | 3.904 | 3.904 | 3.904 |
| offset | mV | ss_cold, mean ± 3σ of 100 | 3.904 | 3.904 | 3.904 |
| offset_yield |  | ss_cold, mean of 100 | 1 | 1 | 1 |
| power | mW | tt | 3.283 | 3.283 | 3.283 |
| model_noise | dB | tt | 0.07696 | 0.07696 | 0.07694 |
| short_function | % | tt | 0.9498 | 0.7549 | 0.7519 |
| short_function | % | ss_cold | 0.5899 | 0.418 | 0.418 |
| short_function | % | ff_hot | 3.705 | 3.909 | 3.913 |
| range_switch | µs | tt | 0.465 | 0.465 | 0.465 |
| range_switch | µs | ss_cold | 0.465 | 0.465 | 0.465 |
| range_switch | µs | ff_hot | 0.465 | 0.465 | 0.465 |
| short_transimpedance | kΩ | tt, -40 °C | 0.9724 | 0.9724 | 0.9724 |
| short_transimpedance | kΩ | tt, 125 °C | 1.038 | 1.038 | 1.038 |
| short_transimpedance | kΩ | ss_cold, -40 °C | 0.9983 | 0.9983 | 0.9983 |
| short_transimpedance | kΩ | ss_cold, 125 °C | 1.034 | 1.034 | 1.034 |
| short_transimpedance | kΩ | ff_hot, -40 °C | 0.9763 | 0.9763 | 0.9763 |
| short_transimpedance | kΩ | ff_hot, 125 °C | 1.04 | 1.04 | 1.04 |
| range_ratio |  | tt, -40 °C | 0.4993 | 0.4988 | 0.4988 |
| range_ratio |  | tt, 125 °C | 0.4999 | 0.5009 | 0.5009 |
| range_ratio |  | ss_cold, -40 °C | 0.5005 | 0.5026 | 0.5026 |
| range_ratio |  | ss_cold, 125 °C | 0.4997 | 0.5017 | 0.5017 |
| range_ratio |  | ff_hot, -40 °C | 0.4993 | 0.4983 | 0.4983 |
| range_ratio |  | ff_hot, 125 °C | 0.5009 | 0.5011 | 0.5011 |
| short_lower_edge | kHz | tt, -40 °C | 4.678 | 4.678 | 4.678 |
| short_lower_edge | kHz | tt, 125 °C | 3.943 | 3.943 | 3.943 |
| short_lower_edge | kHz | ss_cold, -40 °C | 3.427 | 3.427 | 3.427 |
| short_lower_edge | kHz | ss_cold, 125 °C | 2.831 | 2.831 | 2.831 |
| short_lower_edge | kHz | ff_hot, -40 °C | 6.852 | 6.852 | 6.852 |
| short_lower_edge | kHz | ff_hot, 125 °C | 5.711 | 5.711 | 5.711 |
| short_upper_edge | MHz | tt, -40 °C | 60.32 | 60.32 | 60.96 |
| short_upper_edge | MHz | tt, 125 °C | 43.66 | 43.65 | 43.95 |
| short_upper_edge | MHz | ss_cold, -40 °C | 44.47 | 44.47 | 44.94 |
| short_upper_edge | MHz | ss_cold, 125 °C | 32.46 | 32.46 | 32.7 |
| short_upper_edge | MHz | ff_hot, -40 °C | 79.95 | 79.95 | 80.3 |
| short_upper_edge | MHz | ff_hot, 125 °C | 58.45 | 58.45 | 58.57 |
| short_ota_phase_margin | ° | tt, -40 °C | 77.3 | 77.3 | 76.47 |
| short_ota_phase_margin | ° | tt, 125 °C | 74.44 | 74.44 | 73.74 |
| short_ota_phase_margin | ° | ss_cold, -40 °C | 84.64 | 84.64 | 83.79 |
| short_ota_phase_margin | ° | ss_cold, 125 °C | 81.87 | 81.87 | 81.18 |
| short_ota_phase_margin | ° | ff_hot, -40 °C | 68.99 | 68.99 | 68.18 |
| short_ota_phase_margin | ° | ff_hot, 125 °C | 65.91 | 65.91 | 65.22 |
| short_noise | pA/√Hz | tt, 125 °C | 13.22 | 13.22 | 13.23 |
| short_noise | pA/√Hz | ss_cold, 125 °C | 13.44 | 13.44 | 13.44 |
| short_noise | pA/√Hz | ff_hot, 125 °C | 13.14 | 13.14 | 13.14 |
| short_hd3 | dBc | ss_cold | -60.74 | -60.74 | -60.75 |
| short_power | mW | tt | 4.136 | 4.136 | 4.136 |

Most figures are equal to the last digit or move by less than their run-to-run noise. These moved further, each for a reason we could show.

- function and short_function moved by 0.2 percentage points, down where the channel's gain is under its target (tt, ss_cold) and up at ff_hot, where it is over. The old figures carried the 0.2 % loss of backward Euler after the harness's breakpoint and of linearizing, described above, and the new ones agree with the ac analysis at 2 MHz within 0.02 %. The residual now comes from the operating point with the tone on and agrees with the old 300 µs figure within 0.03 mV.
- hd3 in the long range moved by 0.15 dB, because the old window caught the servo's tail (above).
- range_ratio judges the worst of codes 0, 1, 2, 4, 8 and 15 and the searched code (W3). At the searched code it reads what it read before within 0.00008 (ratio_searched in each run's post.log).
- The OTA loop's margins fell by 0.5 to 0.8° and the short range's upper edge rose by up to 1 % with the redrawn wiring, whose wider metal adds about 70 fF to each virtual ground. The core's own margins fell by the same amount (`signoff run signoff/tia_core.toml`, 64.1 to 63.6° in the long range and 66.7 to 66.0° in the short one at ff_hot, 125 °C).

## Wiring of the feedback networks

The drawn networks' series wiring was about 89 Ω for A and 96 Ω for B on side n, from the rfb block's in pad through the four main segments to its out pad, and through the main switch for B. Most of it was 0.4 µm m2 links and single via1 and via2 cuts, about 6 % of a network, which capacitance-only extraction cannot see. The segments are now joined by lanes of m3 and m4 along the main row, each head taking a via1 array on its own m1 pad and an m2 riser to its lane, with via2 and via3 arrays where the two meet. The in and main straps come down onto the first segments on m3 between the switch columns and wider on m4, and every stripe of B's main switch has a column of via1 up to one m2 plate for the sources and one for the drains.

A first version ran two lanes over the segments' bodies and covered 50 to 85 % of each body with m3 and m4, 62 % on average for A and 76 % for B. Metal over some matched poly resistors and not others upsets their matching through stress and hydrogen passivation, here between the two networks whose ratio range_ratio judges, so the lanes were moved below and above the bodies. Nothing of ours now lies over a resistor body in the main row or either trim row, only the kit's own head contacts, which are alike on every unit. The gain_trim straps cross the main row on m2 and the trim rows on m3 in the 0.48 µm gaps between units, and the core's cmc riser, now 0.3 µm wide, runs in the gap that all three rows leave on the axis. Before this change the straps and the cmc riser crossed segments 8 and 9 and trim units 13 to 18 as well.

| network | before, Ω | after, side n, Ω | after, side p, Ω |
|---|---|---|---|
| A | 88.7 | 3.86 | 3.92 |
| B | 95.8 | 4.38 | 4.40 |
| B - A | 7.1 | 0.52 | 0.48 |

These come from a solve of the drawn m1 to m4 and via1 to via3 of build/layout/tia_core.gds on a 0.05 µm grid, at the kit's typical sheet and via resistances (the first resistance block of the extract style in sky130A.tech: m1 and m2 0.125 Ω/sq, m3 and m4 0.047 Ω/sq, 4.5 Ω a via1 cut, 3.41 Ω a via2 or via3 cut), with the resistor heads and the switch's stripes as terminals (scratch script, not kept). Side p is the mirror of side n except for its two top lanes. The figures are at typical metal and room temperature, and the trim branches' wiring, which a code adds in parallel, was not computed. `signoff run signoff/tia_core.toml` passed with the new wiring in a clean clone of 14cbd4f: DRC clean, LVS 201 devices and 16 ports, both core rows met and the layout's fault caught, at 42,324 µm² as before.
