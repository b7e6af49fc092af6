* range_ratio: transimpedance at 1 MHz in both ranges, at several trim codes, after one trim search
.include ../ip/tia.spice
.include harness.inc
.include solver.inc
.include nodeset.inc
xdut vdd 0 inp inn outp outn vcm ibias gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range tia
vsup vdd 0 {vdd}
iin inn inp dc 0 ac 1

.control
.include trim_search.ctl
op
echo servo_vint = $&v(xdut.xservo.vint)
let offset_op = 1000 * (v(outp) - v(outn))
echo offset_op_mv = $&offset_op

* Codes 1, 2, 4 and 8 turn on one bit of network B each, 0 and 15 none and
* all, and the searched code is the one in use. The post takes the worst
* ratio of them.
set supply = $&v(vdd)
echo code z_long z_short searched > range_ratio.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let searched = $code eq $trim_best
  set searched = $&searched
  let wanted = searched | ($code eq 0) | ($code eq 1) | ($code eq 2) | ($code eq 4) | ($code eq 8) | ($code eq 15)
  if wanted
    set trim_set = $code
    .include set_code.ctl
    alter @vrange[dc] = 0
    ac lin 1 1e6 1e6
    let z_long = mag(v(outp) - v(outn))
    set z_long = $&z_long
    alter @vrange[dc] = $supply
    ac lin 1 1e6 1e6
    let z_short = mag(v(outp) - v(outn))
    echo $code $z_long $&z_short $searched >> range_ratio.txt
  end
end
.endc
.end
