# Sizing: gm/ID, L and ID to finger width, fingers, gm, gds and VGS.
namespace eval brs::sizer {
    # Finger widths the width rows cover (design review R3.3).
    variable finger_min 0.5
    variable finger_max 50
    # Every finger width is a multiple of this. The kit's generator centres
    # a finger on its 5 nm grid, so a width in odd steps of 5 nm is drawn
    # 5 nm wider (8.245 um is extracted as 8.25).
    variable grid 0.01
}

# A column along the VGS grid of the W0 tables at one (L, VSB, VDS).
proc brs::sizer::curve {dev corner temp l vsb vds col} {
    set vgs [dict get [brs::table::first $dev $corner $temp] vgs]
    set ys [lmap v $vgs { dict get [brs::table::at $dev $corner $temp $l $vsb $vds $v] $col }]
    return [list $vgs $ys]
}

# The VGS at which column col (at finger width wf, W0 when empty) equals
# target, searched on the grid cells from index first upward, where the
# column is monotone. The cell comes from the W0 curve; the root is then
# found on the width-corrected row by regula falsi, at most 40 steps.
proc brs::sizer::invert {dev corner temp l vsb vds wf col target vgs ys first what} {
    set t [expr {$col eq "ID_W" ? log($target) : $target}]
    set g [lmap y $ys { expr {$col eq "ID_W" ? log($y) : $y} }]
    set n [llength $vgs]
    set cell -1
    for {set i $first} {$i < $n - 1} {incr i} {
        set a [expr {[lindex $g $i] - $t}]; set b [expr {[lindex $g $i+1] - $t}]
        if {$a == 0 || $a * $b < 0 || $b == 0} { set cell $i; break }
    }
    if {$cell < 0} {
        lassign [lsort -real [list [lindex $ys $first] [lindex $ys end]]] lo hi
        error "size: $what [format %.4g $target] is outside the range [format %.4g $lo] to [format %.4g $hi] that VGS [lindex $vgs $first] to [lindex $vgs end] V gives"
    }
    # The width correction may move the root some cells away from the
    # table's own: walk towards the end nearer zero until it is bracketed.
    set lo [lindex $vgs $cell]; set hi [lindex $vgs $cell+1]
    set flo [residual $dev $corner $temp $l $vsb $vds $wf $col $t $lo]
    set fhi [residual $dev $corner $temp $l $vsb $vds $wf $col $t $hi]
    set k $cell
    for {set step 0} {$step < $n && $flo * $fhi > 0} {incr step} {
        incr k [expr {abs($flo) < abs($fhi) ? -1 : 1}]
        if {$k < $first || $k >= $n - 1} break
        set lo [lindex $vgs $k]; set hi [lindex $vgs $k+1]
        set flo [residual $dev $corner $temp $l $vsb $vds $wf $col $t $lo]
        set fhi [residual $dev $corner $temp $l $vsb $vds $wf $col $t $hi]
    }
    if {$flo * $fhi > 0} { error "size: $what [format %.4g $target] has no root near VGS [lindex $vgs $cell] V at finger width $wf um" }
    set v $lo
    for {set i 0} {$i < 40} {incr i} {
        if {$fhi == $flo} break
        set v [expr {$lo - $flo * ($hi - $lo) / ($fhi - $flo)}]
        set fv [residual $dev $corner $temp $l $vsb $vds $wf $col $t $v]
        if {abs($fv) < 1e-9 || $hi - $lo < 1e-7} break
        if {$fv * $flo < 0} { set hi $v; set fhi $fv } else { set lo $v; set flo $fv }
    }
    return $v
}

# The width-corrected column at v less the target (ID_W as a logarithm).
proc brs::sizer::residual {dev corner temp l vsb vds wf col t v} {
    set y [dict get [brs::table::lookup $dev $corner $temp $l $vsb $vds $v $wf] $col]
    expr {($col eq "ID_W" ? log($y) : $y) - $t}
}

