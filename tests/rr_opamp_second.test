# Second simulations of rr_opamp: its loop, step, op, offset and follower runs held against each other. About 40 s.
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/rr_opamp
set benches blocks/rr_opamp/benches
set run [tmpdir rr_opamp_second]
set block [brs::block::load blocks/rr_opamp]
set netlist [readfile blocks/rr_opamp/rr_opamp.spice]
set pi [expr {acos(-1)}]

# Limits of the comparisons
set ugf_limit 0.20
set pm_limit 5.0
set gm_limit 2.0
set load_limit 0.25
set load_floor_mv 0.001

proc mhz {f} { format %.4g [expr {$f / 1e6}] }
proc mv {v} { format %.4g [expr {$v * 1e3}] }

# Decks

# A bench around the block's netlist at a corner, 27 C and 1.8 V: the
# bench's circuit with lines added after it, where a later .param wins, and
# the bench's own control lines or the given ones.
proc deck {bench corner {added {}} {control {}}} {
    lassign [brs::spice::bench_parts $bench] circuit body
    if {![llength $control]} { set control [split $body \n] }
    brs::spice::block_deck "rr_opamp second: [file rootname [file tail $bench]] at $corner [join $added {, }]" \
        $corner 27 1.8 $::netlist [join [list $circuit {*}$added] \n] $control
}

# Runs a deck in its own folder; returns the folder and the log.
proc simulate {tag deck} {
    set dir [file join $::run $tag]
    list $dir [brs::spice::run $dir $deck]
}

proc printed {log names where} { brs::spice::pick [brs::spice::figures $log] $names $where }

# The loop bench's figures at a corner and input common mode, with lines
# added to its circuit.
proc loop_figures {corner vcm {added {}} {tag {}}} {
    if {$tag eq ""} { set tag loop_${corner}_$vcm }
    lassign [simulate $tag [deck $::benches/loop.sp $corner [list ".param vcm=$vcm" {*}$added]]] dir
    brs::loop::read [file join $dir loop.dat]
}

proc dc_gain {loop} { expr {10 ** ([dict get $loop gain_db] / 20)} }

# An op vector: one figure summed over a device's fingers, each an instance
# of the netlist named as its writer names it, Xdev or Xdev_1 to Xdev_nf.
proc finger_sum {dev what} {
    set terms {}
    foreach line [split $::netlist \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![regexp "^X${dev}(_\[0-9\]+)?\$" [lindex $w 0]]} continue
        set plain [lmap t $w {expr {[string first = $t] < 0 ? $t : [continue]}}]
        lappend terms "abs(@m.xdut.[string tolower [lindex $w 0]].m[lindex $plain end]\[$what\])"
    }
    set nf [dict get $::block devices $dev nf]
    if {[llength $terms] != $nf} { error "finger_sum: the netlist has [llength $terms] instances of $dev, not its $nf fingers" }
    return "([join $terms { + }])"
}

proc ro_vector {} { return "let ro_ohm = 1 / ([finger_sum out_p gds] + [finger_sum out_n gds])" }

# The capacitance in pF of the block's capacitor, alone in an ac run at tt.
proc capacitance {cap} {
    set c [dict get $::block capacitors $cap]
    lassign [brs::spice::bench_parts $::cases/mim.sp] circuit body
    set line "Xcap top 0 [dict get $c model] W=[dict get $c w] L=[dict get $c l]"
    set d [brs::spice::block_deck "rr_opamp second: $cap alone" tt 27 1.8 "" \
        [join [list $circuit $line] \n] [split $body \n]]
    lassign [simulate mim_$cap $d] dir log
    dict get [printed $log c_pf $dir] c_pf
}

