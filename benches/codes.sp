* codes: transimpedance at 1 MHz at every gain trim code, at the corner's own temperature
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

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set trim_set = $code
  .include set_code.ctl
  ac lin 1 1e6 1e6
  let z_kohm = mag(v(outp) - v(outn)) / 1000
  echo z_code{$code}_kohm = $&z_kohm
end
.endc
.end