# The weak-inversion plateau of gm/ID: its peak on the W0 curve. The
# monotone branch runs from the peak upward in VGS.
proc brs::sizer::plateau {ys} {
    set k 0
    for {set i 1} {$i < [llength $ys]} {incr i} {
        if {[lindex $ys $i] > [lindex $ys $k]} { set k $i }
    }
    return $k
}

proc brs::sizer::on_grid {w} {
    variable grid
    return [expr {round($w / $grid) * $grid}]
}

# What is wrong with a finger width in um, or nothing.
proc brs::sizer::finger_fault {wf} {
    variable finger_min; variable finger_max
    if {$wf < $finger_min - 1e-9 || $wf > $finger_max + 1e-9} {
        return "is outside the width rows ($finger_min to $finger_max um)"
    }
    return ""
}

proc brs::sizer::check_finger {wf} {
    set fault [finger_fault $wf]
    if {$fault ne ""} { error "size: finger width [format %.4g $wf] um $fault; no finger is extrapolated" }
}

# Refuses a request's numbers before any table or simulation is read. Each
# of positive is {name value} and must be above 0, each of any a number.
proc brs::sizer::check_numbers {cmd positive {any {}}} {
    foreach {name v} $positive {
        if {![brs::isnum $v] || $v <= 0} { error "$cmd: $name '$v' is not a positive number" }
    }
    foreach {name v} $any {
        if {![brs::isnum $v]} { error "$cmd: $name '$v' is not a number" }
    }
}

# Refuses an L that the kit cannot draw or simulate.
proc brs::sizer::check_length {cmd dev l} {
    set fault [brs::kit::length_fault $dev $l]
    if {$fault ne ""} { error "$cmd: L $l um $fault" }
}

proc brs::sizer::check_count {cmd nf} {
    if {![string is integer -strict $nf] || $nf < 1} { error "$cmd: nf '$nf' is not a positive integer" }
}

# The bias and figures of a device of known size carrying id.
proc brs::sizer::bias {dev corner temp l id vsb vds wf nf} {
    check_finger $wf
    lassign [curve $dev $corner $temp $l $vsb $vds ID_W] vgs ys
    set w [expr {$wf * $nf}]
    set v [invert $dev $corner $temp $l $vsb $vds $wf ID_W [expr {$id / $w}] $vgs $ys 0 "ID/W"]
    return [figures $dev $corner $temp $l $id $vsb $vds $wf $nf $v]
}

proc brs::sizer::figures {dev corner temp l id vsb vds wf nf v} {
    set r [brs::table::lookup $dev $corner $temp $l $vsb $vds $v $wf]
    set w [expr {$wf * $nf}]
    set out [dict create device $dev corner $corner temp $temp l $l vsb $vsb vds $vds \
        wf [format %.3f $wf] nf $nf w [format %.4f $w] vgs $v id $id \
        id_w [dict get $r ID_W] gmid [dict get $r GM_ID] \
        gm [expr {[dict get $r GM_ID] * $id}] gds [expr {[dict get $r GDS_ID] * $id}] \
        ft [dict get $r FT] cgg [expr {[dict get $r CGG_W] * $w}] vth [dict get $r VTH]]
    if {[dict exists $r held]} { dict set out held [dict get $r held] }
    return $out
}

