* Tian probe pair runs, inside .control, at gain trim codes 0 and 15 (the
* lowest and highest feedback factor). The deck places vxp, ixp, vxn and ixn
* with their driving-side nodes drive_p and drive_n, sets loop_phase to 180
* for the differential loop or 0 for the common-mode one, and sets loop_start,
* the lowest frequency of the sweep.
set wr_singlescale
set wr_vecnames
foreach trim_code 0 15
  set trim_set = $trim_code
  .include set_code.ctl
  alter @ixp[acmag] = 0
  alter @ixn[acmag] = 0
  alter @vxp[acmag] = 1
  alter @vxn[acmag] = 1
  alter @vxn[acphase] = $loop_phase
  ac dec 40 $loop_start 1g
  wrdata tian_v_code{$trim_code}.txt v(drive_p) v(drive_n) i(vxp) i(vxn)
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @ixp[acmag] = 1
  alter @ixn[acmag] = 1
  alter @ixn[acphase] = $loop_phase
  ac dec 40 $loop_start 1g
  wrdata tian_i_code{$trim_code}.txt v(drive_p) v(drive_n) i(vxp) i(vxn)
end
