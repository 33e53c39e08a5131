# Straight wires, vias, straps and pins, painted into the edit cell.
# Every figure is in um; Magic's grid is 5 nm, so each one is rounded to it
# here rather than moved silently by Magic.
namespace eval lay {
    # Widths that match the pads the kit's via procs paint, so that a wire
    # and the via at its end have the same edge.
    variable width {li 0.17 m1 0.23 m2 0.28 m3 0.33 m4 0.48}
    # The box the kit's viaN_draw needs for one cut.
    variable viabox {1 0.26 2 0.28 3 0.32}
}

# The kit's drawing procs read the box in internal units, whatever the
# user's; run them through this.
proc lay::internal {body} {
    set u [units]
    units internal
    try { uplevel 1 $body } finally { units {*}$u }
}

proc lay::snap5 {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }
proc lay::um {v} { return "[snap5 $v]um" }

# Magic's box, set from a rectangle in um.
proc lay::area {x0 y0 x1 y1} {
    magic::box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}

proc lay::rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc lay::w {layer w} {
    variable width
    if {$w ne ""} { return $w }
    return [dict get $width $layer]
}

proc lay::half {layer} { expr {[w $layer ""] / 2.0} }

# Half the box of via n: its pads reach this far along their short side,
# and 0.05 further along their long side.
proc lay::vhalf {n} {
    variable viabox
    expr {[dict get $viabox $n] / 2.0}
}

# A horizontal wire along y from x0 to x1; its ends stop at x0 and x1, so a
# wire that ends on a via must be given the via's far edge.
proc lay::hwire {layer y x0 x1 {w ""}} {
    set h [expr {[w $layer $w] / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc lay::vwire {layer x y0 y1 {w ""}} {
    set h [expr {[w $layer $w] / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# One via from metal n to n+1 centred on x y, drawn by the kit.
proc lay::via {n x y} {
    set h [vhalf $n]
    area [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    internal { sky130::via${n}_draw }
}

# Vias from metal `from` up to metal `to` on one spot (the kit allows stacks).
proc lay::stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# A port: a label on metal in the top cell, numbered in the order given.
# The label sits on a patch of its layer painted here, so that it is on the
# top cell's own metal even where the wire under it belongs to a subcell.
proc lay::pin {name layer x y} {
    set h [expr {[w $layer ""] / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    area $x $y $x $y
    label $name c $layer
    port make
}

# The top cell to a GDS file.
proc lay::write {gds} {
    select top cell
    file mkdir [file dirname $gds]
    gds write $gds
}

# Runs a layout script's build and leaves Magic; a failed build exits 1.
proc lay::run {build} {
    if {[catch {uplevel #0 $build} err]} {
        puts stderr "layout: $err\n$::errorInfo"
        exit 1
    }
    quit -noprompt
}
