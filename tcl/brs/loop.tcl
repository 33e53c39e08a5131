# The loop bench's figures: DC gain, ugf, phase margin and gain margin.
namespace eval brs::loop {
    variable header {frequency lr li}

    # L = -v(out)/v(inn) of a follower starts near 0 degrees; a sign left
    # out of the bench starts it at 180.
    variable start_phase 5.0

    # A step this large between neighbours could be unwrapped either way.
    variable phase_step 90.0

    # A transmission zero near the jw axis flips the phase by up to 180
    # degrees between two points. Where both lie this far below 0 dB the
    # step is taken the shorter way round, since no margin is read there.
    variable notch_db -60.0

    variable gain_below 10.0
    variable gm_from 10.0
    variable gm_to 1e9
}

# The data file given on the command line, or NAME in $SIGNOFF_DIR.
proc brs::data_file {given name who} {
    if {[llength $given] > 1} { error "$who: one data file at most, not [llength $given]" }
    if {[llength $given]} { return [lindex $given 0] }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "$who: no data file given, and SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# The rows of a file that ngspice's wrdata wrote after set wr_singlescale and
# set wr_vecnames: the header names, then one line of numbers a point, two
# points at least.
proc brs::wrdata {path names who} {
    if {![file isfile $path] || [catch {open $path} fh]} { error "$who: cannot read $path" }
    set lines [split [::read $fh] \n]
    close $fh
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} { set lines [lrange $lines 0 end-1] }
    if {![llength $lines]} { error "$who: $path is empty" }
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$head ne $names} {
        error "$who: $path:1: the header is '[join $head]', not '[join $names]' (wrdata after set wr_singlescale and set wr_vecnames)"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$who: $path:$n: [llength $words] numbers, not [llength $names]: '[string trim $line]'"
        }
        set row {}
        foreach w $words {
            if {![brs::isnum $w]} { error "$who: $path:$n: '$w' is not a number" }
            # scan reads 010 as ten, where expr would read octal.
            set v [scan $w %g]
            if {abs($v) > 1.7976931348623157e308} { error "$who: $path:$n: '$w' is past the largest double" }
            lappend row $v
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "$who: $path holds [lindex {{no points} {one point}} [llength $rows]], fewer than two" }
    return $rows
}

# ys at x, linear between the two xs that bracket it (xs increasing).
proc brs::loop::at {xs ys x} {
    set i [llength $xs]
    while {[incr i -1] > 0 && [lindex $xs $i-1] > $x} {}
    if {$i == 0} { incr i }
    lassign [lrange $xs $i-1 $i] x0 x1
    lassign [lrange $ys $i-1 $i] y0 y1
    return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}

# Where ys crosses level, as {X T I}: X in xs, the fraction T of the segment
# from point I. A crossing is a change of side, a point on the level counting
# as below it.
proc brs::loop::crossings {xs ys level} {
    set out {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set a [expr {[lindex $ys $i] - $level}]
        set b [expr {[lindex $ys $i+1] - $level}]
        if {($a > 0) == ($b > 0)} continue
        set t [expr {$a / ($a - $b)}]
        lappend out [list [expr {[lindex $xs $i] + $t * ([lindex $xs $i+1] - [lindex $xs $i])}] $t $i]
    }
    return $out
}

