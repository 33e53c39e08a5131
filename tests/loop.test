# The loop bench's reader and brs loop, on planted loop gains and one ngspice run.
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/loop
set run [tmpdir loop]
set limits signoff/rr_opamp.limits.toml
set pi [expr {acos(-1)}]

# Planted loop gains

# A loop gain as a dict: a gain k and factors in s (rad/s), each {num C0 C1}
# or {den C0 C1 C2}, with positive coefficients so that each factor's phase
# runs on without a jump; {turn F DEG} adds DEG to the phase from F Hz on.
proc planted {k args} { dict create k $k factors $args }
proc lossy {hz} { list den [expr {2 * $::pi * $hz}] 1 }
proc pole {hz} { list den 1 [expr {1 / (2 * $::pi * $hz)}] }
proc pair {side hz q} {
    set w [expr {2 * $::pi * $hz}]
    list $side 1 [expr {1 / ($q * $w)}] [expr {1 / ($w * $w)}]
}

# {dB phase_deg} of a planted loop gain at f Hz.
proc value {resp f} {
    set w [expr {2 * $::pi * $f}]
    set db [expr {20 * log10([dict get $resp k])}]
    set ph 0.0
    foreach fac [dict get $resp factors] {
        lassign $fac side c0 c1 c2
        if {$side eq "turn"} {
            if {$f >= $c0} { set ph [expr {$ph + $c1}] }
            continue
        }
        if {$c2 eq ""} { set c2 0 }
        set re [expr {$c0 - $c2 * $w * $w}]
        set im [expr {$c1 * $w}]
        set sign [expr {$side eq "num" ? 1 : -1}]
        set db [expr {$db + $sign * 10 * log10($re * $re + $im * $im)}]
        set ph [expr {$ph + $sign * atan2($im, $re) * 180 / $::pi}]
    }
    return [list $db $ph]
}

# ngspice's points of ac dec PERDEC FROM TO, ending at TO.
proc grid {from to {perdec 100}} {
    set out {}
    for {set i 0} {[set f [expr {$from * 10 ** ($i / double($perdec))}]] < $to * (1 - 1e-12)} {incr i} {
        lappend out $f
    }
    lappend out $to
}

proc with {freqs args} { lsort -real -unique [concat $freqs $args] }

# Writes the loop gain at freqs as the bench's wrdata does (10 digits, as
# under signoff's numdgt).
proc write_loop {name resp freqs} {
    set path [file join $::run $name.dat]
    set fh [open $path w]
    puts $fh " frequency         lr                li               "
    foreach f $freqs {
        lassign [value $resp $f] db ph
        set m [expr {10 ** ($db / 20)}]
        set r [expr {$ph * $::pi / 180}]
        puts $fh [format "% .10e % .10e % .10e " $f [expr {$m * cos($r)}] [expr {$m * sin($r)}]]
    }
    close $fh
    return $path
}

proc loop {name resp freqs} { brs::loop::read [write_loop $name $resp $freqs] }

# x where the increasing or decreasing function y(x) equals level, by bisection.
proc solve {script lo hi level} {
    set up [expr {[{*}$script $hi] > [{*}$script $lo]}]
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        if {([{*}$script $m] > $level) == $up} { set hi $m } else { set lo $m }
    }
    return [expr {sqrt($lo * $hi)}]
}
proc db_of {resp f} { lindex [value $resp $f] 0 }
proc phase_of {resp f} { lindex [value $resp $f] 1 }

# Where a planted loop gain's dB (what 0) or phase (what 1) crosses level,
# bisected on the function itself between the points of a 2000-a-decade scan.
proc exact {resp what level} {
    set out {}
    set f0 1.0
    set y0 [lindex [value $resp $f0] $what]
    foreach f1 [lrange [grid 1 1e9 2000] 1 end] {
        set y1 [lindex [value $resp $f1] $what]
        if {($y0 > $level) != ($y1 > $level)} {
            lappend out [solve [list apply {{resp what f} { lindex [value $resp $f] $what }} $resp $what] $f0 $f1 $level]
        }
        set f0 $f1; set y0 $y1
    }
    return $out
}

