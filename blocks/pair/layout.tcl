# Layout of block pair: the input pair as one common-centroid row,
#   dummy | M1 M2 M2 M1 | dummy
# in a p+ substrate ring, and the tail M5 on its side below the ring, so
# that both tail straps drop straight onto its drain. Every size is read
# from sizes.tcl; nothing here knows a width.
#
# From the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/pair/layout.tcl </dev/null
# writes build/gds/pair.gds, top cell pair.

set root [file dirname [file dirname [file dirname [info script]]]]
lappend auto_path [file join $root tcl]
package require brs
foreach f {route devices match ring} { source [file join $root layout $f.tcl] }

namespace eval pair {
    variable clear 0.4   ;# ring's tap to any diffusion or poly (kit: 0.27 to diffusion)
    variable m3pitch 0.7 ;# metal-3 bus to bus (0.33 wide, 0.3 apart)
    variable tab 0.6     ;# a drain bus's run past its west via, where its label sits
}

# The pair's two devices (role input) and its tail (role tail), checked to
# be what this drawing assumes: a matched pair whose sources meet on the
# tail's drain, and one body for all.
proc pair::devices {blk} {
    set in {}; set tail {}
    dict for {name d} [dict get $blk devices] {
        switch -- [dict get $d role] {
            input { lappend in $name }
            tail  { lappend tail $name }
            default { error "pair: $name has role [dict get $d role]" }
        }
    }
    if {[llength $in] != 2 || [llength $tail] != 1} { error "pair: wants two inputs and one tail" }
    set in [lsort $in]
    lassign [lmap n $in { dict get $blk devices $n }] a b
    set t [dict get $blk devices $tail]
    foreach k {model wf l nf} {
        if {[dict get $a $k] ne [dict get $b $k]} { error "pair: $in differ in $k" }
    }
    if {[dict get $a nf] % 2} { error "pair: a common-centroid row wants an even nf" }
    if {[dict get $t nf] != 1} { error "pair: the tail is drawn as one finger" }
    if {[dict get $a s] ne [dict get $b s] || [dict get $a s] ne [dict get $t d]} {
        error "pair: the sources do not meet on the tail's drain"
    }
    set vss [dict get $t s]
    foreach d [list $a $b $t] {
        if {[dict get $d b] ne $vss} { error "pair: a body is not $vss" }
    }
    return [list $in [lindex $tail 0]]
}

proc pair::finger {d side} {
    lay::finger [dict get $d model] [dict get $d wf] [dict get $d l] $side
}

