# The follower bench's reader and brs follower, on planted sweeps and one ngspice run.
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/follower
set run [tmpdir follower]
set limits signoff/rr_opamp.limits.toml

# Writes a sweep as the bench's wrdata does: v(in) at each point, v(out) from
# the error script (V), 10 digits.
proc write_sweep {name vins error} {
    set path [file join $::run $name.dat]
    set fh [open $path w]
    puts $fh " v-sweep         v(in)           v(out)         "
    foreach v $vins {
        puts $fh [format "% .10e % .10e % .10e " $v $v [expr {$v + [{*}$error $v]}]]
    }
    close $fh
    return $path
}

# The same as a ramp in time, as the bench's tran writes it: t in 20 us.
proc write_ramp {name vins error} {
    set path [file join $::run $name.dat]
    set fh [open $path w]
    puts $fh " time            v(in)           v(out)         "
    set i 0
    foreach v $vins {
        puts $fh [format "% .10e % .10e % .10e " [expr {$i * 20e-6}] $v [expr {$v + [{*}$error $v]}]]
        incr i
    }
    close $fh
    return $path
}

# 0.1 to 1.7 V in 5 mV, as dc Vin 0.1 1.7 0.005.
proc sweep {{from 0.1} {to 1.7} {step 0.005}} {
    set out {}
    for {set i 0} {[set v [expr {$from + $i * $step}]] <= $to + 1e-9} {incr i} { lappend out $v }
    if {[lindex $out end] < $to - 1e-9} { lappend out $to }
    return $out
}

# An error of e0 at 0.1 V and e1 at 1.7 V, and at most a quarter of the
# lesser of them between.
proc ends {e0 e1 v} {
    if {$v < 0.1 + 1e-9} { return $e0 }
    if {$v > 1.7 - 1e-9} { return $e1 }
    return [expr {0.25 * min(abs($e0), abs($e1)) * sin(10 * $v)}]
}

proc err {name vins error} { format %.6f [dict get [brs::follower::read [write_sweep $name $vins $error]] err_mv] }
proc fails {v} { expr {[brs::limits::miss [brs::limits::row $::limits follower_error] $v] ne ""} }

# ngspice

test follower-1.1 {ngspice's follower.dat in the bench's data lines: 2 mV - 5 mV (v(in) - 0.5)^2 is largest at 1.7 V, 5.2 mV} -body {
    set dir [file join $run ngspice]
    brs::spice::run $dir [readfile $cases/follower_b.sp]
    set r [brs::follower::read $dir/follower.dat]
    list [expr {abs([dict get $r err_mv] - 5.2) < 1e-3}] [dict get $r at_v] [dict get $r points]
} -result {1 1.7 321}

test follower-1.2 {a ramp in time, its first column time, reads as the sweep does, at 1.6 mV a step} -body {
    set r [brs::follower::read [write_ramp ramp [sweep 0.1 1.7 0.0016] {ends 0.003 -0.004}]]
    list [format %.6f [dict get $r err_mv]] [dict get $r at_v]
} -result {4.000000 1.7}

test follower-1.3 {a ramp whose input falls, or steps 20 mV, fails} -body {
    list [catch {brs::follower::read [write_ramp fall [lreverse [sweep]] {ends 0.001 0.001}]} a] \
        [catch {brs::follower::read [write_ramp coarse [sweep 0.1 1.7 0.02] {ends 0.001 0.001}]} b] $b
} -match glob -result {1 1 {*steps 20 mV*}}

# The largest error, wherever it lies

test follower-2.1 {unequal errors at both ends, the larger at the start, either sign} -body {
    list [err start_plus [sweep] {ends 0.004 -0.003}] [err start_minus [sweep] {ends -0.004 0.003}]
} -result {4.000000 4.000000}

test follower-2.2 {unequal errors at both ends, the larger at the end, either sign} -body {
    list [err end_plus [sweep] {ends -0.003 0.004}] [err end_minus [sweep] {ends 0.003 -0.004}]
} -result {4.000000 4.000000}

test follower-2.3 {the largest error between the ends, and where it lies} -body {
    set r [brs::follower::read [write_sweep middle [sweep] {apply {v { expr {abs($v - 0.9) < 1e-9 ? -0.0061 : 0.001} }}}]]
    list [format %.6f [dict get $r err_mv]] [dict get $r at_v]
} -result {6.100000 0.9}

test follower-2.4 {4.99 mV passes the 5 mV row; 5.01 mV fails} -body {
    lmap e {0.00499 0.00501} {
        set mv [err row$e [sweep] [list ends $e 0.001]]
        list $mv [fails $mv]
    }
} -result {{4.990000 0} {5.010000 1}}

# The sweep's limits

