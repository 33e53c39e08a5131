# Layout of block drv: the pull-up over the pull-down, each in its own ring.

set root [file dirname [file dirname [file dirname [info script]]]]
lappend auto_path [file join $root tcl]
package require brs
foreach f {route devices ring} { source [file join $root layout $f.tcl] }

namespace eval drv {
    variable clear 0.4   ;# ring's tap to any diffusion or poly (kit: 0.27 to diffusion)
}

# The pull-down (role pulldown) and the pull-up (role pullup), checked to be
# what this drawing assumes: one finger each, an NMOS in a substrate ring and
# a PMOS in an n-well ring, each source on its own body, and every terminal
# on a net of its own.
proc drv::devices {blk} {
    set roles {}
    dict for {name d} [dict get $blk devices] {
        set r [dict get $d role]
        if {$r ni {pulldown pullup}} { error "drv: $name has role $r" }
        if {[dict exists $roles $r]} { error "drv: two devices have role $r" }
        dict set roles $r $name
    }
    if {[dict size $roles] != 2} { error "drv: wants one pulldown and one pullup" }
    set nets {}
    foreach r {pulldown pullup} kind {nfet pfet} {
        set n [dict get $roles $r]
        set d [dict get $blk devices $n]
        if {[dict get $d nf] != 1} { error "drv: $n is drawn as one finger, not nf [dict get $d nf]" }
        if {![string match *_${kind}_* [dict get $d model]]} {
            error "drv: the $r $n is a [dict get $d model], but its ring is drawn for ${kind}s"
        }
        if {[dict get $d s] ne [dict get $d b]} { error "drv: $n's source is not on its body" }
        lappend nets {*}[lmap k {d g s} { dict get $d $k }]
    }
    if {[llength [lsort -unique $nets]] != 6} { error "drv: the terminals share nets ($nets)" }
    return [list [dict get $roles pulldown] [dict get $roles pullup]]
}

# One finger, a quarter turn clockwise when placed: its contacts become
# horizontal strips (its left one on top), its gate contact at the west end. Fails
# unless the kit draws the diffusion wf tall, which it does not for a width
# off its 10 nm grid.
proc drv::finger {d} {
    set c [lay::finger [dict get $d model] [dict get $d wf] [dict get $d l] bottom]
    lassign [lay::geom $c act] - y0 - y1
    if {abs(($y1 - $y0) - [dict get $d wf]) > 1e-6} {
        error "drv: the kit draws [dict get $d model] [format %.3f [expr {$y1 - $y0}]] um wide, not [dict get $d wf]"
    }
    return $c
}

# Extents of a turned finger's ring centre lines from its diffusion centre:
# west, east and half height.
proc drv::reach {c} {
    variable clear
    set ht [lay::ring::half]
    lassign [lay::geom $c act] - - ax1 ay1
    lassign [lay::geom $c poly] - py0 px1 py1
    set m [expr {$clear + $ht}]
    list [expr {$py0 - $m}] [expr {max($ay1, $py1) + $m}] [expr {max($ax1, $px1) + $m}]
}

proc drv::build {root} {
    set dir [file join $root blocks drv]

    # A failed build must not leave the last one's GDS to be signed off.
    set gds [file join $root build gds [file tail $dir].gds]
    file delete $gds

    set blk [brs::block::load $dir]
    lassign [devices $blk] nn pn
    set n [dict get $blk devices $nn]
    set p [dict get $blk devices $pn]
    load [dict get $blk name]

    # Rings: both from x 0 to a common east side, the n-well ring above the
    # substrate ring. Each ring's well reaches sub_surround past its tap, and
    # Magic lets the two wells touch but not overlap; that also keeps the
    # n-well clear of the p+ tap (kit: 0.13).
    set cn [finger $n]
    set cp [finger $p]
    lassign [reach $cn] wn en hn
    lassign [reach $cp] wp ep hp
    set xn [expr {-$wn}]
    set xp [expr {-$wp}]
    # The kit draws a ring from its centre, so a width off the 10 nm grid
    # would put its east side 5 nm from where it is asked.
    set xe [expr {ceil(max($xn + $en, $xp + $ep) / 0.01 - 1e-6) * 0.01}]
    set ht [lay::ring::half]
    set sep [expr {2 * ($ht + [dict get $sky130::ruleset sub_surround])}]
    set yn $hn
    set yp [expr {2 * $hn + $sep + $hp}]
    set rn [list 0 [expr {2 * $hn}]]
    set rp [list [expr {$yp - $hp}] [expr {$yp + $hp}]]
    lay::ring::draw ptap 0 [lindex $rn 0] $xe [lindex $rn 1]
    lay::ring::draw ntap 0 [lindex $rp 0] $xe [lindex $rp 1]
    lay::place $cn $xn $yn 90
    lay::place $cp $xp $yp 90

    # Each device: source strip to its ring in one plate of first metal, a
    # row of vias along the drain strip under a metal-2 strap out of the
    # east side, the gate out of the west side on metal 2.
    set hm [lay::half m1]
    set hm2 [lay::half m2]
    set vh [lay::vhalf 1]
    set pins [dict create]
    foreach d [list $n $p] c [list $cn $cp] x [list $xn $xp] y [list $yn $yp] \
        ring [list $rn $rp] side {-1 1} {
        set cx [lay::geom $c cx]
        set s [lindex [lay::geom $c m1] 3]
        set ys [expr {$y + $side * $cx}]
        set yd [expr {$y - $side * $cx}]
        set yr [lindex $ring [expr {$side > 0}]]
        lay::rect m1 [expr {$x - $s}] $ys [expr {$x + $s}] $yr

        # The row stops 0.05 short of the strip's ends, where its first
        # metal reaches.
        set a [expr {$s - 0.05}]
        lay::area [expr {$x - $a}] [expr {$yd - $vh}] [expr {$x + $a}] [expr {$yd + $vh}]
        lay::internal { sky130::via1_draw }
        lay::hwire m2 $yd [expr {$x - $a}] [expr {$xe + $hm}] [expr {2 * ($vh + 0.05)}]
        dict set pins [dict get $d d] [list m2 [expr {$xe + $hm - $hm2}] $yd]

        # The gate via moves west off the contact where its first-metal pad
        # would come within metal spacing of the strips' ends.
        set xg [expr {$x + [lay::geom $c gb]}]
        set xv [expr {min($xg, $x - $s - [dict get $sky130::ruleset mmetal_spacing] - $vh - 0.05)}]
        lay::via 1 $xv $y
        lay::hwire m2 $y -$hm [expr {$xv + $vh}]
        dict set pins [dict get $d g] [list m2 [expr {-$hm + $hm2}] $y]

        dict set pins [dict get $d s] [list m1 [expr {$xe / 2.0}] $yr]
    }

    foreach port [dict get $blk ports] {
        if {![dict exists $pins $port]} { error "drv: no pin for port $port" }
        lassign [dict get $pins $port] layer x y
        lay::pin $port $layer $x $y
    }
    foreach net [dict keys $pins] {
        if {$net ni [dict get $blk ports]} { error "drv: net $net is not a port" }
    }

    lay::write $gds
}

lay::run [list drv::build $root]
