# rfb: networks A and B of both sides, their switches and the trim and range gates

# Side n is drawn in absolute coordinates and side p is the same code with
# every x negated (rfb_mirror -1), so the two sides are exact mirror images.
set rfb_mirror 1

# Row and track heights (um)
set rfb_y [dict create \
    vss_rail {0 1.6} vdd_rail {103.0 104.6} pad 0.8 top_pad 103.8 main 10.1 \
    trim_hop {2.1 17.85} \
    1bo_n 18.5 1bo_p 19.2 1bt_n 19.9 1bt_p 20.6 \
    trim1 28.7 \
    1a1 36.9 1a2 37.6 1a3 38.3 1a4 39.0 1a5 39.7 1a6 40.4 1a7 41.1 \
    2bo_n 41.8 2bo_p 42.5 2bt_n 43.2 2bt_p 43.9 \
    trim2 52.0 \
    2a1 60.2 2a2 60.9 2a3 61.6 2a4 62.3 2a5 63.0 2a6 63.7 2a7 64.4 \
    ron2 65.1 main_switch 71.9 \
    vss 78.9 ron 79.6 t0 80.3 t1 81.0 t2 81.7 t3 82.4 \
    o0 83.1 o1 83.8 o2 84.5 o3 85.2 bn 85.9 \
    nmos 88.1 in 90.4 gap 90.6 pmos 93.6 bp 96.7 \
    tb0 97.4 tb1 98.1 tb2 98.8 tb3 99.5 f0 100.2 f1 100.9 f2 101.6 f3 102.3]

# Lanes (y ranges, um) of the main row's links, each on m3 and m4. Lanes
# b1 to b4 take the links between bottom heads and t1 to t4 those between
# top heads, the two sides sharing b1 to b4 and each having two of t1 to t4.
# out joins the last segments to the out column, and land is where the in
# and main straps come down onto their first segments.
# Every lane lies below or above the segments' bodies (y 7.97 to 12.23),
# because metal over some segments and not others would upset the matching
# of A and B. t1, t2 and out stay below land, whose straps they would cross.
set rfb_lane [dict create \
    b1 {0.4 2.85} b2 {3.15 4.05} b3 {4.35 5.6} b4 {5.9 7.9} \
    t1 {12.3 13.4} t2 {13.7 14.8} t3 {15.1 16.05} t4 {16.35 17.35} \
    out {12.3 14.8} land {15.2 18.0}]

# Half width of the block, x of the outer vss straps and of the main row's
# ring contacts, half width of a main segment's body
set rfb_half 59.3
set rfb_vss_x 58.6
set rfb_ring_x 56.215
set rfb_body_half 2.865

# Switch columns of side n (K = 0 to 3). A sits next to the gates, B beyond
# the in strap.
set rfb_column [dict create \
    A [dict create 0 -36.54 1 -33.77 2 -30.04 3 -24.39] \
    B [dict create 0 -56.45 1 -53.68 2 -49.95 3 -44.3]]

# Main row positions of side n's segments, in chain order from in (A) or
# main_n (B) to out; 0 and 17 are the dummies. Each network's segments have
# their centroid on the row's centre, x = 0.
set rfb_main [dict create A {2 7 9 16} B {5 4 11 14}]

# Centre and fingers of side n's main switch
set rfb_main_switch_x -31.165
set rfb_main_switch_nf 50

# Owner of each branch in the two trim rows. Every row holds 30 units of all
# four networks, so each branch keeps its centroid on the unit next to the
# centre. One row of 60 cannot do that for four single-unit branches.
set rfb_trim_owner [dict create 1 {0 A 1 B 2 B 3 A} 2 {0 B 1 A 2 A 3 B}]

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
    return [expr {-52.785 + 6.21 * $i}]
}

proc rfb_trim_x {k} {
    return [expr {-18.135 + 1.17 * $k}]
}

proc rfb_trim_pad_x {K} {
    return [expr {-2.4 + 1.6 * $K}]
}

proc rfb_column_x {network K} {
    global rfb_column
    return [dict get $rfb_column $network $K]
}