# {F_HZ MARGIN} at each 0 dB crossing, and {F_HZ GM_DB} at each -180 degrees.
proc exact_crossings {resp} { lmap f [exact $resp 0 0] { list $f [expr {180 + [phase_of $resp $f]}] } }
proc exact_phase_crossings {resp} { lmap f [exact $resp 1 -180] { list $f [expr {-[db_of $resp $f]}] } }

proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }
proc mhz {f} { format %.3g [expr {$f / 1e6}] }
proc fails {row v} { expr {[brs::limits::miss [brs::limits::row $::limits $row] $v] ne ""} }

# Loop gain of cascoded (indirect) Miller compensation as {k a b} of
# L(s) = k / (s (1 + a s + b s^2)). The model's node equations (X, the
# high-impedance node, out) give
# -v(out)/v(in) = gm1 (gmc gmo - C1 Cc s^2) / (s (Cc gmc gmo + C1 (CL + Cc) gmc s + C1 Cc CL s^2)),
# solved with sympy and checked against the equations in loop-1.1; the
# numerator's zero pair at +-sqrt(gmc gmo / (C1 Cc)), one of them in the
# right half-plane, is left out as the review leaves it out.
proc miller {gm1 gmc gmo cc c1 cl} {
    list [expr {$gm1 / $cc}] [expr {$c1 * ($cl + $cc) / ($cc * $gmo)}] [expr {$c1 * $cl / ($gmc * $gmo)}]
}

# Complex numbers as {re im}.
proc c {re {im 0}} { list $re $im }
proc cadd {a b} { lassign $a p q; lassign $b r s; list [expr {$p + $r}] [expr {$q + $s}] }
proc csub {a b} { lassign $a p q; lassign $b r s; list [expr {$p - $r}] [expr {$q - $s}] }
proc cmul {a b} { lassign $a p q; lassign $b r s; list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}] }
proc cdiv {a b} {
    lassign $a p q; lassign $b r s
    set d [expr {$r * $r + $s * $s}]
    list [expr {($p * $r + $q * $s) / $d}] [expr {($q * $r - $p * $s) / $d}]
}
proc cabs {a} { lassign $a p q; expr {hypot($p, $q)} }
proc det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b cc; lassign $r1 d e f; lassign $r2 g h i
    set t0 [cmul $a [csub [cmul $e $i] [cmul $f $h]]]
    set t1 [cmul $b [csub [cmul $d $i] [cmul $f $g]]]
    set t2 [cmul $cc [csub [cmul $d $h] [cmul $e $g]]]
    cadd [csub $t0 $t1] $t2
}

# -v(out)/v(in) of the model at f Hz, from its node equations by Cramer's rule:
# X: gm1 v(in) + s Cc (v(out) - vx) - gmc vx = 0, Y: gmc vx - s C1 vy = 0,
# out: -gmo vy + s Cc (vx - v(out)) - s CL v(out) = 0.
proc miller_nodes {gm1 gmc gmo cc c1 cl f} {
    set w [expr {2 * $::pi * $f}]
    set m [list [list [c [expr {-$gmc}] [expr {-$w * $cc}]] [c 0] [c 0 [expr {$w * $cc}]]] \
                [list [c $gmc] [c 0 [expr {-$w * $c1}]] [c 0]] \
                [list [c 0 [expr {$w * $cc}]] [c [expr {-$gmo}]] [c 0 [expr {-$w * ($cl + $cc)}]]]]
    set rhs [list [c [expr {-$gm1}]] [c 0] [c 0]]
    set out [lmap row $m v $rhs { lreplace $row 2 2 $v }]
    csub [c 0] [cdiv [det3 $out] [det3 $m]]
}

# The same from the expression, zero pair included.
proc miller_expression {gm1 gmc gmo cc c1 cl f} {
    set s [c 0 [expr {2 * $::pi * $f}]]
    set s2 [cmul $s $s]
    set num [csub [c [expr {$gm1 * $gmc * $gmo}]] [cmul [c [expr {$gm1 * $c1 * $cc}]] $s2]]
    set den [cadd [cadd [c [expr {$cc * $gmc * $gmo}]] [cmul [c [expr {$c1 * ($cl + $cc) * $gmc}]] $s]] \
                  [cmul [c [expr {$c1 * $cc * $cl}]] $s2]]
    cdiv $num [cmul $s $den]
}

