# MOS fingers drawn by the kit's own generator (sky130::<model>_draw), one
# cell for each kind of finger. A row is instances of them placed at the
# generator's own pitch, so that neighbours share a diffusion contact.
namespace eval lay {
    variable geom {}     ;# finger cell -> what was measured in it
    variable taps {}     ;# cell -> where its nets may be reached, {net kind y x0 x1 ...}
    variable dummies {}  ;# array cell -> its dummies' centres
    # A ring's vias sit this far outside it, clear of the gate straps'.
    variable lift 0.4
}

# One finger of `model`, W w and L l (um), its gate contacted at the top,
# the bottom or both. Identical fingers share one cell.
proc lay::finger {model w l gate} {
    switch -- $gate {
        top    { set tc 1; set bc 0 }
        bottom { set tc 0; set bc 1 }
        both   { set tc 1; set bc 1 }
        default { error "finger: gate side '$gate' is not top, bottom or both" }
    }
    # No guard ring: rows share one ring, drawn by ring.tcl.
    set p [dict merge [sky130::${model}_defaults] \
               [dict create w $w l $l nf 1 m 1 guard 0 topc $tc botc $bc]]
    set p [sky130::${model}_check $p]
    # The kit's check clips sizes it cannot draw; LVS would then disagree.
    foreach k {w l} v [list $w $l] {
        if {abs([dict get $p $k] - $v) > 1e-6} {
            error "finger: the kit draws $model $k=[dict get $p $k], not $v"
        }
    }
    set cell [internal { magic::gencell_makecell sky130::$model {*}$p }]
    measure $cell $gate
    return $cell
}

# Bounding box (um) of `types` in the edit cell, or {} if there are none.
proc lay::bbox_of {types} {
    return [bbox_of_in $types -100 -100 100 100]
}

# The same inside a rectangle (um).
proc lay::bbox_of_in {types x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    select clear
    select area $types
    set b [select bbox]
    select clear
    return $b
}

