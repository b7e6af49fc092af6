* The core's guesses of nodeset.inc, for the decks that place the core as xcore
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xcore.xota_x1)={vdd-0.8} v(xcore.xota_x2)={vdd-0.8}
.nodeset v(xcore.xrfb_range_b)={vdd*(1-short_range)} v(xcore.xrfb_range_on)={vdd*short_range}
