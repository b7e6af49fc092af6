* Gain trim search, run inside .control at 27 C in the long range. It keeps
* the largest code with |Z(1 MHz)| of at least 2.0 kOhm, then takes the nearer
* of that code and the next one up (the lower on a tie). |Z| falls as the
* code rises, and 1/|Z| is nearly linear in the code because each step adds
* one branch conductance. So codes 0 and 15 bracket the answer, and each
* further run takes the code under a straight line in 1/|Z| between the
* bracket's ends, which closes the bracket in one or two runs.
* The deck needs vsup, the etrim sources of the harness, the range source
* vrange and an input current source iin with ac 1. The code is held when
* the temperature and the range go back to the deck's, as a production trim is.
set corner_temp = $temp
let range_value = range_set * @vsup[dc]
set range_level = $&range_value
alter @vrange[dc] = 0
option temp=27

* lo: largest code known to give at least 2.0 kOhm (-1 for none yet)
* hi: smallest code known to give less (16 for none yet)
set trim_lo = -1
set trim_hi = 16
set trim_z_lo = 0
set trim_z_hi = 0
foreach trim_step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let trial = -1
  if $trim_step eq 1
    let trial = 0
  else
    if $trim_hi eq 16
      if $trim_lo lt 15
        let trial = 15
      end
    else
      if $trim_lo eq -1
        * code 0 is already under 2.0 kOhm, so 0 and 1 are compared
        if $trim_hi eq 0
          let trial = 1
        end
      else
        if $trim_hi - $trim_lo gt 1
          let line = $trim_lo + ($trim_hi - $trim_lo) * (1 / 2000 - 1 / $trim_z_lo) / (1 / $trim_z_hi - 1 / $trim_z_lo)
          let trial = floor(line)
          if trial lt $trim_lo + 1
            let trial = $trim_lo + 1
          end
          if trial gt $trim_hi - 1
            let trial = $trim_hi - 1
          end
        end
      end
    end
  end
  if trial lt 0
    break
  end

  set trial_code = $&trial
  set trim_set = $trial_code
  .include set_code.ctl
  ac lin 1 1e6 1e6
  let z_trial = mag(v(outp) - v(outn))
  if $trim_lo eq -1
    if $trim_hi eq 0
      * the run of code 1 next to code 0
      set trim_z_one = $&z_trial
      break
    end
  end
  if z_trial ge 2000
    set trim_lo = $trial_code
    set trim_z_lo = $&z_trial
  else
    set trim_hi = $trial_code
    set trim_z_hi = $&z_trial
  end
end

* the nearer of the kept code and the next one up
if $trim_lo eq -1
  set trim_best = 0
  set trim_z = $trim_z_hi
  let error_zero = abs($trim_z_hi - 2000)
  let error_one = abs($trim_z_one - 2000)
  if error_one lt error_zero
    set trim_best = 1
    set trim_z = $trim_z_one
  end
else
  set trim_best = $trim_lo
  set trim_z = $trim_z_lo
  if $trim_hi le 15
    let error_lo = abs($trim_z_lo - 2000)
    let error_hi = abs($trim_z_hi - 2000)
    if error_hi lt error_lo
      set trim_best = $trim_hi
      set trim_z = $trim_z_hi
    end
  end
end
set trim_set = $trim_best
.include set_code.ctl
echo trim_code = $trim_best
echo trim_z27_ohm = $trim_z
option temp=$corner_temp
alter @vrange[dc] = $range_level
echo range_v = $range_level
