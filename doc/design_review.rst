Design review
=============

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
     - channel (function) at ss_cold and ff_hot; each of these benches prints trim_code, which is 14 at ss_cold and 2 at ff_hot on the schematic.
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
     - The servo's gm1 pair and its PMOS mirror load have 896 µm² each and degenerated sources, for σ ≤ 2.0 mV and mean plus residual ≤ 1.5 mV, 7.5 mV in all. The run quoted in the README gave -4.0 to 4.5 mV for mean ± 3σ.
     - offset_mc (offset, offset_yield), 100 samples at ss_cold.
   * - R6
     - At ff, -40 °C and code 15 the feedback factor rises to 0.575 and the crossover moves up, so a design with 60° at tt has about 51° there.
     - risks a row
     - The Miller capacitors (4.6 pF) and nulling resistors (about 610 Ω) were set at ff, -40 °C and code 15, where the margin is 66.7° on the schematic.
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
     - channel (function) read 300 µs after the leakage step with the 2 MHz tone on.
   * - R9
     - A single Tian probe in one leg of a differential loop reads a mixture of the differential and common-mode loops.
     - weakens a check
     - A pair of probes, one in each ota_out join, driven in antiphase for the differential loop and in phase for the common-mode loop; the servo loop has its pair at the servo's outputs.
     - ota_loop, cmfb_loop and servo_loop; ``tests/test_tian.py`` checks the pair on a two-pole loop of known margin in both modes.
   * - R10
     - The high-pass corner spreads from 0.57 to 1.77 times its typical value, so 15 kHz at tt reaches 26.6 kHz at ff, -40 °C.
     - minor
     - The servo's high-pass corner is about 9.4 kHz at tt, and the lower edge 8.1 kHz in the ac bench.
     - ac (lower_edge) at both temperature ends of every corner.
   * - R11
     - Once the core is extracted it is one flat subcircuit, so no deck could break the OTA or CMFB loop inside it.
     - blocks a row
     - tia_core brings the OTA outputs out on ota_outp and ota_outn, apart from outp and outn, and tia joins them. The loop benches build the channel from tia_core, servo and bias with the probes in those joins.
     - ota_loop and cmfb_loop (``benches/channel_loop.inc``).
   * - R12
     - Two targets one range cell apart cannot be told apart through a Hann window, and off-centre bins add scalloping.
     - weakens a check
     - Targets on bin centres with a rectangular window, each SNR read at its own bin against a floor away from both targets and the leakage.
     - Not built yet: the model stands in ``signoff/pending``.
   * - R13
     - A leakage tone at 40 kHz sits in the pass band, so no compliant channel would show it nulled.
     - weakens a check
     - The leakage tone is at 2 kHz and is reported against its unnulled 100 mV.
     - Not built yet: the model stands in ``signoff/pending``.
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