# The finger width at which nf fingers carry id, each pass reading ID/W at
# the VGS that the command prefix vgs_at gives for the last width, at most
# 20 passes; the result lies on the grid. Where the width correction makes
# the passes converge too slowly, the width is bracketed from the last pass
# and bisected in log(Wf), and fails if no bracket lies inside the rows or
# the bracket holds a jump instead of a fixed point.
proc brs::sizer::finger_width {dev corner temp l vsb vds id nf vgs_at} {
    set f [dict get [brs::table::first $dev $corner $temp] head width]
    set done 0
    for {set pass 0} {$pass < 20 && !$done} {incr pass} {
        set next [finger_pass $dev $corner $temp $l $vsb $vds $id $nf $vgs_at $f]
        check_finger $next
        set done [expr {abs($next / $f - 1) < 1e-5}]
        set f $next
    }
    if {!$done} {
        # Bracket the fixed point in steps of 10 % from the last pass.
        set a $f
        set ga [expr {[finger_pass $dev $corner $temp $l $vsb $vds $id $nf $vgs_at $a] - $a}]
        set step [expr {$ga > 0 ? 1.1 : 1 / 1.1}]
        set found 0
        for {set i 0} {$i < 40 && !$found} {incr i} {
            set b [expr {$a * $step}]
            check_finger $b
            set gb [expr {[finger_pass $dev $corner $temp $l $vsb $vds $id $nf $vgs_at $b] - $b}]
            if {$ga * $gb <= 0} { set found 1 } else { set a $b; set ga $gb }
        }
        if {!$found} { error "size: the finger width does not settle in 20 passes (last [format %.4f $f] um)" }
        lassign [lsort -real [list $a $b]] lo hi
        set glo [expr {$lo == $a ? $ga : $gb}]
        for {set i 0} {$i < 40 && $hi / $lo - 1 > 1e-6} {incr i} {
            set m [expr {sqrt($lo * $hi)}]
            set gm [expr {[finger_pass $dev $corner $temp $l $vsb $vds $id $nf $vgs_at $m] - $m}]
            if {$gm * $glo > 0} { set lo $m; set glo $gm } else { set hi $m; set ghi $gm }
        }
        set f [expr {sqrt($lo * $hi)}]
        # A jump in the VGS that vgs_at gives brackets no fixed point.
        set next [finger_pass $dev $corner $temp $l $vsb $vds $id $nf $vgs_at $f]
        if {abs($next / $f - 1) > 1e-4} { error "size: the finger width does not settle in 20 passes (last [format %.4f $f] um)" }
    }
    set f [on_grid $f]
    check_finger $f
    return $f
}

# One pass: the finger width that carries id at the ID/W of finger width f.
proc brs::sizer::finger_pass {dev corner temp l vsb vds id nf vgs_at f} {
    set v [{*}$vgs_at $f]
    set idw [dict get [brs::table::lookup $dev $corner $temp $l $vsb $vds $v $f] ID_W]
    return [expr {$id / $idw / $nf}]
}

# Sizes one device. With wf given the engine picks nf and reports the bias
# of that W; otherwise nf (1 unless given) is kept and Wf solved with the
# width correction of its own finger, at most 20 passes. The result's Wf
# lies on the kit's grid.
proc brs::sizer::size {dev corner temp gmid l id {vds 0.9} {vsb 0} {wf {}} {nf {}}} {
    check_numbers size [list gm/ID $gmid L $l ID $id] [list temperature $temp VDS $vds VSB $vsb]
    check_length size $dev $l
    if {$wf ne "" && $nf ne ""} { error "size: give a finger width or a finger count, not both" }
    if {$wf ne ""} { check_numbers size [list Wf $wf] }
    if {$nf ne ""} { check_count size $nf }
    lassign [curve $dev $corner $temp $l $vsb $vds GM_ID] vgs ys
    set k [plateau $ys]
    set top [lindex $ys $k]
    if {$gmid > $top} {
        error "size: gm/ID $gmid /V is above the weak-inversion plateau, [format %.3f $top] /V at VGS [lindex $vgs $k] V (L $l, VSB $vsb, VDS $vds)"
    }
    if {$wf ne ""} {
        check_finger $wf
        set v [invert $dev $corner $temp $l $vsb $vds $wf GM_ID $gmid $vgs $ys $k gm/ID]
        set idw [dict get [brs::table::lookup $dev $corner $temp $l $vsb $vds $v $wf] ID_W]
        set nf [expr {max(1, round($id / $idw / $wf))}]
        set out [bias $dev $corner $temp $l $id $vsb $vds $wf $nf]
        dict set out asked $gmid
        return $out
    }
    if {$nf eq ""} { set nf 1 }
    set f [finger_width $dev $corner $temp $l $vsb $vds $id $nf [list apply {{a f} {
        brs::sizer::invert {*}[lrange $a 0 5] $f {*}[lrange $a 6 end]
    }} [list $dev $corner $temp $l $vsb $vds GM_ID $gmid $vgs $ys $k gm/ID]]]
    set out [bias $dev $corner $temp $l $id $vsb $vds $f $nf]
    dict set out asked $gmid
    return $out
}

