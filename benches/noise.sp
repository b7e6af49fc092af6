* noise: input-referred current noise with the mixer noiseless
.include ../ip/tia.spice
.include harness.inc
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
* 20 points a decade from 100 kHz, so 1 MHz is a point of the sweep
noise v(outp, outn) iin dec 20 100k 20meg
let out_noise = 1e6 * onoise_total
echo out_uv = $&out_noise
setplot previous
* input-referred spectrum, read at 1 MHz by the post and drawn for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
