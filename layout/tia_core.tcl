# tia_core: the OTA, CMFB and both feedback networks, placed from the kit's
# generators and wired by hand. Run from the project's root (make layout);
# it writes build/layout/tia_core.gds.

# ota: two-stage Miller OTA, p side left of x = 0, n side right

# grid and paint helpers
proc ota_g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc ota_box {x1 y1 x2 y2} {
    box values [ota_g $x1] [ota_g $y1] [ota_g $x2] [ota_g $y2]
}

proc ota_paint {layer x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    paint $layer
}

# a rectangle and its mirror image about the axis
proc ota_paint2 {layer x1 y1 x2 y2} {
    ota_paint $layer $x1 $y1 $x2 $y2
    ota_paint $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# The kit's via procs read the box in internal units.
proc ota_kit {command args} {
    units internal
    sky130::$command {*}$args
    units microns
}

proc ota_via1 {x y} {
    set x [ota_g $x]
    set y [ota_g $y]
    ota_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    ota_kit via1_draw
}

proc ota_via2 {x y} {
    set x [ota_g $x]
    set y [ota_g $y]
    ota_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    ota_kit via2_draw
}

proc ota_via3 {x y} {
    set x [ota_g $x]
    set y [ota_g $y]
    ota_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    ota_kit via3_draw
}

proc ota_via12 {x y} {
    ota_via1 $x $y
    ota_via2 $x $y
}

# vertical m3 route of width 0.5
proc ota_m3v {x y1 y2} {
    ota_paint m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# device placement, by the centre of the generated cell
proc ota_place {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [ota_g [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [ota_g [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# MOS placement, stripes counted from the right when mirrored
proc ota_mos {name model x y w l nf mirror args} {
    global ota_dev
    ota_place $name $model $x $y w $w l $l nf $nf {*}$args
    set ota_dev($name) [dict create x $x y $y w $w l $l nf $nf mirror $mirror \
        pitch [expr {$l + 0.29}] pmos [string match *pfet* $model]]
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
    set half [expr {[ota_get $name l] / 2.0 - 0.02}]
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
    ota_paint m1 $a $y1 $b $y2
}

# via1 on every stripe of a role at height y, returns the stripe positions
proc ota_sdvias {name role y} {
    set xs [ota_stripes $name $role]
    foreach x $xs {ota_via1 $x $y}
    return $xs
}

# m2 bar joining the vias of a role, optionally stretched to x1..x2
proc ota_sdbar {name role y {x1 {}} {x2 {}}} {
    set xs [ota_sdvias $name $role $y]
    set a [expr {[lindex $xs 0] - 0.2}]
    set b [expr {[lindex $xs end] + 0.2}]
    if {$x1 ne {} && $x1 < $a} {set a $x1}
    if {$x2 ne {} && $x2 > $b} {set b $x2}
    ota_paint m2 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
}

# via1 row along a guard ring m1 strip, every 2 um or so
proc ota_ringvias {x1 x2 y} {
    set n [expr {max(1, int(($x2 - $x1) / 2.0))}]
    set step [expr {($x2 - $x1) / $n}]
    for {set i 0} {$i <= $n} {incr i} {
        ota_via1 [expr {$x1 + $i * $step}] $y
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

proc ota_label {name layer x1 y1 x2 y2 index} {
    ota_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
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
    ota_paint m2 -$xe 0 $xe $yvss
    ota_paint m2 -$xe $yvdd $xe $height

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
    ota_place xrz1 sky130_fd_pr__res_high_po_2p85 -$xres $y3 w 2.85 l 4.07 viagb 100
    ota_place xrz2 sky130_fd_pr__res_high_po_2p85 $xres $y3 w 2.85 l 4.07 viagb 100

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
    ota_mos xm7 $plvt -32.705 $y5 10 0.35 6 0 guard 1 viagt 100
    ota_mos xm8 $plvt 32.705 $y5 10 0.35 6 1 guard 1 viagt 100
    ota_mos xm3 $plvt -15.715 $yp 4 1 20 0 guard 1 viagt 100
    ota_mos xm4 $plvt 15.715 $yp 4 1 20 1 guard 1 viagt 100
    ota_mos xmpb $plvt 0 $yp 4 1 1 1 guard 1 viagt 100
    ota_paint nwell -35.5 92.6 35.5 104.8

    # Miller capacitors, bottom-plate via strip turned to the outer edge
    ota_place xcc1 sky130_fd_pr__cap_mim_m3_1 -$xcap $ycap w 24 l 24 nx 1 ny 4
    select cell xcc1
    sideways
    select clear
    ota_place xcc2 sky130_fd_pr__cap_mim_m3_1 $xcap $ycap w 24 l 24 nx 1 ny 4

    # output sinks: gates, drains, sources
    foreach {row y} [list 1 $y1 2 $y2] {
        lassign [ota_pads xm9_$row top] a b
        ota_gatebar xm9_$row top $a [expr {-$a}]
        ota_paint m1 -0.18 [expr {$y + 5.16}] 0.18 [expr {$y + 5.75}]
        ota_via12 $xib [expr {$y + 5.6}]
        ota_sdbar xm9_$row D [expr {$y + 3.5}] [expr {-$xout - 0.25}] {}
        ota_sdbar xm10_$row D [expr {$y + 3.5}] {} [expr {$xout + 0.25}]
        ota_via2 -$xout [expr {$y + 3.5}]
        ota_via2 $xout [expr {$y + 3.5}]
        ota_sdvias xm9_$row S [expr {$y - 3.6}]
        ota_sdvias xm10_$row S [expr {$y - 3.6}]
        ota_tiering xm9_$row
        ota_tiering xm10_$row
        set bottom [expr {$row == 1 ? 1.0 : $y - 6.0}]
        ota_paint2 m2 -34.3 $bottom -0.9 [expr {$y - 3.25}]
        ota_via2 -$xvss [expr {$y - 4.6}]
        ota_via2 $xvss [expr {$y - 4.6}]
    }

    # tail row: ib gate bar, tail drains, bias drains, sources
    lassign [ota_pads xmt_1 top] a b
    ota_gatebar xmt_1 top $a [expr {-$a}]
    ota_paint m1 -0.18 [expr {$y3 + 5.16}] 0.18 [expr {$y3 + 5.75}]
    ota_via12 $xib [expr {$y3 + 5.6}]
    set xd [ota_stripes xmb D]
    ota_paint m1 [expr {$xd - 0.115}] [expr {$y3 + 4.9}] [expr {$xd + 0.115}] [expr {$y3 + 5.25}]
    ota_sdbar xmt_1 D [expr {$y3 + 3.5}]
    ota_sdbar xmt_2 D [expr {$y3 + 3.5}]
    ota_via12 $xpb [expr {$y3 + 3.5}]
    foreach name {xmt_1 xmt_2 xmb xmbp} {
        ota_sdvias $name S [expr {$y3 - 3.6}]
        ota_tiering $name
    }
    ota_paint m2 -24.6 [expr {$y3 - 6.0}] 24.6 [expr {$y3 - 3.25}]
    ota_paint m2 -30.5 [expr {$y3 - 6.0}] 30.5 [expr {$y3 - 4.4}]
    ota_via2 -$xvss [expr {$y3 - 5.0}]
    ota_via2 $xvss [expr {$y3 - 5.0}]
    foreach x [list -$xres $xres] {
        ota_ringvias [expr {$x - 1.6}] [expr {$x + 1.6}] [expr {$y3 - 4.68}]
        ota_via12 $x [expr {$y3 + 3.0}]
        ota_via1 $x [expr {$y3 - 3.0}]
    }

    # tail links up to the quad
    foreach x {-13.0 -8.0 8.0 13.0} {
        ota_via2 $x [expr {$y3 + 3.5}]
        ota_via2 $x [expr {$y4 - 3.5}]
        ota_m3v $x [expr {$y3 + 3.25}] [expr {$y4 - 3.25}]
    }

    # quad guard ring, tied through the dummies and the side straps
    ota_box -17.015 [expr {$y4 - 5.785}] 17.015 [expr {$y4 + 5.785}]
    ota_kit subconn_guard_draw
    foreach x {-17.015 17.015} {
        ota_box [expr {$x - 0.085}] [expr {$y4 - 4.0}] [expr {$x + 0.085}] [expr {$y4 + 4.0}]
        ota_kit mcon_draw vert
    }
    foreach name {xdum_1 xdum_2} {
        set xs [ota_stripes $name S]
        set a [expr {[lindex $xs 0] - 0.115}]
        set b [expr {[lindex $xs end] + 0.115}]
        ota_paint m1 $a [expr {$y4 - 5.39}] $b [expr {$y4 - 4.7}]
        ota_paint m1 $a [expr {$y4 + 4.7}] $b [expr {$y4 + 5.39}]
    }
    ota_paint2 m1 -17.0 [expr {$y4 - 4.0}] -16.45 [expr {$y4 + 4.0}]

    # quad: tail, drains, gates
    foreach name {xm1_1 xm2_1 xm2_2 xm1_2} {
        ota_sdvias $name S [expr {$y4 - 3.5}]
    }
    ota_paint m2 -14.2 [expr {$y4 - 3.7}] 14.2 [expr {$y4 - 3.3}]
    foreach name {xm1_1 xm1_2} {ota_sdvias $name D [expr {$y4 + 1.0}]}
    ota_paint m2 [expr {-$xx1 - 0.2}] [expr {$y4 + 0.8}] [expr {$xx1 + 0.2}] [expr {$y4 + 1.2}]
    foreach name {xm2_1 xm2_2} {ota_sdvias $name D [expr {$y4 + 2.5}]}
    ota_paint m2 [expr {-$xx1 - 0.2}] [expr {$y4 + 2.3}] [expr {$xx1 + 0.2}] [expr {$y4 + 2.7}]
    foreach {name ytrack} [list xm1_1 [expr {$y4 - 7.2}] xm1_2 [expr {$y4 - 7.2}] \
                               xm2_1 [expr {$y4 - 6.4}] xm2_2 [expr {$y4 - 6.4}]] {
        ota_gatebar $name bottom
        set x [ota_get $name x]
        ota_paint m1 [expr {$x - 0.18}] [expr {$ytrack - 0.13}] [expr {$x + 0.18}] [expr {$y4 - 5.2}]
        ota_via1 $x $ytrack
    }
    ota_paint m2 -11.015 [expr {$y4 - 7.4}] 11.015 [expr {$y4 - 7.0}]
    ota_paint m2 -11.015 [expr {$y4 - 6.6}] 11.015 [expr {$y4 - 6.2}]
    ota_paint m2 -32.7 [expr {$y4 - 8.2}] 32.7 [expr {$y4 - 7.8}]

    # common-mode sinks
    foreach {name sign} {xm5 -1 xm6 1} {
        lassign [ota_pads $name bottom] a b yg1 yg2
        if {$sign < 0} {
            ota_gatebar $name bottom -32.7 {}
        } else {
            ota_gatebar $name bottom {} 32.7
        }
        set xg [expr {$sign * 32.5}]
        ota_via1 $xg [expr {($yg1 + $yg2) / 2.0}]
        ota_paint m2 [expr {$xg - 0.2}] [expr {$y4 - 8.2}] [expr {$xg + 0.2}] [expr {$yg2 + 0.05}]
        ota_sdvias $name S [expr {$ym5 - 0.55}]
        ota_tiering $name
        if {$sign < 0} {
            ota_sdbar $name D [expr {$ym5 + 0.55}] {} [expr {-$xx1 + 0.2}]
        } else {
            ota_sdbar $name D [expr {$ym5 + 0.55}] [expr {$xx1 - 0.2}] {}
        }
    }
    ota_paint2 m2 -31.8 [expr {$ym5 - 2.0}] -17.8 [expr {$ym5 - 0.37}]
    ota_paint2 m2 -18.0 [expr {$ym5 - 1.5}] -16.8 [expr {$ym5 - 0.9}]
    ota_via1 -17.015 [expr {$ym5 - 1.2}]
    ota_via1 17.015 [expr {$ym5 - 1.2}]
    foreach x [list -$xvss $xvss] {ota_via2 $x [expr {$ym5 - 1.0}]}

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
        ota_paint m3 [expr {$sign > 0 ? $xx1 - 0.25 : $xg - 0.25}] [expr {$yg - 0.25}] \
            [expr {$sign > 0 ? $xg + 0.25 : -$xx1 + 0.25}] [expr {$yg + 0.25}]
        ota_via2 [expr {$sign * $xout}] [expr {$y5 - 3.0}]
        ota_sdvias $name S [expr {$y5 + 2.0}]
        ota_tiering $name
    }
    ota_paint2 m2 -35.3 [expr {$y5 + 1.8}] -30.0 $yvdd

    # loads and load bias
    lassign [ota_pads xm3 bottom] a b
    ota_gatebar xm3 bottom $a [expr {-$a}]
    ota_via12 $xpb [expr {$yp - 2.7}]
    ota_paint m1 [expr {$xpb - 0.18}] [expr {$yp - 2.83}] [expr {$xpb + 0.18}] [expr {$yp - 2.3}]
    set xd [ota_stripes xmpb D]
    ota_paint m1 [expr {$xd - 0.115}] [expr {$yp - 2.3}] [expr {$xd + 0.115}] [expr {$yp - 1.9}]
    ota_sdbar xm3 D [expr {$yp - 1.0}]
    ota_sdbar xm4 D [expr {$yp - 1.0}]
    foreach name {xm3 xm4 xmpb} {
        ota_sdvias $name S [expr {$yp + 1.0}]
        ota_tiering $name
    }
    ota_paint m2 -35.3 [expr {$yp + 0.8}] 35.3 $yvdd

    # p and n side links
    foreach sign {-1 1} {
        set xo [expr {$sign * $xout}]

        # output trunk, its cap plate tap and the port pad
        ota_m3v $xo [expr {$y1 + 3.25}] [expr {$height - 0.6}]
        ota_paint m3 [expr {$sign > 0 ? $xout - 0.25 : -39.6}] 39.0 [expr {$sign > 0 ? 39.6 : -$xout + 0.25}] 41.0

        # top plate tap over the inner edge, down to the nulling resistor
        ota_paint m4 [expr {$sign > 0 ? 37.65 : -40.3}] [expr {$y3 - 3.5}] [expr {$sign > 0 ? 40.3 : -37.65}] [expr {$y3 - 2.5}]
        ota_via3 [expr {$sign * 37.9}] [expr {$y3 - 3.0}]
        ota_paint m3 [expr {$sign > 0 ? 36.85 : -38.2}] [expr {$y3 - 3.3}] [expr {$sign > 0 ? 38.2 : -36.85}] [expr {$y3 - 2.7}]
        ota_via2 [expr {$sign * 37.15}] [expr {$y3 - 3.0}]
        ota_paint m2 [expr {$sign > 0 ? $xres - 0.2 : -37.35}] [expr {$y3 - 3.2}] [expr {$sign > 0 ? 37.35 : -$xres + 0.2}] [expr {$y3 - 2.8}]

        # resistor to the first-stage node
        ota_m3v [expr {$sign * $xres}] [expr {$y3 + 2.75}] [expr {$ym5 + 0.8}]
        ota_via2 [expr {$sign * $xres}] [expr {$ym5 + 0.55}]

        # first-stage node trunk
        set xn [expr {$sign * $xx1}]
        ota_m3v $xn [expr {$ym5 + 0.3}] [expr {$yp - 0.75}]
        ota_via2 $xn [expr {$ym5 + 0.55}]
        ota_via2 $xn [expr {$y4 + ($sign < 0 ? 1.0 : 2.5)}]
        ota_via2 $xn [expr {$yp - 1.0}]

        # ground trunk
        set xg [expr {$sign * $xvss}]
        ota_m3v $xg [expr {$y1 - 4.85}] [expr {$ym5 - 0.75}]
    }

    # bias and input trunks
    ota_m3v $xib 0.4 [expr {$y3 + 5.8}]
    ota_m3v $xpb [expr {$y3 + 3.25}] [expr {$yp - 2.45}]
    ota_m3v $xcmc 0.4 [expr {$y4 - 7.75}]
    ota_via2 $xcmc [expr {$y4 - 8.0}]
    ota_m3v $xinp 0.4 [expr {$y4 - 6.95}]
    ota_via2 $xinp [expr {$y4 - 7.2}]
    ota_m3v $xinn 0.4 [expr {$y4 - 6.15}]
    ota_via2 $xinn [expr {$y4 - 6.4}]

    # ports
    set pads [list \
        inp metal3 [expr {$xinp - 0.6}] 0.4 [expr {$xinp + 0.6}] 1.6 \
        inn metal3 [expr {$xinn - 0.6}] 0.4 [expr {$xinn + 0.6}] 1.6 \
        outp metal3 [expr {-$xout - 0.6}] [expr {$height - 1.8}] [expr {-$xout + 0.6}] [expr {$height - 0.6}] \
        outn metal3 [expr {$xout - 0.6}] [expr {$height - 1.8}] [expr {$xout + 0.6}] [expr {$height - 0.6}] \
        cmc metal3 [expr {$xcmc - 0.6}] 0.4 [expr {$xcmc + 0.6}] 1.6 \
        ib metal3 [expr {$xib - 0.6}] 0.4 [expr {$xib + 0.6}] 1.6]
    foreach {name layer x1 y1 x2 y2} $pads {
        ota_paint m3 $x1 $y1 $x2 $y2
    }
    ota_label vdd metal2 -$xe $yvdd $xe $height 1
    ota_label vss metal2 -$xe 0 $xe $yvss 2
    set index 3
    foreach {name layer x1 y1 x2 y2} $pads {
        ota_label $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }
    select clear
}

# rfb: both feedback networks of tia_core, their trim switches and the trim inverters

# Side n is drawn in absolute coordinates and side p is the same code with
# every x negated (rfb_mirror -1), so the two networks are exact mirror images.
set rfb_mirror 1

# Row and track heights (um)
set rfb_y [dict create \
    vss_rail {0 1.6} vdd_rail {57.8 59.4} pad 0.8 top_pad 58.6 \
    c1 3.6 c2 2.9 main 9.4 \
    bm_n 15.0 bm_p 15.7 bo_n 16.4 bo_p 17.1 bt_n 17.8 bt_p 18.5 in_stack 15.0 \
    trim 26.6 \
    a1 34.8 a2 35.5 a3 36.2 a4 36.9 a5 37.6 a6 38.3 a7 39.0 \
    vss 39.8 t0 40.7 t1 41.4 t2 42.1 t3 42.8 bn 43.5 \
    nmos 45.7 in 48.0 pmos 51.2 bp 54.3 \
    tb0 55.0 tb1 55.7 tb2 56.4 tb3 57.1]

# Half width of the block and x of the outer vss straps
set rfb_half 33.7
set rfb_vss_x 31.375

# Switch columns of side n, from the axis outwards (K = 3, 2, 1, 0)
set rfb_column [dict create 0 -19.89 1 -17.12 2 -13.39 3 -7.74]

proc rfb_get {key} {
    global rfb_y
    return [dict get $rfb_y $key]
}

proc rfb_x {x} {
    global rfb_mirror
    return [expr {$rfb_mirror * $x}]
}

proc rfb_paint {layer x1 y1 x2 y2} {
    set x1 [rfb_x $x1]
    set x2 [rfb_x $x2]
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

proc rfb_hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rfb_paint $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc rfb_vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rfb_paint $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc rfb_rect_at {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rfb_paint $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Via1 with its metal stretched along the wire it sits on (v or h), which
# keeps the pad narrow enough for device stripes on a 0.48 um pitch.
proc rfb_via1 {x y {m1 v} {m2 h}} {
    rfb_rect_at via1 $x $y 0.26 0.26
    if {$m1 eq "v"} {
        rfb_rect_at m1 $x $y 0.26 0.36
    } else {
        rfb_rect_at m1 $x $y 0.36 0.26
    }
    if {$m2 eq "v"} {
        rfb_rect_at m2 $x $y 0.26 0.36
    } else {
        rfb_rect_at m2 $x $y 0.36 0.26
    }
}

proc rfb_via2 {x y} {
    rfb_rect_at via2 $x $y 0.28 0.28
    rfb_rect_at m2 $x $y 0.38 0.38
    rfb_rect_at m3 $x $y 0.38 0.38
}

proc rfb_stack {x y} {
    rfb_via1 $x $y
    rfb_via2 $x $y
}

# Place a generated device centred on (cx, cy); on the mirrored side it is
# flipped so that its tie strip and gate pads mirror too.
proc rfb_place {name device cx cy args} {
    global rfb_mirror
    set x [rfb_x $cx]
    box values $x $cy $x $cy
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$rfb_mirror < 0} {
        sideways
        select cell $name
    }
    set bb [box values]
    set w [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move to [format %.3f [expr {$x - $w / 2.0}]] [format %.3f [expr {$cy - $h / 2.0}]]
    select clear
}

# Horizontal m2 segment covering a list of x positions, with room for the vias
proc rfb_track {y xs} {
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
    rfb_hwire m2 $lo $hi $y 0.4
}

proc rfb_main_x {i} {
    return [expr {-27.945 + 6.21 * $i}]
}

proc rfb_trim_x {k} {
    return [expr {-18.135 + 1.17 * $k}]
}

proc rfb_inverter_x {K} {
    return [expr {-3.15 + 2.1 * $K}]
}

proc rfb_trim_pad_x {K} {
    return [expr {-2.4 + 1.6 * $K}]
}

# One transmission gate: nfet and pfet of branch K of one side.
# Even stripes go to in (up or down to the in track), odd stripes to bK.
proc rfb_switch {side K} {
    global rfb_column
    set c [dict get $rfb_column $K]
    set nf [expr {1 << $K}]
    set yn [rfb_get nmos]
    set yp [rfb_get pmos]
    set yin [rfb_get in]
    set ybn [rfb_get bn]
    set ybp [rfb_get bp]
    set yt [rfb_get t$K]
    set ytb [rfb_get tb$K]
    set yvss [rfb_get vss]
    set yvdd [expr {[lindex [rfb_get vdd_rail] 0] + 0.3}]

    rfb_place xmn${K}_$side sky130_fd_pr__nfet_01v8_lvt $c $yn \
        w 1.5 l 0.15 nf $nf viagl 100
    rfb_place xmp${K}_$side sky130_fd_pr__pfet_01v8_lvt $c $yp \
        w 3 l 0.35 nf $nf viagl 100

    # nfet source and drain
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set drains [list $c]
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$c + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            rfb_via1 $x [expr {$yn + 0.45}] v v
            rfb_vwire m2 $x [expr {$yn + 0.27}] $yin 0.26
            lappend sources $x
        } else {
            rfb_via1 $x [expr {$yn - 0.45}] v v
            rfb_vwire m2 $x $ybn [expr {$yn - 0.27}] 0.26
            lappend drains $x
        }
    }
    rfb_track $ybn $drains

    # nfet gate: the l = 0.15 fingers alternate their contacts top and
    # bottom, so both bars are tied by a strap that runs on down to tK.
    if {$nf == 1} {
        rfb_vwire m1 $c $yt [expr {$yn - 0.95}] 0.29
        rfb_via1 $c $yt
        # the unused top pad alone is below the m1 minimum area
        rfb_paint m1 [expr {$c - 0.145}] [expr {$yn + 0.91}] [expr {$c + 0.145}] [expr {$yn + 1.25}]
    } else {
        set xs [expr {$c + $nf * 0.24 + 0.36}]
        set first [expr {$c - ($nf - 1) * 0.24}]
        rfb_paint m1 [expr {$first + 0.48 - 0.145}] [expr {$yn + 0.91}] [expr {$xs + 0.07}] [expr {$yn + 1.14}]
        rfb_paint m1 [expr {$first - 0.145}] [expr {$yn - 1.14}] [expr {$xs + 0.07}] [expr {$yn - 0.91}]
        rfb_vwire m1 $xs $yt [expr {$yn + 1.14}] 0.14
        rfb_via1 $xs $yt
    }

    # nfet ring to vss
    set ring [expr {$nf * $pitch / 2.0 + 0.57}]
    rfb_vwire m1 [expr {$c - $ring}] $yvss [expr {$yn - 1.4}] 0.23
    rfb_via1 [expr {$c - $ring}] $yvss

    # pfet source and drain
    set drains [list $c]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$c + ($i - $nf / 2.0) * 0.64}]
        if {$i % 2 == 0} {
            rfb_via1 $x [expr {$yp - 1.1}] v v
            rfb_vwire m2 $x $yin [expr {$yp - 0.92}] 0.26
            lappend sources $x
        } else {
            rfb_via1 $x [expr {$yp + 1.1}] v v
            rfb_vwire m2 $x [expr {$yp + 0.92}] $ybp 0.26
            lappend drains $x
        }
    }
    rfb_track $ybp $drains

    # pfet gate: every finger has a top and a bottom contact. The bottom
    # pads are barred too, because a lone pad fails the m1 minimum area.
    set first [expr {$c - ($nf - 1) * 0.32}]
    set last [expr {$c + ($nf - 1) * 0.32}]
    rfb_paint m1 [expr {$first - 0.155}] [expr {$yp + 1.705}] [expr {$last + 0.155}] [expr {$yp + 1.935}]
    rfb_paint m1 [expr {$first - 0.155}] [expr {$yp - 2.0}] [expr {$last + 0.155}] [expr {$yp - 1.705}]
    rfb_vwire m1 $c [expr {$yp + 1.8}] $ytb 0.26
    rfb_via1 $c $ytb

    # pfet ring to vdd
    set ring [expr {$nf * 0.32 + 0.57}]
    rfb_vwire m1 [expr {$c - $ring}] [expr {$yp + 2.2}] [expr {$yvdd + 0.2}] 0.23
    rfb_via1 [expr {$c - $ring}] $yvdd

    # bK from both devices down to channel A
    rfb_via2 $c $ybp
    rfb_via2 $c $ybn
    return $sources
}

# One side of the network: four switches, main resistor chain, trim chains.
# tracks maps each channel net to its track, since the middle links of the
# two sides overlap and cannot share one.
proc rfb_side {side tracks} {
    global rfb_column
    set yin [rfb_get in]
    set ym [rfb_get main]
    set yt [rfb_get trim]

    # switches and the in track
    set sources {}
    foreach K {0 1 2 3} {
        lappend sources {*}[rfb_switch $side $K]
    }
    set x_in [rfb_main_x 1]
    lappend sources $x_in
    rfb_hwire m2 [expr {$x_in - 0.19}] [expr {[tcl::mathfunc::max {*}$sources] + 0.13}] $yin 0.5

    # main resistor: in at segment 1, out at segment 7 (side n numbering)
    set top_head [expr {$ym + 4.0}]
    set bottom_head [expr {$ym - 4.0}]
    set y_stack [rfb_get in_stack]
    rfb_vwire m1 $x_in $top_head $y_stack 0.6
    rfb_stack $x_in $y_stack
    set y_top_pad [rfb_get top_pad]
    rfb_vwire m3 $x_in $y_stack [expr {$y_top_pad + 0.6}] 0.4
    rfb_via2 $x_in $yin
    rfb_rect_at m3 $x_in $y_top_pad 1.2 1.2

    foreach {a b track} [list 1 3 c1 5 7 c2] {
        set y [rfb_get $track]
        foreach i [list $a $b] {
            rfb_vwire m1 [rfb_main_x $i] $y $bottom_head 0.6
            rfb_via1 [rfb_main_x $i] $y
        }
        rfb_track $y [list [rfb_main_x $a] [rfb_main_x $b]]
    }
    set y [rfb_get [dict get $tracks bm]]
    foreach i {3 5} {
        rfb_vwire m1 [rfb_main_x $i] $top_head $y 0.6
        rfb_via1 [rfb_main_x $i] $y
    }
    rfb_track $y [list [rfb_main_x 3] [rfb_main_x 5]]

    # out: segment 7, trim branch starts and the bottom pad on one m3 strap
    set x_out [rfb_main_x 7]
    set y_bo [rfb_get [dict get $tracks bo]]
    set y_pad [rfb_get pad]
    rfb_vwire m1 $x_out $top_head $y_bo 0.6
    rfb_stack $x_out $y_bo
    rfb_vwire m3 $x_out [expr {$y_pad - 0.6}] [expr {[rfb_get a5] + 0.19}] 0.4
    rfb_rect_at m3 $x_out $y_pad 1.2 1.2
    rfb_via2 $x_out [rfb_get a5]

    # trim units, top ends into channel A. Side n owns the odd units, and
    # each branch is spread so that its centroid is unit 15 (side p: unit 16),
    # which keeps the branch ratios free of a linear gradient along the row.
    set top_ends [dict create \
        29 out 21 out 17 out 27 l1 25 l1 23 l2 7 l2 5 l3 3 l3 19 l4 11 l4 \
        1 b0 9 b1 13 b2 15 b3]
    set members [dict create]
    dict for {k net} $top_ends {
        set x [rfb_trim_x $k]
        set y [rfb_get [dict get $tracks $net]]
        rfb_vwire m1 $x [expr {$yt + 6.7}] $y 0.3
        rfb_via1 $x $y
        dict lappend members $net $x
    }
    dict lappend members out $x_out
    foreach K {0 1 2 3} {
        set c [dict get $rfb_column $K]
        dict lappend members b$K $c
        set y [rfb_get [dict get $tracks b$K]]
        rfb_via2 $c $y
        rfb_vwire m3 $c [expr {$y - 0.19}] [expr {[rfb_get bp] + 0.19}] 0.4
    }
    dict for {net xs} $members {
        rfb_track [rfb_get [dict get $tracks $net]] $xs
    }

    # trim units, bottom ends into channel B
    set y_bt [rfb_get [dict get $tracks bt]]
    foreach {a b} {29 27 25 23 7 5 3 1 21 19 11 9 17 13} {
        foreach k [list $a $b] {
            rfb_vwire m1 [rfb_trim_x $k] $y_bt [expr {$yt - 6.7}] 0.3
            rfb_via1 [rfb_trim_x $k] $y_bt
        }
        rfb_track $y_bt [list [rfb_trim_x $a] [rfb_trim_x $b]]
    }
    set x15 [rfb_trim_x 15]
    rfb_vwire m1 $x15 $y_bo [expr {$yt - 6.7}] 0.3
    rfb_via1 $x15 $y_bo
    rfb_track $y_bo [list $x15 $x_out]
}

# Trim inverter K, drawn as if left of the axis at xc
proc rfb_inverter {K xc} {
    set yn [rfb_get nmos]
    set yp [rfb_get pmos]
    set yt [rfb_get t$K]
    set ytb [rfb_get tb$K]
    set yvss [rfb_get vss]
    set yvdd [expr {[lindex [rfb_get vdd_rail] 0] + 0.3}]

    rfb_place xinv${K}_mn sky130_fd_pr__nfet_01v8 $xc $yn w 0.42 l 0.15 nf 1 viagl 100
    rfb_place xinv${K}_mp sky130_fd_pr__pfet_01v8 $xc $yp w 0.84 l 0.15 nf 1 viagl 100

    # input: both gates, then down to tK
    rfb_paint m1 [expr {$xc - 0.145}] [expr {$yn + 0.4}] [expr {$xc + 0.145}] [expr {$yp - 0.65}]
    rfb_vwire m1 $xc $yt [expr {$yn - 0.45}] 0.29
    rfb_via1 $xc $yt
    # unused pfet top pad, grown to the m1 minimum area
    rfb_paint m1 [expr {$xc - 0.145}] [expr {$yp + 0.625}] [expr {$xc + 0.145}] [expr {$yp + 0.95}]

    # output: both drains, then up on m3 across the other tb tracks
    set xd [expr {$xc + 0.22}]
    rfb_via1 $xd $yn v v
    rfb_via1 $xd $yp v v
    rfb_vwire m2 $xd [expr {$yn - 0.18}] [expr {$yp + 0.9}] 0.26
    rfb_via2 $xd [expr {$yp + 0.9}]
    rfb_vwire m3 $xd [expr {$yp + 0.9}] $ytb 0.4
    rfb_via2 $xd $ytb

    # sources to their own rings, rings to the rails
    set xr [expr {$xc - 0.79}]
    rfb_paint m1 $xr [expr {$yn - 0.21}] [expr {$xc - 0.22}] [expr {$yn + 0.21}]
    rfb_paint m1 $xr [expr {$yp - 0.42}] [expr {$xc - 0.22}] [expr {$yp + 0.42}]
    rfb_vwire m1 $xr $yvss [expr {$yn - 0.9}] 0.23
    rfb_via1 $xr $yvss
    rfb_vwire m1 $xr [expr {$yp + 1.1}] [expr {$yvdd + 0.2}] 0.23
    rfb_via1 $xr $yvdd
}

proc draw_rfb {} {
    global rfb_mirror rfb_half rfb_vss_x rfb_column
    load rfb
    units microns
    set rfb_mirror 1
    set ym [rfb_get main]
    set yt [rfb_get trim]

    # resistor rows: n p n p ... with a dummy at each end
    rfb_place xr_main sky130_fd_pr__res_high_po_5p73 0 $ym \
        w 5.73 l 4.26 nx 10 viagl 100 viagr 100
    rfb_place xr_trim sky130_fd_pr__res_high_po_0p69 0 $yt \
        w 0.69 l 9.62 nx 32 viagl 100 viagr 100

    # both sides
    set tracks_n [dict create bm bm_n bo bo_n bt bt_n \
        out a5 l1 a1 l2 a1 l3 a2 l4 a3 b0 a4 b1 a3 b2 a7 b3 a6]
    set tracks_p [dict create bm bm_p bo bo_p bt bt_p \
        out a5 l1 a1 l2 a2 l3 a2 l4 a4 b0 a4 b1 a3 b2 a7 b3 a6]
    rfb_side n $tracks_n
    set rfb_mirror -1
    rfb_side p $tracks_p

    # inverters on the axis, the right pair mirrored
    foreach K {0 1 2 3} {
        set x [rfb_inverter_x $K]
        if {$x < 0} {
            set rfb_mirror 1
            rfb_inverter $K $x
        } else {
            set rfb_mirror -1
            rfb_inverter $K [expr {-$x}]
        }
    }
    set rfb_mirror 1

    # tK and tbK tracks across both sides
    foreach K {0 1 2 3} {
        set c [dict get $rfb_column $K]
        set nf [expr {1 << $K}]
        set xg [expr {$nf == 1 ? $c : $c + $nf * 0.24 + 0.36}]
        rfb_track [rfb_get t$K] [list $xg [expr {-$xg}]]
        rfb_track [rfb_get tb$K] [list $c [expr {-$c}]]
    }

    # gain_trim pads and straps up to the t tracks
    set y_pad [rfb_get pad]
    foreach K {0 1 2 3} {
        set x [rfb_trim_pad_x $K]
        set y [rfb_get t$K]
        rfb_vwire m3 $x [expr {$y_pad - 0.6}] [expr {$y + 0.19}] 0.4
        rfb_rect_at m3 $x $y_pad 1.2 1.2
        rfb_via2 $x $y
    }

    # n-well over the pfet row
    set yp [rfb_get pmos]
    set xw [expr {[dict get $rfb_column 0] - 0.89 - 0.265}]
    rfb_paint nwell $xw [expr {$yp - 2.595}] [expr {-$xw}] [expr {$yp + 2.595}]

    # rails, the vss track and the outer vss straps
    set rail [rfb_get vss_rail]
    rfb_paint m2 -$rfb_half [lindex $rail 0] $rfb_half [lindex $rail 1]
    set rail [rfb_get vdd_rail]
    rfb_paint m2 -$rfb_half [lindex $rail 0] $rfb_half [lindex $rail 1]
    set yvss [rfb_get vss]
    rfb_hwire m2 [expr {-$rfb_vss_x - 0.2}] [expr {$rfb_vss_x + 0.2}] $yvss 0.6

    foreach rfb_mirror {1 -1} {
        rfb_vwire m3 $rfb_vss_x 0.4 [expr {$yvss + 0.19}] 0.4
        rfb_via2 $rfb_vss_x $y_pad
        rfb_via2 $rfb_vss_x $yvss

        # main row ring and dummy segment
        rfb_stack $rfb_vss_x $ym
        set xd [rfb_main_x 9]
        rfb_paint m1 [expr {$xd + 2.7}] [expr {$ym + 2.2}] [expr {$rfb_vss_x + 0.1}] [expr {$ym + 4.05}]
        rfb_paint m1 [expr {$xd + 2.7}] [expr {$ym - 4.05}] [expr {$rfb_vss_x + 0.1}] [expr {$ym - 2.2}]

        # trim row ring and dummy unit
        set xring 19.045
        rfb_via1 $xring $yt
        rfb_hwire m2 [expr {$xring - 0.18}] [expr {$rfb_vss_x + 0.19}] $yt 0.4
        rfb_via2 $rfb_vss_x $yt
        set xd [rfb_trim_x 31]
        rfb_paint m1 [expr {$xd + 0.2}] [expr {$yt + 4.85}] [expr {$xring + 0.05}] [expr {$yt + 6.75}]
        rfb_paint m1 [expr {$xd + 0.2}] [expr {$yt - 6.75}] [expr {$xring + 0.05}] [expr {$yt - 4.85}]
    }
    set rfb_mirror 1

    # ports, in subcircuit order
    set y_top_pad [rfb_get top_pad]
    set x_in [rfb_main_x 1]
    set x_out [rfb_main_x 7]
    set ports [list \
        vdd metal2 0 [expr {[lindex $rail 0] + 0.8}] \
        vss metal2 0 0.8 \
        inp metal3 $x_in $y_top_pad \
        inn metal3 [expr {-$x_in}] $y_top_pad \
        outp metal3 [expr {-$x_out}] $y_pad \
        outn metal3 $x_out $y_pad]
    foreach K {0 1 2 3} {
        lappend ports gain_trim$K metal3 [rfb_trim_pad_x $K] $y_pad
    }
    set index 1
    foreach {name layer x y} $ports {
        box values [format %.3f [expr {$x - 0.3}]] [format %.3f [expr {$y - 0.3}]] \
            [format %.3f [expr {$x + 0.3}]] [format %.3f [expr {$y + 0.3}]]
        label $name FreeSans 0.2um 0 0 0 c $layer
        port make $index
        incr index
    }
}

# cmfb: common-mode feedback amplifier, drawn about the axis x = 0

# Geometry of the generated devices, relative to each device's centre.
# Transistors are drawn with gate contacts on top only and guard-ring
# contacts on the bottom side only.
array set cmfb_pmos {stripe_lo -5.18 stripe_hi 4.82 gate_lo 5.025 gate_hi 5.255 ring 5.655}
array set cmfb_nmos {stripe_lo -1.155 stripe_hi 0.845 gate_lo 1.005 gate_hi 1.235 ring 1.63}

proc cmfb_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc cmfb_box {x1 y1 x2 y2} {
    box values [cmfb_snap $x1] [cmfb_snap $y1] [cmfb_snap $x2] [cmfb_snap $y2]
}

proc cmfb_rect {layer x1 y1 x2 y2} {
    cmfb_box $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures read the box in internal units, so each call
# switches units for its duration.
proc cmfb_via1 {x y} {
    cmfb_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    units default
    sky130::via1_draw
    units microns
}

proc cmfb_via2 {x y} {
    cmfb_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    units default
    sky130::via2_draw
    units microns
}

proc cmfb_via3 {x y} {
    cmfb_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    units default
    sky130::via3_draw
    units microns
}

# m1 to m3 at one point, with pads big enough for the area rules
proc cmfb_stack {x y} {
    cmfb_via1 $x $y
    cmfb_rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cmfb_via2 $x $y
    cmfb_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Vertical m3 wire, 0.5 um wide
proc cmfb_riser {x y1 y2} {
    cmfb_rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# Place a generated device with its centre at (cx, cy)
proc cmfb_place {name device cx cy flip parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$flip} {
        sideways
    }
    set bounds [box values]
    set dx [cmfb_snap [expr {$cx - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]]
    set dy [cmfb_snap [expr {$cy - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

proc cmfb_mos {name device cx cy w l nf} {
    cmfb_place $name $device $cx $cy 0 \
        [list w $w l $l nf $nf topc 1 botc 0 viagb 100]
}

# x of the source/drain stripes of one parity (0 outer/source, 1 drain)
proc cmfb_stripes {cx l nf parity} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend result [cmfb_snap [expr {$cx + ($k - $nf / 2.0) * $pitch}]]
    }
    return $result
}

proc cmfb_ring_half {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
}

# m1 bar over every top gate pad, from x1 to x2
proc cmfb_gate_bar {kind x1 x2 cy} {
    upvar #0 cmfb_$kind geometry
    cmfb_rect m1 $x1 [expr {$cy + $geometry(gate_lo)}] $x2 [expr {$cy + $geometry(gate_hi)}]
}

proc cmfb_gate_span {cx l nf} {
    set pitch [expr {$l + 0.29}]
    set half [expr {$l < 0.5 ? 0.155 : 0.48}]
    set first [expr {$cx - ($nf - 1) / 2.0 * $pitch - $half}]
    set last [expr {$cx + ($nf - 1) / 2.0 * $pitch + $half}]
    return [list $first $last]
}

# m1 from the gate bar up across the ring, ending in a via stack
proc cmfb_gate_stub {kind x cy {to m3}} {
    upvar #0 cmfb_$kind geometry
    set y [expr {$cy + $geometry(ring) + 0.55}]
    cmfb_rect m1 [expr {$x - 0.18}] [expr {$cy + $geometry(gate_lo)}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    if {$to eq "m3"} {
        cmfb_stack $x $y
    } else {
        cmfb_via1 $x $y
        cmfb_rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    return $y
}

# via1 on each stripe at height y, joined by an m2 bar
proc cmfb_strap {xs y} {
    foreach x $xs {
        cmfb_via1 $x $y
    }
    cmfb_rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.3}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.3}]
}

# Stripes straight down to the ring's bottom m1, for sources on the body rail
proc cmfb_to_ring {kind xs cy} {
    upvar #0 cmfb_$kind geometry
    foreach x $xs {
        cmfb_rect m1 [expr {$x - 0.115}] [expr {$cy - $geometry(ring)}] \
            [expr {$x + 0.115}] [expr {$cy + $geometry(stripe_lo) + 0.1}]
    }
}

# Ring bottom m1 from x1 to x2, dropped onto the m2 line underneath at xs
proc cmfb_ring_tie {kind x1 x2 cy xs} {
    upvar #0 cmfb_$kind geometry
    set y [expr {$cy - $geometry(ring)}]
    cmfb_rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    foreach x $xs {
        cmfb_via1 $x $y
    }
}

proc draw_cmfb {} {
    global cmfb_pmos cmfb_nmos
    load cmfb
    units microns

    # Outline
    set edge 30.8
    set strap_in 27.3
    set strap_out 28.8
    set top 65.9

    # Row centres
    set y_tail 8.255
    set y_pair 21.655
    set y_nmos 30.53
    set y_res 48.66
    set y_cap 53.9
    set y_vdd_line [expr {$y_pair - $cmfb_pmos(ring)}]
    set y_vss_line [expr {$y_nmos - $cmfb_nmos(ring)}]

    # Rails and side straps
    cmfb_rect m2 -$edge 0 $edge 2.95
    cmfb_rect m2 -$edge 63.3 $edge $top
    foreach side {-1 1} {
        set x1 [expr {$side * $strap_in}]
        set x2 [expr {$side * $strap_out}]
        cmfb_rect m2 $x1 0 $x2 [expr {$y_vdd_line + 0.35}]
        cmfb_rect m2 $x1 [expr {$y_vss_line - 0.4}] $x2 $top
    }
    cmfb_rect m2 -$strap_out [expr {$y_vdd_line - 0.4}] $strap_out [expr {$y_vdd_line + 0.35}]
    cmfb_rect m2 -$strap_out [expr {$y_vss_line - 0.4}] $strap_out [expr {$y_vss_line + 0.35}]

    # Tail xmt, one 40-finger device centred on the axis
    set pfet sky130_fd_pr__pfet_01v8_lvt
    cmfb_mos xmt $pfet 0 $y_tail 10 1 40
    set half [cmfb_ring_half 1 40]
    cmfb_to_ring pmos [cmfb_stripes 0 1 40 0] $y_tail
    cmfb_ring_tie pmos [expr {-$half + 0.4}] [expr {$half - 0.4}] $y_tail \
        [cmfb_stripes 0 1 40 0]
    cmfb_strap [cmfb_stripes 0 1 40 1] [expr {$y_tail + 0.5}]
    cmfb_gate_bar pmos {*}[cmfb_gate_span 0 1 40] $y_tail
    set x_pb 12.255
    set y_pb_tail [cmfb_gate_stub pmos $x_pb $y_tail]

    # Error pair, mirrored about the axis
    set x_pair 2.15
    cmfb_mos xm1 $pfet -$x_pair $y_pair 10 0.35 4
    cmfb_place xm2 $pfet $x_pair $y_pair 1 [list w 10 l 0.35 nf 4 topc 1 botc 0 viagb 100]
    set half [cmfb_ring_half 0.35 4]
    cmfb_ring_tie pmos [expr {-$x_pair - $half + 0.4}] [expr {$x_pair + $half - 0.4}] $y_pair \
        [list -3.0 -1.5 0 1.5 3.0]
    cmfb_rect nwell -$x_pair [expr {$y_pair - 5.92}] $x_pair [expr {$y_pair + 5.92}]
    set sources [concat [cmfb_stripes -$x_pair 0.35 4 0] [cmfb_stripes $x_pair 0.35 4 0]]
    cmfb_strap $sources [expr {$y_pair - 3.05}]
    cmfb_strap [cmfb_stripes -$x_pair 0.35 4 1] [expr {$y_pair + 1.95}]
    cmfb_strap [cmfb_stripes $x_pair 0.35 4 1] [expr {$y_pair + 1.95}]
    cmfb_gate_bar pmos {*}[cmfb_gate_span -$x_pair 0.35 4] $y_pair
    cmfb_gate_bar pmos {*}[cmfb_gate_span $x_pair 0.35 4] $y_pair
    set x_gate [expr {$x_pair + 0.96}]
    set y_sense_gate [cmfb_gate_stub pmos -$x_gate $y_pair]
    set y_vcm_gate [cmfb_gate_stub pmos $x_gate $y_pair]

    # Tail to the pair's sources
    cmfb_riser 0 [expr {$y_tail + 0.25}] [expr {$y_pair - 2.8}]
    cmfb_via2 0 [expr {$y_tail + 0.5}]
    cmfb_via2 0 [expr {$y_pair - 3.05}]

    # Bias load xmpb, diode on pb
    cmfb_mos xmpb $pfet $x_pb $y_pair 10 1 4
    set half [cmfb_ring_half 1 4]
    cmfb_ring_tie pmos [expr {$x_pb - $half + 0.4}] [expr {$x_pb + $half - 0.4}] $y_pair \
        [cmfb_stripes $x_pb 1 4 0]
    cmfb_to_ring pmos [cmfb_stripes $x_pb 1 4 0] $y_pair
    cmfb_strap [cmfb_stripes $x_pb 1 4 1] [expr {$y_pair + 1.95}]
    cmfb_gate_bar pmos {*}[cmfb_gate_span $x_pb 1 4] $y_pair
    cmfb_gate_stub pmos $x_pb $y_pair
    cmfb_via2 $x_pb [expr {$y_pair + 1.95}]

    # NMOS row, each device in its own ring, rings 0.6 um apart
    set nfet sky130_fd_pr__nfet_01v8
    set gap 0.6
    set x_xmk -2.2
    set x_xmv [expr {$x_xmk - [cmfb_ring_half 1 7] - $gap - [cmfb_ring_half 1 10]}]
    set x_xmd [expr {$x_xmk + [cmfb_ring_half 1 7] + $gap + [cmfb_ring_half 1 3]}]
    set x_xmbp [expr {$x_xmd + [cmfb_ring_half 1 3] + $gap + [cmfb_ring_half 1 5]}]
    set x_xmb [expr {$x_xmbp + [cmfb_ring_half 1 5] + $gap + [cmfb_ring_half 1 5]}]
    set row {xmv 10 xmk 7 xmd 3 xmbp 5 xmb 5}
    set sources {}
    foreach {name nf} $row {
        set cx [set x_$name]
        cmfb_mos $name $nfet $cx $y_nmos 2 1 $nf
        cmfb_to_ring nmos [cmfb_stripes $cx 1 $nf 0] $y_nmos
        lappend sources {*}[cmfb_stripes $cx 1 $nf 0]
    }
    set row_left [expr {$x_xmv - [cmfb_ring_half 1 10] + 0.4}]
    set row_right [expr {$x_xmb + [cmfb_ring_half 1 5] - 0.4}]
    cmfb_ring_tie nmos $row_left $row_right $y_nmos $sources

    set y_drain [expr {$y_nmos - 0.15}]
    cmfb_strap [cmfb_stripes $x_xmv 1 10 1] $y_drain
    cmfb_strap [concat [cmfb_stripes $x_xmk 1 7 1] [cmfb_stripes $x_xmd 1 3 1]] $y_drain
    cmfb_strap [cmfb_stripes $x_xmbp 1 5 1] $y_drain
    cmfb_strap [cmfb_stripes $x_xmb 1 5 1] $y_drain

    # Gate bars: dv on xmv and xmk, cmc on xmd, ib on xmbp and xmb
    cmfb_gate_bar nmos [lindex [cmfb_gate_span $x_xmv 1 10] 0] [lindex [cmfb_gate_span $x_xmk 1 7] 1] $y_nmos
    cmfb_gate_bar nmos {*}[cmfb_gate_span $x_xmd 1 3] $y_nmos
    cmfb_gate_bar nmos [lindex [cmfb_gate_span $x_xmbp 1 5] 0] [lindex [cmfb_gate_span $x_xmb 1 5] 1] $y_nmos

    # Diode jumpers from drain bar up to the gate stub
    foreach x [list [expr {$x_xmv + 0.645}] $x_xmd] {
        set y [cmfb_gate_stub nmos $x $y_nmos m2]
        cmfb_rect m2 [expr {$x - 0.15}] [expr {$y_drain}] [expr {$x + 0.15}] $y
    }

    # Sense resistors: stripes 1-4 carry outp to sense, 8-5 outn to sense,
    # 0 and 9 are dummies on vss
    cmfb_place xrs sky130_fd_pr__res_high_po_0p69 0 $y_res 0 \
        [list w 0.69 l 24.43 nx 10 viagt 100 viagb 100]
    set head_lo [expr {$y_res + 12.16}]
    set head_hi [expr {$y_res + 14.265}]
    set ring_top [expr {$y_res + 14.86}]
    set ring_bottom [expr {$y_res - 14.86}]
    for {set i 0} {$i < 10} {incr i} {
        set stripe($i) [cmfb_snap [expr {-5.265 + 1.17 * $i}]]
    }
    foreach {a b} {2 3 4 5 6 7} {
        cmfb_rect m1 [expr {$stripe($a) - 0.295}] $head_lo [expr {$stripe($b) + 0.295}] $head_hi
    }
    foreach {a b} {1 2 3 4 5 6 7 8} {
        cmfb_rect m1 [expr {$stripe($a) - 0.295}] [expr {2 * $y_res - $head_hi}] \
            [expr {$stripe($b) + 0.295}] [expr {2 * $y_res - $head_lo}]
    }
    foreach i {0 9} {
        cmfb_rect m1 [expr {$stripe($i) - 0.295}] [expr {$head_hi - 0.05}] \
            [expr {$stripe($i) + 0.295}] [expr {$ring_top + 0.05}]
        cmfb_rect m1 [expr {$stripe($i) - 0.295}] [expr {$ring_bottom - 0.05}] \
            [expr {$stripe($i) + 0.295}] [expr {2 * $y_res - $head_hi + 0.05}]
    }
    foreach x {-5.0 -2.5 0 2.5 5.0} {
        cmfb_via1 $x $ring_top
    }

    # Sense line over the heads, out to both capacitors
    set y_sense [expr {$y_res + 12.5}]
    cmfb_via1 0 $y_sense
    cmfb_rect m2 -8.75 [expr {$y_sense - 0.25}] 8.75 [expr {$y_sense + 0.25}]

    # Feed-forward capacitors, mirrored so that both bottom-plate contacts face the axis
    set x_cap 17.87
    cmfb_place xcs1 sky130_fd_pr__cap_mim_m3_1 -$x_cap $y_cap 0 [list w 16 l 16]
    cmfb_place xcs2 sky130_fd_pr__cap_mim_m3_1 $x_cap $y_cap 1 [list w 16 l 16]
    set y_out 63.6
    foreach side {-1 1} {
        # Bottom plate to sense
        set x_tab [expr {$side * 8.45}]
        cmfb_rect m3 [expr {$x_tab - 0.5}] [expr {$y_sense - 0.5}] [expr {$x_tab + 0.5}] [expr {$y_sense + 0.5}]
        cmfb_via2 $x_tab $y_sense

        # Top plate up to the output line, which must stay 1.34 um clear of the MIM (capm.11)
        set x_plate [expr {$side * 11.4}]
        cmfb_rect m4 [expr {$x_plate - 0.5}] [expr {$y_cap + 7.6}] [expr {$x_plate + 0.5}] [expr {$y_out + 0.25}]
        cmfb_via3 $x_plate $y_out

        # Output line to the first string head
        set x_head [expr {-$side * $stripe(1)}]
        set y_head [expr {$y_res + 13.85}]
        cmfb_stack $x_head $y_head
        cmfb_riser $x_head [expr {$y_head - 0.25}] [expr {$y_out + 0.3}]
        if {$side < 0} {
            cmfb_rect m3 [expr {$x_plate - 0.5}] [expr {$y_out - 0.3}] [expr {$x_head + 0.25}] [expr {$y_out + 0.3}]
        } else {
            cmfb_rect m3 [expr {$x_head - 0.25}] [expr {$y_out - 0.3}] [expr {$x_plate + 0.5}] [expr {$y_out + 0.3}]
        }
    }

    # Risers: sense to xm1's gate, vcm to xm2's gate
    cmfb_riser -$x_gate [expr {$y_sense_gate - 0.25}] [expr {$y_sense + 0.25}]
    cmfb_via2 -$x_gate $y_sense
    cmfb_riser $x_gate 0 [expr {$y_vcm_gate + 0.25}]

    # cmc from xm1's drain through xmk/xmd's drains up to the top edge
    set x_cmc -1.6
    set y_pair_drain [expr {$y_pair + 1.95}]
    cmfb_riser $x_cmc [expr {$y_pair_drain - 0.25}] $top
    cmfb_via2 $x_cmc $y_pair_drain
    cmfb_via2 $x_cmc $y_drain

    # dv from xm2's drain to the xmv/xmk gate bar
    set y_dv [cmfb_gate_stub nmos 1.6 $y_nmos]
    cmfb_riser 1.6 [expr {$y_pair_drain - 0.25}] [expr {$y_dv + 0.25}]
    cmfb_via2 1.6 $y_pair_drain

    # pb from xmt's gates through xmpb to xmbp's drain
    cmfb_riser $x_pb [expr {$y_pb_tail - 0.25}] [expr {$y_drain + 0.25}]
    cmfb_via2 $x_pb $y_drain

    # ib from the bottom edge to xmb's drain and the ib gate bar
    set y_ib [cmfb_gate_stub nmos $x_xmb $y_nmos]
    cmfb_riser $x_xmb 0 [expr {$y_ib + 0.25}]
    cmfb_via2 $x_xmb $y_drain

    # Port pads
    cmfb_rect m3 -8.5 [expr {$y_out - 0.3}] -7.5 $top
    cmfb_rect m3 7.5 [expr {$y_out - 0.3}] 8.5 $top
    cmfb_rect m3 [expr {$x_cmc - 0.5}] [expr {$top - 1.0}] [expr {$x_cmc + 0.5}] $top
    cmfb_rect m3 [expr {$x_gate - 0.5}] 0 [expr {$x_gate + 0.5}] 1.0
    cmfb_rect m3 [expr {$x_xmb - 0.5}] 0 [expr {$x_xmb + 0.5}] 1.0

    set ports [list \
        vdd metal2 0 1.0 \
        vss metal2 0 [expr {$top - 1.0}] \
        outp metal3 -8.0 [expr {$top - 0.5}] \
        outn metal3 8.0 [expr {$top - 0.5}] \
        vcm metal3 $x_gate 0.5 \
        cmc metal3 $x_cmc [expr {$top - 0.5}] \
        ib metal3 $x_xmb 0.5]
    set index 1
    foreach {name layer x y} $ports {
        cmfb_box $x $y $x $y
        label $name FreeSans 0.2um 0 0 0 c $layer
        port make $index
        incr index
    }
    select clear
}

# tia_core

proc core_rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# A via of the kit at (x, y); the kit's procs read the box in internal units.
proc core_via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y - $half}]] \
        [format %.3f [expr {$x + $half}]] [format %.3f [expr {$y + $half}]]
    units internal
    sky130::${kind}_draw
    units microns
}

# m3 path, 0.6 um wide, from (x1, y1) to (x2, y2) by a horizontal jog at y
proc core_jog {x1 y1 x2 y2 y} {
    core_rect m3 [expr {$x1 - 0.3}] [expr {min($y1, $y) - 0.3}] [expr {$x1 + 0.3}] [expr {max($y1, $y) + 0.3}]
    core_rect m3 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
    core_rect m3 [expr {$x2 - 0.3}] [expr {min($y2, $y) - 0.3}] [expr {$x2 + 0.3}] [expr {max($y2, $y) + 0.3}]
}

proc core_label {name layer x y index} {
    box values $x $y $x $y
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

draw_ota
draw_rfb
draw_cmfb

load tia_core
units microns

# Blocks stacked on the axis x = 0: cmfb at the bottom, rfb, ota on top.
# The vss rails of cmfb (top) and rfb (bottom) face each other across a
# 4 um gap that carries outp, outn and the trim bits on m3.
set cmfb_top 65.9
set gap_b 4.0
set rfb_bottom [expr {$cmfb_top + $gap_b}]
set rfb_top [expr {$rfb_bottom + 59.4}]

box values 0 0 0 0
getcell cmfb child 0 0 parent 0 0
box values 0 0 0 0
getcell rfb child 0 0 parent 0 $rfb_bottom

# vss: the two facing rails joined over the gap
core_rect m2 -30.8 63.3 30.8 [expr {$rfb_bottom + 1.6}]

# outp and outn: rfb's bottom pads down to cmfb's top pads, jogging in the gap
set y_jog [expr {$cmfb_top + $gap_b / 2.0}]
foreach sign {-1 1} {
    core_jog [expr {$sign * 15.525}] [expr {$rfb_bottom + 0.5}] [expr {$sign * 8.0}] [expr {$cmfb_top - 0.2}] $y_jog
}

# trim bits: rfb's pads extended into the gap
foreach x {-2.4 -0.8 0.8 2.4} {
    core_rect m3 [expr {$x - 0.3}] [expr {$y_jog - 0.3}] [expr {$x + 0.3}] [expr {$rfb_bottom + 0.8}]
}

# cmc: up from cmfb's pad on m4, over rfb
core_via via3 -1.6 [expr {$cmfb_top - 0.5}]
core_rect m4 -1.9 [expr {$cmfb_top - 0.8}] -1.3 [expr {$rfb_top + 2.0}]

# ota on top of rfb: rfb's vdd rail faces ota's vss rail across gap A,
# which carries inp, inn, the cmc jog (m4) and ib_ota
set gap_a 4.0
set ota_y [expr {$rfb_top + $gap_a}]
set ota_top [expr {$ota_y + 107.4}]
box values 0 0 0 0
getcell ota child 0 0 parent 0 $ota_y

set y_jog_a [expr {$rfb_top + $gap_a / 2.0}]
foreach sign {-1 1} {
    core_jog [expr {$sign * 21.735}] [expr {$rfb_top - 0.5}] [expr {$sign * 6.0}] [expr {$ota_y + 0.7}] $y_jog_a
}

# cmc: the m4 riser jogs over to ota's pad
core_rect m4 -3.3 [expr {$y_jog_a - 0.3}] -1.3 [expr {$y_jog_a + 0.3}]
core_rect m4 -3.3 [expr {$y_jog_a - 0.3}] -2.7 [expr {$ota_y + 1.3}]
core_via via3 -3.0 [expr {$ota_y + 1.0}]

# ib_ota: ota's pad extended into gap A
core_rect m3 -0.3 [expr {$y_jog_a - 0.3}] 0.3 [expr {$ota_y + 1.0}]

# ota's outputs and cmfb's inputs extended beyond the outline
foreach x {-36.2 36.2} {
    core_rect m3 [expr {$x - 0.3}] [expr {$ota_top - 1.0}] [expr {$x + 0.3}] [expr {$ota_top + 1.5}]
}
foreach x {3.11 21.08} {
    core_rect m3 [expr {$x - 0.3}] -1.5 [expr {$x + 0.3}] 0.5
}

# Supplies: a vdd spine and, outside it, a vss spine on each side, fed from
# every rail on m2
set x_vdd 70.0
set x_vss 72.5
set bottom -1.5
foreach sign {-1 1} {
    set xd [expr {$sign * $x_vdd}]
    set xs [expr {$sign * $x_vss}]
    core_rect m3 [expr {$xd - 0.75}] $bottom [expr {$xd + 0.75}] [expr {$ota_top + 1.5}]
    core_rect m3 [expr {$xs - 0.75}] $bottom [expr {$xs + 0.75}] [expr {$ota_top + 1.5}]

    # rails as (inner x, y1, y2, spine x)
    foreach {inner y1 y2 spine} [list \
            30.8 0 2.95 $xd \
            30.8 63.3 [expr {$rfb_bottom + 1.6}] $xs \
            33.7 [expr {$rfb_bottom + 57.8}] $rfb_top $xd \
            67.25 $ota_y [expr {$ota_y + 2.0}] $xs \
            67.25 [expr {$ota_top - 2.0}] $ota_top $xd] {
        set outer [expr {abs($spine) + 0.75}]
        if {$sign < 0} {
            core_rect m2 [expr {-$outer}] $y1 [expr {-$inner}] $y2
        } else {
            core_rect m2 $inner $y1 $outer $y2
        }
        set ym [expr {($y1 + $y2) / 2.0}]
        foreach dx {-0.35 0.35} {
            foreach dy {-0.35 0.35} {
                core_via via2 [expr {$spine + $dx}] [expr {$ym + $dy}]
            }
        }
    }
}

# Ports of the top cell, in the subcircuit's order
set ports [list \
    vdd metal3 -$x_vdd [expr {$ota_top + 1.0}] \
    vss metal3 -$x_vss [expr {$ota_top + 1.0}] \
    inp metal3 -12.0 $y_jog_a \
    inn metal3 12.0 $y_jog_a \
    outp metal3 -12.0 $y_jog \
    outn metal3 12.0 $y_jog \
    ota_outp metal3 -36.2 [expr {$ota_top + 1.0}] \
    ota_outn metal3 36.2 [expr {$ota_top + 1.0}] \
    vcm metal3 3.11 -1.0 \
    ib_ota metal3 0 [expr {$y_jog_a - 0.1}] \
    ib_cmfb metal3 21.08 -1.0 \
    gain_trim0 metal3 -2.4 [expr {$y_jog - 0.1}] \
    gain_trim1 metal3 -0.8 [expr {$y_jog - 0.1}] \
    gain_trim2 metal3 0.8 [expr {$y_jog - 0.1}] \
    gain_trim3 metal3 2.4 [expr {$y_jog - 0.1}]]
set index 1
foreach {name layer x y} $ports {
    core_label $name $layer $x $y $index
    incr index
}
select clear

file mkdir build/layout
gds write build/layout/tia_core.gds
quit -noprompt