# Source and drain stripes of an nfet of nf fingers centred on (c, y): a
# via1 on each stripe reach above or below y, even stripes up on m2 to the
# track y_source, odd ones down to the track y_drain, which joins them and the
# x positions already in drains. Returns the source positions.
proc rfb_nfet_stripes {c y nf pitch reach y_source y_drain drains} {
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$c + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            rfb_via1 $x [expr {$y + $reach}] v v
            rfb_vwire m2 $x [expr {$y + $reach - 0.18}] $y_source 0.26
            lappend sources $x
        } else {
            rfb_via1 $x [expr {$y - $reach}] v v
            rfb_vwire m2 $x $y_drain [expr {$y - $reach + 0.18}] 0.26
            lappend drains $x
        }
    }
    rfb_track $y_drain $drains
    return $sources
}

# Gate bars of an l = 0.15 nfet of nf > 1 fingers of width 2 half, whose
# contacts alternate top and bottom: both bars tied at the inner end and
# taken on m1 to the track y_gate.
proc rfb_nfet_gates {c y nf half y_gate} {
    set xs [expr {$c + $nf * 0.24 + 0.36}]
    set first [expr {$c - ($nf - 1) * 0.24}]
    rfb_paint m1 [expr {$first + 0.48 - 0.145}] [expr {$y + $half + 0.16}] [expr {$xs + 0.07}] [expr {$y + $half + 0.39}]
    rfb_paint m1 [expr {$first - 0.145}] [expr {$y - $half - 0.39}] [expr {$xs + 0.07}] [expr {$y - $half - 0.16}]
    rfb_vwire m1 $xs $y_gate [expr {$y + $half + 0.39}] 0.14
    rfb_via1 $xs $y_gate
}

# One transmission gate of branch K at column c, its nfet gate on the track
# gate_n and its pfet gate on gate_p.
# Even stripes go to in (up or down to the in track), odd stripes to bK.
proc rfb_switch {name c K gate_n gate_p} {
    set nf [expr {1 << $K}]
    set yn [rfb_get nmos]
    set yp [rfb_get pmos]
    set yin [rfb_get in]
    set ybn [rfb_get bn]
    set ybp [rfb_get bp]
    set yt [rfb_get $gate_n]
    set ytb [rfb_get $gate_p]
    set yvss [rfb_get vss]
    set yvdd [expr {[lindex [rfb_get vdd_rail] 0] + 0.3}]

    rfb_place xmn_$name sky130_fd_pr__nfet_01v8_lvt $c $yn \
        w 1.5 l 0.15 nf $nf viagl 100
    rfb_place xmp_$name sky130_fd_pr__pfet_01v8_lvt $c $yp \
        w 3 l 0.35 nf $nf viagl 100

    # nfet source and drain
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set sources [rfb_nfet_stripes $c $yn $nf $pitch 0.45 $yin $ybn [list $c]]

    # nfet gate: the l = 0.15 fingers alternate their contacts top and
    # bottom, so both bars are tied by a strap that runs on down to the track.
    if {$nf == 1} {
        rfb_vwire m1 $c $yt [expr {$yn - 0.95}] 0.29
        rfb_via1 $c $yt
        # the unused top pad alone is below the m1 minimum area
        rfb_paint m1 [expr {$c - 0.145}] [expr {$yn + 0.91}] [expr {$c + 0.145}] [expr {$yn + 1.25}]
    } else {
        rfb_nfet_gates $c $yn $nf 0.75 $yt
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

    # bK from both devices down to the trim rows
    rfb_via2 $c $ybp
    rfb_via2 $c $ybn
    return $sources
}

# x range of the main switch's source and drain plates
proc rfb_main_switch_span {} {
    global rfb_main_switch_x rfb_main_switch_nf
    set half [expr {$rfb_main_switch_nf * 0.24 + 0.135}]
    return [list [expr {$rfb_main_switch_x - $half}] [expr {$rfb_main_switch_x + $half}]]
}

# Main switch of network B: one nfet of 50 fingers of 10 um. Each source
# stripe takes a column of via1 up to an m2 plate over the upper half of the
# device, each drain stripe one to a plate over the lower half. The gate bars
# are tied at the inner end and taken down to the range_on track. Returns the
# y ranges of the source and drain plates.
proc rfb_main_switch {side} {
    global rfb_main_switch_x rfb_main_switch_nf
    set nf $rfb_main_switch_nf
    set half 5.0
    set c $rfb_main_switch_x
    set ys [rfb_get main_switch]
    set top [expr {$ys + $half}]
    set bottom [expr {$ys - $half}]

    rfb_place xmain_$side sky130_fd_pr__nfet_01v8_lvt $c $ys \
        w [expr {2 * $half}] l 0.15 nf $nf viagl 100

    # via1 columns, sources on even stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$c + ($i - $nf / 2.0) * 0.48}]
        if {$i % 2 == 0} {
            rfb_paint via1 [expr {$x - 0.13}] [expr {$ys + 0.4}] [expr {$x + 0.13}] [expr {$top - 0.1}]
        } else {
            rfb_paint via1 [expr {$x - 0.13}] [expr {$bottom + 0.1}] [expr {$x + 0.13}] [expr {$ys - 0.4}]
        }
    }

    # plates
    lassign [rfb_main_switch_span] x1 x2
    set source [list [expr {$ys + 0.2}] [expr {$top + 0.05}]]
    set drain [list [expr {$bottom - 0.05}] [expr {$ys - 0.2}]]
    rfb_paint m2 $x1 [lindex $source 0] $x2 [lindex $source 1]
    rfb_paint m2 $x1 [lindex $drain 0] $x2 [lindex $drain 1]

    rfb_nfet_gates $c $ys $nf $half [rfb_get ron2]

    # ring up to the vss track
    set xr [expr {$c - $nf * 0.24 - 0.57}]
    rfb_vwire m1 $xr [expr {$top + 0.5}] [rfb_get vss] 0.23
    rfb_via1 $xr [rfb_get vss]
    return [list $source $drain]
}