proc lay::shift {b dx dy} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Reads back from a finger cell what the generator drew, relative to the
# centre of its diffusion (the gate's centre): the contacts' offset cx
# (pitch 2 cx), the gate contacts' heights gt and gb, and the extents of
# diffusion (act), poly and first metal (m1). The generator centres its whole
# drawing, not the gate, so a finger contacted on one side is off centre
# by (ox, oy); and its numbers differ by model (a pfet's gate contact sits
# further out), so nothing is taken from the rule table but the contact.
proc lay::measure {cell gate} {
    variable geom
    set u [units]
    units microns
    pushstack $cell
    set act [bbox_of ndiff,pdiff,ndc,pdc]
    set m1 [bbox_of m1]
    set dc [bbox_of ndc,pdc]
    set pc [bbox_of pc]
    set poly [bbox_of poly,pc]
    popstack
    units {*}$u
    lassign $act ax0 ay0 ax1 ay1
    set ox [expr {($ax0 + $ax1) / 2.0}]
    set oy [expr {($ay0 + $ay1) / 2.0}]
    set hc [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    set cx [expr {([lindex $dc 2] - [lindex $dc 0]) / 2.0 - $hc}]
    set gt [expr {$gate eq "bottom" ? "" : [lindex $pc 3] - $hc - $oy}]
    set gb [expr {$gate eq "top" ? "" : [lindex $pc 1] + $hc - $oy}]
    set nx [expr {-$ox}]
    set ny [expr {-$oy}]
    dict set geom $cell [dict create ox $ox oy $oy cx $cx pitch [expr {2 * $cx}] \
        gt $gt gb $gb act [shift $act $nx $ny] m1 [shift $m1 $nx $ny] \
        poly [shift $poly $nx $ny] dc [shift $dc $nx $ny] pc [shift $pc $nx $ny]]
}

proc lay::geom {cell key} {
    variable geom
    return [dict get $geom $cell $key]
}

# An instance of `cell` whose origin (a finger's: its diffusion centre) is
# at x y; orient as getcell takes it (0, 90 = a quarter clockwise, 180, h...).
proc lay::place {cell x y {orient 0}} {
    variable geom
    lassign {0 0} ox oy
    if {[dict exists $geom $cell]} { lassign [list [geom $cell ox] [geom $cell oy]] ox oy }
    return [getcell $cell $orient child [um $ox] [um $oy] parent [um $x] [um $y]]
}

# Fingers in `order` (keys of the dict `cells`) left to right, centred on
# x y, neighbours sharing a contact. Returns the gate x of each finger and
# the x of each of the n+1 contacts.
proc lay::row {order cells x y} {
    set n [llength $order]
    set pitches [lsort -unique [lmap k $order { geom [dict get $cells $k] pitch }]]
    if {[llength $pitches] != 1} { error "row: fingers of unequal pitch ($pitches)" }
    set p [lindex $pitches 0]
    set gates {}
    for {set i 0} {$i < $n} {incr i} {
        set gx [expr {$x + ($i - ($n - 1) / 2.0) * $p}]
        place [dict get $cells [lindex $order $i]] $gx $y
        lappend gates $gx
    }
    set contacts [lmap gx $gates { expr {$gx - $p / 2.0} }]
    lappend contacts [expr {[lindex $gates end] + $p / 2.0}]
    return [dict create gates $gates contacts $contacts pitch $p]
}

# The shift between two contacts on separate diffusions: each contact's
# diffusion, plus the kit's diffusion spacing.
proc lay::diffgap {cell} {
    set a [geom $cell act]
    return [expr {[lindex $a 2] - [lindex $a 0] - [geom $cell pitch] \
                      + [dict get $sky130::ruleset diff_spacing]}]
}

# A dummy finger at x y, its gate and both diffusions joined in first metal
# (one plate over the generator's own metal), so LVS sees a shorted device
# and drops it. Returns the plate; the caller ties it to the rail.
proc lay::dummy {cell x y} {
    place $cell $x $y
    lassign [geom $cell m1] x0 y0 x1 y1
    rect m1 [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# A cell named `name` holding one instance of the finger cell `cell`, its
# origin on the finger's: a check that reads the layout finds a device's
# fingers by the cell's name.
proc lay::named {name cell} {
    variable geom
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        place $cell 0 0
        popstack
    }
    dict set geom $name [dict merge [dict get $geom $cell] {ox 0 oy 0}]
    return $name
}

# A cell holding one device as the kit draws it, every finger in its own
# guard ring: n+ in an n-well for a pfet, p+ for an nfet.
proc lay::kitcell {d} {
    set model [dict get $d model]
    set p [dict merge [sky130::${model}_defaults] \
               [dict create w [dict get $d wf] l [dict get $d l] nf [dict get $d nf] m 1 guard 1 topc 1 botc 1 full_metal 1]]
    set p [sky130::${model}_check $p]
    foreach k {w l nf} v [list [dict get $d wf] [dict get $d l] [dict get $d nf]] {
        if {abs([dict get $p $k] - $v) > 1e-6} { error "kitcell: the kit draws $model $k=[dict get $p $k], not $v" }
    }
    set cell [lay::internal { magic::gencell_makecell sky130::$model {*}$p }]
    if {[dict get $d l] < 0.25} { lay::straps $cell }
    return $cell
}

# First metal along each row of gate contacts of a short-channel kit cell,
# 0.1 um past its outer contacts: there each pad alone is under first
# metal's least area (met1.6).
proc lay::straps {cell} {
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

# A matched array in the cell `cell`: devices (keys of devs) in a common
# centroid over `rows` rows, each row's fingers sharing diffusion, and a
# shorted dummy at each end of each row. With `named`, each device's
# fingers are instances of a cell named prefix + device, which the
# guard-ring check reads.
proc lay::array {cell how devs prefix} {
    dict with how {}
    set a [dict get $devs [lindex $devices 0]]
    foreach n $devices {
        foreach k {model wf l nf} {
            if {[dict get $devs $n $k] ne [dict get $a $k]} { error "array: $devices differ in $k" }
        }
    }
    set cells {}
    foreach n $devices side {bottom top} {
        set f [lay::finger [dict get $a model] [dict get $a wf] [dict get $a l] $side]
        dict set cells $n [expr {$named ? [lay::named $prefix$n $f] : $f}]
    }
    set dcell [lay::finger [dict get $a model] [dict get $a wf] [dict get $a l] both]

    cellname create $cell
    pushstack $cell
    set order [lay::match::centroid $devices [dict get $a nf] $rows]
    set h [tcl::mathfunc::max {*}[lmap c [concat [dict values $cells] $dcell] {
        lassign [lay::geom $c poly] - y0 - y1
        expr {$y1 - $y0} }]]
    set dy [expr {$h + 0.5}]
    set terms [dict map {n d} $devs { list [dict get $d d] [dict get $d s] }]
    set y 0
    foreach row $order {
        set r [lay::row $row $cells 0 $y]
        set p [dict get $r pitch]
        set cs [dict get $r contacts]
        set gap [lay::diffgap $dcell]
        foreach x [list [expr {[lindex $cs 0] - $gap - $p / 2.0}] [expr {[lindex $cs end] + $gap + $p / 2.0}]] {
            lay::dummy $dcell $x $y
            dict lappend lay::dummies $cell [list $x $y]
        }

        # Diffusion straps, one net a slot
        set nets [lay::match::contacts $row $terms]
        set f [dict get $cells [lindex $row 0]]
        lassign [lay::geom $f dc] - cy0 - cy1
        if {![lay::sdstraps $cell $cs $nets [expr {$y + $cy0}] [expr {$y + $cy1}]]} {
            error "array: $cell has contacts too short for a strap a net"
        }

        # Gate straps, one a device
        foreach n $devices side {gb gt} {
            set xs {}
            foreach k $row gx [dict get $r gates] { if {$k eq $n} { lappend xs $gx } }
            if {![llength $xs]} continue
            set c [dict get $cells $n]
            lassign [lay::geom $c pc] px0 - px1 -
            set gy [expr {$y + [lay::geom $c $side]}]
            lay::gatestrap $cell [dict get $devs $n g] $gy \
                [expr {[lindex $xs 0] + $px0}] [expr {[lindex $xs end] + $px1}]
        }
        set y [expr {$y - $dy}]
    }
    popstack
    return $cell
}

# First metal along a row of gate contacts from x0 to x1 (the contacts'
# own edges) at y, a tap of `net`.
proc lay::gatestrap {cell net y x0 x1} {
    set x0 [expr {$x0 - 0.06}]
    set x1 [expr {$x1 + 0.06}]
    hwire m1 $y $x0 $x1 0.26
    set m [expr {min(0.18, ($x1 - $x0) / 2.0)}]
    tap $cell $net m1 $y [expr {$x0 + $m}] [expr {$x1 - $m}]
}

# Second metal straps over a row's diffusion contacts at xs, whose nets
# are `nets`, between the contacts' ends cy0 and cy1: each net gets a
# slot, in the order the row first meets it, and a first via on each of
# its contacts. Returns 0 where the contacts are too short for a slot a
# net, and draws nothing.
proc lay::sdstraps {cell xs nets cy0 cy1} {
    set order {}
    foreach n $nets { if {$n ni $order} { lappend order $n } }
    set k [llength $order]
    set e 0.35
    set step [expr {$k > 1 ? ($cy1 - $cy0 - 2 * $e) / ($k - 1) : 0}]
    if {$k > 1 && $step < 0.6} { return 0 }
    set i -1
    foreach n $order {
        incr i
        set y [expr {$k > 1 ? $cy1 - $e - $i * $step : ($cy0 + $cy1) / 2.0}]
        set at [lmap x $xs m $nets { if {$m eq $n} { set x } else continue }]
        foreach x $at { via 1 $x $y }
        if {[llength $at] > 1} { hwire m2 $y [lindex $at 0] [lindex $at end] 0.38 }
        tap $cell $n m2 $y [lindex $at 0] [lindex $at end]
    }
    return 1
}

# A MIM capacitor as the kit draws it.
proc lay::mim {c} {
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w [dict get $c w] l [dict get $c l]]]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_check $p]
    return [lay::internal { magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p }]
}

