* ac: transimpedance and band edges with the code found at 27 C
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
.include nodeset.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1

.control
.include trim_search.ctl
op
echo servo_vint = $&v(xdut.xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
ac dec 40 100 1e9
set wr_singlescale
set wr_vecnames
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata ac.txt zr zi
.endc
.end
