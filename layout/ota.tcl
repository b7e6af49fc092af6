# ota: two-stage Miller OTA, p side left of x = 0, n side right

proc ota_via12 {x y} {
    draw_via via1 $x $y
    draw_via via2 $x $y
}

# MOS placement, stripes counted from the right when mirrored
proc ota_mos {name model x y w l nf mirror args} {
    global ota_dev
    draw_place $name $model $x $y 0 w $w l $l nf $nf {*}$args
    set ota_dev($name) [dict create x $x y $y w $w l $l nf $nf mirror $mirror \
        pitch [expr {$l < 0.26 ? $l + 0.33 : $l + 0.29}] pmos [string match *pfet* $model]]
}

proc ota_get {name key} {
    global ota_dev
    return [dict get $ota_dev($name) $key]
}

# source/drain stripe x positions: role S (even stripes) or D (odd stripes)
proc ota_stripes {name role} {
    set x [ota_get $name x]
    set nf [ota_get $name nf]
    set p [ota_get $name pitch]
    set sign [expr {[ota_get $name mirror] ? -1 : 1}]
    set result {}
    for {set i [expr {$role eq "S" ? 0 : 1}]} {$i <= $nf} {incr i 2} {
        lappend result [expr {$x + $sign * ($i - $nf / 2.0) * $p}]
    }
    return [lsort -real $result]
}

# gate contact pads: lowest and highest pad edge in x, pad bottom and top in y
proc ota_pads {name side} {
    set x [ota_get $name x]
    set nf [ota_get $name nf]
    set p [ota_get $name pitch]
    set half [expr {max([ota_get $name l] / 2.0 - 0.02, 0.145)}]
    set reach [expr {($nf - 1) / 2.0 * $p + $half}]
    set offset [expr {[ota_get $name pmos] ? 0.205 : 0.16}]
    set hw [expr {[ota_get $name w] / 2.0}]
    if {$side eq "top"} {
        set y1 [expr {[ota_get $name y] + $hw + $offset}]
    } else {
        set y1 [expr {[ota_get $name y] - $hw - $offset - 0.23}]
    }
    return [list [expr {$x - $reach}] [expr {$x + $reach}] $y1 [expr {$y1 + 0.23}]]
}

# m1 bar over the gate pads of one side, optionally stretched to x1..x2
proc ota_gatebar {name side {x1 {}} {x2 {}}} {
    lassign [ota_pads $name $side] a b y1 y2
    if {$x1 ne {} && $x1 < $a} {set a $x1}
    if {$x2 ne {} && $x2 > $b} {set b $x2}
    draw_paint m1 $a $y1 $b $y2
}

# via1 on every stripe of a role at height y, returns the stripe positions
proc ota_sdvias {name role y} {
    set xs [ota_stripes $name $role]
    foreach x $xs {draw_via via1 $x $y}
    return $xs
}

# m2 bar joining the vias of a role, optionally stretched to x1..x2
proc ota_sdbar {name role y {x1 {}} {x2 {}}} {
    set xs [ota_sdvias $name $role $y]
    set a [expr {[lindex $xs 0] - 0.2}]
    set b [expr {[lindex $xs end] + 0.2}]
    if {$x1 ne {} && $x1 < $a} {set a $x1}
    if {$x2 ne {} && $x2 > $b} {set b $x2}
    draw_paint m2 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
}

# via1 row along a guard ring m1 strip, every 2 um or so
proc ota_ringvias {x1 x2 y} {
    set n [expr {max(1, int(($x2 - $x1) / 2.0))}]
    set step [expr {($x2 - $x1) / $n}]
    for {set i 0} {$i <= $n} {incr i} {
        draw_via via1 [expr {$x1 + $i * $step}] $y
    }
}

