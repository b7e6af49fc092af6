* Operating-point guesses for the decks that place the channel as xdut.
* Without them every operating point of the extracted channel fails the
* direct Newton step and takes gmin stepping, about ten times as long. The
* outputs and inputs sit at vcm and the first stage's outputs a second-stage
* Vsg (about 0.8 V) below vdd, and the servo's integrator at its reference,
* 0.585 vdd. The range gates hold the deck's range, because from mid-rail
* their swing to it stalls Newton at -40 C. The names are the extracted
* core's, so a run on the schematic ignores the core's with a warning.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xdut.xcore.xota_x1)={vdd-0.8} v(xdut.xcore.xota_x2)={vdd-0.8}
.nodeset v(xdut.xcore.xrfb_range_b)={vdd*(1-short_range)} v(xdut.xcore.xrfb_range_on)={vdd*short_range}
.nodeset v(xdut.xservo.vref)={0.585*vdd} v(xdut.xservo.vint)={0.585*vdd} v(xdut.xservo.vo1)={0.585*vdd}
