* offset_mc: one mismatch sample, trimmed, with 50 uA of leakage
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
.include nodeset.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1
ileak inn inp dc 50u
* Z at 1 MHz and the offset come from one ac run and the operating point
* that it keeps
.option keepopinfo

.control
.include trim_search.ctl
ac lin 1 1e6 1e6
let z = mag(v(outp) - v(outn))
let z_kohm = z / 1000
echo z_1mhz_kohm = $&z_kohm
set z_ohm = $&z

setplot previous
echo servo_vint = $&v(xdut.xservo.vint)
let offset = 1000 * (v(outp) - v(outn))
echo vos_mv = $&offset
let common_error = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo cm_error_mv = $&common_error
let in_window = (abs($z_ohm / 2000 - 1) le 0.1) & (abs(common_error) le 50)
echo in_window = $&in_window
.endc
.end