# ring m1 strip drawn by viagb (nmos, below) or viagt (pmos, above)
proc ota_ringstrip {name} {
    set hx [expr {[ota_get $name nf] / 2.0 * [ota_get $name pitch] + 0.545}]
    set hw [expr {[ota_get $name w] / 2.0}]
    if {[ota_get $name pmos]} {
        set y [expr {[ota_get $name y] + $hw + 0.83}]
    } else {
        set y [expr {[ota_get $name y] - $hw - 0.785}]
    }
    return [list $hx $y]
}

proc ota_tiering {name} {
    lassign [ota_ringstrip $name] hx y
    set x [ota_get $name x]
    ota_ringvias [expr {$x - $hx + 0.2}] [expr {$x + $hx - 0.2}] $y
}

proc draw_ota {} {
    load ota
    units microns

    # outline
    set xe 67.25
    set height 107.4
    set yvss 2.0
    set yvdd [expr {$height - 2.0}]

    # row centres
    set y1 8.55
    set y2 24.65
    set y3 69.75
    set y4 85.0
    set y5 98.7
    set yp 101.7
    set ym5 [expr {$y4 - 2.0}]
    set ycap 53.7
    set xcap 52.3

    # vertical routes
    set xout 36.2
    set xvss 23.0
    set xx1 17.4
    set xres 28.3
    set xpb 1.105
    set xinp -6.0
    set xinn 6.0
    set xcmc -3.0
    set xib 0.0

    # rails
    draw_paint m2 -$xe 0 $xe $yvss
    draw_paint m2 -$xe $yvdd $xe $height

    # output sinks, two rows of two nf=25 halves
    foreach {row y} [list 1 $y1 2 $y2] {
        ota_mos xm9_$row sky130_fd_pr__nfet_01v8 -17.6 $y 10 1 25 0 guard 1 viagb 100
        ota_mos xm10_$row sky130_fd_pr__nfet_01v8 17.6 $y 10 1 25 1 guard 1 viagb 100
    }

    # tail, bias diodes and nulling resistors
    ota_mos xmt_1 sky130_fd_pr__nfet_01v8 -14.34 $y3 10 1 15 0 guard 1 viagb 100
    ota_mos xmt_2 sky130_fd_pr__nfet_01v8 14.34 $y3 10 1 15 1 guard 1 viagb 100
    ota_mos xmb sky130_fd_pr__nfet_01v8 -1.75 $y3 10 1 1 0 guard 1 viagb 100
    ota_mos xmbp sky130_fd_pr__nfet_01v8 1.75 $y3 10 1 1 1 guard 1 viagb 100
    draw_place xrz1 sky130_fd_pr__res_high_po_2p85 -$xres $y3 0 w 2.85 l 5.3 viagb 100
    draw_place xrz2 sky130_fd_pr__res_high_po_2p85 $xres $y3 0 w 2.85 l 5.3 viagb 100

    # input quad D A B B A D and the common-mode sinks
    set lvt sky130_fd_pr__nfet_01v8_lvt
    ota_mos xdum_1 $lvt -15.655 $y4 10 0.5 2 0 guard 0
    ota_mos xm1_1 $lvt -10.815 $y4 10 0.5 8 0 guard 0
    ota_mos xm2_1 $lvt -3.605 $y4 10 0.5 8 0 guard 0
    ota_mos xm2_2 $lvt 3.605 $y4 10 0.5 8 1 guard 0
    ota_mos xm1_2 $lvt 10.815 $y4 10 0.5 8 1 guard 0
    ota_mos xdum_2 $lvt 15.655 $y4 10 0.5 2 1 guard 0
    ota_mos xm5 sky130_fd_pr__nfet_01v8 -24.8 $ym5 2 1 10 0 guard 1 viagb 100
    ota_mos xm6 sky130_fd_pr__nfet_01v8 24.8 $ym5 2 1 10 1 guard 1 viagb 100

    # loads, load bias and second stage
    set plvt sky130_fd_pr__pfet_01v8_lvt
    ota_mos xm7 $plvt -32.705 $y5 10 0.5 6 0 guard 1 viagt 100
    ota_mos xm8 $plvt 32.705 $y5 10 0.5 6 1 guard 1 viagt 100
    ota_mos xm3 $plvt -15.715 $yp 4 1 20 0 guard 1 viagt 100
    ota_mos xm4 $plvt 15.715 $yp 4 1 20 1 guard 1 viagt 100
    ota_mos xmpb $plvt 0 $yp 4 1 1 1 guard 1 viagt 100
    draw_paint nwell -35.5 92.6 35.5 104.8

    # Miller capacitors, bottom-plate via strip turned to the outer edge
    draw_place xcc1 sky130_fd_pr__cap_mim_m3_1 -$xcap $ycap 1 w 24 l 24 nx 1 ny 4
    draw_place xcc2 sky130_fd_pr__cap_mim_m3_1 $xcap $ycap 0 w 24 l 24 nx 1 ny 4

    # output sinks: gates, drains, sources
    foreach {row y} [list 1 $y1 2 $y2] {
        lassign [ota_pads xm9_$row top] a b
        ota_gatebar xm9_$row top $a [expr {-$a}]
        draw_paint m1 -0.18 [expr {$y + 5.16}] 0.18 [expr {$y + 5.75}]
        ota_via12 $xib [expr {$y + 5.6}]
        ota_sdbar xm9_$row D [expr {$y + 3.5}] [expr {-$xout - 0.25}] {}
        ota_sdbar xm10_$row D [expr {$y + 3.5}] {} [expr {$xout + 0.25}]
        draw_via via2 -$xout [expr {$y + 3.5}]
        draw_via via2 $xout [expr {$y + 3.5}]
        ota_sdvias xm9_$row S [expr {$y - 3.6}]
        ota_sdvias xm10_$row S [expr {$y - 3.6}]
        ota_tiering xm9_$row
        ota_tiering xm10_$row
        set bottom [expr {$row == 1 ? 1.0 : $y - 6.0}]
        draw_paint_mirrored m2 -34.3 $bottom -0.9 [expr {$y - 3.25}]
        draw_via via2 -$xvss [expr {$y - 4.6}]
        draw_via via2 $xvss [expr {$y - 4.6}]
    }

    # tail row: ib gate bar, tail drains, bias drains, sources
    lassign [ota_pads xmt_1 top] a b
    ota_gatebar xmt_1 top $a [expr {-$a}]
    draw_paint m1 -0.18 [expr {$y3 + 5.16}] 0.18 [expr {$y3 + 5.75}]
    ota_via12 $xib [expr {$y3 + 5.6}]
    set xd [ota_stripes xmb D]
    draw_paint m1 [expr {$xd - 0.115}] [expr {$y3 + 4.9}] [expr {$xd + 0.115}] [expr {$y3 + 5.25}]
    ota_sdbar xmt_1 D [expr {$y3 + 3.5}]
    ota_sdbar xmt_2 D [expr {$y3 + 3.5}]
    ota_via12 $xpb [expr {$y3 + 3.5}]
    foreach name {xmt_1 xmt_2 xmb xmbp} {
        ota_sdvias $name S [expr {$y3 - 3.6}]
        ota_tiering $name
    }
    draw_paint m2 -24.6 [expr {$y3 - 6.0}] 24.6 [expr {$y3 - 3.25}]
    draw_paint m2 -30.5 [expr {$y3 - 6.0}] 30.5 [expr {$y3 - 4.4}]
    draw_via via2 -$xvss [expr {$y3 - 5.0}]
    draw_via via2 $xvss [expr {$y3 - 5.0}]
    foreach x [list -$xres $xres] {
        ota_ringvias [expr {$x - 1.6}] [expr {$x + 1.6}] [expr {$y3 - 5.295}]
        ota_via12 $x [expr {$y3 + 3.0}]
        draw_via via1 $x [expr {$y3 - 3.0}]
    }

    # tail links up to the quad
    foreach x {-13.0 -8.0 8.0 13.0} {
        draw_via via2 $x [expr {$y3 + 3.5}]
        draw_via via2 $x [expr {$y4 - 3.5}]
        draw_riser $x [expr {$y3 + 3.25}] [expr {$y4 - 3.25}]
    }

    # quad guard ring, tied through the dummies and the side straps
    draw_box -17.015 [expr {$y4 - 5.785}] 17.015 [expr {$y4 + 5.785}]
    draw_kit subconn_guard_draw
    foreach x {-17.015 17.015} {
        draw_box [expr {$x - 0.085}] [expr {$y4 - 4.0}] [expr {$x + 0.085}] [expr {$y4 + 4.0}]
        draw_kit mcon_draw vert
    }
    foreach name {xdum_1 xdum_2} {
        set xs [ota_stripes $name S]
        set a [expr {[lindex $xs 0] - 0.115}]
        set b [expr {[lindex $xs end] + 0.115}]
        draw_paint m1 $a [expr {$y4 - 5.39}] $b [expr {$y4 - 4.7}]
        draw_paint m1 $a [expr {$y4 + 4.7}] $b [expr {$y4 + 5.39}]
    }
    draw_paint_mirrored m1 -17.0 [expr {$y4 - 4.0}] -16.45 [expr {$y4 + 4.0}]

    # quad: tail, drains, gates
    foreach name {xm1_1 xm2_1 xm2_2 xm1_2} {
        ota_sdvias $name S [expr {$y4 - 3.5}]
    }
    draw_paint m2 -14.2 [expr {$y4 - 3.7}] 14.2 [expr {$y4 - 3.3}]
    foreach name {xm1_1 xm1_2} {ota_sdvias $name D [expr {$y4 + 1.0}]}
    draw_paint m2 [expr {-$xx1 - 0.2}] [expr {$y4 + 0.8}] [expr {$xx1 + 0.2}] [expr {$y4 + 1.2}]
    foreach name {xm2_1 xm2_2} {ota_sdvias $name D [expr {$y4 + 2.5}]}
    draw_paint m2 [expr {-$xx1 - 0.2}] [expr {$y4 + 2.3}] [expr {$xx1 + 0.2}] [expr {$y4 + 2.7}]
    foreach {name ytrack} [list xm1_1 [expr {$y4 - 7.2}] xm1_2 [expr {$y4 - 7.2}] \
                               xm2_1 [expr {$y4 - 6.4}] xm2_2 [expr {$y4 - 6.4}]] {
        ota_gatebar $name bottom
        set x [ota_get $name x]
        draw_paint m1 [expr {$x - 0.18}] [expr {$ytrack - 0.13}] [expr {$x + 0.18}] [expr {$y4 - 5.2}]
        draw_via via1 $x $ytrack
    }
    draw_paint m2 -11.015 [expr {$y4 - 7.4}] 11.015 [expr {$y4 - 7.0}]
    draw_paint m2 -11.015 [expr {$y4 - 6.6}] 11.015 [expr {$y4 - 6.2}]
    draw_paint m2 -32.7 [expr {$y4 - 8.2}] 32.7 [expr {$y4 - 7.8}]

    # common-mode sinks
    foreach {name sign} {xm5 -1 xm6 1} {
        lassign [ota_pads $name bottom] a b yg1 yg2
        if {$sign < 0} {
            ota_gatebar $name bottom -32.7 {}
        } else {
            ota_gatebar $name bottom {} 32.7
        }
        set xg [expr {$sign * 32.5}]
        draw_via via1 $xg [expr {($yg1 + $yg2) / 2.0}]
        draw_paint m2 [expr {$xg - 0.2}] [expr {$y4 - 8.2}] [expr {$xg + 0.2}] [expr {$yg2 + 0.05}]
        ota_sdvias $name S [expr {$ym5 - 0.55}]
        ota_tiering $name
        if {$sign < 0} {
            ota_sdbar $name D [expr {$ym5 + 0.55}] {} [expr {-$xx1 + 0.2}]
        } else {
            ota_sdbar $name D [expr {$ym5 + 0.55}] [expr {$xx1 - 0.2}] {}
        }
    }
    draw_paint_mirrored m2 -31.8 [expr {$ym5 - 2.0}] -17.8 [expr {$ym5 - 0.37}]
    draw_paint_mirrored m2 -18.0 [expr {$ym5 - 1.5}] -16.8 [expr {$ym5 - 0.9}]
    draw_via via1 -17.015 [expr {$ym5 - 1.2}]
    draw_via via1 17.015 [expr {$ym5 - 1.2}]
    foreach x [list -$xvss $xvss] {draw_via via2 $x [expr {$ym5 - 1.0}]}

    # second stage
    foreach {name sign} {xm7 -1 xm8 1} {
        set xg [expr {$sign * 29.7}]
        if {$sign < 0} {
            ota_gatebar $name bottom {} -29.5
            ota_sdbar $name D [expr {$y5 - 3.0}] [expr {-$xout - 0.25}] {}
        } else {
            ota_gatebar $name bottom 29.5 {}
            ota_sdbar $name D [expr {$y5 - 3.0}] {} [expr {$xout + 0.25}]
        }
        lassign [ota_pads $name bottom] a b yg1 yg2
        set yg [expr {($yg1 + $yg2) / 2.0}]
        ota_via12 $xg $yg

        # the top pads of this short gate fall below the m1 area rule alone
        ota_gatebar $name top
        draw_paint m3 [expr {$sign > 0 ? $xx1 - 0.25 : $xg - 0.25}] [expr {$yg - 0.25}] \
            [expr {$sign > 0 ? $xg + 0.25 : -$xx1 + 0.25}] [expr {$yg + 0.25}]
        draw_via via2 [expr {$sign * $xout}] [expr {$y5 - 3.0}]
        ota_sdvias $name S [expr {$y5 + 2.0}]
        ota_tiering $name
    }
    draw_paint_mirrored m2 -35.3 [expr {$y5 + 1.8}] -30.0 $yvdd

    # loads and load bias
    lassign [ota_pads xm3 bottom] a b
    ota_gatebar xm3 bottom $a [expr {-$a}]
    ota_via12 $xpb [expr {$yp - 2.7}]
    draw_paint m1 [expr {$xpb - 0.18}] [expr {$yp - 2.83}] [expr {$xpb + 0.18}] [expr {$yp - 2.3}]
    set xd [ota_stripes xmpb D]
    draw_paint m1 [expr {$xd - 0.115}] [expr {$yp - 2.3}] [expr {$xd + 0.115}] [expr {$yp - 1.9}]
    ota_sdbar xm3 D [expr {$yp - 1.0}]
    ota_sdbar xm4 D [expr {$yp - 1.0}]
    foreach name {xm3 xm4 xmpb} {
        ota_sdvias $name S [expr {$yp + 1.0}]
        ota_tiering $name
    }
    draw_paint m2 -35.3 [expr {$yp + 0.8}] 35.3 $yvdd

    # short-range sinks one row pitch above the output sinks, switches above them
    set ysink [expr {2 * $y2 - $y1}]
    set yswitch 54.0
    set xswitch 10.0
    set xshort 3.0
    set nmos sky130_fd_pr__nfet_01v8
    ota_mos xm11 $nmos -17.6 $ysink 10 1 25 0 guard 1 viagb 100
    ota_mos xm12 $nmos 17.6 $ysink 10 1 25 1 guard 1 viagb 100
    ota_mos xm13 $nmos -$xswitch $yswitch 5 0.15 8 0 guard 1 viagb 100
    ota_mos xm14 $nmos $xswitch $yswitch 5 0.15 8 1 guard 1 viagb 100

    # sinks: ib gates, drains onto the output trunks, sources, ring
    lassign [ota_pads xm11 top] a b
    ota_gatebar xm11 top $a [expr {-$a}]
    draw_paint m1 -0.18 [expr {$ysink + 5.16}] 0.18 [expr {$ysink + 5.75}]
    ota_via12 $xib [expr {$ysink + 5.6}]
    ota_sdbar xm11 D [expr {$ysink + 3.5}] [expr {-$xout - 0.25}] {}
    ota_sdbar xm12 D [expr {$ysink + 3.5}] {} [expr {$xout + 0.25}]
    draw_via via2 -$xout [expr {$ysink + 3.5}]
    draw_via via2 $xout [expr {$ysink + 3.5}]
    ota_sdbar xm11 S [expr {$ysink - 3.6}]
    ota_sdbar xm12 S [expr {$ysink - 3.6}]
    lassign [ota_ringstrip xm11] hx yring
    draw_paint_mirrored m2 -34.3 [expr {$yring - 0.2}] -0.9 [expr {$yring + 0.2}]
    foreach name {xm11 xm12 xm13 xm14} {ota_tiering $name}
    draw_via via2 -$xvss $yring
    draw_via via2 $xvss $yring

    # At l = 0.15 the kit staggers the gate contacts between the top and the
    # bottom of the switch, so both gate bars are drawn and joined beside it.
    lassign [ota_pads xm13 top] a b yt1 yt2
    ota_gatebar xm13 top $a [expr {-$a}]
    lassign [ota_pads xm13 bottom] a b yb1 yb2
    set xjoin [expr {[lindex [ota_stripes xm13 S] end] + 0.43}]
    ota_gatebar xm13 bottom {} [expr {$xjoin + 0.1}]
    ota_gatebar xm14 bottom [expr {-$xjoin - 0.1}] {}
    draw_paint_mirrored m1 [expr {$xjoin - 0.1}] $yb1 [expr {$xjoin + 0.1}] $yt2
    set yshort [expr {($yt1 + $yt2) / 2.0}]
    ota_via12 $xshort $yshort
    draw_riser $xshort 0.4 [expr {$yshort + 0.25}]

    # switches: drains up from the sink sources on m3, sources and ring to vss
    foreach x [list -$xswitch $xswitch] {
        draw_via via2 $x [expr {$ysink - 3.6}]
        draw_via via2 $x [expr {$yswitch + 1.2}]
        draw_riser $x [expr {$ysink - 3.85}] [expr {$yswitch + 1.45}]
    }
    ota_sdbar xm13 D [expr {$yswitch + 1.2}]
    ota_sdbar xm14 D [expr {$yswitch + 1.2}]
    ota_sdvias xm13 S [expr {$yswitch - 1.2}]
    ota_sdvias xm14 S [expr {$yswitch - 1.2}]
    lassign [ota_ringstrip xm13] hx yring
    draw_paint_mirrored m2 [expr {-$xvss - 0.25}] [expr {$yring - 0.2}] [expr {-$xswitch + $hx}] [expr {$yswitch - 0.95}]
    draw_via via2 -$xvss [expr {$yswitch - 2.2}]
    draw_via via2 $xvss [expr {$yswitch - 2.2}]

    # p and n side links
    foreach sign {-1 1} {
        set xo [expr {$sign * $xout}]

        # output trunk, its cap plate tap and the port pad
        draw_riser $xo [expr {$y1 + 3.25}] [expr {$height - 0.6}]
        draw_paint m3 [expr {$sign > 0 ? $xout - 0.25 : -39.6}] 39.0 [expr {$sign > 0 ? 39.6 : -$xout + 0.25}] 41.0

        # top plate tap over the inner edge, down to the nulling resistor
        draw_paint m4 [expr {$sign > 0 ? 37.65 : -40.3}] [expr {$y3 - 3.5}] [expr {$sign > 0 ? 40.3 : -37.65}] [expr {$y3 - 2.5}]
        draw_via via3 [expr {$sign * 37.9}] [expr {$y3 - 3.0}]
        draw_paint m3 [expr {$sign > 0 ? 36.85 : -38.2}] [expr {$y3 - 3.3}] [expr {$sign > 0 ? 38.2 : -36.85}] [expr {$y3 - 2.7}]
        draw_via via2 [expr {$sign * 37.15}] [expr {$y3 - 3.0}]
        draw_paint m2 [expr {$sign > 0 ? $xres - 0.2 : -37.35}] [expr {$y3 - 3.2}] [expr {$sign > 0 ? 37.35 : -$xres + 0.2}] [expr {$y3 - 2.8}]

        # resistor to the first-stage node
        draw_riser [expr {$sign * $xres}] [expr {$y3 + 2.75}] [expr {$ym5 + 0.8}]
        draw_via via2 [expr {$sign * $xres}] [expr {$ym5 + 0.55}]

        # first-stage node trunk
        set xn [expr {$sign * $xx1}]
        draw_riser $xn [expr {$ym5 + 0.3}] [expr {$yp - 0.75}]
        draw_via via2 $xn [expr {$ym5 + 0.55}]
        draw_via via2 $xn [expr {$y4 + ($sign < 0 ? 1.0 : 2.5)}]
        draw_via via2 $xn [expr {$yp - 1.0}]

        # ground trunk
        set xg [expr {$sign * $xvss}]
        draw_riser $xg [expr {$y1 - 4.85}] [expr {$ym5 - 0.75}]
    }

    # bias and input trunks
    draw_riser $xib 0.4 [expr {$y3 + 5.8}]
    draw_riser $xpb [expr {$y3 + 3.25}] [expr {$yp - 2.45}]
    draw_riser $xcmc 0.4 [expr {$y4 - 7.75}]
    draw_via via2 $xcmc [expr {$y4 - 8.0}]
    draw_riser $xinp 0.4 [expr {$y4 - 6.95}]
    draw_via via2 $xinp [expr {$y4 - 7.2}]
    draw_riser $xinn 0.4 [expr {$y4 - 6.15}]
    draw_via via2 $xinn [expr {$y4 - 6.4}]

    # ports
    set pads [list \
        inp metal3 [expr {$xinp - 0.6}] 0.4 [expr {$xinp + 0.6}] 1.6 \
        inn metal3 [expr {$xinn - 0.6}] 0.4 [expr {$xinn + 0.6}] 1.6 \
        outp metal3 [expr {-$xout - 0.6}] [expr {$height - 1.8}] [expr {-$xout + 0.6}] [expr {$height - 0.6}] \
        outn metal3 [expr {$xout - 0.6}] [expr {$height - 1.8}] [expr {$xout + 0.6}] [expr {$height - 0.6}] \
        cmc metal3 [expr {$xcmc - 0.6}] 0.4 [expr {$xcmc + 0.6}] 1.6 \
        ib metal3 [expr {$xib - 0.6}] 0.4 [expr {$xib + 0.6}] 1.6 \
        short_range metal3 [expr {$xshort - 0.6}] 0.4 [expr {$xshort + 0.6}] 1.6]
    foreach {name layer x1 y1 x2 y2} $pads {
        draw_paint m3 $x1 $y1 $x2 $y2
    }
    set ports [list vdd metal2 -$xe $yvdd $xe $height vss metal2 -$xe 0 $xe $yvss {*}$pads]
    set index 1
    foreach {name layer x1 y1 x2 y2} $ports {
        draw_port $name $layer $index $x1 $y1 $x2 $y2
        incr index
    }
    select clear
}
