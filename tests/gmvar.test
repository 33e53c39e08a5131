# The gmvar bench's reader and brs gmvar, on planted sets of loop gains and one ngspice run.
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/gmvar
set run [tmpdir gmvar]
set limits signoff/rr_opamp.limits.toml
set pi [expr {acos(-1)}]
set vcms {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7}

# Planted loop gains

# L = K / ((s + p0)(1 + s / p1)), a lossy integrator times one pole.
set p0 [expr {2 * $pi * 100}]
set p1 [expr {2 * $pi * 10e6}]

# K for |L| = 1 at ugf MHz.
proc gain_for {ugf} {
    set w [expr {2 * $::pi * $ugf * 1e6}]
    expr {sqrt(($w * $w + $::p0 * $::p0) * (1 + ($w / $::p1) ** 2))}
}

# ngspice's points of ac dec PERDEC FROM TO, ending at TO.
proc grid {from to {perdec 100}} {
    set out {}
    for {set i 0} {[set f [expr {$from * 10 ** ($i / double($perdec))}]] < $to * (1 - 1e-12)} {incr i} {
        lappend out $f
    }
    lappend out $to
}
set bench [grid 1 1e9]

# Writes L of gain K at freqs, with ugf MHz among them, as the bench's wrdata
# does (10 digits, as under signoff's numdgt).
proc write_loop {path k ugf} {
    set freqs [lsort -real -unique [concat $::bench [expr {$ugf * 1e6}]]]
    set fh [open $path w]
    puts $fh " frequency         lr                li               "
    foreach f $freqs {
        set w [expr {2 * $::pi * $f}]
        set re [expr {$::p0 - $w * $w / $::p1}]
        set im [expr {$w + $::p0 * $w / $::p1}]
        set d [expr {$re * $re + $im * $im}]
        puts $fh [format "% .10e % .10e % .10e " $f [expr {$k * $re / $d}] [expr {-$k * $im / $d}]]
    }
    close $fh
}

# A fresh folder of the 17 files, ugf MHz given for each common mode in order.
proc planted {tag ugfs} {
    if {[llength $ugfs] != 17} { error "planted: [llength $ugfs] ugfs, not 17" }
    set dir [file join $::run $tag]
    file delete -force $dir
    file mkdir $dir
    foreach v $::vcms f $ugfs { write_loop [file join $dir loop_vcm_$v.dat] [gain_for $f] $f }
    return $dir
}

# 17 ugfs of base MHz, with {VCM MHZ ...} in place.
proc ugfs {base args} {
    set out [lrepeat 17 $base]
    foreach {v f} $args { lset out [lsearch -exact $::vcms $v] $f }
    return $out
}

# 17 unequal ugfs running from a to b in even steps.
proc ramp {a b} { lmap i [lsearch -all $::vcms *] { expr {$a + ($b - $a) * $i / 16.0} } }

# The max or the min as {MHZ VCM}, to 1 Hz.
proc extreme {r which} {
    lassign [dict get $r $which] f v
    list [format %.6f $f] $v
}

proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }
proc fails {v} { expr {[brs::limits::miss [brs::limits::row $::limits gm_variation] $v] ne ""} }

# The figure and its extremes

test gmvar-1.1 {ugf 1.0 and 1.5 MHz among others of 1.2 MHz give 50 %, the max and the min at their common modes} -body {
    set r [brs::loop::variation [planted hand [ugfs 1.2 0.4 1.0 1.3 1.5]]]
    list [format %.6f [dict get $r gm_var_pct]] [extreme $r max] [extreme $r min]
} -result {50.000000 {1.500000 1.3} {1.000000 0.4}}

test gmvar-1.2 {unequal ugfs, the max first at 0.1 V and the min last at 1.7 V} -body {
    set r [brs::loop::variation [planted falling [ramp 1.4 1.1]]]
    list [near [dict get $r gm_var_pct] [expr {100 * 0.3 / 1.1}] 1e-7] [extreme $r max] [extreme $r min]
} -result {1 {1.400000 0.1} {1.100000 1.7}}

test gmvar-1.3 {unequal ugfs, the min first at 0.1 V and the max last at 1.7 V} -body {
    set r [brs::loop::variation [planted rising [ramp 1.1 1.4]]]
    list [near [dict get $r gm_var_pct] [expr {100 * 0.3 / 1.1}] 1e-7] [extreme $r max] [extreme $r min]
} -result {1 {1.400000 1.7} {1.100000 0.1}}