# Sizes a device that carries id at a fixed VGS and VDS: Wf of nf fingers
# solved with its own width correction, at most 20 passes, then put on the
# grid. The figures are the tables' at that Wf, its current included.
proc brs::sizer::at_bias {dev corner temp l id vgs vds {vsb 0} {nf 1}} {
    check_numbers size [list L $l ID $id VGS $vgs VDS $vds] [list temperature $temp VSB $vsb]
    check_length size $dev $l
    check_count size $nf
    set f [finger_width $dev $corner $temp $l $vsb $vds $id $nf [list apply {{v f} { return $v }} $vgs]]
    set idw [dict get [brs::table::lookup $dev $corner $temp $l $vsb $vds $vgs $f] ID_W]
    set out [figures $dev $corner $temp $l [expr {$idw * $f * $nf}] $vsb $vds $f $nf $vgs]
    dict set out asked_id $id
    return $out
}

# A diode of known size carrying id: its VGS (equal to its VDS) and figures.
proc brs::sizer::diode {dev corner temp l id wf nf {vsb 0}} {
    check_numbers size [list L $l ID $id Wf $wf] [list temperature $temp VSB $vsb]
    check_length size $dev $l
    check_count size $nf
    check_finger $wf
    set w [expr {$wf * $nf}]
    set t [expr {log($id / $w)}]
    set lo 0.01; set hi 1.8
    set flo [residual $dev $corner $temp $l $vsb $lo $wf ID_W $t $lo]
    set fhi [residual $dev $corner $temp $l $vsb $hi $wf ID_W $t $hi]
    if {$flo * $fhi > 0} { error "size: a diode of $w um carries [format %.3g $id] A at no VGS on the grid" }
    for {set i 0} {$i < 50 && $hi - $lo > 1e-7} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        set fm [residual $dev $corner $temp $l $vsb $m $wf ID_W $t $m]
        if {$fm * $flo > 0} { set lo $m; set flo $fm } else { set hi $m }
    }
    set v [expr {($lo + $hi) / 2}]
    return [figures $dev $corner $temp $l $id $vsb $v $wf $nf $v]
}

# Relative margin of a figure to a limits row: positive inside.
proc brs::sizer::margin {row v} {
    set m {}
    if {[dict exists $row min]} { lappend m [expr {$v / double([dict get $row min]) - 1}] }
    if {[dict exists $row max]} { lappend m [expr {1 - $v / double([dict get $row max])}] }
    if {$m eq ""} { error "size: row [dict get $row name] has no limit" }
    return [tcl::mathfunc::min {*}$m]
}

# Of candidates {x figs}, the x whose least margin over the objective rows
# is greatest, among those that meet every constraint row. Rows are
# {figure row}. A tie goes to the smaller x, so the order of the candidates
# and of the rows does not matter.
proc brs::sizer::maxmin {cands objective {constraints {}}} {
    if {$cands eq ""} { error "size: no candidates" }
    set best {}
    foreach c [lsort -real -index 0 $cands] {
        lassign $c x figs
        set ok 1
        foreach r $constraints {
            lassign $r fig row
            if {![dict exists $figs $fig]} { error "size: no figure '$fig' at $x" }
            if {[brs::limits::miss $row [dict get $figs $fig]] ne ""} { set ok 0 }
        }
        if {!$ok} continue
        set least {}
        foreach r $objective {
            lassign $r fig row
            if {![dict exists $figs $fig]} { error "size: no figure '$fig' at $x" }
            lappend least [margin $row [dict get $figs $fig]]
        }
        set least [tcl::mathfunc::min {*}$least]
        if {$best eq "" || $least > [lindex $best 1]} { set best [list $x $least] }
    }
    if {$best eq ""} { error "size: no candidate meets the constraints" }
    return $best
}