proc rfb_network_main {network} {
    global rfb_main
    return [dict get $rfb_main $network]
}

proc rfb_lane_y {lane} {
    global rfb_lane
    return [dict get $rfb_lane $lane]
}

# y range of the m1 pad on the main row's top or bottom heads
proc rfb_head_y {head} {
    set ym [rfb_get main]
    if {$head eq "top"} {
        return [list [expr {$ym + 2.105}] [expr {$ym + 4.15}]]
    }
    return [list [expr {$ym - 4.15}] [expr {$ym - 2.105}]]
}

# x range of the m2 riser on segment i. The two segments next to the axis
# keep clear of the gain_trim straps of bits 1 and 2, which cross the row
# there on m2.
proc rfb_riser_x {i} {
    set x [rfb_main_x $i]
    set x1 [expr {$x - 2.7}]
    set x2 [expr {$x + 2.7}]
    if {$x > 0 && $x1 < 2.9} {
        set x1 2.9
    } elseif {$x < 0 && $x2 > -2.9} {
        set x2 -2.9
    }
    return [list $x1 $x2]
}

# m3 and m4 of a lane. The m4 keeps 2.2 um off the axis, because the core's
# cmc riser crosses the block there on m4, so an m4 piece that runs on past
# its riser to the axis gets a via3 array at that end.
proc rfb_lane_wire {x1 x2 y1 y2} {
    rfb_paint m3 $x1 $y1 $x2 $y2
    set v1 [expr {$y1 + 0.05}]
    set v2 [expr {$y2 - 0.05}]
    if {$x1 < -2.2} {
        set end [expr {min($x2, -2.2)}]
        rfb_paint m4 $x1 $y1 $end $y2
        if {$x2 > -2.2 && $end - $x1 > 6.0} {
            rfb_paint via3 -3.7 $v1 -2.25 $v2
        }
    }
    if {$x2 > 2.2} {
        set end [expr {max($x1, 2.2)}]
        rfb_paint m4 $end $y1 $x2 $y2
        if {$x1 < 2.2 && $x2 - $end > 6.0} {
            rfb_paint via3 2.25 $v1 3.7 $v2
        }
    }
}

# Head of segment i onto a lane or strap that spans x1 to x2 over the y
# range lane_y: a via1 array on the head's pad, an m2 riser from the pad to
# the lane and via2 and via3 arrays where the two meet. Where the lane
# overlaps the pad the arrays are stacked.
proc rfb_head {i head lane_y x1 x2} {
    lassign [rfb_head_y $head] p1 p2
    lassign $lane_y l1 l2
    lassign [rfb_riser_x $i] r1 r2
    set v1 [expr {max($r1, $x1) + 0.05}]
    set v2 [expr {min($r2, $x2) - 0.05}]

    # The kit's pad reaches 25 nm into the body. The riser keeps off the
    # body from the edge of the pad's via1 array on, and stops short of the
    # vss rail.
    set p1 [expr {$p1 + 0.1}]
    set p2 [expr {$p2 - 0.1}]
    set y1 [expr {max(min($p1, $l1), [lindex [rfb_get vss_rail] 1] + 0.35)}]
    set y2 [expr {max($p2, $l2)}]
    rfb_paint m2 $r1 $y1 $r2 $y2
    rfb_paint via1 [expr {$r1 + 0.05}] $p1 [expr {$r2 - 0.05}] $p2
    foreach kind {via2 via3} {
        rfb_paint $kind $v1 [expr {max($l1, $y1) + 0.05}] $v2 [expr {$l2 - 0.05}]
    }
}

