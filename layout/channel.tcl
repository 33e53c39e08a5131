# Routing in bands: each net leaves a cell on a vertical of third metal
# (fourth from a MIM's top plate) and meets the net's other cells on a
# second-metal track of the channel between the PMOS and NMOS bands, or on
# its band's supply strap.
namespace eval lay::ch {
    variable pitch 0.7    ;# vertical to vertical, their vias' pads included
    variable slack 0.35   ;# how far a vertical may run past its cell
    variable track 1.0    ;# track to track
    variable width 0.4    ;# a track's width
    # Wires as wide as the pads of the vias on them (second metal's along
    # the wire, third metal's across it), which leave notches otherwise.
    variable pad 0.38
    variable columns {}   ;# cell -> its fixed verticals, {net x} in the cell
    # Where a vertical runs, by band and by what it reaches: P and N are the
    # bands, C the channel, T the supply strap over P, S the one under N,
    # and M the capacitors' band under S.
    variable zones {
        P,track {P C} P,vdd {P T}
        N,track {N C} N,vss {N S}
        M,track {M S N C} M,vss {M S}
    }
}

# Fixed verticals of a cell: {net x ...}, x from the cell's centre.
proc lay::ch::fix {cell list} {
    variable columns
    lassign [lay::cellbox $cell] x0 - x1 -
    set c [expr {($x0 + $x1) / 2.0}]
    dict set columns $cell [lmap {n x} $list { list $n [expr {$c + $x}] }]
}

# The verticals of the placed cells `placed`, each {cell band dx dy}: one a
# net a cell (or one a fixed column), with its taps in the top cell's
# coordinates, the span where it may run and the zones it crosses. A
# vertical that crosses another band keeps out of its spans `keepout`,
# each {zone x0 x1}.
proc lay::ch::verticals {placed supply {keepout {}}} {
    variable columns
    variable zones
    variable slack
    set out {}
    foreach p $placed {
        lassign $p cell band dx dy
        lassign [lay::cellbox $cell] x0 - x1 -
        set bynet {}
        foreach t [lay::taps_of $cell] {
            lassign $t net kind y ax0 ax1 vx0 vx1 lift
            dict lappend bynet $net [list $kind [expr {$y + $dy}] [expr {$ax0 + $dx}] [expr {$ax1 + $dx}] \
                [expr {$vx0 eq "" ? "" : $vx0 + $dx}] [expr {$vx1 eq "" ? "" : $vx1 + $dx}] $lift]
        }
        set fixed [expr {[dict exists $columns $cell] ? [dict get $columns $cell] : {}}]
        dict for {net taps} $bynet {
            set target [expr {[dict exists $supply $band] && [dict get $supply $band] eq $net ? $net : "track"}]
            set lo [expr {$x0 + $dx - $slack}]
            set hi [expr {$x1 + $dx + $slack}]
            set layer m3
            foreach t $taps {
                lassign $t kind - - - vx0 vx1
                if {$vx0 ne ""} { set lo [expr {max($lo, $vx0)}] }
                if {$vx1 ne ""} { set hi [expr {min($hi, $vx1)}] }
                if {$kind eq "m4"} { set layer m4 }
            }
            set v [dict create net $net cell $cell band $band target $target taps $taps layer $layer \
                       zones [dict get $zones $band,[expr {$target eq "track" ? "track" : $band eq "P" ? "vdd" : "vss"}]]]
            set xs [lmap c $fixed { lassign $c n x; if {$n ne $net} continue; expr {$x + $dx} }]
            if {[llength $fixed] && ![llength $xs]} { error "channel: $cell has no fixed column for $net" }
            if {![llength $xs]} {
                foreach k $keepout {
                    lassign $k zone k0 k1
                    if {$zone eq $band || $zone ni [dict get $v zones]} continue
                    if {$k1 <= $lo || $k0 >= $hi} continue
                    if {$k0 - $lo >= $hi - $k1} { set hi [expr {min($hi, $k0)}] } else { set lo [expr {max($lo, $k1)}] }
                }
                if {$lo > $hi} { error "channel: $net has nowhere to leave $cell" }
                lappend out [dict merge $v [dict create lo $lo hi $hi]]
            }
            foreach x $xs { lappend out [dict merge $v [dict create lo $x hi $x fixed 1]] }
        }
    }
    return $out
}

# Two verticals clash when they are closer than the pitch, carry
# different nets and share a zone.
proc lay::ch::clash {a b x} {
    variable pitch
    if {[dict get $a net] eq [dict get $b net]} { return 0 }
    if {abs([dict get $b x] - $x) >= $pitch - 1e-6} { return 0 }
    foreach z [dict get $a zones] { if {$z in [dict get $b zones]} { return 1 } }
    return 0
}