# Rescales Wf (or nf) until the simulated current is within tol of target,
# at most count simulations. measure is a command prefix called with a
# dict {wf nf} and returning the simulated current. Returns the size, the
# number of simulations and their history of {wf nf current}. A loop that
# has not met tol after count simulations, or that the grid or whole
# fingers stop short of it, fails unless its last current lies in the
# window accept {lo hi}; then it returns with stopped 1.
proc brs::sizer::refine {measure wf nf target {vary wf} {count 5} {tol 0.002} {accept {}}} {
    if {$vary ni {wf nf}} { error "refine: vary wf or nf, not '$vary'" }
    if {$accept ne "" && ([llength $accept] != 2 || ![brs::isnum [lindex $accept 0]] || ![brs::isnum [lindex $accept 1]])} {
        error "refine: the window '$accept' is not two numbers"
    }
    check_numbers refine [list ID $target Wf $wf]
    check_count refine $nf
    set wf [format %.3f [on_grid $wf]]
    set history {}
    set stall ""
    for {set i 0} {$i < $count} {incr i} {
        set cur [{*}$measure [dict create wf $wf nf $nf]]
        if {![brs::isnum $cur] || $cur <= 0} { error "refine: the simulation returned '$cur' for Wf $wf, nf $nf" }
        lappend history [list $wf $nf $cur]
        set done [dict create wf $wf nf $nf current $cur simulations [llength $history] stopped 0 history $history]
        set r [expr {$target / $cur}]
        if {abs($r - 1) <= $tol} { return $done }
        if {$i == $count - 1} break
        if {$vary eq "wf"} {
            set next [format %.3f [on_grid [expr {$wf * $r}]]]
            check_finger $next
            if {$next == $wf} { set stall "the grid's next Wf is $wf again"; break }
            set wf $next
        } else {
            set next [expr {max(1, round($nf * $r))}]
            if {$next == $nf} { set stall "the next whole nf is $nf again"; break }
            set nf $next
        }
    }
    set n [llength $history]
    set text "[format %.4g $cur] A after $n [expr {$n == 1 ? "simulation" : "simulations"}], not within [expr {$tol * 100}] % of $target A"
    if {$stall ne ""} { append text " ($stall)" }
    if {$accept ne ""} {
        lassign $accept lo hi
        set w "the window [format %.4g $lo] to [format %.4g $hi] A"
        if {$cur >= $lo && $cur <= $hi} {
            dict set done stopped 1
            dict set done note "refine: stopped at $text, inside $w"
            return $done
        }
        error "refine: the current is $text, and outside $w"
    }
    error "refine: the current is $text"
}

# One device in its own deck: source at 0, gate, drain and bulk driven by
# magnitudes (the pfet's turned round), nf instances of Wf.
proc brs::sizer::device_deck {dev corner temp l wf nf vsb vds vgs control} {
    set model sky130_fd_pr__[brs::table::device $dev]
    set s [expr {[string match pfet* [brs::table::device $dev]] ? -1 : 1}]
    set d [list "* brs: one $model, $nf x $wf/$l" {*}[brs::charz::lib_section_lines $corner] ".temp $temp"]
    for {set i 1} {$i <= $nf} {incr i} { lappend d "XD$i d g 0 b $model W=$wf L=$l" }
    lappend d "Vd d 0 [expr {$s * $vds}]" "Vg g 0 [expr {$s * $vgs}]" "Vb b 0 [expr {-$s * $vsb}]" \
        .control {*}$control .endc .end
    return [join $d \n]
}

# The sum over the deck's fingers of one device figure.
proc brs::sizer::device_sum {model nf what} {
    set terms {}
    for {set i 1} {$i <= $nf} {incr i} { lappend terms "abs(@m.xd$i.m$model\[$what\])" }
    return [join $terms +]
}

