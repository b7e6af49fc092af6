* power: idle supply current, averaged over a transient once settled
.include ../ip/tia.spice
.include harness.inc
.include nodeset.inc
.include solver.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1

.control
op
echo servo_vint = $&v(xdut.xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
save vsup#branch
tran 100n 60u
meas tran supply_current avg i(vsup) from=20u to=60u
let supply = -1000 * supply_current * @vsup[dc]
echo supply_mw = $&supply
.endc
.end