test gmvar-1.4 {the max and the min inside the sweep, in either order, each among unequal others} -body {
    set inside [ramp 1.2 1.3]
    lmap {hi lo} {0.5 1.2 1.2 0.5} {
        set u $inside
        lset u [lsearch -exact $vcms $hi] 1.45
        lset u [lsearch -exact $vcms $lo] 1.05
        set r [brs::loop::variation [planted inside$hi $u]]
        list [near [dict get $r gm_var_pct] [expr {100 * 0.4 / 1.05}] 1e-7] [lindex [dict get $r max] 1] [lindex [dict get $r min] 1]
    }
} -result {{1 0.5 1.2} {1 1.2 0.5}}

test gmvar-1.5 {each common mode's ugf is the loop reader's, in order} -body {
    set dir [planted each [ramp 1.0 1.8]]
    set r [brs::loop::variation $dir]
    list [dict keys [dict get $r ugf]] \
         [lsort -unique [lmap v $vcms { expr {[dict get $r ugf $v] == [dict get [brs::loop::read $dir/loop_vcm_$v.dat] ugf_mhz]} }]]
} -result [list $vcms 1]

test gmvar-1.6 {a tie for the max or the min goes to the first of its common modes} -body {
    set r [brs::loop::variation [planted tie [ugfs 1.2 0.3 1.5 1.1 1.5 0.6 1.0 1.4 1.0]]]
    list [lindex [dict get $r max] 1] [lindex [dict get $r min] 1]
} -result {0.3 0.6}

# The row's limit

foreach {n top verdict} {1 1.1499 0 2 1.1501 1} {
    test gmvar-2.$n "[format %.2f [expr {100 * ($top - 1)}]] % [expr {$verdict ? {fails} : {passes}}] the 15 % row" -body {
        set r [brs::loop::variation [planted limit$n [ugfs 1.05 0.9 $top 1.1 1.0]]]
        list [format %.4f [dict get $r gm_var_pct]] [fails [dict get $r gm_var_pct]]
    } -result [list [format %.4f [expr {100 * ($top - 1)}]] $verdict]
}

# Sets that fail

test gmvar-3.1 {a missing file fails, naming it} -body {
    set dir [planted missing [ramp 1.0 1.2]]
    file delete $dir/loop_vcm_1.2.dat
    brs::loop::variation $dir
} -returnCodes error -match glob -result {gmvar: */missing/loop_vcm_1.2.dat is missing}

test gmvar-3.2 {an empty folder fails at the first common mode} -body {
    set dir [file join $run empty]
    file mkdir $dir
    brs::loop::variation $dir
} -returnCodes error -match glob -result {gmvar: */empty/loop_vcm_0.1.dat is missing}

test gmvar-3.3 {a file of another common mode, 1.8 V, 0 V or 1.0 V written as 1, fails, naming it} -body {
    set dir [planted extra [ramp 1.0 1.2]]
    lmap name {loop_vcm_1.8.dat loop_vcm_0.0.dat loop_vcm_1.dat} {
        file copy $dir/loop_vcm_1.7.dat $dir/$name
        set rc [catch {brs::loop::variation $dir} msg]
        file delete $dir/$name
        list $rc [string match "gmvar: */extra/$name is none of the 17 common modes, 0.1 to 1.7 V in 0.1 V steps" $msg]
    }
} -result {{1 1} {1 1} {1 1}}

test gmvar-3.4 {a garbled number in one file fails the whole, naming the file and line} -body {
    set dir [planted garbled [ramp 1.0 1.2]]
    set lines [split [readfile $dir/loop_vcm_0.7.dat] \n]
    lset lines 4 [regsub {^ (\S+)  (\S+)} [lindex $lines 4] { \1  9.99923abc2e+03}]
    set fh [open $dir/loop_vcm_0.7.dat w]; puts -nonewline $fh [join $lines \n]; close $fh
    brs::loop::read $dir/loop_vcm_0.7.dat
} -returnCodes error -match glob -result {loop: */garbled/loop_vcm_0.7.dat:5: '9.99923abc2e+03' is not a number}

test gmvar-3.5 {the same set through the reader fails with the loop reader's message} -body {
    brs::loop::variation [file join $run garbled]
} -returnCodes error -match glob -result {gmvar: loop: */garbled/loop_vcm_0.7.dat:5: '9.99923abc2e+03' is not a number}

test gmvar-3.6 {an empty file and a loop gain that never crosses 0 dB each fail the whole} -body {
    set dir [planted flat [ramp 1.0 1.2]]
    close [open $dir/loop_vcm_0.3.dat w]
    set a [list [catch {brs::loop::variation $dir} msg] $msg]
    write_loop $dir/loop_vcm_0.3.dat [expr {0.5 * $p0}] 1.0
    list $a [catch {brs::loop::variation $dir} msg] $msg
} -match glob -result {{1 {gmvar: loop: */flat/loop_vcm_0.3.dat is empty}} 1 {gmvar: loop: */flat/loop_vcm_0.3.dat: |L| never crosses 0 dB*}}

