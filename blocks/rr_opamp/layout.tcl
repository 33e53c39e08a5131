# Layout of block rr_opamp: the PMOS band over the channel, the NMOS band and the MIM capacitors.

set root [file dirname [file dirname [file dirname [info script]]]]
lappend auto_path [file join $root tcl]
package require brs
foreach f {route devices match ring place channel} { source [file join $root layout $f.tcl] }

namespace eval rr {
    variable block rr_opamp
    variable clear 0.4   ;# ring's tap to any diffusion or poly (kit: 0.27 to diffusion)
    variable gap 1.5     ;# cell to cell in a band, past n-well to n-well (1.27)
    variable band_gap 3  ;# band to band
    variable island_gap 8 ;# deep n-well to anything (kit: 4.5 to n-well, 6.3 to deep n-well)

    # Bands, west to east: the signal path first, from the pairs through the
    # summing stage and the class-AB cell to the output devices, so that
    # its nets stay short, and the bias devices after it. The pairs, the
    # matched sinks and sources are arrays of their own.
    variable pmos {
        p_pair switch p_sources pcascode_minus pcascode_plus float_p classab_p out_p
        ptail pbias_diode switch_source ncas_source pcas_ref vbn_source vbp_source_b
        vbp_ref_out vbp_ref_upper
    }
    variable nmos {
        n_pair ntail switch_diode n_sinks ncascode_minus ncascode_plus miller float_n classab_n
        follower follower_sink out_n bias_diode pbias_sink switch_ref pcas_sink ncas_ref
        vbn_ref_upper vbn_ref_lower vbp_sink_a vbp_sink vbp_ref_follower
    }
    # Devices on isolated p-wells, in the NMOS band
    variable islands {follower vbp_ref_follower}
    variable capacitors {ncas_bypass pcas_bypass vbn_bypass vbp_bypass}
    # The arrays' verticals are fixed, {net x} from the centre, so that the
    # two sides of each are mirror images; the pairs' interleave, their
    # common inputs on one column.
    variable arrays {
        p_pair {devices {pin_plus pin_minus} rows 2 ring ntap named 1
            columns {foldn1 -2.1 inn -1.4 tailp 0 inp 1.4 foldn2 2.1}}
        n_pair {devices {nin_plus nin_minus} rows 2 ring ptap named 1
            columns {vss -3.5 foldp1 -2.8 inn -1.4 tailn -0.7 tailn 0.7 inp 1.4 foldp2 2.8 vss 3.5}}
        p_sources {devices {psource_plus psource_minus} rows 1 ring ntap named 0
            columns {vdd -2.1 foldp1 -0.7 pbias 0 foldp2 0.7 vdd 2.1}}
        n_sinks {devices {nsink_plus nsink_minus} rows 1 ring ptap named 0
            columns {vss -2.1 foldn1 -0.7 lower 0 foldn2 0.7 vss 2.1}}
    }
    variable ports {inp inn out ibias}
    variable margin 2     ;# band edge to the nearest track
    variable strap 2      ;# supply straps' width
}

