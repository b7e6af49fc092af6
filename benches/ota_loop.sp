* ota_loop: differential loop gain through the feedback network, probe pair in antiphase
.include channel_loop.inc

.control
op
echo servo_vint = $&v(xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
set loop_phase = 180
.include loop_runs.ctl
.endc
.end
