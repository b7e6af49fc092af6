* hd3: 1 MHz tone scaled to a differential output swing (0.8 Vpp unless set), with the leakage present
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
.include nodeset.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
.option reltol=1e-5
vsup vdd 0 {vdd}
ileak inn inp dc 50u

* The tone is two sines of half the amplitude, the second starting half a
* period later (its 180 degrees put it in phase with the first). Their sum
* starts from zero and carries no net charge, so the servo does not answer
* with a slow tail that drifts through the window and leaks into the third
* harmonic.
iin inn inp dc 0 ac 1 sin(0 100u 1meg 0)
iin_late inn inp dc 0 sin(0 100u 1meg 0.5u 0 180)

* differential output swing in Vpp, handed to .control
.param swing_vpp=0.8
.csparam swing_set={swing_vpp}

.control
.include trim_search.ctl
op
echo servo_vint = $&v(xdut.xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op

* tone amplitude, half on each source
ac lin 1 1e6 1e6
let amplitude = swing_set / 4 / mag(v(outp) - v(outn))
alter @iin[sin] = [ 0 $&amplitude 1e6 0 ]
alter @iin_late[sin] = [ 0 $&amplitude 1e6 0.5u 0 180 ]

* HD3 is taken over the last 5 periods, from 3 us, when it is within 0.05 dB
* of its settled value. Keep the ceiling at 10 ns, where every step is the
* ceiling. Above it the reltol step control cuts some steps, and linearizing
* the uneven steps moves HD3 (by 0.3 dB in the short range at 12.5 ns).
save outp outn
tran 10n 8u 3u 10n
linearize outp outn
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vdiff
.endc
.end
