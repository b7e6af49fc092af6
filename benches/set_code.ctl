* Gain trim code $trim_set onto the etrim sources of the harness, bit 0 on etrim0
let bit3 = floor($trim_set / 8)
let bit2 = floor($trim_set / 4) - 2 * floor($trim_set / 8)
let bit1 = floor($trim_set / 2) - 2 * floor($trim_set / 4)
let bit0 = $trim_set - 2 * floor($trim_set / 2)
alter @etrim0[gain] = $&bit0
alter @etrim1[gain] = $&bit1
alter @etrim2[gain] = $&bit2
alter @etrim3[gain] = $&bit3
