# cmfb: common-mode feedback amplifier, drawn about the axis x = 0

# Geometry of the generated devices, relative to each device's centre.
# Transistors are drawn with gate contacts on top only and guard-ring
# contacts on the bottom side only.
array set cmfb_pmos {stripe_lo -5.18 stripe_hi 4.82 gate_lo 5.025 gate_hi 5.255 ring 5.655}
array set cmfb_nmos {stripe_lo -1.155 stripe_hi 0.845 gate_lo 1.005 gate_hi 1.235 ring 1.63}

# m1 to m3 at one point, with pads big enough for the area rules
proc cmfb_stack {x y} {
    draw_via via1 $x $y
    draw_paint m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw_via via2 $x $y
    draw_paint m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc cmfb_mos {name device cx cy w l nf} {
    draw_place $name $device $cx $cy 0 w $w l $l nf $nf topc 1 botc 0 viagb 100
}

# x of the source/drain stripes of one parity (0 outer/source, 1 drain)
proc cmfb_stripes {cx l nf parity} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend result [draw_snap [expr {$cx + ($k - $nf / 2.0) * $pitch}]]
    }
    return $result
}

proc cmfb_ring_half {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
}

# m1 bar over every top gate pad, from x1 to x2
proc cmfb_gate_bar {kind x1 x2 cy} {
    upvar #0 cmfb_$kind geometry
    draw_paint m1 $x1 [expr {$cy + $geometry(gate_lo)}] $x2 [expr {$cy + $geometry(gate_hi)}]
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
    draw_paint m1 [expr {$x - 0.18}] [expr {$cy + $geometry(gate_lo)}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    if {$to eq "m3"} {
        cmfb_stack $x $y
    } else {
        draw_via via1 $x $y
        draw_paint m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    return $y
}

# via1 on each stripe at height y, joined by an m2 bar
proc cmfb_strap {xs y} {
    foreach x $xs {
        draw_via via1 $x $y
    }
    draw_paint m2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.3}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.3}]
}

# Stripes straight down to the ring's bottom m1, for sources on the body rail
proc cmfb_to_ring {kind xs cy} {
    upvar #0 cmfb_$kind geometry
    foreach x $xs {
        draw_paint m1 [expr {$x - 0.115}] [expr {$cy - $geometry(ring)}] \
            [expr {$x + 0.115}] [expr {$cy + $geometry(stripe_lo) + 0.1}]
    }
}

