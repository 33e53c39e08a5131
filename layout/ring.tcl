# Guard rings drawn by the kit's ring procedure (sky130::guard_ring, the one
# its device generator uses), each in its own cell because that procedure
# also sets the cell's FIXED_BBOX.
#   ptap: p+ substrate tap ring, for NMOS on the substrate.
#   ntap: n+ ring whose n-well covers all it encloses, for PMOS.
#   nband: n+ ring with its n-well on the ring alone, to tie an n-well ring
#     round an isolated p-well.
namespace eval lay::ring {
    variable kinds {
        ptap {plus_diff_type psd plus_contact_type psc sub_type pwell}
        ntap {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        nband {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    # n-well past an n+ tap (kit: 0.18)
    variable well_over_tap 0.18
}

# A ring cell whose contact centre lines make a gw x gh rectangle on the
# origin. Local interconnect and first metal run all round, so the ring is
# one low-resistance rail; anything crossing it goes on metal 2 or above.
proc lay::ring::make {kind gw gh} {
    variable kinds
    set gw [lay::snap5 $gw]
    set gh [lay::snap5 $gh]
    set name [string map {. p} "lay_${kind}_ring_${gw}x${gh}"]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} { return $name }
    set p [dict merge $sky130::ruleset [dict get $kinds $kind] \
               {full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0}]
    variable well_over_tap
    cellname create $name
    pushstack $name
    lay::internal {
        tech unlock *
        magic::box values 0 0 0 0
        sky130::guard_ring $gw $gh $p
        tech revert
    }
    # First metal all round. The kit's own ring vias run into each other at
    # the corners (mcon.2), so each side's row of cuts stops one cut
    # spacing short of the next side's.
    set hw [expr {$gw / 2.0}]
    set hh [expr {$gh / 2.0}]
    set hc [half]
    set hm [lay::half m1]
    set e [expr {$hc + 0.19}]   ;# mcon to mcon 0.19
    foreach s {-1 1} {
        lay::hwire m1 [expr {$s * $hh}] [expr {-$hw - $hm}] [expr {$hw + $hm}]
        lay::vwire m1 [expr {$s * $hw}] [expr {-$hh - $hm}] [expr {$hh + $hm}]
        lay::area [expr {-$hw + $e}] [expr {$s * $hh - $hc}] [expr {$hw - $e}] [expr {$s * $hh + $hc}]
        lay::internal { sky130::mcon_draw horz }
        lay::area [expr {$s * $hw - $hc}] [expr {-$hh + $e}] [expr {$s * $hw + $hc}] [expr {$hh - $e}]
        lay::internal { sky130::mcon_draw vert }
    }
    if {$kind eq "nband"} {
        set k [expr {$hc + $well_over_tap}]
        lay::area [expr {-$hw + $k}] [expr {-$hh + $k}] [expr {$hw - $k}] [expr {$hh - $k}]
        erase nwell
    }
    popstack
    return $name
}

# Half the width of the ring's tap and local interconnect: one contact.
proc lay::ring::half {} { expr {[dict get $sky130::ruleset contact_size] / 2.0} }

# A ring whose contact centre lines are the rectangle x0 y0 x1 y1, placed in
# the edit cell. Returns the outer edges of its first metal, the widest
# layer it draws (implants and wells are wider in the GDS).
proc lay::ring::draw {kind x0 y0 x1 y1} {
    set cell [make $kind [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    lay::place $cell [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    set e [lay::half m1]
    return [list [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]]
}

# A device on an isolated p-well, in the cell `cell`: the kit's device in
# its p+ ring, inside deep n-well, whose edge an n-well ring with an n+ tap
# covers.
proc lay::island {cell d well} {
    set inner [lay::device ${cell}_device $d]
    lassign [lay::cellbox $inner] x0 y0 x1 y1
    cellname create $cell
    pushstack $cell
    lay::place $inner 0 0
    lay::inherit $cell $inner 0 0
    set e 1.5    ;# p+ ring to deep n-well edge
    set n 1.5    ;# n-well ring inside the deep n-well's edge (kit: hole 1.03 inside)
    set o 0.5    ;# and outside it (kit: 0.4)
    lassign [list [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]] dx0 dy0 dx1 dy1
    lay::rect dnwell $dx0 $dy0 $dx1 $dy1
    lay::rect nwell [expr {$dx0 - $o}] [expr {$dy0 - $o}] [expr {$dx1 + $o}] [expr {$dy0 + $n}]
    lay::rect nwell [expr {$dx0 - $o}] [expr {$dy1 - $n}] [expr {$dx1 + $o}] [expr {$dy1 + $o}]
    lay::rect nwell [expr {$dx0 - $o}] [expr {$dy0 - $o}] [expr {$dx0 + $n}] [expr {$dy1 + $o}]
    lay::rect nwell [expr {$dx1 - $n}] [expr {$dy0 - $o}] [expr {$dx1 + $o}] [expr {$dy1 + $o}]
    set c [expr {($n - $o) / 2.0}]
    set r [list [expr {$dx0 + $c}] [expr {$dy0 + $c}] [expr {$dx1 - $c}] [expr {$dy1 - $c}]]
    lay::ring::draw nband {*}$r
    lay::ring::taps $cell $well {*}$r
    popstack
    return $cell
}

# Taps of `net` on the first metal of a ring whose contact centre lines
# are x0 y0 x1 y1: its top and bottom sides, clear of the corners.
proc lay::ring::taps {cell net x0 y0 x1 y1} {
    foreach y [list $y1 $y0] s {1 -1} {
        lay::tap $cell $net m1 $y [expr {$x0 + 0.6}] [expr {$x1 - 0.6}] "" "" [expr {$s * $lay::lift}]
    }
}

# The cell `name`: `cell` and a ring of `kind` round all of it, its tap
# `clear` from what it encloses.
proc lay::ring::around {name cell kind clear net} {
    lassign [lay::cellbox $cell] x0 y0 x1 y1
    cellname create $name
    pushstack $name
    lay::place $cell 0 0
    lay::inherit $name $cell 0 0
    set m [expr {$clear + [half]}]
    set r [list [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}]]
    draw $kind {*}$r
    taps $name $net {*}$r

    # Dummies tied to the ring on first metal
    if {[dict exists $lay::dummies $cell]} {
        foreach at [dict get $lay::dummies $cell] {
            lassign $at x y
            set rx [expr {$x < 0 ? [lindex $r 0] : [lindex $r 2]}]
            lay::rect m1 $x [expr {$y - 0.3}] $rx [expr {$y + 0.3}]
        }
    }
    popstack
    return $name
}