# An x for every vertical: the fixed ones first, each must be clear; then
# the rest by the east end of their span, each at the first clear place.
proc lay::ch::assign {vs} {
    variable pitch
    set done {}
    foreach v $vs {
        if {![dict exists $v fixed]} continue
        set x [dict get $v lo]
        foreach w $done {
            if {[clash $v $w $x]} {
                error "channel: fixed [dict get $v net] of [dict get $v cell] at $x meets [dict get $w net] of [dict get $w cell] at [dict get $w x]"
            }
        }
        lappend done [dict set v x $x]
    }
    set free [lsort -real -index 1 [lmap v $vs { if {[dict exists $v fixed]} continue; list $v [dict get $v hi] }]]
    foreach pair $free {
        set v [lindex $pair 0]
        set x [lay::snap5 [dict get $v lo]]
        set moved 1
        while {$moved} {
            set moved 0
            foreach w $done {
                if {[clash $v $w $x]} { set x [lay::snap5 [expr {[dict get $w x] + $pitch}]]; set moved 1 }
            }
        }
        if {$x > [dict get $v hi] + 1e-6} {
            error "channel: no room for [dict get $v net] of [dict get $v cell] within [dict get $v lo] to [dict get $v hi]"
        }
        lappend done [dict set v x $x]
    }
    return $done
}

# Tracks: each net's span along the channel, packed onto rows from the
# top, spans on one row at least a track apart. `west` maps a port's net
# to the x its track runs out to. Returns {net row}.
proc lay::ch::tracks {vs west} {
    variable track
    set span {}
    foreach v $vs {
        if {[dict get $v target] ne "track"} continue
        set n [dict get $v net]
        set x [dict get $v x]
        if {[dict exists $span $n]} {
            lassign [dict get $span $n] a b
            dict set span $n [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $n [list $x $x]
        }
    }
    dict for {n x} $west {
        if {![dict exists $span $n]} { error "channel: port $n reaches no track" }
        dict set span $n [list $x [lindex [dict get $span $n] 1]]
    }
    set rows {}
    set out {}
    foreach s [lsort -real -index 1 [lmap {n s} $span { list $n [lindex $s 0] [lindex $s 1] }]] {
        lassign $s n a b
        set r 0
        while {$r < [llength $rows] && [lindex $rows $r] + $track > $a} { incr r }
        if {$r == [llength $rows]} { lappend rows $b } else { lset rows $r $b }
        dict set out $n [list $r $a $b]
    }
    return $out
}

# The vias from a tap of `kind` at y, whose lower via may sit from a0 to
# a1, to a vertical at x; a lifted tap goes first `lift` out on first metal.
proc lay::ch::land {kind x y a0 a1 lift} {
    variable pad
    set a [expr {min(max($x, $a0), $a1)}]
    switch -- $kind {
        li {
            lay::area [expr {$a - 0.085}] [expr {$y - 0.085}] [expr {$a + 0.085}] [expr {$y + 0.085}]
            lay::internal { sky130::mcon_draw horz }
        }
        m1 - m2 {}
        m3 - m4 { return }
        default { error "channel: a tap of kind '$kind'" }
    }
    if {$lift != 0} {
        lay::vwire m1 $a $y [expr {$y + $lift}] 0.26
        set y [expr {$y + $lift}]
    }
    if {$kind ne "m2"} { lay::via 1 $a $y }
    if {abs($a - $x) > 1e-6} { lay::hwire m2 $y $a $x $pad }
    lay::via 2 $x $y
    return $y
}

# Draws the verticals `vs` (with their x) to the tracks at `ys` (net ->
# y) and to the supply straps at `supply_y` (net -> y).
proc lay::ch::draw {vs ys supply_y} {
    variable pad
    foreach v $vs {
        dict with v {}
        set y_end [expr {$target eq "track" ? [dict get $ys $net] : [dict get $supply_y $target]}]
        set tys [lmap t $taps { expr {[lindex $t 1] + [lindex $t 6]} }]
        set lo [expr {min($y_end, [tcl::mathfunc::min {*}$tys] - 0.2)}]
        set hi [expr {max($y_end, [tcl::mathfunc::max {*}$tys] + 0.2, $lo + 0.7)}]
        lay::vwire $layer $x $lo $hi [expr {$layer eq "m4" ? 0.3 : $lay::ch::pad}]
        foreach t $taps {
            lassign $t kind y a0 a1 - - lift
            land $kind $x $y $a0 $a1 $lift
        }
        # A fourth-metal vertical's vias to the track need a third-metal
        # patch of the least area.
        if {$layer eq "m4"} {
            lay::via 3 $x $y_end
            lay::vwire m3 $x [expr {$y_end - 0.35}] [expr {$y_end + 0.35}] $pad
        }
        lay::via 2 $x $y_end
    }
}
