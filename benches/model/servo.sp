* model block: the servo and its bias around an ideal 2 kOhm core
xservo vdd 0 sensep sensen inp inn ib_servo servo
xbias vdd 0 ibias ib_ota ib_cmfb ib_servo bias
* the core's 10 uA branches, ending near their diodes' voltage
rota_bias ib_ota 0 60k
rcmfb_bias ib_cmfb 0 60k
vsup vdd 0 {vdd}
iref 0 ibias dc 10u
vcm cm 0 {vdd/2}

* Virtual grounds at the common mode. The current through vhp is what the
* servo drives into inp.
vhp inp cm 0
vhn inn cm 0

* Ideal core: the differential output is 2 kOhm times the leakage (vleak, in
* amperes) plus the servo's differential current.
vleak leak 0 0
boutp outp cm v = 1000 * (v(leak) + (i(vhp) - i(vhn)) / 2)
boutn outn cm v = -1000 * (v(leak) + (i(vhp) - i(vhn)) / 2)

* drive for the servo's own transfer, in series with its inputs
vdrivep sensep outp dc 0 ac 0.5
vdriven sensen outn dc 0 ac 0.5 180

.control
op
let offset = 1000 * (v(outp) - v(outn))
echo servo_offset_mv = $&offset
set wr_singlescale
set wr_vecnames

* large-signal transfer, closed around the ideal core
dc vleak -150u 150u 0.5u
let vd = v(outp) - v(outn)
let isd = (i(vhp) - i(vhn)) / 2
wrdata servo_dc.txt vd isd

* transconductance from the servo's own input voltage to its current
ac dec 40 10 1g
let vr = real(v(sensep) - v(sensen))
let vi = imag(v(sensep) - v(sensen))
let ir = real((i(vhp) - i(vhn)) / 2)
let ii = imag((i(vhp) - i(vhn)) / 2)
wrdata servo_ac.txt vr vi ir ii

* output admittance at the virtual grounds
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 0
alter @vhp[acmag] = 0.5
alter @vhn[acmag] = 0.5
alter @vhn[acphase] = 180
ac dec 10 1meg 100meg
let yr = real((i(vhp) - i(vhn)) / 2)
let yi = imag((i(vhp) - i(vhn)) / 2)
wrdata servo_admittance.txt yr yi

* output noise of the ideal core, all of it the servo's
alter @vhp[acmag] = 0
alter @vhn[acmag] = 0
alter @vdrivep[acmag] = 0.5
alter @vdriven[acmag] = 0.5
noise v(outp, outn) vdrivep dec 40 10k 1g
setplot previous
wrdata servo_noise.txt onoise_spectrum
.endc
.end