# The step bench at a corner, input common mode and step: {ROWS IQ_UA}, the
# rows {time v(inp) v(out)} and the output stage's quiescent current.
proc step_run {corner vcm step} {
    lassign [brs::spice::bench_parts $::cases/step.sp] circuit body
    set control [list op "let iq_out_ua = 1e6 * [finger_sum out_n id]" "print iq_out_ua" {*}[split $body \n]]
    lassign [simulate step_${corner}_${vcm}_$step [deck $::cases/step.sp $corner [list ".param vcm=$vcm step=$step"] $control]] dir log
    list [brs::wrdata [file join $dir step.dat] {time v(inp) v(out)} step] [dict get [printed $log iq_out_ua $dir] iq_out_ua]
}

# Step responses

# The overshoot of a step response from rest to rest, rows {time in out}:
# the peak above the last value over the output's step. A step that is not
# upward, an output that does not follow the input within 5 %, or one that
# still lies more than 1 % of its step from its last value in the last
# fifth of the run fails.
proc overshoot {rows} {
    if {[llength $rows] < 2} { error "step: [llength $rows] rows" }
    lassign [lindex $rows 0] t0 x0 y0
    lassign [lindex $rows end] t1 x1 y1
    set dx [expr {$x1 - $x0}]; set dy [expr {$y1 - $y0}]
    if {!($dx > 0)} { error "step: the input moves [mv $dx] mV, not up" }
    if {abs($dy / $dx - 1) > 0.05} { error "step: the output moves [mv $dy] mV for the input's [mv $dx] mV" }
    set peak $y0
    foreach r $rows {
        lassign $r t x y
        if {$y > $peak} { set peak $y }
        if {$t >= $t0 + 0.8 * ($t1 - $t0) && abs($y - $y1) > 0.01 * $dy} {
            error "step: the output lies [format %.3g [expr {($y - $y1) / $dy * 100}]] % of its step from its last value at [format %.3g [expr {$t * 1e6}]] us, so it has not settled"
        }
    }
    expr {($peak - $y1) / $dy}
}

# The largest current the step asks of a load capacitance, from the output's slope.
proc peak_current {rows cload} {
    set top 0
    lassign [lindex $rows 0] ta xa ya
    foreach r [lrange $rows 1 end] {
        lassign $r tb xb yb
        set top [expr {max($top, abs(($yb - $ya) / ($tb - $ta)))}]
        lassign $r ta xa ya
    }
    expr {$cload * $top}
}

# The two-pole loop L = w0 / (s (1 + s/p)) closes into a second-order
# follower whose damping ratio is exactly tan(pm) sqrt(cos pm) / 2.
proc zeta_of_pm {pm} { set r [expr {$pm * $::pi / 180}]; expr {tan($r) * sqrt(cos($r)) / 2} }
proc overshoot_of_zeta {z} { expr {exp(-$::pi * $z / sqrt(1 - $z * $z))} }
proc zeta_of_overshoot {os} { set l [expr {log($os)}]; expr {-$l / sqrt($::pi * $::pi + $l * $l)} }

# The pm of the two-pole loop that gives an overshoot, by bisection, as
# zeta rises with pm from 0 to 90 degrees. No overshoot is a damping ratio
# of 1 or more, which sets no pm.
proc pm_of_overshoot {os} {
    if {![string is double -strict $os] || !($os > 0 && $os < 1)} { error "step: an overshoot of '$os' implies no phase margin" }
    set z [zeta_of_overshoot $os]
    set lo 0.0; set hi 90.0
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {[zeta_of_pm $m] > $z} { set hi $m } else { set lo $m }
    }
    expr {($lo + $hi) / 2}
}

