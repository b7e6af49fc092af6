* hd3: 1 MHz tone scaled to a differential output swing (0.8 Vpp unless set), with the leakage present
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
.option reltol=1e-5
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1 sin(0 200u 1meg 0)
ileak inn inp dc 50u

* differential output swing in Vpp, handed to .control
.param swing_vpp=0.8
.csparam swing_set={swing_vpp}

.control
.include trim_search.ctl
op
echo servo_vint = $&v(xdut.xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
ac lin 1 1e6 1e6
let amplitude = swing_set / 2 / mag(v(outp) - v(outn))
alter @iin[sin] = [ 0 $&amplitude 1e6 0 ]
save outp outn
tran 2n 20u 15u 2n
linearize outp outn
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vdiff
.endc
.end
