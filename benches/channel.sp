* channel: beat tone through the whole channel with the leakage (50 uA unless set) nulled
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
.include nodeset.inc
* At the default reltol the operating point stops with the integrator up to
* about 1 mV off, which the servo then settles over some 40 us. At 1e-4 the
* output starts within 10 uV of its settled mean.
.option reltol=1e-4
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}

* Beat tone, 2 MHz and 100 uA, from two halves. The second starts half a
* period late in phase with the first, so the tone carries no net charge and
* the servo, whose corner sits near 8 kHz, is left no slow tail to settle.
iin inn inp dc 0 ac 1 sin(0 50u 2meg 0)
iin_late inn inp dc 0 sin(0 50u 2meg 250n 0 180)

* leakage, differential, in uA, held from the operating point on; the
* startup bench judges how the servo settles to it
.param leakage_ua=50
ileak inn inp dc {leakage_ua * 1e-6}

.control
.include trim_search.ctl
save outp outn xdut.xservo.vint
* A 10 ns ceiling (50 points a period) keeps the tone's amplitude within
* 0.01 % of a run at 2 ns and reltol 1e-5. The post's window, from 1.5 us,
* is settled.
tran 10n 6.5u 0 10n
let vint_op = v(xdut.xservo.vint)[0]
echo servo_vint = $&vint_op
let offset_op = 1000 * (v(outp)[0] - v(outn)[0])
echo offset_op_mv = $&offset_op
let vint_end = v(xdut.xservo.vint)[length(time) - 1]
echo servo_vint_end = $&vint_end
* The record keeps the simulator's own steps. After the tone's breakpoints
* they no longer fall on a 10 ns grid, and linearizing onto one took 0.16 %
* off the tone.
let vdiff = v(outp) - v(outn)
* the range that the post judges the gain against, on every row
let short_range = range_set + 0 * vdiff
set wr_singlescale
set wr_vecnames
wrdata channel.txt vdiff short_range
.endc
.end