# The same with 80 dB at DC: a pole at k / 1e4 in place of the integrator, so
# that the phase starts near 0 as the reader demands.
proc miller_planted {gmc} {
    lassign [miller 30e-6 $gmc 200e-6 4e-12 0.4e-12 20e-12] k a b
    planted $k [list den [expr {$k / 1e4}] 1] [list den 1 $a $b]
}

set bench [grid 1 1e9]

# One-pole times a lossy integrator, and the same with a notch below its
# crossing (worse margin first) or a peak above it (worse margin last).
set plain [planted [expr {2 * $pi * 1e6}] [lossy 100] [pole 1.5e6]]
set notch [dict merge $plain [list factors [concat [dict get $plain factors] [list [pair num 0.4e6 10] [pair den 0.4e6 2]]]]]
set peak [dict merge $plain [list factors [concat [dict get $plain factors] [list [pair num 1.5e6 3] [pair den 1.5e6 8]]]]]

# The review's cases

test loop-1.1 {the cascoded Miller expression solves the model's node equations, and at gmc 20 uS without its zero pair is the review's 7.5e6 / (s + 1.2e-8 s^2 + 2e-15 s^3)} -body {
    set solved [lmap gmc {20e-6 27e-6} {
        lmap f {1e5 3e6 3e7} {
            set a [miller_nodes 30e-6 $gmc 200e-6 4e-12 0.4e-12 20e-12 $f]
            set b [miller_expression 30e-6 $gmc 200e-6 4e-12 0.4e-12 20e-12 $f]
            expr {[cabs [csub $a $b]] < 1e-9 * [cabs $a]}
        }
    }]
    lassign [miller 30e-6 20e-6 200e-6 4e-12 0.4e-12 20e-12] k a b
    list $solved [near $k 7.5e6 1e-12] [near $a 1.2e-8 1e-12] [near $b 2e-15 1e-12]
} -result {{{1 1 1} {1 1 1}} 1 1 1}

test loop-1.2 {R2.1 from ngspice in the bench's data lines: crossings at 1.40, 2.85 and 3.79 MHz, 82.9 degrees at the first, |L| 1.25 at -180 degrees at 3.56 MHz} -body {
    set dir [file join $run ngspice]
    brs::spice::run $dir [readfile $cases/r21_xfer.sp]
    set r [brs::loop::read $dir/loop.dat]
    list [lmap c [dict get $r crossings] {mhz [lindex $c 0]}] \
         [format %.3g [lindex [dict get $r crossings] 0 1]] \
         [lmap c [dict get $r phase_crossings] {mhz [lindex $c 0]}] \
         [lmap c [dict get $r phase_crossings] {format %.3g [expr {10 ** (-[lindex $c 1] / 20)}]}]
} -result {{1.4 2.85 3.79} 82.9 3.56 1.25}

test loop-1.3 {R2.1 reports the least margin over its crossings, at the third, not the first's, and fails pm and gain_margin} -body {
    set r [brs::loop::read [file join $run ngspice loop.dat]]
    set margins [lmap c [dict get $r crossings] {lindex $c 1}]
    list [mhz [expr {[dict get $r ugf_mhz] * 1e6}]] [format %.3g [dict get $r pm_deg]] \
         [expr {[dict get $r pm_deg] == [lindex $margins 2]}] [format %.3g [dict get $r gm_db]] \
         [fails pm [dict get $r pm_deg]] [fails gain_margin [dict get $r gm_db]] [format %.4g [dict get $r gain_db]]
} -result {1.4 -24.8 1 -1.92 1 1 80}

test loop-1.4 {R2.1 planted in Tcl reads as ngspice's run within 1e-6} -body {
    set a [brs::loop::read [file join $run ngspice loop.dat]]
    set b [loop r21 [miller_planted 20e-6] $bench]
    lmap k {gain_db ugf_mhz pm_deg gm_db} { expr {abs([dict get $a $k] - [dict get $b $k]) < 1e-6 * max(1, abs([dict get $a $k]))} }
} -result {1 1 1 1}

