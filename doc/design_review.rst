Design review
=============

Review of the plan
------------------

The plan of argbeat-tia was read against its requirements before any design work, by readers who had no part in it. They worked concrete cases through it at the worst corner and reported only faults they could show with a failing case. The plan was fixed before the circuits were written. The table keeps each finding, how severe it was, the fix taken and the bench or test that covers it. Bench names refer to ``signoff/tia.toml``; a row name in parentheses is a row of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix taken
     - covered by
   * - R1
     - The channel bench ran at code 8. At ss, 1.62 V, -40 °C with high resistors the feedback is about 10 % high and the beat gain fails its 10 % limit, while ff, 1.98 V, 125 °C sits near -10 %.
     - blocks a row
     - Every bench that judges gain (channel, ac, noise, hd3, offset_mc) runs the 27 °C trim search of ``benches/trim_search.ctl`` first, and startup uses it too. The trim spans +25 % to -13 % in 2.4 % steps.
     - channel (function) at ss_cold and ff_hot; each of these benches prints trim_code, which is 14 at ss_cold and 2 at ff_hot, on the schematic and on the extracted core.
   * - R2
     - From an all-zero start the input pair is off, the PMOS loads hold the first-stage outputs at vdd and the output sinks hold the outputs at 0 V. A CMFB that only trims the loads or the tail cannot leave that state.
     - blocks a row
     - The CMFB's error pair has PMOS inputs, so it conducts with its sense node at 0 V, and drives NMOS sinks on the first-stage outputs through a subtracting mirror. From a cold start the sinks reach about 6.7 times their nominal current and overpower the loads with the input pair off.
     - startup (startup) from every node at 0 V with a 10 µs supply ramp, at every corner.
   * - R3
     - A failed operating point turns silently into ngspice's 10 µs transient, too short for the servo, so a Monte Carlo sample keeps tens of millivolts of leakage and the trim search can pick a wrong code.
     - weakens a check
     - ``[spice] init`` gives the fallback transient 1 ms (``optran``). Benches that start from an operating point print the servo's integrator voltage (servo_vint) and the output offset there (offset_op_mv or vos_mv).
     - offset_mc, ac, noise, channel, hd3, power and the loop benches print both; the run log notes an operating point that only the transient fallback found.
   * - R4
     - A signed maximum of gain error and residual passes a gain 12 % low with a +0.8 % residual.
     - makes a check meaningless
     - error_pct is 100 · max(\|Z/2.0 kΩ − 1\|, \|v_res\|/100 mV), both terms as magnitudes.
     - ``tests/test_measure.py``: gain -12 % with residual +0.5 % prints 12.
   * - R5
     - A budget of 9.5 mV against the 10 mV offset limit sits inside the scatter of a 100-sample estimate of mean ± 3σ, about 0.6 mV.
     - risks a row
     - The servo's gm1 pair and its PMOS mirror load have 896 µm² each and degenerated sources, for σ ≤ 2.0 mV and mean plus residual ≤ 1.5 mV, 7.5 mV in all. The extracted run quoted in the README gave -3.77 to 4.44 mV for mean ± 3σ.
     - offset_mc (offset, offset_yield), 100 samples at ss_cold.
   * - R6
     - At ff, -40 °C and code 15 the feedback factor rises to 0.575 and the crossover moves up, so a design with 60° at tt has about 51° there.
     - risks a row
     - The Miller capacitors (4.6 pF) and nulling resistors (about 610 Ω) were set at ff, -40 °C and code 15, where the margin is 66.9° on the schematic and 66.3° on the extracted core (the README's runs).
     - ota_loop (ota_phase_margin) at codes 0 and 15, at both temperature ends of every corner.
   * - R7
     - With Cint returned to vss the integrator starts at 0 V and must slew about 1.1 V, which alone takes 160 to 230 µs at ss_cold.
     - risks a row
     - Cint returns to the node that sets Gm2's other gate, so the integrator powers up near its operating point.
     - startup (startup) at ss_cold.
   * - R8
     - A bare weak-inversion gm1 is linear over only ±52 mV at -40 °C, so the beat tone cuts its effective gain about five times and leaves a residual of several millivolts.
     - risks a row
     - gm1 sees 0.4 of the output difference through a 150k-200k-150k ladder and has 42 kΩ of degeneration a side, so it stays linear to 0.7 V at the outputs. Its load is a cascoded, degenerated PMOS mirror.
     - channel (function) with the 2 MHz tone on and 50 µA of leakage held from the operating point; startup (startup) for the servo's settling to the leakage.
   * - R9
     - A single Tian probe in one leg of a differential loop reads a mixture of the differential and common-mode loops.
     - weakens a check
     - A pair of probes, one in each ota_out join, driven in antiphase for the differential loop and in phase for the common-mode loop; the servo loop has its pair at the servo's outputs.
     - ota_loop, cmfb_loop and servo_loop; ``tests/test_tian.py`` checks the pair on a two-pole loop of known margin in both modes.
   * - R10
     - The high-pass corner spreads from 0.57 to 1.77 times its typical value, so 15 kHz at tt reaches 26.6 kHz at ff, -40 °C.
     - minor
     - The servo's high-pass corner is about 9.4 kHz at tt, and the lower edge 8.07 kHz in the ac bench on the extracted core.
     - ac (lower_edge) at both temperature ends of every corner.
   * - R11
     - Once the core is extracted it is one flat subcircuit, so no deck could break the OTA or CMFB loop inside it.
     - blocks a row
     - tia_core brings the OTA outputs out on ota_outp and ota_outn, apart from outp and outn, and tia joins them. The loop benches build the channel from tia_core, servo and bias with the probes in those joins.
     - ota_loop and cmfb_loop (``benches/channel_loop.inc``).
   * - R12
     - Two targets one range cell apart cannot be told apart through a Hann window, and off-centre bins add scalloping.
     - weakens a check
     - Targets on bin centres (666 and 667, 99.90 and 100.05 m) with a rectangular window. Each SNR is read at its own bin against the mean power of the bins within 64 of the targets, at least 8 bins clear of them and of their IM3 products at 665 and 668.
     - model bench (``argbeat/model.py``); ``tests/test_chirp.py``: two bin-centred tones of unequal level read back within 0.1 dB, in both orders; ``tests/test_model.py``: each target read at its own bin with the levels swapped.
   * - R13
     - A leakage tone at 40 kHz sits in the pass band, so no compliant channel would show it nulled.
     - weakens a check
     - The leakage tone is at 2 kHz and is reported against its unnulled 100 mV, both from the servo's response (model_leak_db) and from the range profile's first two bins (model_leak_profile_db).
     - model bench: -13.7 dB at tt, -11.5 dB at ss_cold and -15.6 dB at ff_hot (``signoff sim`` of the model bench, 2026-12-20, commit cb1ef76, extracted core).
   * - R14
     - The standard PMOS threshold near 1.1 V at ss, -40 °C puts the first-stage output below the input pair's tail at 1.62 V.
     - risks a row
     - Every PMOS in the signal path is pfet_01v8_lvt. The first-stage outputs sit at about 0.8 V at ss, 1.62 V, -40 °C, with the tail near 0.17 V.
     - channel (function) and hd3 (hd3) at ss_cold.
   * - R15
     - Noise on the node that Gm2 compares the integrator against becomes input current through Gm2.
     - minor
     - The reference node is 0.585 vdd from a divider with 30 pF of gate capacitance on it, about 3.6 nV/√Hz at 1 MHz and 125 °C, and Gm2 has one tail so that the tail's noise is common mode.
     - noise (noise) at 125 °C.

Review of the first cut
-----------------------

The first cut (every block as a schematic, at all three corners) was read from its netlists, benches and one clean CI run, without changing a circuit. The findings below were fixed before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix taken
     - covered by
   * - S1
     - The kit's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 µm and MIM units of at most 30 µm a side, but Rf and Rz were 2 µm wide, the trim branches and CMFB sense resistors 1 µm, and the Miller capacitors 48 µm a side.
     - blocks the layout
     - Every drawn passive is at a generator width or in equal MIM units: main feedback segments 5.73 µm, trim units and CMFB sense segments 0.69 µm, nulling resistors 2.85 µm, Miller capacitors four 24 µm units (``doc/design_notes.md``, "Passives in drawable units").
     - lvs of tia_core in ``signoff/tia_core.toml`` (match).
   * - S2
     - The estimated wire loads inside ota and tia_core are ideal capacitors, which LVS refuses and which the extraction would count twice.
     - blocks the layout
     - Removed from the drawn cells; the extraction supplies the core's wiring. The schematic-only servo and bias tree carry wire-load estimates of their own.
     - lvs of tia_core; every row of ``signoff/tia.toml`` runs on the extracted core.
   * - S3
     - The channel peaks below the band, by 7 to 12 % between 21 and 45 kHz, because the servo loop's phase falls to about -116° by 30 kHz (ac and servo_loop data of the first cut's CI run, replotted).
     - minor (no row)
     - Printed by the ac bench as z_100k_kohm and peak_pct (highest point at or below 100 kHz against 1 MHz). On the extracted core the peak is 9.7 % at ss_cold, -40 °C (the extracted run of the README's table). A flatter servo is later work.
     - ac; ``tests/test_measure.py`` checks both figures on a Q = 1 high-pass of known peak.
   * - S4
     - The top of the band sags: 1.75 kΩ at 20 MHz at ss_cold on the schematic, before extraction (ac data of the first cut's CI run).
     - minor (no row)
     - Printed as z_20m_kohm: 1.72 kΩ at ss_cold, 125 °C on the extracted core (the extracted run of the README's table), 14 % under 2.0 kΩ.
     - ac.
   * - S5
     - The servo has little range past 50 µA of leakage: at ss_cold the residual grows from 0.43 mV at 50 µA to 35 mV at 100 µA (channel bench of the first cut on a copy with the leakage step raised).
     - minor
     - No circuit change. The residual against leakage is a make target, and the datasheet states the range: the residual stays under 1 mV up to 60 µA and the function row's 10 % holds up to 80 µA at ss_cold.
     - ``make sweep-leak`` (``doc/sweeps/leak.md``, extracted core) and the model's servo curve.
   * - S6
     - The README's block diagram joined inp to outp, while the netlist joins outn to inp and outp to inn.
     - minor
     - Drawn as built.
     - README.
   * - S7
     - ``.ci/run`` only checked for its tools and installed none of them.
     - minor
     - It installs make with apt (and Debian's ngspice, Magic, Netgen or KLayout where the machine lacks its own), then stops with a message naming any tool still missing, signoff and the kit included.
     - ``.ci/run`` on a clean clone.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix taken
     - covered by
   * - T1
     - A resistor drawn as four series segments keeps four pairs of heads once extracted, so the layout comes out about 34 % higher than a schematic that holds one long device (operating points of both forms at tt), and at ss_cold the trim would top out.
     - blocks a row
     - Each drawn resistor is written on the schematic as the same segments, each sized with its own heads. The trim search lands on code 8 at tt, 14 at ss_cold and 2 at ff_hot, on the schematic and on the extracted core alike (the README's two runs).
     - trim_code printed by the ac bench at every corner; transimpedance on the extracted core; ``tests/test_trim_search.py``.
   * - T2
     - With the core's layout key set, every deck simulates the netlist extracted from the built GDS, so a fault planted in the schematic alone never reaches a row, and a patched script without a build step leaves LVS reading the old GDS.
     - blocks the faults check
     - The layout script writes ``build/layout/tia_core.gds`` relative to the project's root, and the layout's fault (one unit of the input quad wired to the other side of the pair) sets ``build = "make layout"``. ``make layout`` always draws afresh. Both circuit faults are in the schematic blocks (the bias tree and the servo), which the benches simulate as written.
     - the faults check of ``signoff/tia_core.toml``, which LVS catches; the faults check of ``signoff/tia.toml``, where the power and noise rows catch the two circuit faults.
   * - T3
     - ``make test`` ran pytest, whose trim-search test calls ``signoff sim`` on the ac bench, before any GDS existed on a clean clone.
     - blocks every row in CI
     - ``make test`` depends on ``make layout`` first.
     - ``.ci/run`` on a clean clone.

Findings while building the model
---------------------------------

The channel model was built after the core was drawn. Running it against the benches turned up three points, none of which moves a row. Each is recorded with its run in ``doc/design_notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix taken
     - covered by
   * - M1
     - HD3 is judged only at ss, 1.62 V, -40 °C, but the model's cubic term gave -53.3 dBc at ff_hot, and the hd3 bench there gave -53.5 dBc against -63.3 dBc at ss_cold. The -50 dBc limit holds with 3.5 dB to spare, and the -60 dBc goal does not.
     - minor (no row)
     - The datasheet quotes the ff_hot figure as the maximum. The circuit is unchanged.
     - model bench at ff_hot (model_hd3_dbc); the hd3 bench at ff_hot, run outside CI with ``signoff sim``.
   * - M2
     - The ADC samples the channel without an anti-alias filter, so the channel's noise up to its upper edge folds into the band. At tt the floor near the targets is 4.4 µV a bin with folding and 2.7 µV without.
     - minor (no row)
     - The model draws its noise on a grid eight times finer and decimates, so the SNR it prints includes the folding. The datasheet advises a filter ahead of the ADC.
     - model bench (model_snr_car_db, model_snr_bicycle_db).
   * - M3
     - The 2 kHz leakage beat lies only four times under the servo's 8 kHz edge, so 14 dB of it remains, and through a rectangular window its skirt sits above the noise out to about bin 100. A floor read over the whole profile gave the bicycle 8.1 dB of SNR at tt.
     - weakens a check
     - The floor is the mean of the bins within 64 of the targets, clear of them and of their IM3 products, as a radar's detector reads its reference cells.
     - ``tests/test_model.py`` (the floor keeps clear of the targets and stays near them); model bench.

Review of the second plan
-------------------------

The second plan (a short range, power-down, a quieter channel and the whole channel drawn) was read against the specification and the netlists as built, with cases worked by hand from the kit's model cards. Its findings P1, P2, P3 and P5 concern power-down and are taken up with it. The short range brought P4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix taken
     - covered by
   * - P4
     - A short range built from a trimmed network A beside an untrimmed 1 kΩ branch is -8 to +7 % off at the res corners and still passes a ±10 % row, and a slip that sticks one of B's trim gates off fails short_transimpedance at one corner at most.
     - weakens a check
     - Network B is a copy of A with its own four trim branches, gated by the long range's code and short_range through static gates in rfb, so one 27 °C trim serves both ranges. The row range_ratio holds Z_short / Z_long at 1 MHz within 0.500 ± 1.5 % at every corner and both temperature ends, after one trim search (since W3, at codes 0, 1, 2, 4, 8, 15 and the searched code). The planted fault range_gate_bit_slip (B's bit-1 gate reads gain_trim2, in the schematic and the layout alike) is aimed at it.
     - range_ratio: 0.4993 to 0.5009 at every corner and both temperature ends, extracted core (the run of the README's Results). The faults check of ``signoff/tia.toml``: range_gate_bit_slip caught by range_ratio (0.5156 at ff_hot, 125 °C, two of six values outside, same run). The long range does not use B, so the slip moves the short range's Z by the ratio's 2.9 % there, to about 1.07 kΩ, inside short_transimpedance's ±10 %.

Review of the signed-off channel
--------------------------------

The channel as signed off was read from its netlists, benches, tests and documents, from one clean-clone CI run, from every row at seven crossed corners on the extracted core, and from scratch decks. No circuit was changed by the review itself. V3 and V8 concern supply rejection and the reference filter, and stay open until power-down lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix taken
     - covered by
   * - V1
     - The phase-margin measurement read 218.8° for a two-pole loop with its sign swapped, which passes every margin row.
     - weakens a check
     - ``measure.phase_margin`` refuses a loop whose phase at the lowest frequency lies outside -95° to +85°, the band of negative feedback with room for an integrator's lag. Broken at the OTA's outputs, the OTA's loop reads -179° at 100 Hz because the servo then closes a loop of the opposite sign through the feedback resistors (``doc/design_notes.md``, "OTA loop below the servo's corner"), so ota_loop is swept from 100 kHz. The other loops are swept from 100 Hz.
     - ``tests/test_measure.py``: the swapped two-pole loop and a swapped integrator fail, the right-signed ones give their closed-form margins; every loop bench.
   * - V2
     - The noise bench printed 0 when 1 MHz was not a point of its sweep, and 0 passes the noise row.
     - weakens a check
     - The noise bench's post reads the spectrum that the deck writes and interpolates it at 1 MHz in log frequency and log density. A sweep that misses 1 MHz, a garbled file or a density that is not positive fails the run.
     - ``tests/test_post.py`` and ``tests/test_measure.py``; noise (noise, short_noise).
   * - V3
     - At ss, 1.62 V, -40 °C the vref filter's PMOS capacitor is out of inversion and gives about 5 pF of its 19 pF.
     - risks a row
     - Open. The filter is changed with power-down, which also touches the servo's reference, and the psrr row comes with it.
     - ``signoff/pending`` (psrr).
   * - V4
     - ``tests/test_model.py`` asserted the weak target's bin on a value it had set itself, and ``tests/test_plots.py`` skipped a missing input.
     - weakens a check
     - The model test checks the SNR that the profile gives at the weak target's bin, in both orders of the levels, and ``argbeat.plots draw`` fails on a missing named input, which the test asserts.
     - The tests themselves.
   * - V5
     - The README did not open with its results, and gave no set-up and test commands near the top.
     - minor
     - The README opens with the IP, its block diagram and its results, then the two commands that set up and test it.
     - README.
   * - V6
     - The three sweep tables named a commit with uncommitted changes, so no commit reproduced them.
     - minor
     - The three sweeps were run again in a clean checkout of commit 93cd124 and the datasheet's curves in one of ca338aa (both with the circuits, benches and layout of be5a4b9), and each table and picture names its run. The datasheet's figures come from runs in a clean checkout of be5a4b9, and it names them.
     - ``doc/sweeps/``, ``doc/img/``, ``doc/datasheet.md``.
   * - V7
     - The leakage beat was judged only in the model.
     - minor
     - The ac bench prints z_2k_db, the transimpedance at 2 kHz against 1 MHz. The datasheet sets it beside the model's leakage figure.
     - ac; ``tests/test_measure.py`` (a first-order high-pass of known level at 2 kHz).
   * - V8
     - Supply rejection was not measured. 1 V of ripple moved the differential output by 20 mV at 100 kHz at ss_cold (-32.0 dB).
     - minor (no row)
     - Open. The psrr bench and row come with power-down.
     - ``signoff/pending`` (psrr).

Review of the short range
-------------------------

The short range as signed off was read from its benches, measurements, layout and datasheet. Each finding below has its failing case and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix taken
     - covered by
   * - W1
     - range_switch judged each segment against its own last periods, so with the range pin held low both edges read 0 µs and the row passed.
     - makes a check meaningless
     - ``measure.range_switch`` takes each edge's expected amplitude ratio, new over old (0.5 and 2 for the bench), and fails the run when the settled amplitude after an edge over the one before it misses by more than 5 %. The segment before the first edge needs ten settled periods of its own for that reference.
     - ``tests/test_measure.py`` and ``tests/test_post.py``: a record of constant gain fails, so do the ratios given swapped and a miss of 5.2 %, and 4.8 % passes. range_switch (range_switch) at every corner read ratios of 0.4995 to 0.5011 and 1.9960 to 2.0021 (clean clone of 14cbd4f, ``signoff run signoff/tia.toml``).
   * - W2
     - Each feedback network's wiring was about 79 Ω (A) and 87 Ω (B) at typical sheet and via resistance, which capacitance-only extraction cannot see: about 6 % of a network, two trim steps lost at ss with high passives, and +0.26 % on range_ratio from A and B being unequal.
     - risks a row
     - The series paths run on wide m3 and m4 lanes with via arrays, below and above the resistor bodies, and B's main switch reaches two m2 plates through via1 columns. No metal of ours lies over a resistor body, so A and B see the same. Wiring is 3.86 Ω for A and 4.38 Ω for B on side n and 3.92 and 4.40 Ω on side p.
     - A solve of the drawn GDS at the kit's sheet and via resistances (scratch script, ``doc/design_notes.md``, "Wiring of the feedback networks"). No row sees wire resistance. ``signoff run signoff/tia_core.toml`` in a clean clone of 14cbd4f (DRC, LVS, both core rows, the layout's fault).
   * - W3
     - The searched codes (8, 14 and 2) never turn on B's bit 0, so a slip there passed every row.
     - weakens a check
     - The range_ratio bench writes Z in both ranges at codes 0, 1, 2, 4, 8 and 15 and at the searched code, and its post prints the ratio farthest from 0.5, which the row judges.
     - range_ratio (range_ratio): 0.4983 to 0.5026 over the seven codes at every corner and both temperature ends, and range_gate_bit_slip caught with all six values outside (0.4859 to 0.5157), both in the 14cbd4f run. ``tests/test_measure.py`` and ``tests/test_post.py`` for the worst pick in both orders and the garbled tables.
   * - W4
     - The datasheet set the long range's upper edge at tt, 27 °C beside a short-range figure at -40 °C.
     - minor
     - The datasheet quotes both ranges under the same conditions, and its application note compares the upper edges at tt, -40 °C.
     - ``doc/datasheet.md``.
   * - W5
     - The documents left the ADC load's connection unsaid, gave 0.8 Vpp full scale at every frequency and placed the leakage range at ss_cold alone.
     - minor
     - Each is now stated as it holds.
     - README, ``doc/datasheet.md``.