# Main row of one side: each network's four segments in series through
# bottom, top and bottom links, each a lane between the two segments'
# risers. The first segment's top head is left for in or main and the last
# one's for out.
proc rfb_links {tracks} {
    foreach network {A B} {
        lassign [rfb_network_main $network] s1 s2 s3 s4
        foreach {a b head link} [list $s1 $s2 bottom 1 $s2 $s3 top 2 $s3 $s4 bottom 3] {
            set lane_y [rfb_lane_y [dict get $tracks $network$link]]
            set xs [list {*}[rfb_riser_x $a] {*}[rfb_riser_x $b]]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            rfb_lane_wire $x1 $x2 {*}$lane_y
            foreach i [list $a $b] {
                rfb_head $i $head $lane_y $x1 $x2
            }
        }
    }
}

# One trim row of one side. tracks maps each net to its track; the branch
# ends bK run to the switch column of the network that owns the branch.
proc rfb_trim_row {row tracks x_out} {
    global rfb_trim_owner
    set yt [rfb_get trim$row]

    # top ends into the row's channel A. Side n owns the odd units, and
    # each branch is spread so that its centroid is unit 15 (side p: unit 16),
    # which keeps the branch ratios free of a linear gradient along the row.
    set top_ends [dict create \
        29 out 21 out 17 out 27 l1 25 l1 23 l2 7 l2 5 l3 3 l3 19 l4 11 l4 \
        1 b0 9 b1 13 b2 15 b3]
    set members [dict create]
    dict for {k net} $top_ends {
        set x [rfb_trim_x $k]
        set y [rfb_get $row[dict get $tracks $net]]
        rfb_vwire m1 $x [expr {$yt + 6.7}] $y 0.3
        rfb_via1 $x $y
        dict lappend members $net $x
    }
    set y [rfb_get $row[dict get $tracks out]]
    rfb_via2 $x_out $y
    dict lappend members out $x_out
    foreach K {0 1 2 3} {
        set c [rfb_column_x [dict get $rfb_trim_owner $row $K] $K]
        dict lappend members b$K $c
        set y [rfb_get $row[dict get $tracks b$K]]
        rfb_via2 $c $y
        rfb_vwire m3 $c [expr {$y - 0.19}] [expr {[rfb_get bp] + 0.19}] 0.4
    }
    dict for {net xs} $members {
        rfb_track [rfb_get $row[dict get $tracks $net]] $xs
    }

    # bottom ends into the row's channel B
    set y_bt [rfb_get $row[dict get $tracks bt]]
    foreach {a b} {29 27 25 23 7 5 3 1 21 19 11 9 17 13} {
        foreach k [list $a $b] {
            rfb_vwire m1 [rfb_trim_x $k] $y_bt [expr {$yt - 6.7}] 0.3
            rfb_via1 [rfb_trim_x $k] $y_bt
        }
        rfb_track $y_bt [list [rfb_trim_x $a] [rfb_trim_x $b]]
    }
    set y_bo [rfb_get $row[dict get $tracks bo]]
    set x15 [rfb_trim_x 15]
    rfb_vwire m1 $x15 $y_bo [expr {$yt - 6.7}] 0.3
    rfb_via1 $x15 $y_bo
    rfb_track $y_bo [list $x15 $x_out]
    rfb_via2 $x_out $y_bo
}