test gmvar-3.7 {a folder that is not there, or a file in its place, fails} -body {
    lmap d [list [file join $run no_such] [file join $run hand loop_vcm_0.1.dat]] {
        list [catch {brs::loop::variation $d} msg] [string match "gmvar: $d is not a folder" $msg]
    }
} -result {{1 1} {1 1}}

# brs gmvar, as signoff's post calls it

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

test gmvar-4.1 {with SIGNOFF_DIR set, a ugf comment for each common mode, the max and the min, then gm_var_pct alone, and exit 0} -body {
    lassign [brs [list SIGNOFF_DIR=[file join $run hand]] gmvar] code out err
    set lines [split $out \n]
    list $code [llength $lines] [lindex $lines 3] [lindex $lines 12] [lrange $lines 17 end] [brs::spice::figures $out] $err
} -result {0 20 {# ugf 1 MHz at vcm 0.4 V} {# ugf 1.5 MHz at vcm 1.3 V} {{# max 1.5 MHz at vcm 1.3 V} {# min 1 MHz at vcm 0.4 V} {gm_var_pct = 50}} {{gm_var_pct 50}} {}}

test gmvar-4.2 {a folder given with SIGNOFF_DIR unset reads alike} -body {
    lassign [brs {-u SIGNOFF_DIR} gmvar [file join $run hand]] code out err
    list $code [brs::spice::figures $out]
} -result {0 {{gm_var_pct 50}}}

test gmvar-4.3 {no folder given and SIGNOFF_DIR unset fails; two folders are a usage error} -body {
    list [brs {-u SIGNOFF_DIR} gmvar] [lindex [brs {} gmvar a b] 0]
} -result {{1 {} {brs: gmvar: no folder given, and SIGNOFF_DIR is not set}} 2}

test gmvar-4.4 {a garbled set prints no figure and exits 1} -body {
    lassign [brs {} gmvar [file join $run garbled]] code out err
    list $code $out [string match {brs: gmvar: loop: *loop_vcm_0.7.dat:5: *is not a number} $err]
} -result {1 {} 1}

test gmvar-4.5 {15.01 % prints as 15.01 and fails the row} -body {
    lassign [brs {} gmvar [planted print [ugfs 1.1 0.8 1.1501 1.6 1.0]]] code out err
    set pct [lindex [brs::spice::figures $out] 0 1]
    list $code $pct [fails $pct]
} -result {0 15.01 1}

# The bench's own control block, on a stand-in

# The stand-in's gm is gm0 (1 + vcm), so its ugf rises with the common mode
# only where alter reached the input source. Keep R1 near 1 MOhm: at 1.6 GOhm
# and 1 pF ngspice's ac solution noise in the real part of L was as large as L.
set standin {gm0 6.283185307e-3 r1 1.591549431e6 c1 1e-9 r2 1e3 c2 15.91549431e-12}

proc standin_ugf {vcm} {
    dict with ::standin {}
    set k [expr {$gm0 * (1 + $vcm) / $c1}]
    set a [expr {1 / ($r1 * $c1)}]
    set b [expr {1 / ($r2 * $c2)}]
    set q [expr {$a * $a + $b * $b}]
    expr {sqrt((-$q + sqrt($q * $q - 4 * ($a * $a * $b * $b - $k * $k * $b * $b))) / 2) / (2 * $::pi * 1e6)}
}

test gmvar-5.1 {the bench's lines on the stand-in write the 17 files, each at its common mode's ugf within 1e-5} -body {
    set dir [file join $run ngspice]
    set deck [lrange [split [readfile blocks/rr_opamp/benches/gmvar.sp] \n] 1 end]
    set head [list "* gmvar on a stand-in" ".param vdd=1.8" {*}[lmap {k v} $standin {string cat ".param $k=$v"}] \
                  ".include [file normalize $cases/standin.sp]"]
    brs::spice::run $dir [join [concat $head $deck] \n]
    set r [brs::loop::variation $dir]
    set want [lmap v $vcms {standin_ugf $v}]
    list [lsort [lmap f [glob -directory $dir *.dat] {file tail $f}]] \
         [lsort -unique [lmap v $vcms w $want { near [dict get $r ugf $v] $w 1e-5 }]] \
         [near [dict get $r gm_var_pct] [expr {100 * ([lindex $want end] - [lindex $want 0]) / [lindex $want 0]}] 1e-4] \
         [dict get $r max] [dict get $r min]
} -match glob -result [list [lsort [lmap v $vcms {string cat loop_vcm_ $v .dat}]] 1 1 {* 1.7} {* 0.1}]

cleanupTests
