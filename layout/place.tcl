# Placing cells: their extents, and bands of cells side by side.

# Bounding box of a cell in um.
proc lay::cellbox {cell} {
    pushstack $cell
    set b [lay::extent]
    popstack
    return $b
}

proc lay::extent {} {
    select top cell
    set u [units]
    units microns
    set b [box values]
    units {*}$u
    select clear
    return $b
}

# Cells west to east from x, g apart (or g a list: the gap before each
# cell), their centres on y (with draw 0, only where they would go).
# Returns the band's east edge, its extent in y and each cell's offset,
# {cell dx dy}.
proc lay::band {cells x y g {draw 1}} {
    set lo $y; set hi $y
    set at {}
    set i 0
    foreach c $cells {
        if {[llength $g] > 1} { set x [expr {$x + [lindex $g $i]}] }
        incr i
        lassign [lay::cellbox $c] x0 y0 x1 y1
        set px [expr {$x - $x0}]
        set py [expr {$y - ($y0 + $y1) / 2.0}]
        if {$draw} { getcell $c child 0 0 parent [lay::um $px] [lay::um $py] }
        lappend at [list $c [lay::snap5 $px] [lay::snap5 $py]]
        set x [expr {$px + $x1 + ([llength $g] > 1 ? 0 : $g)}]
        set lo [expr {min($lo, $py + $y0)}]
        set hi [expr {max($hi, $py + $y1)}]
    }
    return [list $x $lo $hi $at]
}