proc pair::build {root} {
    variable clear
    variable m3pitch
    variable tab
    # A failed build must not leave the last one's GDS to be signed off.
    set gds [file join $root build gds pair.gds]
    file delete $gds

    set blk [brs::block::load [file join $root blocks pair]]
    lassign [devices $blk] in tname
    set devs [dict get $blk devices]
    set t [dict get $devs $tname]
    set vss [dict get $t s]
    set tail [dict get $t d]
    load [dict get $blk name]

    # Fingers: the first input is contacted below the row, the second above,
    # so each gate net has a side of its own; the dummies on both.
    lassign $in na nb
    set a [dict get $devs $na]
    set cells [dict create $na [finger $a bottom] $nb [finger [dict get $devs $nb] top]]
    set dcell [finger $a both]

    set order [lindex [lay::match::centroid $in [dict get $a nf]] 0]
    set terms [dict create]
    foreach n $in { dict set terms $n [list [dict get $devs $n d] [dict get $devs $n s]] }
    set nets [lay::match::contacts $order $terms]
    set row [lay::row $order $cells 0 0]
    set p [dict get $row pitch]
    set cs [dict get $row contacts]
    set gs [dict get $row gates]

    # Dummies, each on its own diffusion: one that shared a contact with the
    # row would have a drain on d1 and not be shorted.
    set gap [lay::diffgap $dcell]
    set xl [expr {[lindex $cs 0] - $gap - $p / 2.0}]
    set xr [expr {[lindex $cs end] + $gap + $p / 2.0}]
    set plates [list [lay::dummy $dcell $xl 0] [lay::dummy $dcell $xr 0]]

    # Ring centre lines: clear of the dummies' diffusion and of every poly.
    set ht [lay::ring::half]
    lassign [lay::geom $dcell act] - - ax1 -
    set gx [expr {$xr + $ax1 + $clear + $ht}]
    set ptop [tcl::mathfunc::max {*}[lmap c [concat [dict values $cells] $dcell] {
        lassign [lay::geom $c poly] - y0 - y1
        expr {max($y1, -$y0)} }]]
    set gy [expr {$ptop + $clear + $ht}]
    lay::ring::draw ptap -$gx -$gy $gx $gy
    foreach pl $plates {
        lassign $pl x0 - x1 -
        lay::rect m1 $x0 -$gy $x1 $gy
    }

    # Straps start on the end of a row contact nearest their way out, the
    # via's pads inside the contact's metal: drains up, the tail down.
    set w [dict get $a wf]
    set yup [expr {$w / 2.0 - [lay::vhalf 1]}]
    set ydn [expr {-$yup}]

    # Tail M5, a quarter turn clockwise: its contacts become horizontal
    # strips, the drain (tail) the upper one, and its gate contact is at its
    # east end, its first metal ending at the west one.
    set c5 [finger $t top]
    lassign [lay::geom $c5 act] - - t5x1 -
    set y5 [expr {-$gy - $ht - $clear - $t5x1}]
    lay::place $c5 0 $y5 90
    set cx5 [lay::geom $c5 cx]
    set ydrain [expr {$y5 + $cx5}]
    set ysrc [expr {$y5 - $cx5}]
    foreach c $cs n $nets {
        if {$n ne $tail} continue
        lay::via 1 $c $ydn
        lay::vwire m2 $c $ydrain $ydn
        lay::via 1 $c $ydrain
    }
    # M5's source to the ring, round the west end of its drain strip.
    set hm [lay::half m1]
    set west [lindex [lay::geom $c5 m1] 1]
    set xv [expr {$west - [dict get $sky130::ruleset mmetal_spacing] - $hm - 0.06}]
    lay::hwire m1 $ysrc [expr {$xv - $hm}] [expr {$west + 0.2}]
    lay::vwire m1 $xv [expr {$ysrc - $hm}] -$gy
    lay::hwire m1 -$gy [expr {min($xv, -$gx) - $hm}] -$gx

    # Drains: metal-2 straps up through the ring to a metal-3 bus each, the
    # first input's drain on the nearer level. Both buses run the same
    # length, so that each drain carries the same metal-3.
    set pad [expr {[lay::vhalf 2] + 0.05}]
    set dxs [lmap c $cs n $nets { expr {$n eq $tail ? [continue] : $c} }]
    set bx0 [expr {[tcl::mathfunc::min {*}$dxs] - $tab}]
    set bx1 [expr {[tcl::mathfunc::max {*}$dxs] + $pad}]
    set lvl [expr {max($gy, [lay::geom [dict get $cells $nb] gt] + $m3pitch)}]
    set pins [dict create]
    foreach n $in {
        set dn [dict get $devs $n d]
        foreach c $cs cn $nets {
            if {$cn ne $dn} continue
            lay::via 1 $c $yup
            lay::vwire m2 $c $yup $lvl
            lay::via 2 $c $lvl
        }
        lay::hwire m3 $lvl $bx0 $bx1
        dict set pins $dn [list m3 [expr {$bx0 + 0.2}] $lvl]
        set lvl [expr {$lvl + $m3pitch}]
    }

    # Gates: a via stack on each gate contact and a metal-3 bus out of the
    # ring's west side, one below the row (first input), one above
    # (second); both again of one length.
    set xw [expr {-$gx - $hm}]
    set gx1 [expr {[tcl::mathfunc::max {*}$gs] + $pad}]
    foreach n $in c [dict values $cells] side {gb gt} {
        set yg [lay::geom $c $side]
        foreach g $gs k $order { if {$k eq $n} { lay::stack $g $yg 1 3 } }
        lay::hwire m3 $yg $xw $gx1
        dict set pins [dict get $devs $n g] [list m3 [expr {$xw + 0.2}] $yg]
    }

    dict set pins [dict get $t g] [list m1 [lay::geom $c5 gt] $y5]
    dict set pins $vss [list m1 -$gx 0]
    foreach port [dict get $blk ports] {
        if {![dict exists $pins $port]} { error "pair: no pin for port $port" }
        lassign [dict get $pins $port] layer x y
        lay::pin $port $layer $x $y
    }

    lay::write $gds
}

lay::run [list pair::build $root]