test follower-3.1 {a sweep from 0.1000009 V is read; one from 0.1000011 V fails} -body {
    list [catch {err from_in [sweep 0.1000009] {ends 0 0}}] [catch {err from_out [sweep 0.1000011] {ends 0 0}} msg] $msg
} -match glob -result {0 1 {*the sweep starts at 0.1000011 V, above 0.1 V}}

test follower-3.2 {a sweep to 1.6999991 V is read; one to 1.6999989 V fails, and one to 1.65 V} -body {
    list [catch {err to_in [sweep 0.1 1.6999991] {ends 0 0}}] \
         [catch {err to_out [sweep 0.1 1.6999989] {ends 0 0}} a] $a \
         [catch {err to_short [sweep 0.1 1.65] {ends 0 0}} b] $b
} -match glob -result {0 1 {*the sweep stops at 1.6999989 V, below 1.7 V} 1 {*stops at 1.65 V, below 1.7 V}}

test follower-3.3 {steps of 10.0009 mV are read; 10.0011 mV fails, and 20 mV} -body {
    list [catch {err step_in [sweep 0.1 1.7 0.0100009] {ends 0 0}}] \
         [catch {err step_out [sweep 0.1 1.7 0.0100011] {ends 0 0}} a] $a \
         [catch {err step_wide [sweep 0.1 1.7 0.02] {ends 0 0}} b] $b
} -match glob -result {0 1 {*.dat:3: v(in) steps 10.0011 mV from 0.1 V, more than 10 mV} 1 {*v(in) steps 20 mV from 0.1 V, more than 10 mV}}

test follower-3.4 {one step of 15 mV inside the sweep fails} -body {
    err gap [lreplace [sweep] 100 101] {ends 0 0}
} -returnCodes error -match glob -result {follower: *gap.dat:102: v(in) steps 15 mV from 0.595 V, more than 10 mV}

test follower-3.5 {a v(in) that falls or repeats fails} -body {
    lmap name {falls repeats} vins [list [lreverse [sweep]] [linsert [sweep] 5 [lindex [sweep] 5]]] {
        list [catch {err $name $vins {ends 0 0}} msg] [string match {*v(in) * V does not rise above * V, the one before} $msg]
    }
} -result {{1 1} {1 1}}

# Files that fail

test follower-4.1 {a garbled number, a short line and nan fail, naming the line} -body {
    lmap f {garbled short_line nan} { list [catch {brs::follower::read $cases/$f.dat} msg] $msg }
} -match glob -result {{1 {*garbled.dat:3: '1.0a5000000e-01' is not a number}} {1 {*short_line.dat:3: 2 numbers, not 3*}} {1 {*nan.dat:2: 'nan' is not a number}}}

test follower-4.2 {a missing file and an empty file fail} -body {
    list [catch {brs::follower::read $cases/no_such.dat} a] $a [catch {brs::follower::read $cases/empty.dat} b] $b
} -match glob -result {1 {follower: cannot read *no_such.dat} 1 {follower: *empty.dat is empty}}

test follower-4.3 {wrdata's form without wr_vecnames and wr_singlescale fails at the header, and one point fails} -body {
    lmap f {default_form one_point} { list [catch {brs::follower::read $cases/$f.dat} msg] $msg }
} -match glob -result {{1 {*default_form.dat:1: the header is '1.00000000e-01 *', not 'v-sweep v(in) v(out)'*}} {1 {*one_point.dat holds one point, fewer than two}}}

# brs follower, as signoff's post calls it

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

test follower-5.1 {with SIGNOFF_DIR set, follower.dat there gives err_mv alone, exit 0} -body {
    lassign [brs [list SIGNOFF_DIR=[file join $run ngspice]] follower] code out err
    list $code [lmap f [brs::spice::figures $out] {lindex $f 0}] $err
} -result {0 err_mv {}}

test follower-5.2 {a file given, SIGNOFF_DIR unset, prints the largest error} -body {
    lassign [brs {-u SIGNOFF_DIR} follower [write_sweep cli [sweep] {ends 0.004 -0.003}]] code out err
    list $code [brs::spice::figures $out]
} -result {0 {{err_mv 4}}}

test follower-5.3 {no file given and SIGNOFF_DIR unset fails, and a SIGNOFF_DIR without follower.dat} -body {
    lassign [brs [list SIGNOFF_DIR=$cases] follower] code out err
    list [brs {-u SIGNOFF_DIR} follower] $code $out [string match {brs: follower: cannot read */follower.dat} $err]
} -result {{1 {} {brs: follower: no data file given, and SIGNOFF_DIR is not set}} 1 {} 1}

test follower-5.4 {a garbled file prints no figure and exits 1; two files are a usage error} -body {
    lassign [brs {} follower $cases/garbled.dat] code out err
    list $code $out [string match {brs: follower: *is not a number} $err] [lindex [brs {} follower a.dat b.dat] 0]
} -result {1 {} 1 2}

cleanupTests
