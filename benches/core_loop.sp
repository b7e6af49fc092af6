* core_loop: differential loop gain of the drawn core alone, probe pair in antiphase
.include ../ip/tia_core.spice
.include ports.inc
.include solver.inc
.include nodeset_core.inc
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 0
xcore vdd 0 inp inn outp outn drive_p drive_n vcm ib_ota ib_cmfb gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia_core

* bias currents in place of the bias tree's mirrors, 10 uA each
iota 0 ib_ota dc 10u
rota ib_ota 0 10meg
icmfb 0 ib_cmfb dc 10u
rcmfb ib_cmfb 0 10meg

* probe pair in the ota_out joins
vxp drive_p outp dc 0 ac 0
ixp 0 drive_p dc 0 ac 0
vxn drive_n outn dc 0 ac 0
ixn 0 drive_n dc 0 ac 0

.control
op
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op
let common_op = (v(outp) + v(outn)) / 2
echo common_op_v = $&common_op
set loop_phase = 180
set loop_start = 100
.include loop_runs.ctl
.endc
.end