# A tap of `net` in `cell`: a horizontal piece of `kind` (li, m1, m2, or
# the plates' m3 and m4) at y whose vias may sit from x0 to x1, the span
# vx0 to vx1 (default: the cell's own) where its vertical may run, and for
# a ring, `lift`: how far out its first metal carries it to the second.
proc lay::tap {cell net kind y x0 x1 {vx0 ""} {vx1 ""} {lift 0}} {
    variable taps
    dict lappend taps $cell [list $net $kind $y $x0 $x1 $vx0 $vx1 $lift]
}

proc lay::taps_of {cell} {
    variable taps
    if {![dict exists $taps $cell]} { return {} }
    return [dict get $taps $cell]
}

# The taps of `child`, placed at dx dy in `parent`, become the parent's.
proc lay::inherit {parent child dx dy} {
    foreach t [taps_of $child] {
        lassign $t net kind y x0 x1 vx0 vx1 lift
        set sh [lmap v [list $x0 $x1 $vx0 $vx1] { expr {$v eq "" ? "" : $v + $dx} }]
        tap $parent $net $kind [expr {$y + $dy}] {*}$sh $lift
    }
}

# A device as the kit draws it (lay::kitcell) in the cell `name`, wired
# inside its ring: each diffusion net on a second-metal strap, each row of
# gate contacts on a first-metal one, and taps for all four terminals.
proc lay::device {name d} {
    set kit [kitcell $d]
    set u [units]
    units microns
    pushstack $kit
    lassign [bbox_of ndc,pdc] cx0 cy0 cx1 cy1
    lassign [bbox_of nsc,psc] tx0 ty0 tx1 ty1
    lassign [bbox_of pc] px0 py0 px1 py1
    set ym [expr {($py0 + $py1) / 2.0}]
    set rows [list [bbox_of_in pc $px0 $ym $px1 $py1] [bbox_of_in pc $px0 $py0 $px1 $ym]]
    popstack

    cellname create $name
    pushstack $name
    place $kit 0 0
    set hc [expr {[dict get $sky130::ruleset contact_size] / 2.0}]
    set nf [dict get $d nf]
    set step [expr {($cx1 - $cx0 - 2 * $hc) / $nf}]
    set xs {}
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$cx0 + $hc + $i * $step}]
        lappend nets [dict get $d [expr {$i % 2 ? "d" : "s"}]]
    }

    # Diffusion straps, or one via a contact on a narrow single finger
    if {![sdstraps $name $xs $nets $cy0 $cy1]} {
        if {$nf != 1} { error "device: $name has $nf fingers too short for its straps" }
        set y [expr {($cy0 + $cy1) / 2.0}]
        lassign $xs xs0 xs1
        via 1 $xs0 $y
        via 1 $xs1 $y
        tap $name [dict get $d s] m2 $y $xs0 $xs0 -1e9 $xs0
        tap $name [dict get $d d] m2 $y $xs1 $xs1 $xs1 1e9
    }

    # Gate straps, both rows
    foreach r $rows {
        lassign $r rx0 ry0 rx1 ry1
        gatestrap $name [dict get $d g] [expr {($ry0 + $ry1) / 2.0}] $rx0 $rx1
    }

    # The kit's ring, on local interconnect
    foreach y [list [expr {$ty1 - $hc}] [expr {$ty0 + $hc}]] s {1 -1} {
        tap $name [dict get $d b] li $y [expr {$tx0 + 0.6}] [expr {$tx1 - 0.6}] "" "" [expr {$s * $lay::lift}]
    }
    popstack
    units {*}$u
    return $name
}

# A MIM capacitor in the cell `name`, its plates as taps: the top plate
# (c0) on fourth metal, the bottom (c1) on third, both reached from above.
proc lay::capacitor {name c} {
    set kit [mim $c]
    set u [units]
    units microns
    pushstack $kit
    lassign [bbox_of capm] kx0 ky0 kx1 ky1
    lassign [bbox_of m3] mx0 my0 mx1 my1
    popstack
    cellname create $name
    pushstack $name
    place $kit 0 0
    tap $name [dict get $c c0] m4 [expr {$ky1 - 0.6}] [expr {$kx0 + 0.5}] [expr {$kx1 - 0.8}] [expr {$kx0 + 0.5}] [expr {$kx1 - 0.8}]
    tap $name [dict get $c c1] m3 [expr {$my1 - 0.1}] [expr {$mx0 + 0.3}] [expr {$mx1 - 0.3}] [expr {$mx0 + 0.3}] [expr {$mx1 - 0.3}]
    popstack
    units {*}$u
    return $name
}
