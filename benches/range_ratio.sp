* range_ratio: transimpedance at 1 MHz in both ranges after one trim search
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1

.control
.include trim_search.ctl
op
set supply = $&v(vdd)
echo servo_vint = $&v(xdut.xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op

* long range
alter @vrange[dc] = 0
ac lin 1 1e6 1e6
let z = mag(v(outp) - v(outn))
set z_long = $&z
let z_kohm = z / 1000
echo z_long_kohm = $&z_kohm

* short range, the same code
alter @vrange[dc] = $supply
ac lin 1 1e6 1e6
let z = mag(v(outp) - v(outn))
let z_kohm = z / 1000
echo z_short_kohm = $&z_kohm
let ratio = z / $z_long
echo ratio = $&ratio
.endc
.end