test loop-1.5 {R3.2, gmc = 0.9 gm1: one crossing with 83.7 degrees passes pm; 0.69 dB of gain margin fails} -body {
    set r [loop r32 [miller_planted 27e-6] $bench]
    list [llength [dict get $r crossings]] [format %.3g [dict get $r pm_deg]] [format %.2f [dict get $r gm_db]] \
         [fails pm [dict get $r pm_deg]] [fails gain_margin [dict get $r gm_db]]
} -result {1 83.7 0.69 0 1}

# The review's 0.67 dB is the resonance's true figure; at 100 points a decade
# the interpolation in log f across its sharp phase reads 0.02 dB more.
test loop-1.6 {R3.2 at 2000 points a decade reads the review's 0.67 dB} -body {
    set r [loop r32_fine [miller_planted 27e-6] [grid 1 1e9 2000]]
    format %.2f [dict get $r gm_db]
} -result 0.67

# Margins on either side of their rows

proc three_pole {gm} {
    set base [planted 1.0 [lossy 100] [pole 2e6] [pole 20e6]]
    set f180 [solve [list phase_of $base] 1e5 1e9 -180]
    dict set base k [expr {10 ** ((-$gm - [db_of $base $f180]) / 20)}]
    return [list $base $f180]
}

proc two_pole {pm} {
    set base [planted 1.0 [lossy 100] [pole 1.5e6]]
    set fu [solve [list phase_of $base] 1e3 1e9 [expr {$pm - 180}]]
    dict set base k [expr {10 ** (-[db_of $base $fu] / 20)}]
    return [list $base $fu]
}

foreach {n gm verdict} {1 9.9 1 2 10.1 0} {
    test loop-2.$n "a gain margin of $gm dB [expr {$verdict ? {fails} : {passes}}] the 10 dB row" -body {
        lassign [three_pole $gm] resp f180
        set r [loop gm$gm $resp [with $bench $f180]]
        list [format %.6f [dict get $r gm_db]] [llength [dict get $r phase_crossings]] [fails gain_margin [dict get $r gm_db]]
    } -result [list [format %.6f $gm] 1 $verdict]
}

foreach {n pm verdict} {3 54.9 1 4 55.1 0} {
    test loop-2.$n "a phase margin of $pm degrees [expr {$verdict ? {fails} : {passes}}] the 55 degree rows" -body {
        lassign [two_pole $pm] resp fu
        set r [loop pm$pm $resp [with $bench $fu]]
        list [format %.6f [dict get $r pm_deg]] [fails pm [dict get $r pm_deg]] [fails pm_range [dict get $r pm_deg]]
    } -result [list [format %.6f $pm] $verdict $verdict]
}

# Crossings in both orders

test loop-3.1 {the worse margin first: ugf at the lowest crossing, pm its margin} -body {
    set r [loop notch $notch $bench]
    set want [exact_crossings $notch]
    set margins [lmap c [dict get $r crossings] {lindex $c 1}]
    list [llength $want] [llength $margins] [lsearch $margins [dict get $r pm_deg]] \
         [near [dict get $r ugf_mhz] [expr {[lindex $want 0 0] / 1e6}] 1e-3] \
         [expr {abs([dict get $r pm_deg] - [lindex $want 0 1]) < 1}] \
         [expr {[lindex $want 0 1] < [lindex $want 1 1] && [lindex $want 0 1] < [lindex $want 2 1]}]
} -result {3 3 0 1 1 1}

test loop-3.2 {the worse margin last: ugf still at the lowest crossing, pm the last one's margin} -body {
    set r [loop peak $peak $bench]
    set want [exact_crossings $peak]
    set margins [lmap c [dict get $r crossings] {lindex $c 1}]
    list [llength $want] [llength $margins] [lsearch $margins [dict get $r pm_deg]] \
         [near [dict get $r ugf_mhz] [expr {[lindex $want 0 0] / 1e6}] 1e-3] \
         [expr {abs([dict get $r pm_deg] - [lindex $want 2 1]) < 1}] \
         [expr {[lindex $want 2 1] < [lindex $want 0 1] && [lindex $want 2 1] < [lindex $want 1 1]}]
} -result {3 3 2 1 1 1}

