* model block: the core and its bias without the servo, mixer in, ADC load out
.include ../harness.inc
.include ../nodeset_core.inc
xcore vdd 0 inp inn outp outn outp outn vcm ib_ota ib_cmfb gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia_core
xbias vdd 0 ibias ib_ota ib_cmfb ib_servo bias
* the servo's 10 uA branch, ending near its diode's voltage
rservo_bias ib_servo 0 60k
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1 sin(0 0 1meg 0)
.option reltol=1e-5

.control
.include ../trim_search.ctl
op
let offset = 1000 * (v(outp) - v(outn))
echo core_offset_mv = $&offset
set wr_singlescale
set wr_vecnames

* closed-loop transimpedance
ac dec 40 1k 1g
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata core_ac.txt zr zi

* output noise with the mixer's resistor silent
noise v(outp, outn) iin dec 40 10k 1g
setplot previous
wrdata core_noise.txt onoise_spectrum

* 1 MHz at 0.8 Vpp differential out, for the cubic term
ac lin 1 1e6 1e6
let amplitude = 0.4 / mag(v(outp) - v(outn))
alter @iin[sin] = [ 0 $&amplitude 1e6 0 ]
save outp outn
tran 1n 6u 2u 1n
linearize outp outn
let vdiff = v(outp) - v(outn)
wrdata core_tran.txt vdiff
.endc
.end