# The follower's loop gain read off a step response. With X and Y the
# transforms of the input's and the output's slopes, each step of the run
# taken at its middle, T = Y / X and the loop closed at unity gives
# L = T / (1 - T) = Y / (X - Y). Returns {DB PHASE_DEG}.
proc step_loop {rows f} {
    set w [expr {2 * $::pi * $f}]
    set xr 0.0; set xi 0.0; set yr 0.0; set yi 0.0
    lassign [lindex $rows 0] ta xa ya
    foreach r [lrange $rows 1 end] {
        lassign $r tb xb yb
        set t [expr {($ta + $tb) / 2}]
        set c [expr {cos($w * $t)}]; set s [expr {sin($w * $t)}]
        set xr [expr {$xr + ($xb - $xa) * $c}]; set xi [expr {$xi - ($xb - $xa) * $s}]
        set yr [expr {$yr + ($yb - $ya) * $c}]; set yi [expr {$yi - ($yb - $ya) * $s}]
        lassign $r ta xa ya
    }
    set dr [expr {$xr - $yr}]; set di [expr {$xi - $yi}]
    set d [expr {$dr * $dr + $di * $di}]
    if {$d == 0} { error "step: the output follows the input exactly at [mhz $f] MHz" }
    set lr [expr {($yr * $dr + $yi * $di) / $d}]; set li [expr {($yi * $dr - $yr * $di) / $d}]
    if {hypot($lr, $li) == 0} { error "step: the output does not move at [mhz $f] MHz" }
    list [expr {20 * log10(hypot($lr, $li))}] [expr {atan2($li, $lr) * 180 / $::pi}]
}

proc wrap {d} { expr {$d - 360 * round($d / 360.0)} }

# The step's gain margin {F_HZ GM_DB}: the first -180 degree crossing of
# its loop phase, unwrapped from `from` Hz on a 40-a-decade scan to `to` Hz,
# bisected in its bracket.
proc step_margin {rows from to} {
    lassign [step_loop $rows $from] db ph
    if {$ph <= -180 || $ph > 0} { error "step: the loop phase is [format %.4g $ph] degrees at [mhz $from] MHz, not between 0 and -180" }
    set fa $from; set pa $ph; set ua $ph
    for {set i 1} {[set fb [expr {$from * 10 ** ($i / 40.0)}]] <= $to * (1 + 1e-9)} {incr i} {
        lassign [step_loop $rows $fb] db pb
        set ub [expr {$ua + [wrap [expr {$pb - $pa}]]}]
        if {$ub <= -180} {
            for {set k 0} {$k < 30} {incr k} {
                set fm [expr {sqrt($fa * $fb)}]
                lassign [step_loop $rows $fm] dm pm
                set um [expr {$ua + [wrap [expr {$pm - $pa}]]}]
                if {$um <= -180} { set fb $fm } else { set fa $fm; set pa $pm; set ua $um }
            }
            return [list $fb [expr {-[lindex [step_loop $rows $fb] 0]}]]
        }
        set fa $fb; set pa $pb; set ua $ub
    }
    error "step: the loop phase does not reach -180 degrees from [mhz $from] to [mhz $to] MHz"
}

# The point of a sweep {POINT {KEY VALUE ...} ...} where a figure is least.
proc least {sweep key} {
    set best {}
    dict for {p r} $sweep {
        if {![dict exists $r $key]} { error "least: point '$p' has no $key" }
        set v [dict get $r $key]
        if {$best eq "" || $v < $min} { set best $p; set min $v }
    }
    if {$best eq ""} { error "least: an empty sweep" }
    return $best
}

# Load regulation

# The follower's closed-loop output resistance from the output devices'
# own resistance ro and its DC loop gain a: ro / (1 + a). A loop gain read
# with a load r in the loop holds ro || r, so the amplifier's own is a (ro + r) / r.
proc closed_ohm {ro a {r {}}} {
    if {$r ne ""} { set a [expr {$a * ($ro + $r) / $r}] }
    expr {$ro / (1 + $a)}
}

# The follower bench's load: its lines whose element is Rload or Vmid.
proc load_lines {} {
    lassign [brs::spice::bench_parts $::benches/follower.sp] circuit
    set out [lmap line [split $circuit \n] {
        expr {[string tolower [lindex $line 0]] in {rload vmid} ? $line : [continue]}
    }]
    if {[llength $out] != 2} { error "the follower bench has [llength $out] of its lines Rload and Vmid, not 2" }
    return $out
}

