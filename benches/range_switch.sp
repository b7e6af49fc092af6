* range_switch: range changes with 50 uA of leakage nulled and a 2 MHz beat tone on
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1 sin(0 100u 2meg 0)
ileak inn inp dc 50u

.control
.include trim_search.ctl
op
set supply = $&v(vdd)
echo servo_vint = $&v(xdut.xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op

* long to short at 10 us and back at 30 us, 2 ns edges through the 1 kOhm source
alter @vrange[pwl] = [ 0 0 10u 0 10.002u $supply 30u $supply 30.002u 0 ]
save outp outn xdut.xservo.vint
tran 5n 50u 0 5n
let vint_end = v(xdut.xservo.vint)[length(time) - 1]
echo servo_vint_end = $&vint_end
linearize outp outn
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata range_switch.txt vdiff
.endc
.end