# Reads the loop bench's loop.dat. Returns a dict of the four figures, with
# crossings {{F_HZ MARGIN_DEG} ...} at 0 dB and phase_crossings
# {{F_HZ GM_DB} ...} at -180 degrees.
proc brs::loop::read {path} {
    variable header
    variable start_phase
    variable phase_step
    variable notch_db
    variable gain_below
    variable gm_from
    variable gm_to
    set rows [brs::wrdata $path $header loop]

    # log frequency, dB and unwrapped phase
    set lf {}; set db {}; set ph {}
    set n 1
    foreach r $rows {
        incr n
        lassign $r f re im
        if {!($f > 0)} { error "loop: $path:$n: the frequency [format %.10g $f] is not positive" }
        if {[llength $lf] && $f <= $last} {
            error "loop: $path:$n: the frequency [format %.10g $f] Hz does not rise above [format %.10g $last] Hz, the one before"
        }
        set mag [expr {hypot($re, $im)}]
        if {$mag == 0} { error "loop: $path:$n: |L| is 0 at [format %.10g $f] Hz" }
        set p [expr {atan2($im, $re) * 45 / atan(1)}]
        if {[llength $ph]} {
            set step [expr {$p - $wrapped}]
            if {$step > 180} { set step [expr {$step - 360}] }
            if {$step <= -180} { set step [expr {$step + 360}] }
            set deep [expr {[llength $db] && [lindex $db end] < $notch_db && 20 * log10($mag) < $notch_db}]
            if {abs($step) > $phase_step && !$deep} {
                error "loop: $path:$n: the phase moves [format %.4g $step] degrees from [format %.10g $last] to [format %.10g $f] Hz, too far to unwrap"
            }
            lappend ph [expr {[lindex $ph end] + $step}]
        } else {
            lappend ph $p
        }
        set wrapped $p
        set last $f
        lappend lf [expr {log10($f)}]
        lappend db [expr {20 * log10($mag)}]
    }
    set first [lindex $rows 0 0]
    if {$first > $gain_below} {
        error "loop: $path: the sweep starts at [format %.10g $first] Hz, above [format %g $gain_below] Hz, so its first point is no DC gain"
    }
    if {abs([lindex $ph 0]) > $start_phase} {
        error "loop: $path: the phase at [format %.10g $first] Hz is [format %.4g [lindex $ph 0]] degrees, more than [format %g $start_phase] from 0, where the follower's L = -v(out)/v(inn) starts"
    }

    # 0 dB crossings
    set fs {}
    set margins {}
    foreach c [crossings $lf $db 0] {
        lassign $c x t i
        lappend fs [expr {10 ** $x}]
        lappend margins [expr {180 + [lindex $ph $i] + $t * ([lindex $ph $i+1] - [lindex $ph $i])}]
    }
    if {![llength $fs]} {
        error "loop: $path: |L| never crosses 0 dB ([format %.4g [lindex $db 0]] dB at [format %.10g $first] Hz, [format %.4g [lindex $db end]] dB at [format %.10g $last] Hz)"
    }
    if {[lindex $db end] > 0} {
        error "loop: $path: |L| is [format %.4g [lindex $db end]] dB at [format %.10g $last] Hz, where the sweep stops, so a 0 dB crossing lies beyond it"
    }
    set top [lindex $fs end]
    if {$last < 10 * $top} {
        error "loop: $path: the sweep stops at [format %.10g $last] Hz, below ten times the highest 0 dB crossing ([format %.6g $top] Hz)"
    }
    if {$last < $gm_to} {
        error "loop: $path: the sweep stops at [format %.10g $last] Hz, below [format %g [expr {$gm_to / 1e9}]] GHz, where the gain margin is read"
    }

    # -180 degree crossings from 10 Hz to 1 GHz
    set gms {}
    foreach c [crossings $lf $ph -180] {
        lassign $c x t i
        set f [expr {10 ** $x}]
        if {$f < $gm_from || $f > $gm_to} continue
        lappend gms [list $f [expr {-([lindex $db $i] + $t * ([lindex $db $i+1] - [lindex $db $i]))}]]
    }
    if {[llength $gms]} {
        set gm [tcl::mathfunc::min {*}[lmap g $gms {lindex $g 1}]]
    } else {
        if {[at $lf $ph [expr {log10($gm_to)}]] <= -180} {
            error "loop: $path: the phase lies at or past -180 degrees from [format %g $gm_from] Hz to [format %g [expr {$gm_to / 1e9}]] GHz without crossing it"
        }
        set gm [expr {-[at $lf $db [expr {log10($gm_to)}]]}]
    }

    set crossed {}
    foreach f $fs m $margins { lappend crossed [list $f $m] }
    return [dict create gain_db [lindex $db 0] ugf_mhz [expr {[lindex $fs 0] / 1e6}] \
                pm_deg [tcl::mathfunc::min {*}$margins] gm_db $gm \
                crossings $crossed phase_crossings $gms]
}

# What brs loop prints: each crossing as a comment, then the four figures.
proc brs::loop::report {r} {
    set out {}
    foreach c [dict get $r crossings] {
        lassign $c f m
        lappend out [format "# 0 dB at %.6g MHz with %.4g degrees of margin" [expr {$f / 1e6}] $m]
    }
    foreach c [dict get $r phase_crossings] {
        lassign $c f g
        lappend out [format "# -180 degrees at %.6g MHz with %.4g dB of gain margin" [expr {$f / 1e6}] $g]
    }
    if {![llength [dict get $r phase_crossings]]} {
        lappend out "# the phase stays above -180 degrees up to 1 GHz, so gm_db is read at 1 GHz"
    }
    foreach k {gain_db ugf_mhz pm_deg gm_db} {
        lappend out "$k = [format %.8g [dict get $r $k]]"
    }
    return [join $out \n]
}

# Reads the gmvar bench's DIR/loop_vcm_0.1.dat to loop_vcm_1.7.dat. Returns
# {gm_var_pct PCT max {MHZ VCM} min {MHZ VCM} ugf {VCM MHZ ...}}, the first
# common mode of a tie.
proc brs::loop::variation {dir} {
    set vcms {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7}
    if {![file isdirectory $dir]} { error "gmvar: $dir is not a folder" }
    set names [lmap v $vcms { string cat loop_vcm_ $v .dat }]
    foreach path [lsort [glob -nocomplain -directory $dir loop_vcm_*]] {
        if {[file tail $path] ni $names} { error "gmvar: $path is none of the 17 common modes, 0.1 to 1.7 V in 0.1 V steps" }
    }

    set ugf {}
    foreach v $vcms name $names {
        set path [file join $dir $name]
        if {![file exists $path]} { error "gmvar: $path is missing" }
        if {[catch {brs::loop::read $path} r]} { error "gmvar: $r" }
        dict set ugf $v [dict get $r ugf_mhz]
    }

    dict for {v f} $ugf {
        if {![info exists max] || $f > [lindex $max 0]} { set max [list $f $v] }
        if {![info exists min] || $f < [lindex $min 0]} { set min [list $f $v] }
    }
    set pct [expr {100 * ([lindex $max 0] - [lindex $min 0]) / [lindex $min 0]}]
    return [dict create gm_var_pct $pct max $max min $min ugf $ugf]
}