proc agree {resp name freqs rel deg} {
    set got [dict get [loop $name $resp $freqs] crossings]
    set want [exact_crossings $resp]
    set ok [expr {[llength $got] == [llength $want]}]
    foreach g $got w $want {
        if {![near [lindex $g 0] [lindex $w 0] $rel] || abs([lindex $g 1] - [lindex $w 1]) > $deg} { set ok 0 }
    }
    return $ok
}

test loop-3.3 {at 100 points a decade every crossing's frequency and margin agree with the function's own within 0.1 % and 0.1 degrees} -body {
    lmap resp [list $notch $peak [miller_planted 20e-6]] name {notch peak r21} { agree $resp $name $bench 1e-3 0.1 }
} -result {1 1 1}

test loop-3.4 {at 1000 points a decade they agree within 0.01 % and 0.1 degrees} -body {
    lmap resp [list $notch $peak [miller_planted 20e-6]] name {notch peak r21} { agree $resp $name [grid 1 1e9 1000] 1e-4 0.1 }
} -result {1 1 1}

# A notch whose lag takes the phase past -180 degrees and back, then a
# resonance that takes it past again: the worse gain margin first, or last.
set lag_first [dict merge $plain [list factors [concat [dict get $plain factors] [list [pair num 8.8e6 3] [pair den 8.8e6 0.5] [pair den 26e6 4.4]]]]]
set lag_last [dict merge $plain [list factors [concat [dict get $plain factors] [list [pair num 2e6 10] [pair den 2e6 2.5] [pair den 4.3e6 6]]]]]

foreach {n resp at} [list 5 $lag_first 0 6 $lag_last 2] {
    test loop-3.$n "three -180 degree crossings, the least gain margin at crossing [expr {$at + 1}]: gm is that one's" -body {
        set r [loop gm_order$n $resp $bench]
        set want [lmap c [exact_phase_crossings $resp] {lindex $c 1}]
        set got [lmap c [dict get $r phase_crossings] {lindex $c 1}]
        list [llength $want] [llength $got] [lsearch $want [tcl::mathfunc::min {*}$want]] \
             [lsearch $got [dict get $r gm_db]] [expr {abs([dict get $r gm_db] - [lindex $want $at]) < 0.1}]
    } -result [list 3 3 $at $at 1]
}

# A hand check

# L = K / ((s + p0)(1 + s / p1)): |L| = 1 where w^2 is the root of
# w^4 + (p0^2 + p1^2) w^2 + p0^2 p1^2 - K^2 p1^2 = 0.
test loop-4.1 {one pole times a lossy integrator: ugf and pm within 0.1 % of the closed form, gm at 1 GHz, gain at 1 Hz} -body {
    set K [expr {2 * $pi * 1e6}]; set p0 [expr {2 * $pi * 100}]; set p1 [expr {2 * $pi * 1.5e6}]
    set b [expr {$p0 ** 2 + $p1 ** 2}]
    set w [expr {sqrt((-$b + sqrt($b ** 2 - 4 * ($p0 ** 2 * $p1 ** 2 - $K ** 2 * $p1 ** 2))) / 2)}]
    set pm [expr {180 - (atan($w / $p0) + atan($w / $p1)) * 180 / $pi}]
    set wg [expr {2 * $pi * 1e9}]
    set gm [expr {10 * log10(($wg ** 2 + $p0 ** 2) * (1 + ($wg / $p1) ** 2) / $K ** 2)}]
    set gain [expr {-10 * log10(((2 * $pi) ** 2 + $p0 ** 2) * (1 + (2 * $pi / $p1) ** 2) / $K ** 2)}]
    set r [loop hand $plain $bench]
    list [format %.4g [expr {$w / 2 / $pi / 1e6}]] [format %.4g $pm] \
         [near [dict get $r ugf_mhz] [expr {$w / 2 / $pi / 1e6}] 1e-3] [near [dict get $r pm_deg] $pm 1e-3] \
         [dict get $r phase_crossings] [near [dict get $r gm_db] $gm 1e-9] [near [dict get $r gain_db] $gain 1e-9]
} -result {0.866 60.01 1 1 {} 1 1}

