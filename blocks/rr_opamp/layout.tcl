# Layout of block rr_opamp, placed: the PMOS band over the NMOS band over the MIM capacitors.

set root [file dirname [file dirname [file dirname [info script]]]]
lappend auto_path [file join $root tcl]
package require brs
foreach f {route devices match ring} { source [file join $root layout $f.tcl] }

namespace eval rr {
    variable block rr_opamp
    variable clear 0.4   ;# ring's tap to any diffusion or poly (kit: 0.27 to diffusion)
    variable gap 1.5     ;# cell to cell in a band, past n-well to n-well (1.27)
    variable band_gap 3  ;# band to band
    variable island_gap 8 ;# deep n-well to anything (kit: 4.5 to n-well, 6.3 to deep n-well)

    # Bands, west to east. The pairs, the matched sinks and sources are
    # arrays of their own; the two followers sit on isolated p-wells.
    variable pmos {
        p_pair switch p_sources pcascode_minus pcascode_plus ptail pbias_diode switch_source
        ncas_source pcas_ref vbn_source vbp_source_b vbp_ref_out vbp_ref_upper float_p classab_p out_p
    }
    variable nmos {
        n_pair ntail switch_diode n_sinks ncascode_minus ncascode_plus bias_diode pbias_sink
        switch_ref pcas_sink ncas_ref vbn_ref_upper vbn_ref_lower vbp_sink_a vbp_sink follower_sink
        float_n classab_n out_n
    }
    variable islands {follower vbp_ref_follower}
    variable arrays {
        p_pair {devices {pin_plus pin_minus} rows 2 ring ntap named 1}
        n_pair {devices {nin_plus nin_minus} rows 2 ring ptap named 1}
        p_sources {devices {psource_plus psource_minus} rows 1 ring ntap named 0}
        n_sinks {devices {nsink_plus nsink_minus} rows 1 ring ptap named 0}
    }
}

# Bounding box of a cell in um.
proc rr::bbox {cell} {
    pushstack $cell
    set b [extent]
    popstack
    return $b
}

proc rr::extent {} {
    select top cell
    set u [units]
    units microns
    set b [box values]
    units {*}$u
    select clear
    return $b
}

# A cell holding one device as the kit draws it, every finger in its own
# guard ring: n+ in an n-well for a pfet, p+ for an nfet.
proc rr::kit {d} {
    set model [dict get $d model]
    set p [dict merge [sky130::${model}_defaults] \
               [dict create w [dict get $d wf] l [dict get $d l] nf [dict get $d nf] m 1 guard 1 topc 1 botc 1 full_metal 1]]
    set p [sky130::${model}_check $p]
    foreach k {w l nf} v [list [dict get $d wf] [dict get $d l] [dict get $d nf]] {
        if {abs([dict get $p $k] - $v) > 1e-6} { error "rr_opamp: the kit draws $model $k=[dict get $p $k], not $v" }
    }
    set cell [lay::internal { magic::gencell_makecell sky130::$model {*}$p }]
    if {[dict get $d l] < 0.25} { straps $cell }
    return $cell
}

# First metal along each row of gate contacts of a short-channel kit cell,
# 0.1 um past its outer contacts: there each pad alone is under first
# metal's least area (met1.6).
proc rr::straps {cell} {
    pushstack $cell
    set u [units]
    units microns
    lassign [lay::bbox_of pc] x0 y0 x1 y1
    set ym [expr {($y0 + $y1) / 2.0}]
    foreach {lo hi} [list $ym $y1 $y0 $ym] {
        lassign [lay::bbox_of_in pc $x0 $lo $x1 $hi] px0 py0 px1 py1
        set x [expr {$px0 + 0.05}]
        lassign [lay::bbox_of_in m1 $x [expr {$py0 - 0.5}] [expr {$x + 0.01}] [expr {$py1 + 0.5}]] - my0 - my1
        lay::rect m1 [expr {$px0 - 0.1}] $my0 [expr {$px1 + 0.1}] $my1
    }
    units {*}$u
    popstack
}

# A matched array in a cell of its own: each row's fingers share diffusion,
# a shorted dummy at each end, and one ring round all. Fingers of an input
# device are instances of a cell named after it, which the guard-ring check
# reads.
proc rr::matched {name how devs} {
    variable block
    variable clear
    dict with how {}
    set a [dict get $devs [lindex $devices 0]]
    foreach n $devices {
        foreach k {model wf l nf} {
            if {[dict get $devs $n $k] ne [dict get $a $k]} { error "rr_opamp: $devices differ in $k" }
        }
    }
    set model [lindex [split [dict get $a model] _] end-1]
    set cells {}
    foreach n $devices side {bottom top} {
        set f [lay::finger [dict get $a model] [dict get $a wf] [dict get $a l] $side]
        dict set cells $n [expr {$named ? [lay::named ${block}__$n $f] : $f}]
    }
    set dcell [lay::finger [dict get $a model] [dict get $a wf] [dict get $a l] both]

    set cell ${block}_$name
    cellname create $cell
    pushstack $cell
    set order [lay::match::centroid $devices [dict get $a nf] $rows]
    set h [tcl::mathfunc::max {*}[lmap c [concat [dict values $cells] $dcell] {
        lassign [lay::geom $c poly] - y0 - y1
        expr {$y1 - $y0} }]]
    set dy [expr {$h + 0.5}]
    set plates {}
    set y 0
    foreach row $order {
        set r [lay::row $row $cells 0 $y]
        set p [dict get $r pitch]
        set cs [dict get $r contacts]
        set gap [lay::diffgap $dcell]
        lappend plates [lay::dummy $dcell [expr {[lindex $cs 0] - $gap - $p / 2.0}] $y]
        lappend plates [lay::dummy $dcell [expr {[lindex $cs end] + $gap + $p / 2.0}] $y]
        set y [expr {$y - $dy}]
    }

    # Ring centre lines clear of all drawn
    lassign [extent] x0 y0 x1 y1
    set m [expr {$clear + [lay::ring::half]}]
    lay::ring::draw $ring [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}]
    popstack
    return $cell
}

