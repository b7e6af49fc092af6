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
    draw_paint $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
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
    draw_place $name $device [rfb_x $cx] $cy [expr {$rfb_mirror < 0}] {*}$args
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
        draw_port $name $layer $index [expr {$x - 0.3}] [expr {$y - 0.3}] \
            [expr {$x + 0.3}] [expr {$y + 0.3}]
        incr index
    }
}
