* tia: argbeat-tia top level
.subckt tia vdd vss inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range
* the ota_out joins, where the loop benches place their probes
xcore vdd vss inp inn outp outn outp outn vcm ib_ota ib_cmfb gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia_core
xservo vdd vss outp outn inp inn ib_servo servo
xbias vdd vss ibias ib_ota ib_cmfb ib_servo bias
.ends tia
