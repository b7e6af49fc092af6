* leakage_step: 50 uA of leakage stepped on under a beat tone, for the datasheet's curve
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
.include nodeset.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}
* beat tone, 2 MHz and 100 uA
iin inn inp dc 0 ac 1 sin(0 100u 2meg 0)
* leakage step at 5 us with a 100 ns edge, differential, in uA
.param leakage_ua=50
ileak inn inp dc 0 pwl(0 0 5u 0 5.1u {leakage_ua * 1e-6})

.control
.include trim_search.ctl
op
echo servo_vint = $&v(xdut.xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
save outp outn xdut.xservo.vint
tran 10n 320u 0 10n
let vint_end = v(xdut.xservo.vint)[length(time) - 1]
echo servo_vint_end = $&vint_end
linearize outp outn
let vdiff = v(outp) - v(outn)
* the range it ran in, on every row, as the channel bench writes it
let short_range = range_set + 0 * vdiff
set wr_singlescale
set wr_vecnames
wrdata leakage_step.txt vdiff short_range
.endc
.end
