* range_switch: range changes with 50 uA of leakage nulled and a 2 MHz beat tone on
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
.include nodeset.inc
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

* Long to short at 6 us and back at 16 us, 2 ns edges through the 1 kOhm
* source. The edges must match --edges of the post in signoff/tia.toml. The
* first leaves 10 periods of settled tone before it, and each segment after an
* edge lasts 10 us, so that settling up to the row's 5 us is still followed by
* the 10 periods that the post takes as the new amplitude.
alter @vrange[pwl] = [ 0 0 6u 0 6.002u $supply 16u $supply 16.002u 0 ]

* The ceiling is period/50, the coarsest step the post accepts. The record is
* linearized at 5 ns, because a 10 ns grid trips the post's step check on the
* rounding of the printed times.
save outp outn xdut.xservo.vint
tran 5n 26u 0 10n
let vint_end = v(xdut.xservo.vint)[length(time) - 1]
echo servo_vint_end = $&vint_end
linearize outp outn
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata range_switch.txt vdiff
.endc
.end