# One side: switches of A and B, the main switch, the straps of in, main and
# out, the main row's links and both trim rows
proc rfb_side {side tracks} {
    global rfb_body_half rfb_vss_x
    set yin [rfb_get in]
    set top [expr {[rfb_get top_pad] + 0.6}]
    set land [rfb_lane_y land]
    set y_land [lindex $land 0]

    # transmission gates and the in track
    set sources {}
    foreach K {0 1 2 3} {
        lappend sources {*}[rfb_switch a${K}_$side [rfb_column_x A $K] $K t$K tb$K]
        lappend sources {*}[rfb_switch b${K}_$side [rfb_column_x B $K] $K o$K f$K]
    }
    set x_in [rfb_main_x [lindex [rfb_network_main A] 0]]
    lappend sources $x_in
    rfb_hwire m2 [expr {[tcl::mathfunc::min {*}$sources] - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$sources] + 0.13}] $yin 0.5

    # in strap from the top pad down onto A's first segment, on m3 between
    # the columns of B's bit 3 and A's bit 0 and wider on m4
    set in_left [expr {[rfb_column_x B 3] + 0.6}]
    set in_right [expr {[rfb_column_x A 0] - 0.6}]
    rfb_paint m3 $in_left $y_land $in_right $top
    rfb_paint m4 [expr {$x_in - 5.5}] $y_land [expr {$x_in + 5.5}] $top
    rfb_rect_at m3 $x_in [rfb_get top_pad] 1.2 1.2
    rfb_head [lindex [rfb_network_main A] 0] top $land $in_left $in_right
    rfb_paint via2 [expr {$in_left + 0.05}] [expr {$yin - 0.2}] [expr {$in_right - 0.05}] [expr {$yin + 0.2}]
    rfb_paint via3 [expr {$in_left + 0.05}] [expr {$top - 6.0}] [expr {$in_right - 0.05}] [expr {$top - 0.05}]

    # main switch, its source plate under the in strap
    lassign [rfb_main_switch $side] source drain
    lassign [rfb_main_switch_span] plate_left plate_right
    foreach kind {via2 via3} {
        rfb_paint $kind [expr {max($in_left, $plate_left) + 0.05}] [expr {[lindex $source 0] + 0.05}] \
            [expr {$in_right - 0.05}] [expr {[lindex $source 1] - 0.05}]
    }

    # main strap from the drain plate down onto B's first segment, on m3
    # between the column of A's bit 3 and the plate's end and wider on m4.
    # The m4 ends 0.15 um short of the trim rows' first units.
    set main_left [expr {[rfb_column_x A 3] + 0.6}]
    set y_drain [lindex $drain 1]
    rfb_paint m3 $main_left $y_land $plate_right $y_drain
    rfb_paint m4 [expr {$main_left - 1.7}] $y_land [expr {$plate_right + 0.4}] $y_drain
    rfb_head [lindex [rfb_network_main B] 0] top $land $main_left $plate_right
    foreach kind {via2 via3} {
        rfb_paint $kind [expr {$main_left + 0.05}] [expr {[lindex $drain 0] + 0.05}] \
            [expr {$plate_right - 0.05}] [expr {$y_drain - 0.05}]
    }

    rfb_links $tracks

    # out: the last segments of A and B on the out lane, which runs on past
    # the dummy into a column between the row's end and the vss strap, and
    # down to a jog under lane b4 that holds the bottom pad
    lassign [rfb_network_main A] - - - a4
    lassign [rfb_network_main B] - - - b4
    set x_out [rfb_main_x $a4]
    set out [rfb_lane_y out]
    set out_left [lindex [rfb_riser_x $b4] 0]
    set column_left [expr {[rfb_main_x 17] + $rfb_body_half + 0.1}]
    set column_right [expr {$rfb_vss_x - 0.6}]
    set bottom [expr {[rfb_get pad] - 0.6}]
    set jog [expr {[lindex [rfb_lane_y b4] 0] - 0.4}]
    rfb_lane_wire $out_left $column_right {*}$out
    foreach i [list $a4 $b4] {
        rfb_head $i top $out $out_left $column_right
    }
    foreach layer {m3 m4} {
        rfb_paint $layer $column_left $bottom $column_right [lindex $out 1]
        rfb_paint $layer [expr {$x_out - 0.6}] $bottom $column_right $jog
    }
    rfb_paint via3 [expr {$x_out - 0.55}] [expr {$bottom + 0.05}] \
        [expr {$column_right - 0.05}] [expr {$jog - 0.05}]

    # out on to both trim rows
    set y_row [rfb_get 2[dict get $tracks out]]
    rfb_vwire m3 $x_out [expr {[lindex $out 1] - 0.4}] [expr {$y_row + 0.19}] 0.4
    foreach row {1 2} {
        rfb_trim_row $row $tracks $x_out
    }
}