test loop-4.2 {a phase that never reaches -180 degrees gives -20 log10 |L(1 GHz)|, also when the sweep goes past 1 GHz} -body {
    set r [loop past $plain [grid 1 1e10]]
    set want [expr {-[db_of $plain 1e9]}]
    list [dict get $r phase_crossings] [near [dict get $r gm_db] $want 1e-6]
} -result {{} 1}

test loop-4.3 {a -180 degree crossing above 1 GHz is left out, and the figure read at 1 GHz} -body {
    set resp [planted [expr {2 * $pi * 150e6}] [lossy 1e4] [pole 1e9] [pole 2e9]]
    set r [loop beyond $resp [grid 1 1e11]]
    set crossed [lmap c [brs::loop::crossings [lmap f [grid 1 1e11] {expr {log10($f)}}] [lmap f [grid 1 1e11] {phase_of $resp $f}] -180] {lindex $c 0}]
    list [llength $crossed] [expr {[lindex $crossed 0] > 9}] [dict get $r phase_crossings] \
         [near [dict get $r gm_db] [expr {-[db_of $resp 1e9]}] 1e-6]
} -result {1 1 {} 1}

# The sweep's limits

proc start_turned {deg} {
    set resp [planted [expr {2 * $::pi * 1e6}] [lossy 1e3] [pole 1.5e6]]
    dict lappend resp factors [list turn 0 [expr {$deg - [phase_of $resp 1.0]}]]
    return $resp
}

test loop-5.1 {a phase at the first point of 4.9 or -4.9 degrees is read; 5.1, -5.1 or 180 fails} -body {
    lmap deg {4.9 -4.9 5.1 -5.1 180} {
        list [catch {loop turned [start_turned $deg] $bench} msg] [string match {*more than 5 from 0*} $msg]
    }
} -result {{0 0} {0 0} {1 1} {1 1} {1 1}}

test loop-5.2 {a sweep that starts at 10 Hz is read; one from 10.01 Hz fails} -body {
    set resp [start_turned 0]
    list [catch {loop ten $resp [grid 10 1e9]}] [catch {loop above $resp [grid 10.01 1e9]} msg] $msg
} -match glob -result {0 1 {*the sweep starts at 10.01 Hz, above 10 Hz*}}

# The highest crossing sits near 150 MHz, so ten times it lies past 1 GHz.
set high [planted [expr {2 * $pi * 150e6}] [lossy 1e4] [pole 300e6]]
set top [lindex [dict get [loop high $high [grid 1 1e10]] crossings] end 0]

test loop-5.3 {a sweep that stops at 1.001 times ten times the highest crossing is read; at 0.999 times it fails} -body {
    list [catch {loop long $high [grid 1 [expr {10.01 * $top}]]}] \
         [catch {loop short $high [grid 1 [expr {9.99 * $top}]]} msg] $msg
} -match glob -result {0 1 {*below ten times the highest 0 dB crossing*}}