# Comparisons
proc ugf_near {loop hand} { expr {abs($loop / $hand - 1) <= $::ugf_limit} }
proc pm_near {implied loop} { expr {abs($implied - $loop) <= $::pm_limit} }
proc gm_near {step loop} { expr {abs($step - $loop) <= $::gm_limit} }
proc error_near {err pred drop} { expr {abs($err - $pred) <= $::load_limit * abs($drop) + $::load_floor_mv} }

# The readers on planted figures

test rr_opamp-second-1.1 {the least point of a sweep, with unequal values in both orders, and a sweep without the figure fails} -body {
    list [least {a {pm 60} b {pm 58}} pm] [least {a {pm 58} b {pm 60}} pm] \
         [least {a {gm 11} b {gm 12.5} c {gm 10.9}} gm] [least {c {gm 10.9} b {gm 12.5} a {gm 11}} gm] \
         [catch {least {a {pm 60} b {gm 3}} pm}] [catch {least {} pm}]
} -result {b a c c 1 1}

test rr_opamp-second-1.2 {the two-pole relation: pm 60 degrees gives 8.77 % overshoot and back, and 45 degrees 23.3 %} -body {
    set os60 [overshoot_of_zeta [zeta_of_pm 60]]
    set os45 [overshoot_of_zeta [zeta_of_pm 45]]
    list [format %.4f $os60] [format %.6f [pm_of_overshoot $os60]] [format %.3f $os45] [format %.6f [pm_of_overshoot $os45]]
} -result {0.0877 60.000000 0.233 45.000000}

test rr_opamp-second-1.3 {no overshoot, a negative, one of 100 % and a garbled one imply no pm} -body {
    lmap os {0 -0.01 1 1.2 abc {}} { catch {pm_of_overshoot $os} }
} -result {1 1 1 1 1 1}

proc planted_step {name ys} {
    set rows {}
    set i 0
    foreach y $ys { lappend rows [list [expr {$i * 1e-7}] [expr {$i ? 0.01 : 0.0}] $y]; incr i }
    return $rows
}

test rr_opamp-second-1.4 {overshoot of a planted step: 10 % above a last value of 10 mV} -body {
    format %.6f [overshoot [planted_step a {0 0.006 0.011 0.0101 0.0100 0.0100 0.0100 0.0100 0.0100 0.0100 0.0100}]]
} -result 0.100000

test rr_opamp-second-1.5 {a step that does not settle, does not follow, falls, or has one row fails} -body {
    list [catch {overshoot [planted_step a {0 0.006 0.011 0.0101 0.0100 0.0100 0.0100 0.0100 0.0100 0.0102 0.0100}]} m] [string match "*not settled*" $m] \
         [catch {overshoot [planted_step b {0 0.005 0.009 0.009 0.009 0.009}]} m] [string match "*for the input's*" $m] \
         [catch {overshoot [lmap r [planted_step c {0 0.01 0.01}] {lreplace $r 1 1 [expr {-[lindex $r 1]}]}]} m] [string match "*not up*" $m] \
         [catch {overshoot {{0 0 0}}}]
} -result {1 1 1 1 1 1 1}

test rr_opamp-second-1.6 {a step file that is missing, garbled, of one point or of another header fails} -body {
    lmap f {missing.dat step_garbled.dat step_one_point.dat step_header.dat} {
        catch {brs::wrdata [file join $cases $f] {time v(inp) v(out)} step}
    }
} -result {1 1 1 1}