# Refuses a device's condition before it is simulated.
proc brs::sizer::check_condition {cmd dev corner temp l vsb vds vgs} {
    brs::table::device $dev
    brs::table::check_corner $corner
    check_numbers $cmd [list L $l VGS $vgs VDS $vds] [list temperature $temp VSB $vsb]
    check_length $cmd $dev $l
}

# The simulated current of a device at fixed VGS and VDS.
proc brs::sizer::sim_current {dev corner temp l vsb vds vgs rundir size} {
    check_condition refine $dev $corner $temp $l $vsb $vds $vgs
    set model sky130_fd_pr__[brs::table::device $dev]
    set nf [dict get $size nf]
    set sum [device_sum $model $nf id]
    set deck [device_deck $dev $corner $temp $l [dict get $size wf] $nf $vsb $vds $vgs \
        [list op "let sim_id = $sum" "print sim_id"]]
    set log [brs::spice::run $rundir $deck]
    return [dict get [brs::spice::pick [brs::spice::figures $log] sim_id $rundir] sim_id]
}

# The device of a sizing result simulated at its requested ID and VDS: the
# gate is swept 0.1 V either side of the predicted VGS and the crossing of
# the requested current taken, then an op there gives gm and gds.
proc brs::sizer::simulate {sz rundir} {
    dict with sz {}
    set model sky130_fd_pr__[brs::table::device $device]
    set s [expr {[string match pfet* [brs::table::device $device]] ? -1 : 1}]
    set a [expr {$s * ($vgs - 0.1)}]; set b [expr {$s * ($vgs + 0.1)}]
    if {$a > $b} { lassign [list $a $b] b a }
    set saves {}
    for {set i 1} {$i <= $nf} {incr i} { lappend saves "@m.xd$i.m$model\[id\]" }
    set ctl [list "save v(g) [join $saves]" "dc Vg $a $b 0.0002" \
        "let ids = [device_sum $model $nf id]" \
        "meas dc vgs_sim find v(g) when ids=$id" \
        "alter Vg dc = \$&vgs_sim" op \
        "let sim_id = [device_sum $model $nf id]" \
        "let sim_gm = [device_sum $model $nf gm]" \
        "let sim_gds = [device_sum $model $nf gds]" \
        "let sim_vgs = abs(v(g))" \
        "print sim_id sim_gm sim_gds sim_vgs"]
    set deck [device_deck $device $corner $temp $l $wf $nf $vsb $vds $vgs $ctl]
    if {[catch {brs::spice::run $rundir $deck} log]} {
        if {[string match "*vgs_sim*" $log] || [string match "*out of interval*" $log]} {
            error "size --sim: the simulated device does not carry $id A within 0.1 V of the predicted VGS [format %.4f $vgs] V ($rundir)"
        }
        error $log
    }
    set f [brs::spice::pick [brs::spice::figures $log] {sim_id sim_gm sim_gds sim_vgs} $rundir]
    set out {}
    foreach {k p} [list id $id gm $gm gds $gds vgs $vgs] {
        set sim [dict get $f sim_$k]
        dict set out $k [list $p $sim [expr {($p - $sim) / $sim}]]
    }
    return $out
}

proc brs::sizer::line {sz} {
    dict with sz {}
    set t [format "%s %s %s degC: Wf %s um x %d = W %s um, L %s; VGS %.4f V, gm %.4g S (gm/ID %.3f /V), gds %.4g S, fT %.4g Hz, Cgg %.4g F" \
        $device $corner $temp $wf $nf $w $l $vgs $gm $gmid $gds $ft $cgg]
    if {[info exists asked] && abs($gmid / $asked - 1) > 0.005} {
        append t [format "; gm/ID %s /V was asked, and %d fingers of %s um give %.3f" $asked $nf $wf $gmid]
    }
    if {[info exists held]} { append t "; width correction held at the rows' edge in $held" }
    return $t
}
