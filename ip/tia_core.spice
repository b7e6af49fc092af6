* tia_core: the drawn core, OTA, CMFB and feedback network
.subckt tia_core vdd vss inp inn outp outn ota_outp ota_outn vcm ib_ota ib_cmfb gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range
xota vdd vss inp inn ota_outp ota_outn cmc ib_ota short_range ota
xcmfb vdd vss outp outn vcm cmc ib_cmfb cmfb
xrfb vdd vss inp inn outp outn gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range rfb
.ends tia_core
