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

# Cells west to east from x, gap apart, their centres on y. Returns the
# band's east edge and its extent in y.
proc lay::band {cells x y g} {
    set lo $y; set hi $y
    foreach c $cells {
        lassign [lay::cellbox $c] x0 y0 x1 y1
        set px [expr {$x - $x0}]
        set py [expr {$y - ($y0 + $y1) / 2.0}]
        getcell $c child 0 0 parent [lay::um $px] [lay::um $py]
        set x [expr {$px + $x1 + $g}]
        set lo [expr {min($lo, $py + $y0)}]
        set hi [expr {max($hi, $py + $y1)}]
    }
    return [list $x $lo $hi]
}