test rr_opamp-second-1.7 {each comparison just inside and just past its limit, both ways} -body {
    list [ugf_near 1.199 1.0] [ugf_near 1.201 1.0] [ugf_near 0.801 1.0] [ugf_near 0.799 1.0] \
         [pm_near 61.99 57] [pm_near 62.01 57] [pm_near 52.01 57] [pm_near 51.99 57] \
         [gm_near 12.99 11] [gm_near 13.01 11] [gm_near 9.01 11] [gm_near 8.99 11] \
         [error_near 0.3489 0.2 0.6] [error_near 0.3511 0.2 0.6] [error_near 0.0511 0.2 -0.6] [error_near 0.0489 0.2 -0.6] \
         [error_near 0.2009 0.2 0] [error_near 0.2011 0.2 0]
} -result {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}

# The step readers on ideal followers of known loop gain

proc macro_loop {p f} {
    lassign $p a0 f1 f2 f3
    set db [expr {20 * log10($a0)}]; set ph 0.0
    foreach fp [list $f1 $f2 $f3] {
        set db [expr {$db - 10 * log10(1 + ($f / $fp) ** 2)}]
        set ph [expr {$ph - atan($f / $fp) * 180 / $::pi}]
    }
    list $db $ph
}

proc macro_solve {p what level} {
    set lo 1.0; set hi 1e10
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        if {[lindex [macro_loop $p $m] $what] > $level} { set lo $m } else { set hi $m }
    }
    return $m
}

proc macro_rows {tag p} {
    lassign $p a0 f1 f2 f3
    lassign [brs::spice::bench_parts $::cases/macro.sp] circuit body
    set d [join [list "* rr_opamp second: macro $p" $circuit ".param a0=$a0 f1=$f1 f2=$f2 f3=$f3" .control $body .endc .end] \n]
    lassign [simulate macro_$tag $d] dir
    brs::wrdata [file join $dir step.dat] {time v(inp) v(out)} step
}

test rr_opamp-second-2.1 {the two-pole follower's overshoot gives the pm of its loop within 0.1 degree} -body {
    set p {1e4 100 1.2e6 1e9}
    set pm [expr {180 + [lindex [macro_loop $p [macro_solve $p 0 0]] 1]}]
    set os [overshoot [macro_rows two $p]]
    set implied [pm_of_overshoot $os]
    puts [format "rr_opamp-second: two-pole loop pm %.3f deg, overshoot %.3f %% implies %.3f deg" $pm [expr {$os * 100}] $implied]
    expr {abs($implied - $pm) < 0.1}
} -result 1

test rr_opamp-second-2.2 {the three-pole follower's step gives the gain margin of its loop within 0.2 dB, and twice its gain fails the 2 dB comparison} -body {
    set p {1e4 100 1.5e6 3e6}
    set f180 [macro_solve $p 1 -180]
    set gm [expr {-[lindex [macro_loop $p $f180] 0]}]
    lassign [step_margin [macro_rows three $p] 1e5 5e7] f sgm
    lassign [step_margin [macro_rows three_doubled [lreplace $p 0 0 2e4]] 1e5 5e7] f2 sgm2
    puts [format "rr_opamp-second: three-pole loop gm %.3f dB at %s MHz, its step %.3f dB at %s MHz; at twice the gain %.3f dB" \
        $gm [mhz $f180] $sgm [mhz $f] $sgm2]
    list [expr {abs($sgm - $gm) < 0.2}] [expr {abs($f / $f180 - 1) < 0.01}] [gm_near $sgm $gm] [gm_near $sgm2 $gm]
} -result {1 1 1 0}

# rr_opamp

