# Drawing helpers shared by the blocks of tia_core

# Every coordinate is snapped to the 0.005 um grid and printed with three
# decimals, so that a sum such as 241.70000000000002 never reaches Magic.
proc draw_snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw_box {x1 y1 x2 y2} {
    box values [draw_snap $x1] [draw_snap $y1] [draw_snap $x2] [draw_snap $y2]
}

proc draw_paint {layer x1 y1 x2 y2} {
    draw_box $x1 $y1 $x2 $y2
    paint $layer
}

# a rectangle and its mirror image about the axis x = 0
proc draw_paint_mirrored {layer x1 y1 x2 y2} {
    draw_paint $layer $x1 $y1 $x2 $y2
    draw_paint $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# vertical m3 route, 0.5 um wide
proc draw_riser {x y1 y2} {
    draw_paint m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# The kit's drawing procs read the box in internal units.
proc draw_kit {command args} {
    units internal
    sky130::$command {*}$args
    units microns
}

# a via of the kit (via1, via2 or via3) on its minimum box, centred on (x, y)
proc draw_via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    set x [draw_snap $x]
    set y [draw_snap $y]
    draw_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw_kit ${kind}_draw
}

# a generated device centred on (x, y), turned sideways first when flip is set
proc draw_place {name device x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    set dx [draw_snap [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [draw_snap [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

proc draw_port {name layer index x1 y1 x2 y2} {
    draw_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}