test loop-5.4 {a sweep of a 0.87 MHz crossing that stops at 5 MHz fails} -body {
    loop five $plain [grid 1 5e6]
} -returnCodes error -match glob -result {*the sweep stops at 5000000 Hz, below ten times the highest 0 dB crossing (86*}

test loop-5.5 {a sweep past ten times its crossing that stops below 1 GHz fails, for the gain margin} -body {
    loop half $plain [grid 1 0.5e9]
} -returnCodes error -match glob -result {*stops at 500000000 Hz, below 1 GHz, where the gain margin is read}

test loop-5.6 {a sweep that stops with |L| above 1, between the peak's crossings, fails} -body {
    loop cut $peak [grid 1 1.45e6]
} -returnCodes error -match glob -result {*dB at 1450000 Hz, where the sweep stops, so a 0 dB crossing lies beyond it}

# At 3.2 MHz, where |L| is some 17 dB down; loop-9.1 holds the deep notch.
test loop-5.7 {a phase step of 89 degrees between neighbours is unwrapped; one of 91 fails} -body {
    lmap deg {89 91} {
        set f [lindex $bench 650]
        set step [expr {$deg - ([phase_of $plain $f] - [phase_of $plain [lindex $bench 649]])}]
        set resp [dict merge $plain [list factors [concat [dict get $plain factors] [list [list turn $f $step]]]]]
        list [catch {loop step$deg $resp $bench} msg] [string match {*too far to unwrap} $msg]
    }
} -result {{0 0} {1 1}}

# Responses that fail

test loop-6.1 {a loop gain that never crosses 0 dB fails, below it or above it} -body {
    lmap k {0.5 1e4} {
        set resp [planted [expr {$k * 2 * $pi * 1e9}] [lossy 1e9]]
        list [catch {loop flat$k $resp $bench} msg] [string match {*|L| never crosses 0 dB*} $msg]
    }
} -result {{1 1} {1 1}}

# Five poles at 1.5 Hz, the phase turned to 0 at 1 Hz, pass -180 degrees
# near 5 Hz, below the window.
test loop-6.2 {a phase past -180 degrees all through 10 Hz to 1 GHz fails} -body {
    set resp [planted 1e10 {*}[lrepeat 5 [pole 1.5]]]
    dict lappend resp factors [list turn 0 [expr {-[phase_of $resp 1.0]}]]
    list [expr {[phase_of $resp 10] < -180}] [catch {loop past180 $resp $bench} msg] $msg
} -match glob -result {1 1 {*the phase lies at or past -180 degrees from 10 Hz to 1 GHz without crossing it}}

test loop-6.3 {|L| of 0 fails} -body {
    set path [file join $run zero.dat]
    set fh [open $path w]
    puts $fh " frequency lr li"
    puts $fh " 1.0000000000e+00  1.0e+03  0.0e+00 "
    puts $fh " 1.0000000000e+01  0.0e+00  0.0e+00 "
    close $fh
    brs::loop::read $path
} -returnCodes error -match glob -result {*zero.dat:3: |L| is 0 at 10 Hz}

# Files that fail

test loop-7.1 {a garbled number, a short line, nan, inf, 1e999 and a blank line fail, naming the line} -body {
    lmap f {garbled short_line nan inf overflow blank_inside} { list [catch {brs::loop::read $cases/$f.dat} msg] $msg }
} -match glob -result {{1 {*garbled.dat:4: '9.99923abc2e+03' is not a number}} {1 {*short_line.dat:3: 2 numbers, not 3*}} {1 {*nan.dat:3: 'nan' is not a number}} {1 {*inf.dat:3: '-inf' is not a number}} {1 {*overflow.dat:2: '1e999' is past the largest double}} {1 {*blank_inside.dat:3: 0 numbers, not 3*}}}

test loop-7.2 {a missing file and an empty file fail} -body {
    list [catch {brs::loop::read $cases/no_such.dat} a] $a [catch {brs::loop::read $cases/empty.dat} b] $b
} -match glob -result {1 {loop: cannot read *no_such.dat} 1 {loop: *empty.dat is empty}}

test loop-7.3 {a header alone and one point fail, as fewer than two points} -body {
    lmap f {header_only one_point} { list [catch {brs::loop::read $cases/$f.dat} msg] $msg }
} -match glob -result {{1 {*header_only.dat holds no points, fewer than two}} {1 {*one_point.dat holds one point, fewer than two}}}

test loop-7.4 {a repeated and a falling frequency fail} -body {
    lmap f {repeated decreasing} { list [catch {brs::loop::read $cases/$f.dat} msg] $msg }
} -match glob -result {{1 {*repeated.dat:4: the frequency 1.023292992 Hz does not rise above 1.023292992 Hz, the one before}} {1 {*decreasing.dat:4: the frequency 1.023292992 Hz does not rise above 1.047128548 Hz, the one before}}}

test loop-7.5 {wrdata's form without wr_vecnames and wr_singlescale, and swapped columns, fail at the header} -body {
    lmap f {default_form swapped} { list [catch {brs::loop::read $cases/$f.dat} msg] $msg }
} -match glob -result {{1 {*default_form.dat:1: the header is '1.0000000000e+00 *', not 'frequency lr li'*}} {1 {*swapped.dat:1: the header is 'frequency li lr', not 'frequency lr li'*}}}

# brs loop, as signoff's post calls it

# Runs bin/brs under env's arguments; returns {exit stdout stderr}.
proc brs {envargs args} {
    set err [file join $::run stderr]
    set rc [catch {exec env {*}$envargs [info nameofexecutable] bin/brs {*}$args 2> $err} out opts]
    set code 0
    if {$rc} {
        set e [dict get $opts -errorcode]
        if {[lindex $e 0] ne "CHILDSTATUS"} { error $out }
        set code [lindex $e 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out [string trim [readfile $err]]]
}

proc names {figs} { lmap f $figs {lindex $f 0} }

test loop-8.1 {with SIGNOFF_DIR set, loop.dat there gives the four figures, one line each, and exit 0} -body {
    lassign [brs [list SIGNOFF_DIR=[file join $run ngspice]] loop] code out err
    set figs [brs::spice::figures $out]
    list $code [names $figs] [lindex $figs 2 1] $err
} -result {0 {gain_db ugf_mhz pm_deg gm_db} -24.819363 {}}

test loop-8.2 {a file given with SIGNOFF_DIR unset reads alike} -body {
    lassign [brs {-u SIGNOFF_DIR} loop [file join $run ngspice loop.dat]] code out err
    list $code [names [brs::spice::figures $out]]
} -result {0 {gain_db ugf_mhz pm_deg gm_db}}

test loop-8.3 {no file given and SIGNOFF_DIR unset fails} -body {
    brs {-u SIGNOFF_DIR} loop
} -result {1 {} {brs: loop: no data file given, and SIGNOFF_DIR is not set}}

test loop-8.4 {a SIGNOFF_DIR without loop.dat fails} -body {
    lassign [brs [list SIGNOFF_DIR=$cases] loop] code out err
    list $code $out [string match {brs: loop: cannot read */loop.dat} $err]
} -result {1 {} 1}

test loop-8.5 {a garbled file prints no figure and exits 1} -body {
    lassign [brs {} loop $cases/garbled.dat] code out err
    list $code [brs::spice::figures $out] [string match {brs: loop: *is not a number} $err]
} -result {1 {} 1}

test loop-8.6 {54.9 degrees prints as 54.9 and fails the row; two files are a usage error} -body {
    lassign [two_pole 54.9] resp fu
    lassign [brs {} loop [write_loop pm54.9 $resp [with $bench $fu]]] code out err
    set pm [lindex [lsearch -inline -index 0 [brs::spice::figures $out] pm_deg] 1]
    list $code $pm [fails pm $pm] [lindex [brs {} loop a.dat b.dat] 0]
} -result {0 54.9 1 2}

cleanupTests

# A two-pole loop of 1 MHz with a phase flip of 110 degrees put in above
# the frequency at: a transmission zero's notch where it lies deep, a
# real break where it does not.
proc flipped {path at} {
    set fh [open $path w]
    puts $fh "frequency lr li"
    for {set i 0} {$i <= 3600} {incr i} {
        set f [expr {10 ** ($i / 400.0)}]
        set z [expr {1e4 / hypot(1, $f / 100.0) / hypot(1, $f / 1e7)}]
        set p [expr {-atan($f / 100.0) - atan($f / 1e7) + ($f > $at ? 110 * atan(1) / 45 : 0)}]
        puts $fh [format "%.10e %.10e %.10e" $f [expr {$z * cos($p)}] [expr {$z * sin($p)}]]
    }
    close $fh
    return $path
}

test loop-9.1 {a 110 degree flip where |L| is 80 dB down is read, and the margins are the plain loop's} -body {
    set d [tmpdir loop_notch]
    set r [brs::loop::read [flipped [file join $d deep.dat] 3e8]]
    set plain [brs::loop::read [flipped [file join $d plain.dat] 2e9]]
    list [expr {abs([dict get $r pm_deg] - [dict get $plain pm_deg]) < 1e-9}] \
         [expr {abs([dict get $r ugf_mhz] - [dict get $plain ugf_mhz]) < 1e-9}]
} -result {1 1}

test loop-9.2 {the same flip where |L| is 20 dB down fails} -body {
    set d [tmpdir loop_notch_shallow]
    brs::loop::read [flipped [file join $d shallow.dat] 1e7]
} -returnCodes error -match glob -result {*too far to unwrap}
