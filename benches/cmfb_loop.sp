* cmfb_loop: common-mode loop gain, the same probe pair driven in phase
.include channel_loop.inc

.control
op
echo servo_vint = $&v(xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
set loop_phase = 0
set loop_start = 100
.include loop_runs.ctl
.endc
.end
