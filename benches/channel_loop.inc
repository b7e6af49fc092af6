* channel built from its blocks, with a Tian probe in each ota_out join
.include ../ip/tia_core.spice
.include ../ip/servo.spice
.include ../ip/bias.spice
.include harness.inc
.include solver.inc
.include nodeset_core.inc
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 0
xcore vdd 0 inp inn outp outn drive_p drive_n vcm ib_ota ib_cmfb gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia_core
xservo vdd 0 outp outn inp inn ib_servo servo
xbias vdd 0 ibias ib_ota ib_cmfb ib_servo bias

vxp drive_p outp dc 0 ac 0
ixp 0 drive_p dc 0 ac 0
vxn drive_n outn dc 0 ac 0
ixn 0 drive_n dc 0 ac 0