# Static gate column: an nfet under a pfet, nf = 1, their gates joined
# through the gap. input names the track that drives the gate from below,
# or is empty when the gate is driven in the gap. tie_n ties the nfet's
# left stripe to its ring (vss).
proc rfb_gate {name xc nw pw input tie_n} {
    set yn [rfb_get nmos]
    set yp [rfb_get pmos]
    set yvss [rfb_get vss]
    set yvdd [expr {[lindex [rfb_get vdd_rail] 0] + 0.3}]
    set hn [expr {$nw / 2.0}]
    set hp [expr {$pw / 2.0}]

    rfb_place ${name}_mn sky130_fd_pr__nfet_01v8 $xc $yn w $nw l 0.15 nf 1 viagl 100
    rfb_place ${name}_mp sky130_fd_pr__pfet_01v8 $xc $yp w $pw l 0.15 nf 1 viagl 100

    # gate, the unused pads grown to the m1 minimum area
    rfb_paint m1 [expr {$xc - 0.145}] [expr {$yn + $hn + 0.19}] [expr {$xc + 0.145}] [expr {$yp - $hp - 0.23}]
    if {$input ne ""} {
        set y [rfb_get $input]
        rfb_vwire m1 $xc $y [expr {$yn - $hn - 0.24}] 0.29
        rfb_via1 $xc $y
    } else {
        rfb_paint m1 [expr {$xc - 0.145}] [expr {$yn - $hn - 0.49}] [expr {$xc + 0.145}] [expr {$yn - $hn - 0.16}]
    }
    rfb_paint m1 [expr {$xc - 0.145}] [expr {$yp + $hp + 0.205}] [expr {$xc + 0.145}] [expr {$yp + $hp + 0.53}]

    # sources to their own rings, rings to the rails
    set xr [expr {$xc - 0.79}]
    if {$tie_n} {
        rfb_paint m1 $xr [expr {$yn - $hn}] [expr {$xc - 0.22}] [expr {$yn + $hn}]
    }
    rfb_paint m1 $xr [expr {$yp - $hp}] [expr {$xc - 0.22}] [expr {$yp + $hp}]
    rfb_vwire m1 $xr $yvss [expr {$yn - $hn - 0.69}] 0.23
    rfb_via1 $xr $yvss
    rfb_vwire m1 $xr [expr {$yp + $hp + 0.68}] [expr {$yvdd + 0.2}] 0.23
    rfb_via1 $xr $yvdd
}

# both drains of a gate column on one m2 strap
proc rfb_gate_drains {xc} {
    set yn [rfb_get nmos]
    set yp [rfb_get pmos]
    set xd [expr {$xc + 0.22}]
    rfb_via1 $xd $yn v v
    rfb_via1 $xd $yp v v
    rfb_vwire m2 $xd [expr {$yn - 0.18}] [expr {$yp + 0.18}] 0.26
}

# gate output from the drain strap up or down to a track on m3
proc rfb_gate_up {xc track} {
    set yp [rfb_get pmos]
    set xd [expr {$xc + 0.22}]
    set y [rfb_get $track]
    rfb_vwire m2 $xd $yp [expr {$yp + 0.9}] 0.26
    rfb_via2 $xd [expr {$yp + 0.9}]
    rfb_vwire m3 $xd [expr {$yp + 0.9}] $y 0.4
    rfb_via2 $xd $y
}

proc rfb_gate_down {xc track} {
    set yn [rfb_get nmos]
    set xd [expr {$xc + 0.22}]
    set y [rfb_get $track]
    rfb_vwire m2 $xd [expr {$yn - 0.9}] $yn 0.26
    rfb_via2 $xd [expr {$yn - 0.9}]
    rfb_vwire m3 $xd $y [expr {$yn - 0.9}] 0.4
    rfb_via2 $xd $y
}

# gate output across the gap to the gate of the column at x_to
proc rfb_gate_link {x_from x_to} {
    set y [rfb_get gap]
    set xv [expr {$x_to - 0.5}]
    rfb_hwire m2 [expr {$x_from + 0.22}] $xv $y 0.26
    rfb_via1 $xv $y h h
    rfb_hwire m1 $xv $x_to $y 0.26
}