# A device on an isolated p-well: the kit's device in its p+ ring, inside
# deep n-well, whose edge an n-well ring with an n+ tap covers.
proc rr::island {name d} {
    variable block
    set inner [kit $d]
    lassign [bbox $inner] x0 y0 x1 y1
    set cell ${block}_island_$name
    cellname create $cell
    pushstack $cell
    lay::place $inner 0 0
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
    lay::ring::draw nband [expr {$dx0 + $c}] [expr {$dy0 + $c}] [expr {$dx1 - $c}] [expr {$dy1 - $c}]
    popstack
    return $cell
}

# A MIM capacitor as the kit draws it.
proc rr::mim {c} {
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w [dict get $c w] l [dict get $c l]]]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_check $p]
    return [lay::internal { magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p }]
}

# Cells west to east from x, gap apart, their centres on y. Returns the
# band's east edge and its extent in y.
proc rr::band {cells x y g} {
    set lo $y; set hi $y
    foreach c $cells {
        lassign [bbox $c] x0 y0 x1 y1
        set px [expr {$x - $x0}]
        set py [expr {$y - ($y0 + $y1) / 2.0}]
        getcell $c child 0 0 parent [lay::um $px] [lay::um $py]
        set x [expr {$px + $x1 + $g}]
        set lo [expr {min($lo, $py + $y0)}]
        set hi [expr {max($hi, $py + $y1)}]
    }
    return [list $x $lo $hi]
}

proc rr::build {root} {
    variable block
    variable pmos
    variable nmos
    variable islands
    variable arrays
    variable gap
    variable band_gap
    variable island_gap
    set gds [file join $root build gds $block.gds]
    file delete $gds

    set blk [brs::block::load [file join $root blocks $block]]
    set devs [dict get $blk devices]
    set caps [dict get $blk capacitors]
    load $block
    box 0 0 0 0

    # Every device once
    set drawn {}
    dict for {name how} $arrays { lappend drawn {*}[dict get $how devices] }
    set listed [concat $pmos $nmos $islands]
    foreach n [dict keys $devs] {
        if {$n in $drawn} continue
        if {$n ni $listed} { error "rr_opamp: $n is in no band" }
        lappend drawn $n
    }
    if {[llength $drawn] != [dict size $devs]} { error "rr_opamp: a device is drawn twice" }

    # The cells of each band
    set bands {}
    foreach list [list $pmos $nmos] {
        set cells {}
        foreach n $list {
            if {[dict exists $arrays $n]} {
                lappend cells [matched $n [dict get $arrays $n] $devs]
            } else {
                lappend cells [kit [dict get $devs $n]]
            }
        }
        lappend bands $cells
    }
    set isl [lmap n $islands { island $n [dict get $devs $n] }]
    set mims [lmap c [dict keys $caps] { mim [dict get $caps $c] }]

    # Bands from the top down
    load $block
    set y 0
    lassign [band [lindex $bands 0] 0 $y $gap] - lo -
    set hn [tcl::mathfunc::max {*}[lmap c [concat [lindex $bands 1] $isl] { lassign [bbox $c] - y0 - y1; expr {$y1 - $y0} }]]
    set y [expr {$lo - $band_gap - $hn / 2.0}]
    lassign [band [lindex $bands 1] 0 $y $gap] xe lo -
    lassign [band $isl [expr {$xe + $island_gap - $gap}] $y $island_gap] - lo2 -
    set lo [expr {min($lo, $lo2)}]
    set hc [tcl::mathfunc::max {*}[lmap c $mims { lassign [bbox $c] - y0 - y1; expr {$y1 - $y0} }]]
    band $mims 0 [expr {$lo - $band_gap - $hc / 2.0}] 2

    # Ports on third metal down the west edge, for part 2b to route to
    set b [extent]
    set x [expr {[lindex $b 0] - 5}]
    set py [lindex $b 3]
    foreach port [dict get $blk ports] {
        set py [expr {$py - 4}]
        lay::rect m3 [expr {$x - 0.5}] [expr {$py - 0.5}] [expr {$x + 0.5}] [expr {$py + 0.5}]
        lay::area $x $py $x $py
        label $port c m3
        port make
    }

    lay::write $gds
}

lay::run [list rr::build $root]
