* servo_loop: DC servo loop gain, probe pair at the servo's output pins
.include ../ip/tia_core.spice
.include ../ip/servo.spice
.include ../ip/bias.spice
.include harness.inc
.include solver.inc
.include nodeset_core.inc
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 0
xcore vdd 0 inp inn outp outn outp outn vcm ib_ota ib_cmfb gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia_core
xservo vdd 0 outp outn drive_p drive_n ib_servo servo
xbias vdd 0 ibias ib_ota ib_cmfb ib_servo bias

* probe pair between the servo's outputs and the virtual grounds
vxp drive_p inp dc 0 ac 0
ixp 0 drive_p dc 0 ac 0
vxn drive_n inn dc 0 ac 0
ixn 0 drive_n dc 0 ac 0

.control
op
echo servo_vint = $&v(xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
set loop_phase = 180
set loop_start = 100
.include loop_runs.ctl
.endc
.end
