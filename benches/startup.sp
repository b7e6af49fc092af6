* startup: supply ramp from every node at 0 V with the leakage present
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iin inn inp dc 0 ac 1
ileak inn inp dc 0 pwl(0 0 10u 50u)

.control
.include trim_search.ctl

* vcm, the range and the reference ramp with the supply, and the trim bits
* follow it
let vcm_level = @vvcm[dc]
let range_level = @vrange[dc]
alter @vvcm[pwl] = [ 0 0 10u $&vcm_level ]
alter @vrange[pwl] = [ 0 0 10u $&range_level ]
alter @iref[pwl] = [ 0 0 10u 10u ]
save outp outn vcm
tran 100n 400u 0 100n uic
* settled once the output common mode is within 50 mV of vcm and the
* differential output within 10 mV of zero, for good
let common_error = abs((v(outp) + v(outn)) / 2 - v(vcm))
let differential = abs(v(outp) - v(outn))
let unsettled = (common_error gt 0.05) | (differential gt 0.01)
meas tran still_unsettled find unsettled at=399.9u
meas tran settle_time when unsettled=0.5 fall=last
if still_unsettled gt 0.5
  let settle_time = 400u
end
let settle = settle_time * 1e6
echo settle_us = $&settle
.endc
.end