proc rr::build {root} {
    variable block
    variable pmos
    variable nmos
    variable islands
    variable capacitors
    variable arrays
    variable clear
    variable gap
    variable band_gap
    variable island_gap
    variable ports
    variable margin
    variable strap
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
    set listed [concat $pmos $nmos $capacitors]
    foreach n [concat [dict keys $devs] [dict keys $caps]] {
        if {$n in $drawn} continue
        if {$n ni $listed} { error "rr_opamp: $n is in no band" }
        lappend drawn $n
    }
    if {[llength $drawn] != [dict size $devs] + [dict size $caps]} { error "rr_opamp: a device is drawn twice" }

    # The cells of each band, wired inside
    set bands {}
    foreach list [list $pmos $nmos] {
        set cells {}
        foreach n $list {
            if {$n in $islands} {
                set c [lay::island ${block}_island_$n [dict get $devs $n] vdd]
            } elseif {[dict exists $arrays $n]} {
                set how [dict get $arrays $n]
                set a [lay::array ${block}_${n}_array $how $devs ${block}__]
                set first [dict get $devs [lindex [dict get $how devices] 0]]
                set c [lay::ring::around ${block}_$n $a [dict get $how ring] $clear [dict get $first b]]
                lay::ch::fix $c [dict get $how columns]
            } elseif {[dict exists $caps $n]} {
                set c [lay::capacitor ${block}_$n [dict get $caps $n]]
            } else {
                set c [lay::device ${block}_$n [dict get $devs $n]]
            }
            lappend cells $c
        }
        lappend bands $cells
    }
    # An island keeps its distance from its neighbours
    set ngaps {}
    set last 0
    foreach n $nmos {
        set here [expr {$n in $islands}]
        lappend ngaps [expr {![llength $ngaps] ? 0 : $here || $last ? $island_gap : $gap}]
        set last $here
    }
    set mims [lmap n $capacitors { lay::capacitor ${block}_$n [dict get $caps $n] }]
    lassign $bands pcells ncells

    # The NMOS band starts where the pairs' centres line up
    lassign [lay::cellbox [lindex $pcells 0]] a0 - a1 -
    lassign [lay::cellbox [lindex $ncells 0]] b0 - b1 -
    set nx [expr {(($a1 - $a0) - ($b1 - $b0)) / 2.0}]

    # PMOS band, then the channel's rows from a dry run of the rest
    load $block
    lassign [lay::band $pcells 0 0 $gap] pe plo phi pat
    set placed [lmap p $pat { linsert $p 1 P }]
    lassign [rr::lower $ncells $ngaps $mims $nx 0 0] nplaced
    lassign [rr::route [concat $placed $nplaced] $pe] vs rows
    set y_top [expr {$plo - $margin}]
    set y_low [expr {$y_top - ([tcl::mathfunc::max {*}[lmap {n r} $rows { lindex $r 0 }]]) * $lay::ch::track}]

    # The rest below the channel
    lassign [rr::lower $ncells $ngaps $mims $nx [expr {$y_low - $margin}] 1] nplaced nlo ylim
    set placed [concat $placed $nplaced]
    lassign [rr::route $placed $pe] vs rows

    # Supply straps, tracks and verticals
    set all [lay::extent]
    set xw [expr {[lindex $all 0] - 3}]
    set xe [expr {[lindex $all 2] + 1}]
    set supply_y [dict create vdd [expr {$phi + $margin + $strap / 2.0}] vss [expr {$nlo - $margin - $strap / 2.0}]]
    dict for {net y} $supply_y { lay::hwire m2 $y $xw $xe $strap }
    set ys {}
    dict for {net r} $rows {
        lassign $r row a b
        set y [expr {$y_top - $row * $lay::ch::track}]
        dict set ys $net $y
        lay::hwire m2 $y [expr {$a - 0.3}] [expr {$b + 0.3}] $lay::ch::width
    }
    lay::ch::draw [lmap v $vs { expr {[dict get $v cell] eq "connector" ? [continue] : $v} }] $ys $supply_y
    foreach v $vs {
        if {[dict get $v cell] ne "connector"} continue
        set x [dict get $v x]
        lay::vwire m3 $x [dict get $ys vdd] [dict get $supply_y vdd]
        lay::via 2 $x [dict get $ys vdd]
        lay::via 2 $x [dict get $supply_y vdd]
    }

    # Ports at the west end of their tracks and straps
    foreach port [dict get $blk ports] {
        set y [expr {[dict exists $ys $port] && $port in $ports ? [dict get $ys $port] : [dict get $supply_y $port]}]
        lay::pin $port m2 [expr {$xw + 0.3}] $y
    }

    lay::write $gds
}

# The NMOS band at y (its top edge), its cells `gaps` apart, the supply
# strap under it and the capacitors' band under that. Returns the placed
# cells {cell band dx dy}, the band's lower edge and the capacitors' lower
# edge.
proc rr::lower {ncells gaps mims x ytop draw} {
    variable band_gap
    variable margin
    variable strap
    set hn [tcl::mathfunc::max {*}[lmap c $ncells { lassign [lay::cellbox $c] - y0 - y1; expr {$y1 - $y0} }]]
    set y [expr {$ytop - $hn / 2.0}]
    lassign [lay::band $ncells $x $y $gaps $draw] - lo - at
    set placed [lmap p $at { linsert $p 1 N }]
    set hc [tcl::mathfunc::max {*}[lmap c $mims { lassign [lay::cellbox $c] - y0 - y1; expr {$y1 - $y0} }]]
    set yc [expr {$lo - 2 * $margin - $strap - $band_gap - $hc / 2.0}]
    lassign [lay::band $mims [expr {$x + 10}] $yc 2 $draw] - clo - at3
    lappend placed {*}[lmap p $at3 { linsert $p 1 M }]
    return [list $placed $lo $clo]
}

# Verticals placed and tracks packed for the cells `placed`; vdd reaches
# the channel from its strap east of the PMOS band, at pe.
proc rr::route {placed pe} {
    variable ports
    variable block
    # The capacitors' verticals cross the NMOS band clear of its input pair
    # and of the Miller capacitor's plates.
    set keep {}
    foreach p $placed {
        lassign $p cell band dx
        if {$cell ni [list ${block}_n_pair ${block}_miller]} continue
        lassign [lay::cellbox $cell] x0 - x1 -
        lappend keep [list N [expr {$x0 + $dx - 1}] [expr {$x1 + $dx + 1}]]
    }
    set vs [lay::ch::verticals $placed {P vdd N vss M vss} $keep]
    if {[lsearch -exact [lmap v $vs { expr {[dict get $v target] eq "track" ? [dict get $v net] : ""} }] vdd] >= 0} {
        lappend vs [dict create net vdd cell connector band P target track zones {C P T} taps {} layer m3 \
                        lo [expr {$pe + 1}] hi [expr {$pe + 1}] fixed 1]
    }
    set vs [lay::ch::assign $vs]
    set west [lay::extent]
    set w {}
    foreach p $ports { dict set w $p [expr {[lindex $west 0] - 3}] }
    return [list $vs [lay::ch::tracks $vs $w]]
}

lay::run [list rr::build $root]