test rr_opamp-second-3.1 {the loop bench's ugf at tt, 27 C, VCM 0.9 V within 20 % of gm,in / (2 pi Cc)} -body {
    set ctl [list op "let gm_n = [finger_sum nin_plus gm]" "let gm_p = [finger_sum pin_plus gm]" "print gm_n" "print gm_p"]
    lassign [simulate op_tt_0.9 [deck $benches/loop.sp tt [list ".param vcm=0.9"] $ctl]] dir log
    set g [printed $log {gm_n gm_p} $dir]
    set gm [expr {[dict get $g gm_n] + [dict get $g gm_p]}]
    set cc [expr {[capacitance miller] * 1e-12}]
    set hand [expr {$gm / (2 * $pi * $cc)}]
    set ugf [expr {[dict get [loop_figures tt 0.9] ugf_mhz] * 1e6}]
    puts [format "rr_opamp-second: ugf loop %s MHz, gm,in / (2 pi Cc) %s MHz (gm,in %.4g uS: n %.4g, p %.4g; Cc %.4g pF); %+.1f %%" \
        [mhz $ugf] [mhz $hand] [expr {$gm * 1e6}] [expr {[dict get $g gm_n] * 1e6}] [expr {[dict get $g gm_p] * 1e6}] \
        [expr {$cc * 1e12}] [expr {($ugf / $hand - 1) * 100}]]
    ugf_near $ugf $hand
} -result 1

test rr_opamp-second-4.1 {the loop bench at tt, ss, ff, sf and fs, 27 C, VCM 0.1, 0.9 and 1.7 V: the worst pm and gain-margin points} -body {
    set sweep {}
    foreach corner {tt ss ff sf fs} {
        foreach vcm {0.1 0.9 1.7} {
            set r [loop_figures $corner $vcm]
            dict set sweep "$corner $vcm" $r
            puts [format "rr_opamp-second: loop %s %.1f V: gain %.2f dB, ugf %.4g MHz, pm %.2f deg, gm %.2f dB" \
                $corner $vcm [dict get $r gain_db] [dict get $r ugf_mhz] [dict get $r pm_deg] [dict get $r gm_db]]
        }
    }
    set ::sweep $sweep
    set ::pm_point [least $sweep pm_deg]
    set ::gm_point [least $sweep gm_db]
    puts "rr_opamp-second: worst pm at $::pm_point, worst gain margin at $::gm_point"
    dict size $sweep
} -result 15

# Overshoot and margins at a point of the sweep, from its step of step V.
proc step_figures {point step} {
    lassign $point corner vcm
    lassign [step_run $corner $vcm $step] rows iq
    set loop [dict get $::sweep $point]
    set os [overshoot $rows]
    set f [dict create os $os implied [pm_of_overshoot $os] loop_pm [dict get $loop pm_deg] \
        iq_ua $iq peak_ua [expr {[peak_current $rows 20e-12] * 1e6}] rows $rows]
    puts [format "rr_opamp-second: %s, %g mV step: overshoot %.3f %% implies pm %.2f deg, the loop's %.2f deg; 20 pF asks %.3g uA of an output stage at %.3g uA" \
        $point [expr {$step * 1e3}] [expr {$os * 100}] [dict get $f implied] [dict get $f loop_pm] [dict get $f peak_ua] $iq]
    return $f
}

test rr_opamp-second-4.2 {at the worst pm point, the pm that the overshoot of a 10 mV step implies lies within 5 degrees of the loop's} -body {
    set f [step_figures $::pm_point 0.01]
    pm_near [dict get $f implied] [dict get $f loop_pm]
} -result 1

test rr_opamp-second-4.3 {at the worst gain-margin point, the pm that the overshoot of a 10 mV step implies lies within 5 degrees of the loop's} -body {
    set ::gm_step [step_figures $::gm_point 0.01]
    pm_near [dict get $::gm_step implied] [dict get $::gm_step loop_pm]
} -result 1

# A factor of 2 in the margin is 6 dB; 2 dB holds the step's figure to a third of that.
test rr_opamp-second-4.4 {at the worst gain-margin point, the gain margin of the loop read off the 10 mV step lies within 2 dB of the loop bench's} -body {
    set loop [dict get $::sweep $::gm_point]
    lassign [step_margin [dict get $::gm_step rows] 1e5 5e7] f sgm
    puts [format "rr_opamp-second: %s, 10 mV step: gain margin %.2f dB at %s MHz, the loop bench's %.2f dB at %s" $::gm_point $sgm [mhz $f] \
        [dict get $loop gm_db] [join [lmap c [dict get $loop phase_crossings] {string cat [mhz [lindex $c 0]] " MHz"}] {, }]]
    gm_near $sgm [dict get $loop gm_db]
} -result 1