# Ring bottom m1 from x1 to x2, dropped onto the m2 line underneath at xs
proc cmfb_ring_tie {kind x1 x2 cy xs} {
    upvar #0 cmfb_$kind geometry
    set y [expr {$cy - $geometry(ring)}]
    draw_paint m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    foreach x $xs {
        draw_via via1 $x $y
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
    draw_paint m2 -$edge 0 $edge 2.95
    draw_paint m2 -$edge 63.3 $edge $top
    foreach side {-1 1} {
        set x1 [expr {$side * $strap_in}]
        set x2 [expr {$side * $strap_out}]
        draw_paint m2 $x1 0 $x2 [expr {$y_vdd_line + 0.35}]
        draw_paint m2 $x1 [expr {$y_vss_line - 0.4}] $x2 $top
    }
    draw_paint m2 -$strap_out [expr {$y_vdd_line - 0.4}] $strap_out [expr {$y_vdd_line + 0.35}]
    draw_paint m2 -$strap_out [expr {$y_vss_line - 0.4}] $strap_out [expr {$y_vss_line + 0.35}]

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
    draw_place xm2 $pfet $x_pair $y_pair 1 w 10 l 0.35 nf 4 topc 1 botc 0 viagb 100
    set half [cmfb_ring_half 0.35 4]
    cmfb_ring_tie pmos [expr {-$x_pair - $half + 0.4}] [expr {$x_pair + $half - 0.4}] $y_pair \
        [list -3.0 -1.5 0 1.5 3.0]
    draw_paint nwell -$x_pair [expr {$y_pair - 5.92}] $x_pair [expr {$y_pair + 5.92}]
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
    draw_riser 0 [expr {$y_tail + 0.25}] [expr {$y_pair - 2.8}]
    draw_via via2 0 [expr {$y_tail + 0.5}]
    draw_via via2 0 [expr {$y_pair - 3.05}]

    # Bias load xmpb, diode on pb
    cmfb_mos xmpb $pfet $x_pb $y_pair 10 1 4
    set half [cmfb_ring_half 1 4]
    cmfb_ring_tie pmos [expr {$x_pb - $half + 0.4}] [expr {$x_pb + $half - 0.4}] $y_pair \
        [cmfb_stripes $x_pb 1 4 0]
    cmfb_to_ring pmos [cmfb_stripes $x_pb 1 4 0] $y_pair
    cmfb_strap [cmfb_stripes $x_pb 1 4 1] [expr {$y_pair + 1.95}]
    cmfb_gate_bar pmos {*}[cmfb_gate_span $x_pb 1 4] $y_pair
    cmfb_gate_stub pmos $x_pb $y_pair
    draw_via via2 $x_pb [expr {$y_pair + 1.95}]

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
        draw_paint m2 [expr {$x - 0.15}] [expr {$y_drain}] [expr {$x + 0.15}] $y
    }

    # Sense resistors: stripes 1-4 carry outp to sense, 8-5 outn to sense,
    # 0 and 9 are dummies on vss
    draw_place xrs sky130_fd_pr__res_high_po_0p69 0 $y_res 0 \
        w 0.69 l 24.43 nx 10 viagt 100 viagb 100
    set head_lo [expr {$y_res + 12.16}]
    set head_hi [expr {$y_res + 14.265}]
    set ring_top [expr {$y_res + 14.86}]
    set ring_bottom [expr {$y_res - 14.86}]
    for {set i 0} {$i < 10} {incr i} {
        set stripe($i) [draw_snap [expr {-5.265 + 1.17 * $i}]]
    }
    foreach {a b} {2 3 4 5 6 7} {
        draw_paint m1 [expr {$stripe($a) - 0.295}] $head_lo [expr {$stripe($b) + 0.295}] $head_hi
    }
    foreach {a b} {1 2 3 4 5 6 7 8} {
        draw_paint m1 [expr {$stripe($a) - 0.295}] [expr {2 * $y_res - $head_hi}] \
            [expr {$stripe($b) + 0.295}] [expr {2 * $y_res - $head_lo}]
    }
    foreach i {0 9} {
        draw_paint m1 [expr {$stripe($i) - 0.295}] [expr {$head_hi - 0.05}] \
            [expr {$stripe($i) + 0.295}] [expr {$ring_top + 0.05}]
        draw_paint m1 [expr {$stripe($i) - 0.295}] [expr {$ring_bottom - 0.05}] \
            [expr {$stripe($i) + 0.295}] [expr {2 * $y_res - $head_hi + 0.05}]
    }
    foreach x {-5.0 -2.5 0 2.5 5.0} {
        draw_via via1 $x $ring_top
    }

    # Sense line over the heads, out to both capacitors
    set y_sense [expr {$y_res + 12.5}]
    draw_via via1 0 $y_sense
    draw_paint m2 -8.75 [expr {$y_sense - 0.25}] 8.75 [expr {$y_sense + 0.25}]

    # Feed-forward capacitors, mirrored so that both bottom-plate contacts face the axis
    set x_cap 17.87
    draw_place xcs1 sky130_fd_pr__cap_mim_m3_1 -$x_cap $y_cap 0 w 16 l 16
    draw_place xcs2 sky130_fd_pr__cap_mim_m3_1 $x_cap $y_cap 1 w 16 l 16
    set y_out 63.6
    foreach side {-1 1} {
        # Bottom plate to sense
        set x_tab [expr {$side * 8.45}]
        draw_paint m3 [expr {$x_tab - 0.5}] [expr {$y_sense - 0.5}] [expr {$x_tab + 0.5}] [expr {$y_sense + 0.5}]
        draw_via via2 $x_tab $y_sense

        # Top plate up to the output line, which must stay 1.34 um clear of the MIM (capm.11)
        set x_plate [expr {$side * 11.4}]
        draw_paint m4 [expr {$x_plate - 0.5}] [expr {$y_cap + 7.6}] [expr {$x_plate + 0.5}] [expr {$y_out + 0.25}]
        draw_via via3 $x_plate $y_out

        # Output line to the first string head
        set x_head [expr {-$side * $stripe(1)}]
        set y_head [expr {$y_res + 13.85}]
        cmfb_stack $x_head $y_head
        draw_riser $x_head [expr {$y_head - 0.25}] [expr {$y_out + 0.3}]
        if {$side < 0} {
            draw_paint m3 [expr {$x_plate - 0.5}] [expr {$y_out - 0.3}] [expr {$x_head + 0.25}] [expr {$y_out + 0.3}]
        } else {
            draw_paint m3 [expr {$x_head - 0.25}] [expr {$y_out - 0.3}] [expr {$x_plate + 0.5}] [expr {$y_out + 0.3}]
        }
    }

    # Risers: sense to xm1's gate, vcm to xm2's gate
    draw_riser -$x_gate [expr {$y_sense_gate - 0.25}] [expr {$y_sense + 0.25}]
    draw_via via2 -$x_gate $y_sense
    draw_riser $x_gate 0 [expr {$y_vcm_gate + 0.25}]

    # cmc from xm1's drain through xmk/xmd's drains up to the top edge
    set x_cmc -1.6
    set y_pair_drain [expr {$y_pair + 1.95}]
    draw_riser $x_cmc [expr {$y_pair_drain - 0.25}] $top
    draw_via via2 $x_cmc $y_pair_drain
    draw_via via2 $x_cmc $y_drain

    # dv from xm2's drain to the xmv/xmk gate bar
    set y_dv [cmfb_gate_stub nmos 1.6 $y_nmos]
    draw_riser 1.6 [expr {$y_pair_drain - 0.25}] [expr {$y_dv + 0.25}]
    draw_via via2 1.6 $y_pair_drain

    # pb from xmt's gates through xmpb to xmbp's drain
    draw_riser $x_pb [expr {$y_pb_tail - 0.25}] [expr {$y_drain + 0.25}]
    draw_via via2 $x_pb $y_drain

    # ib from the bottom edge to xmb's drain and the ib gate bar
    set y_ib [cmfb_gate_stub nmos $x_xmb $y_nmos]
    draw_riser $x_xmb 0 [expr {$y_ib + 0.25}]
    draw_via via2 $x_xmb $y_drain

    # Port pads
    draw_paint m3 -8.5 [expr {$y_out - 0.3}] -7.5 $top
    draw_paint m3 7.5 [expr {$y_out - 0.3}] 8.5 $top
    draw_paint m3 [expr {$x_cmc - 0.5}] [expr {$top - 1.0}] [expr {$x_cmc + 0.5}] $top
    draw_paint m3 [expr {$x_gate - 0.5}] 0 [expr {$x_gate + 0.5}] 1.0
    draw_paint m3 [expr {$x_xmb - 0.5}] 0 [expr {$x_xmb + 0.5}] 1.0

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
        draw_port $name $layer $index $x $y $x $y
        incr index
    }
    select clear
}
