# The guard-ring check's cases, each a GDS in build/tests/guardcheck.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root tcl]
package require brs
foreach f {route devices match ring} { source [file join $root layout $f.tcl] }

namespace eval case {
    variable root $::root
    variable out [file join $root build tests guardcheck]
    variable clear 0.4   ;# ring's tap to the row's diffusion and poly
    variable near 0.05   ;# a finger's diffusion to the ring's tap, just inside or just outside
    variable written 0
}

proc case::devices {block} {
    variable root
    dict get [brs::block::load [file join $root tests cases guardcheck $block]] devices
}

# The cell BLOCK__DEVICE: one finger of the device, its origin at the
# finger's diffusion centre.
proc case::cell {block name d} {
    lay::named ${block}__$name [lay::finger [dict get $d model] [dict get $d wf] [dict get $d l] top]
}

# Half the width of a row of n fingers of cell, diffusion to diffusion.
proc case::halfrow {cell n} {
    expr {($n - 1) * [lay::geom $cell pitch] / 2.0 + [lindex [lay::geom $cell act] 2]}
}

# Fingers of the devices in order, centred on x y. Returns the extents of
# their diffusion and poly.
proc case::row {block order x y} {
    set devs [devices $block]
    set cells {}
    foreach name [lsort -unique $order] {
        dict set cells $name [cell $block $name [dict get $devs $name]]
    }
    set gates [dict get [lay::row $order $cells $x $y] gates]
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach g $gates name $order {
        set c [dict get $cells $name]
        foreach b [list [lay::geom $c act] [lay::geom $c poly]] {
            lassign [lay::shift $b $g $y] bx0 by0 bx1 by1
            set x0 [expr {min($x0, $bx0)}]; set y0 [expr {min($y0, $by0)}]
            set x1 [expr {max($x1, $bx1)}]; set y1 [expr {max($y1, $by1)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# A matched pair in one common-centroid row.
proc case::pair {block names x y} {
    set nf [dict get [devices $block] [lindex $names 0] nf]
    row $block [lindex [lay::match::centroid $names $nf] 0] $x $y
}

# A ring of kind round the extents e, its tap clear of them. Returns its
# contact centre lines.
proc case::ring {kind e} {
    variable clear
    set g [expr {$clear + [lay::ring::half]}]
    lassign $e x0 y0 x1 y1
    set lines [list [expr {$x0 - $g}] [expr {$y0 - $g}] [expr {$x1 + $g}] [expr {$y1 + $g}]]
    lay::ring::draw $kind {*}$lines
    return $lines
}

# The ring in block's cell, flattened into it, with a piece of its top
# side's tap taken out.
proc case::gap {block lines} {
    set ring [lsearch -inline -glob [cellname list childinst $block] lay_*_ring_*]
    if {$ring eq ""} { error "gap: $block holds no ring" }
    select clear
    select cell $ring
    flatten -doinplace
    select clear
    lassign $lines x0 - x1 y1
    set xm [expr {($x0 + $x1) / 2.0}]
    lay::area [expr {$xm - 0.25}] [expr {$y1 - 0.3}] [expr {$xm + 0.25}] [expr {$y1 + 0.3}]
    erase nsd,nsc,psd,psc
}

# The case's GDS, top cell block. The cell is then renamed, so that the
# next case of the block starts from an empty cell of the same name.
proc case::write {block name} {
    variable out
    variable written
    select top cell
    gds write [file join $out $name.gds]
    cellname rename $block written_[incr written]
}

proc case::draw {} {
    variable near

    # One pair in its ring, closed, broken and of the wrong type
    foreach {block kind wrong} {ring_pfet ntap ptap ring_nfet ptap ntap} {
        set names [expr {$block eq "ring_pfet" ? {pin_plus pin_minus} : {nin_plus nin_minus}}]
        load $block
        ring $kind [pair $block $names 0 0]
        write $block ${block}_closed

        load $block
        ring $wrong [pair $block $names 0 0]
        write $block ${block}_wrong
    }
    load ring_pfet
    gap ring_pfet [ring ntap [pair ring_pfet {pin_plus pin_minus} 0 0]]
    write ring_pfet ring_pfet_gap

    # pin_plus just inside the ring's east side, just outside it, and onto its tap
    set h [lay::ring::half]
    set c [cell ring_pfet pin_plus [dict get [devices ring_pfet] pin_plus]]
    set w [halfrow $c 2]
    foreach side {inside outside onto} {
        load ring_pfet
        lassign [row ring_pfet {pin_minus pin_minus} 0 0] x0 y0 x1 y1
        set lines [ring ntap [list $x0 $y0 [expr {$x1 + 2 * $w + $near}] $y1]]
        set xe [lindex $lines 2]
        set x [dict get [list inside [expr {$xe - $h - $near - $w}] \
                             outside [expr {$xe + $h + $near + $w}] onto [expr {$xe - $w}]] $side]
        row ring_pfet {pin_plus pin_plus} $x 0
        write ring_pfet ring_pfet_$side
    }

    # One finger of pin_plus not drawn
    load ring_pfet
    ring ntap [row ring_pfet {pin_plus pin_minus pin_minus} 0 0]
    write ring_pfet ring_pfet_short

    # Both pairs, the PMOS one in its ring and the NMOS one in none, drawn
    # in either order; and the PMOS one alone
    set p {ring ntap [pair ring_both {pin_plus pin_minus} 0 0]}
    set n {pair ring_both {nin_plus nin_minus} 0 -8}
    foreach {name first second} [list enclosed_first $p $n open_first $n $p pfet_only $p {}] {
        load ring_both
        eval $first
        eval $second
        write ring_both ring_both_$name
    }
}

if {[catch case::draw err]} {
    puts stderr "draw: $err\n$::errorInfo"
    exit 1
}
quit -noprompt