test rr_opamp-second-4.5 {with a 1 mV step at both points, the overshoot's pm within 5 degrees of the loop's, and the step's gain margin within 2 dB} -body {
    set p [step_figures $::pm_point 0.001]
    set g [step_figures $::gm_point 0.001]
    lassign [step_margin [dict get $g rows] 1e5 5e7] f sgm
    set loop_gm [dict get $::sweep $::gm_point gm_db]
    puts [format "rr_opamp-second: %s, 1 mV step: gain margin %.2f dB at %s MHz, the loop bench's %.2f dB" $::gm_point $sgm [mhz $f] $loop_gm]
    list [pm_near [dict get $p implied] [dict get $p loop_pm]] [pm_near [dict get $g implied] [dict get $g loop_pm]] [gm_near $sgm $loop_gm]
} -result {1 1 1}

# The follower's error under load: the offset bench's v(out) - v(in) at
# the same input, which already holds the finite gain's share at that
# output, less the load current times the closed-loop output resistance.
# That resistance changes with the current the class-AB output carries, so
# the drop is the mean of its two ends, with no load and at the load.
# Either end alone is off by nearly half the drop, so 25 % tells the mean
# from either and leaves room for the curve between them; 1 uV stands where
# the drop vanishes, at 0.9 V.
test rr_opamp-second-5.1 {the follower's error at 0.5, 0.9 and 1.3 V with its 100 kOhm load within 25 % of the load's drop (and 1 uV) of the offset less that drop} -body {
    set load [load_lines]
    set offset_body [lindex [brs::spice::bench_parts $benches/offset.sp] 1]
    set out {}
    foreach vin {0.5 0.9 1.3} {
        set ctl [concat [split $offset_body \n] [list [ro_vector] "print ro_ohm"]]
        lassign [simulate offset_$vin [deck $benches/offset.sp tt [list ".param vcm=$vin"] $ctl]] dir log
        set o [printed $log {vos_mv ro_ohm} $dir]
        set ctl [list "alter Vin dc = $vin" op "let err_mv = 1000 * (v(out) - v(in))" "let r_load = @rload\[resistance\]" \
            "let iout_ua = 1e6 * (v(out) - v(mid)) / r_load" [ro_vector] "print err_mv iout_ua r_load ro_ohm"]
        lassign [simulate follower_$vin [deck $benches/follower.sp tt {} $ctl]] dir log
        set l [printed $log {err_mv iout_ua r_load ro_ohm} $dir]
        set a0 [dc_gain [loop_figures tt $vin]]
        set al [dc_gain [loop_figures tt $vin $load loop_tt_${vin}_loaded]]
        set r0 [closed_ohm [dict get $o ro_ohm] $a0]
        set rl [closed_ohm [dict get $l ro_ohm] $al [dict get $l r_load]]
        set drop [expr {-[dict get $l iout_ua] * 1e-3 * ($r0 + $rl) / 2}]
        set pred [expr {[dict get $o vos_mv] + $drop}]
        set plain [expr {[dict get $o vos_mv] + 1e3 * $vin / $a0}]
        puts [format "rr_opamp-second: follower at %.1f V, %+.3f uA out: error %.4f mV, offset less the drop %.4f mV (offset %.4f, drop %+.4f mV over %.1f and %.1f Ohm); offset + v(out)/A %.4f mV" \
            $vin [dict get $l iout_ua] [dict get $l err_mv] $pred [dict get $o vos_mv] $drop $r0 $rl $plain]
        lappend out [error_near [dict get $l err_mv] $pred $drop]
    }
    return $out
} -result {1 1 1}

cleanupTests
