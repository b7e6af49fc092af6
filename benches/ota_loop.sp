* ota_loop: differential loop gain through the feedback network, probe pair in antiphase
.include channel_loop.inc

.control
op
echo servo_vint = $&v(xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
set loop_phase = 180
* Broken at the OTA's outputs, the servo closes an inner loop of the opposite
* sign through the feedback resistors, so the loop reads -180 deg below the
* servo's corner. The OTA's own loop is swept from above the servo's band.
set loop_start = 100k
.include loop_runs.ctl
.endc
.end
