* The cells of bench ac
* tia_core, extracted by Magic
.subckt tia_core vdd vss inp inn outp outn ota_outp ota_outn vcm ib_ota ib_cmfb gain_trim0 gain_trim1 gain_trim2 gain_trim3
.ends tia_core

* servo
.subckt servo vdd vss outp outn inp inn ib
.ends servo

* bias
.subckt bias vdd vss ibias ib_ota ib_cmfb ib_servo
.ends bias
