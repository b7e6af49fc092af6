# tia_core: the OTA, CMFB and both feedback networks, placed from the kit's
# generators and wired by hand. Run from the project's root (make layout);
# it writes build/layout/tia_core.gds.

source layout/draw.tcl
source layout/ota.tcl
source layout/rfb.tcl
source layout/cmfb.tcl

# m3 path, 0.6 um wide, from (x1, y1) to (x2, y2) by a horizontal jog at y
proc core_jog {x1 y1 x2 y2 y} {
    draw_paint m3 [expr {$x1 - 0.3}] [expr {min($y1, $y) - 0.3}] [expr {$x1 + 0.3}] [expr {max($y1, $y) + 0.3}]
    draw_paint m3 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
    draw_paint m3 [expr {$x2 - 0.3}] [expr {min($y2, $y) - 0.3}] [expr {$x2 + 0.3}] [expr {max($y2, $y) + 0.3}]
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
set rfb_top [expr {$rfb_bottom + 104.6}]

box values 0 0 0 0
getcell cmfb child 0 0 parent 0 0
box values 0 0 0 0
getcell rfb child 0 0 parent 0 $rfb_bottom

# vss: the two facing rails joined over the gap
draw_paint m2 -30.8 63.3 30.8 [expr {$rfb_bottom + 1.6}]

# outp and outn: rfb's bottom pads down to cmfb's top pads, jogging in the gap
set y_jog [expr {$cmfb_top + $gap_b / 2.0}]
foreach sign {-1 1} {
    core_jog [expr {$sign * 46.575}] [expr {$rfb_bottom + 0.5}] [expr {$sign * 8.0}] [expr {$cmfb_top - 0.2}] $y_jog
}

# trim bits: rfb's pads extended into the gap
foreach x {-2.4 -0.8 0.8 2.4} {
    draw_paint m3 [expr {$x - 0.3}] [expr {$y_jog - 0.3}] [expr {$x + 0.3}] [expr {$rfb_bottom + 0.8}]
}

# cmc: up from cmfb's pad on m4 and over rfb on the axis. The riser is
# 0.3 um wide, so that it fits the 0.48 um gap on the axis that all three of
# rfb's resistor rows leave between their two middle units.
draw_via via3 -1.6 [expr {$cmfb_top - 0.5}]
draw_paint m4 -1.9 [expr {$cmfb_top - 0.8}] 0.15 [expr {$cmfb_top - 0.2}]
draw_paint m4 -0.15 [expr {$cmfb_top - 0.8}] 0.15 [expr {$rfb_top + 2.0}]

# ota on top of rfb: rfb's vdd rail faces ota's vss rail across gap A,
# which carries inp, inn, the cmc jog (m4), ib_ota and short_range
set gap_a 4.0
set ota_y [expr {$rfb_top + $gap_a}]
set ota_top [expr {$ota_y + 107.4}]
box values 0 0 0 0
getcell ota child 0 0 parent 0 $ota_y

set y_jog_a [expr {$rfb_top + $gap_a / 2.0}]
foreach sign {-1 1} {
    core_jog [expr {$sign * 40.365}] [expr {$rfb_top - 0.5}] [expr {$sign * 6.0}] [expr {$ota_y + 0.7}] $y_jog_a
}

# cmc: the m4 riser jogs over to ota's pad
draw_paint m4 -3.3 [expr {$y_jog_a - 0.3}] 0.15 [expr {$y_jog_a + 0.3}]
draw_paint m4 -3.3 [expr {$y_jog_a - 0.3}] -2.7 [expr {$ota_y + 1.3}]
draw_via via3 -3.0 [expr {$ota_y + 1.0}]

# ib_ota: ota's pad extended into gap A
draw_paint m3 -0.3 [expr {$y_jog_a - 0.3}] 0.3 [expr {$ota_y + 1.0}]

# short_range: rfb's top pad straight up to ota's pad
draw_paint m3 2.7 [expr {$rfb_top - 0.8}] 3.3 [expr {$ota_y + 1.0}]

# ota's outputs and cmfb's inputs extended beyond the outline
foreach x {-36.2 36.2} {
    draw_paint m3 [expr {$x - 0.3}] [expr {$ota_top - 1.0}] [expr {$x + 0.3}] [expr {$ota_top + 1.5}]
}
foreach x {3.11 21.08} {
    draw_paint m3 [expr {$x - 0.3}] -1.5 [expr {$x + 0.3}] 0.5
}

# Supplies: a vdd spine and, outside it, a vss spine on each side, fed from
# every rail on m2
set x_vdd 70.0
set x_vss 72.5
set bottom -1.5
foreach sign {-1 1} {
    set xd [expr {$sign * $x_vdd}]
    set xs [expr {$sign * $x_vss}]
    draw_paint m3 [expr {$xd - 0.75}] $bottom [expr {$xd + 0.75}] [expr {$ota_top + 1.5}]
    draw_paint m3 [expr {$xs - 0.75}] $bottom [expr {$xs + 0.75}] [expr {$ota_top + 1.5}]

    # rails as (inner x, y1, y2, spine x)
    foreach {inner y1 y2 spine} [list \
            30.8 0 2.95 $xd \
            30.8 63.3 [expr {$rfb_bottom + 1.6}] $xs \
            59.3 [expr {$rfb_bottom + 103.0}] $rfb_top $xd \
            67.25 $ota_y [expr {$ota_y + 2.0}] $xs \
            67.25 [expr {$ota_top - 2.0}] $ota_top $xd] {
        set outer [expr {abs($spine) + 0.75}]
        if {$sign < 0} {
            draw_paint m2 [expr {-$outer}] $y1 [expr {-$inner}] $y2
        } else {
            draw_paint m2 $inner $y1 $outer $y2
        }
        set ym [expr {($y1 + $y2) / 2.0}]
        foreach dx {-0.35 0.35} {
            foreach dy {-0.35 0.35} {
                draw_via via2 [expr {$spine + $dx}] [expr {$ym + $dy}]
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
    gain_trim3 metal3 2.4 [expr {$y_jog - 0.1}] \
    short_range metal3 3.0 [expr {$y_jog_a - 0.1}]]
set index 1
foreach {name layer x y} $ports {
    draw_port $name $layer $index $x $y $x $y
    incr index
}
select clear

file mkdir build/layout
gds write build/layout/tia_core.gds
quit -noprompt
