# Layout of block rr_opamp, placed: the PMOS band over the NMOS band over the MIM capacitors.

set root [file dirname [file dirname [file dirname [info script]]]]
lappend auto_path [file join $root tcl]
package require brs
foreach f {route devices match ring place} { source [file join $root layout $f.tcl] }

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

proc rr::build {root} {
    variable block
    variable pmos
    variable nmos
    variable islands
    variable arrays
    variable clear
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
                set how [dict get $arrays $n]
                set a [lay::array ${block}_${n}_array $how $devs ${block}__]
                lappend cells [lay::ring::around ${block}_$n $a [dict get $how ring] $clear]
            } else {
                lappend cells [lay::kitcell [dict get $devs $n]]
            }
        }
        lappend bands $cells
    }
    set isl [lmap n $islands { lay::island ${block}_island_$n [dict get $devs $n] }]
    set mims [lmap c [dict keys $caps] { lay::mim [dict get $caps $c] }]

    # Bands from the top down
    load $block
    set y 0
    lassign [lay::band [lindex $bands 0] 0 $y $gap] - lo -
    set hn [tcl::mathfunc::max {*}[lmap c [concat [lindex $bands 1] $isl] { lassign [lay::cellbox $c] - y0 - y1; expr {$y1 - $y0} }]]
    set y [expr {$lo - $band_gap - $hn / 2.0}]
    lassign [lay::band [lindex $bands 1] 0 $y $gap] xe lo -
    lassign [lay::band $isl [expr {$xe + $island_gap - $gap}] $y $island_gap] - lo2 -
    set lo [expr {min($lo, $lo2)}]
    set hc [tcl::mathfunc::max {*}[lmap c $mims { lassign [lay::cellbox $c] - y0 - y1; expr {$y1 - $y0} }]]
    lay::band $mims 0 [expr {$lo - $band_gap - $hc / 2.0}] 2

    # Ports on third metal down the west edge, for part 2b to route to
    set b [lay::extent]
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
