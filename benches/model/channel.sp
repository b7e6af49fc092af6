* model block: the whole channel's output noise, for the comparison
.include ../../ip/tia.spice
.include ../harness.inc
.include ../nodeset.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1

.control
.include ../trim_search.ctl
op
set wr_singlescale
set wr_vecnames
noise v(outp, outn) iin dec 40 10k 1g
setplot previous
wrdata channel_noise.txt onoise_spectrum
.endc
.end
