* Gain trim search, run inside .control. Successive approximation at 27 C on
* |Z(1 MHz)|, which falls as the code rises (phases 8 4 2 1), then the nearer
* of the two codes around 2.0 kOhm (phases 10 and 11), then that code is set
* (phase 12). The deck needs vsup, the etrim sources of the harness, the node
* tsense, the range source vrange and an input current source iin with ac 1.
* The search runs in the long range. The code is held when the temperature
* and the range go back to the deck's, as a production trim is.
op
set corner_temp = $&v(tsense)
let range_value = range_set * v(vdd)
set range_level = $&range_value
alter @vrange[dc] = 0
option temp=27
set trim_code = 0
set trim_best = 0
set trim_error = 1e9
foreach trim_phase 8 4 2 1 10 11 12
  let trial = $trim_code + $trim_phase
  if $trim_phase ge 10
    let trial = $trim_code + $trim_phase - 10
  end
  if $trim_phase eq 12
    let trial = $trim_best
  end
  if trial gt 15
    let trial = 15
  end
  let bit3 = floor(trial / 8)
  let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
  let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
  let bit0 = trial - 2 * floor(trial / 2)
  set trial_code = $&trial
  alter @etrim0[gain] = $&bit0
  alter @etrim1[gain] = $&bit1
  alter @etrim2[gain] = $&bit2
  alter @etrim3[gain] = $&bit3
  ac lin 1 1e6 1e6
  let z_trial = mag(v(outp) - v(outn))
  let z_error = abs(z_trial - 2000)
  if $trim_phase le 8
    if z_trial ge 2000
      set trim_code = $trial_code
    end
  end
  if $trim_phase ge 10
    if $trim_phase le 11
      if z_error lt $trim_error
        set trim_best = $trial_code
        set trim_error = $&z_error
      end
    end
  end
end
echo trim_code = $trim_best
echo trim_z27_ohm = $&z_trial
option temp=$corner_temp
alter @vrange[dc] = $range_level
echo range_v = $range_level