# NAND K of network B (columns xb and xb + 2.1, range_on and gain_trimK)
# and the inverter after it (xb + 4.2)
proc rfb_nand {K xb} {
    set yn [rfb_get nmos]
    set yp [rfb_get pmos]
    set xa [expr {$xb + 2.1}]
    set xi [expr {$xb + 4.2}]

    # range_on nfet at vss, gain_trim nfet at the output
    rfb_gate xnand${K}_b $xb 0.84 0.84 ron 1
    rfb_gate xnand${K}_a $xa 0.84 0.84 t$K 0
    rfb_gate_drains $xa
    rfb_via1 [expr {$xb + 0.22}] $yn v v
    rfb_via1 [expr {$xa - 0.22}] $yn v v
    rfb_hwire m2 [expr {$xb + 0.09}] [expr {$xa - 0.09}] $yn 0.26
    rfb_via1 [expr {$xb + 0.22}] $yp v v
    rfb_hwire m2 [expr {$xb + 0.09}] [expr {$xa + 0.35}] $yp 0.26
    rfb_gate_up $xa f$K

    rfb_gate xbinv$K $xi 0.42 0.84 "" 1
    rfb_gate_drains $xi
    rfb_gate_link $xa $xi
    rfb_gate_down $xi o$K
}

proc draw_rfb {} {
    global rfb_mirror rfb_half rfb_vss_x rfb_ring_x rfb_main_switch_x rfb_main_switch_nf
    load rfb
    units microns
    set rfb_mirror 1
    set ym [rfb_get main]

    # resistor rows, each with a dummy at both ends
    rfb_place xr_main sky130_fd_pr__res_high_po_5p73 0 $ym \
        w 5.73 l 4.26 nx 18 viagl 100 viagr 100
    foreach row {1 2} {
        rfb_place xr_trim$row sky130_fd_pr__res_high_po_0p69 0 [rfb_get trim$row] \
            w 0.69 l 9.62 nx 32 viagl 100 viagr 100
    }

    # both sides
    set tracks_n [dict create \
        A1 b3 A2 t3 A3 b4 B1 b2 B2 t1 B3 b1 \
        bo bo_n bt bt_n \
        out a5 l1 a6 l2 a1 l3 a6 l4 a2 b0 a1 b1 a2 b2 a3 b3 a4]
    set tracks_p [dict create \
        A1 b3 A2 t4 A3 b4 B1 b2 B2 t2 B3 b1 \
        bo bo_p bt bt_p \
        out a5 l1 a7 l2 a6 l3 a7 l4 a7 b0 a1 b1 a2 b2 a3 b3 a4]
    rfb_side n $tracks_n
    set rfb_mirror -1
    rfb_side p $tracks_p
    set rfb_mirror 1

    # gates on the axis
    foreach K {0 1 2 3} {
        set x [expr {-5.4 + 2.1 * $K}]
        rfb_gate xinv$K $x 0.42 0.84 t$K 1
        rfb_gate_drains $x
        rfb_gate_up $x tb$K
    }
    set nand_x {-18.0 -11.7 9.3 15.6}
    foreach K {0 1 2 3} x $nand_x {
        rfb_nand $K $x
    }

    # range buffer: short_range from the top pad onto the inverter's pfet
    # gate, then the driver in two columns onto range_on
    set x 3.0
    set yp [rfb_get pmos]
    set yn [rfb_get nmos]
    rfb_gate xrange_b $x 0.42 0.84 "" 1
    rfb_gate_drains $x
    rfb_paint m1 [expr {$x - 0.145}] [expr {$yp + 0.625}] [expr {$x + 0.145}] [expr {$yp + 1.28}]
    rfb_stack $x [expr {$yp + 1.1}]
    set y_top_pad [rfb_get top_pad]
    rfb_vwire m3 $x [expr {$yp + 1.1}] [expr {$y_top_pad + 0.6}] 0.4
    rfb_rect_at m3 $x $y_top_pad 1.2 1.2

    set x_on 5.1
    foreach finger {1 2} {
        set xc [expr {$x_on + 2.1 * ($finger - 1)}]
        rfb_gate xrange_on$finger $xc 1 2 "" 1
        rfb_gate_drains $xc
        rfb_vwire m2 [expr {$xc + 0.22}] [expr {$yn - 0.9}] $yn 0.26
    }
    rfb_gate_link $x $x_on
    rfb_hwire m1 $x_on [expr {$x_on + 2.1}] [rfb_get gap] 0.26
    set xd [expr {$x_on + 0.22}]
    rfb_hwire m2 $xd [expr {$xd + 2.1}] [expr {$yn - 0.9}] 0.26
    rfb_gate_down $x_on ron

    # range_on on to both main switches
    rfb_vwire m3 $xd [expr {[rfb_get ron2] - 0.19}] [rfb_get ron] 0.4
    rfb_via2 $xd [rfb_get ron2]
    rfb_track [rfb_get ron] [list {*}$nand_x $xd]
    set xs [expr {$rfb_main_switch_x + $rfb_main_switch_nf * 0.24 + 0.36}]
    rfb_track [rfb_get ron2] [list $xs [expr {-$xs}]]

    # gate tracks across both sides
    foreach K {0 1 2 3} {
        set nf [expr {1 << $K}]
        foreach {network n_track p_track} {A t tb B o f} {
            set c [rfb_column_x $network $K]
            set xg [expr {$nf == 1 ? $c : $c + $nf * 0.24 + 0.36}]
            rfb_track [rfb_get $n_track$K] [list $xg [expr {-$xg}]]
            rfb_track [rfb_get $p_track$K] [list $c [expr {-$c}]]
        }
    }

    # gain_trim pads and straps up to the t tracks. A strap crosses the main
    # row's lanes and the row itself on m2, in a gap between two segments,
    # and both trim rows on m3, in a gap between two units, so that it runs
    # over no resistor body. Bits 1 and 2 share the gap on the axis as two
    # m2 wires of minimum width and spacing, under the core's cmc riser.
    set y_pad [rfb_get pad]
    lassign [rfb_get trim_hop] y1 y2
    set row_gaps [list [expr {[rfb_main_x 8] - 3.105}] -0.14 0.14 [expr {[rfb_main_x 9] + 3.105}]]
    foreach K {0 1 2 3} x_row $row_gaps width {0.2 0.14 0.14 0.2} unit {13 14 16 17} {
        set x [rfb_trim_pad_x $K]
        set x_trim [expr {[rfb_trim_x $unit] + 0.585}]
        set y [rfb_get t$K]
        rfb_rect_at m3 $x $y_pad 1.2 1.2
        rfb_vwire m3 $x [expr {$y_pad - 0.6}] [expr {$y1 + 0.19}] 0.4
        rfb_via2 $x $y1
        rfb_hwire m2 $x $x_row $y1 0.3
        rfb_vwire m2 $x_row [expr {$y1 - 0.15}] [expr {$y2 + 0.15}] $width
        rfb_hwire m2 $x_row $x_trim $y2 0.3
        rfb_via2 $x_trim $y2
        rfb_vwire m3 $x_trim [expr {$y2 - 0.19}] [expr {$y + 0.19}] 0.3
        rfb_via2 $x_trim $y
    }

    # n-well over the pfet row
    set xw [expr {[rfb_column_x B 0] - 0.89 - 0.265}]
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
        rfb_via1 $rfb_ring_x $ym
        rfb_hwire m2 [expr {$rfb_ring_x - 0.18}] [expr {$rfb_vss_x + 0.19}] $ym 0.4
        rfb_via2 $rfb_vss_x $ym
        set xd [rfb_main_x 17]
        rfb_paint m1 [expr {$xd + 2.7}] [expr {$ym + 2.2}] [expr {$rfb_ring_x + 0.1}] [expr {$ym + 4.05}]
        rfb_paint m1 [expr {$xd + 2.7}] [expr {$ym - 4.05}] [expr {$rfb_ring_x + 0.1}] [expr {$ym - 2.2}]

        # trim row rings and dummy units
        foreach row {1 2} {
            set yt [rfb_get trim$row]
            set xring 19.045
            rfb_via1 $xring $yt
            rfb_hwire m2 [expr {$xring - 0.18}] [expr {$rfb_vss_x + 0.19}] $yt 0.4
            rfb_via2 $rfb_vss_x $yt
            set xd [rfb_trim_x 31]
            rfb_paint m1 [expr {$xd + 0.2}] [expr {$yt + 4.85}] [expr {$xring + 0.05}] [expr {$yt + 6.75}]
            rfb_paint m1 [expr {$xd + 0.2}] [expr {$yt - 6.75}] [expr {$xring + 0.05}] [expr {$yt - 4.85}]
        }
    }
    set rfb_mirror 1

    # ports, in subcircuit order
    set x_in [rfb_main_x [lindex [rfb_network_main A] 0]]
    set x_out [rfb_main_x [lindex [rfb_network_main A] 3]]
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
    lappend ports short_range metal3 3.0 $y_top_pad
    set index 1
    foreach {name layer x y} $ports {
        draw_port $name $layer $index [expr {$x - 0.3}] [expr {$y - 0.3}] \
            [expr {$x + 0.3}] [expr {$y + 0.3}]
        incr index
    }
}
