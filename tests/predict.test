# The prediction check: its 10 % line, the worst device, the pending rows,
# the second review's halved mirror device, and failures. Needs the tables.
source [file join [file dirname [info script]] common.tcl]

proc row {name kind k e} { list $name $kind $k [expr {1e-5 * (1 + $e)}] 1e-5 $e }
proc verdicts {lines} { lmap l $lines { expr {[regexp {^prediction (\S+):} $l -> v] ? $v : [continue]} } }

test predict-1.1 {9.9 % passes, 10.1 % fails, on either side} -body {
    set out {}
    foreach e {0.099 0.101 -0.099 -0.101} {
        lassign [brs::predict::judge [list [row pair.M1 sizing id $e]] {}] lines failed
        lappend out $failed
    }
    set out
} -result {0 1 0 1}

test predict-1.2 {the worst device is the same with unequal errors in both orders} -body {
    set a [row pair.M1 table gm 0.031]
    set b [row pair.M5 sizing id -0.052]
    list [lindex [brs::predict::worst [list $a $b]] 0] [lindex [brs::predict::worst [list $b $a]] 0]
} -result {pair.M5 pair.M5}

test predict-1.3 {an exact pending row excuses its device's miss and is printed as listed} -body {
    lassign [brs::predict::judge [list [row pair.M5 sizing id 0.2] [row pair.M1 sizing id 0.01]] \
                 {pair.M5 {20 % over; test}}] lines failed
    list $failed [verdicts $lines]
} -result {0 {listed ok worst}}

test predict-1.4 {a listed row under which nothing fails is an error} -body {
    lassign [brs::predict::judge [list [row pair.M5 sizing id 0.01]] {pair.M5 {stale}}] lines failed
    list $failed [lsearch -inline -glob $lines "*nothing fails under it*"]
} -result {1 {prediction error: signoff/pending lists sizer:prediction:pair.M5, but nothing fails under it; take the row off}}

test predict-1.5 {a listed row naming no checked device is an error} -body {
    lassign [brs::predict::judge [list [row pair.M5 sizing id 0.01]] {pair.M9 {typo}}] lines failed
    set failed
} -result 1

test predict-1.6 {wildcard rows are not honoured} -body {
    set p [file join [tmpdir pending] pending]
    set fh [open $p w]
    puts $fh "sizer:*             everything\nsizer:prediction:*  every device\nsizer:prediction    the old row\nsizer:prediction:pair.M5  exact, 12 % over\ndrv:*  not built"
    close $fh
    lassign [brs::predict::listed $p] rows ignored
    lassign [brs::predict::judge [list [row pair.M1 sizing id 0.2] [row pair.M5 sizing id 0.12]] $rows $ignored] lines failed
    list [dict keys $rows] $ignored $failed
} -result {pair.M5 {sizer:* sizer:prediction:*} 1}

test predict-1.7 {a missing pending list fails} -body {
    brs::predict::listed build/tests/no_such_pending
} -returnCodes error -match glob -result {*cannot read the pending list*}

# A copy of the block under build/tests, its sizes edited.
proc block_copy {tag edit} {
    set d [file join [tmpdir $tag] pair]
    file mkdir $d/benches
    foreach f {topology.tcl benches/steer.sp} { file copy blocks/pair/$f $d/$f }
    set text [readfile blocks/pair/sizes.tcl]
    set fh [open $d/sizes.tcl w]; puts -nonewline $fh [{*}$edit $text]; close $fh
    brs::netlist::write [brs::block::load $d] $d/pair.spice cell
    return $d
}

proc halve_tail {text} {
    regexp {M5 \{[^\n]*wf ([0-9.]+)} $text -> wf
    regsub {(M5 \{[^\n]*wf )[0-9.]+} $text "\\1[format %.3f [expr {$wf / 2}]]" text
    return $text
}
proc same {text} { return $text }

test predict-2.1 {the committed pair: every device within 10 % in both comparisons} -body {
    set rows [brs::predict::block blocks/pair]
    lassign [brs::predict::judge $rows {}] lines failed
    foreach r $rows { puts "predict: [lrange $r 0 2] [format %+.2f [expr {[lindex $r 5] * 100}]] %" }
    list [llength $rows] $failed
} -result {12 0}

test predict-2.2 {M5 halved after sizing fails the sizing-time comparison and passes the table's (second review, case 2)} -body {
    set rows [brs::predict::block [block_copy halved halve_tail]]
    set out {}
    foreach r $rows {
        lassign $r name kind k p s e
        if {$name eq "pair.M5"} { lappend out "$kind $k [expr {abs($e) <= 0.1 ? "ok" : "miss"}]" }
        puts "predict: halved tail: [lrange $r 0 2] [format %+.2f [expr {$e * 100}]] %"
    }
    set out
} -result {{sizing id miss} {table id ok} {sizing gm miss} {table gm ok}}

proc move_m1 {text} {
    set lines [split $text \n]
    set i [lsearch -glob $lines "    M1 *"]
    lset lines $i [string map {"sources {Vid 0}" "sources {Vid 0.05}"} [lindex $lines $i]]
    return [join $lines \n]
}

test predict-2.3 {each device is compared at its own recorded condition, one op per condition (third round, R3.1)} -body {
    set d [block_copy moved move_m1]
    file delete -force {*}[glob -nocomplain build/runs/predict_pair_*]
    set rows [brs::predict::block $d]
    set out [list [llength [glob build/runs/predict_pair_*]]]
    foreach r $rows {
        lassign $r name kind k p s e
        if {$kind eq "sizing" && $k eq "id"} { lappend out "$name [expr {abs($e) <= 0.1 ? "ok" : "miss"}]" }
    }
    set out
} -result {2 {pair.M1 miss} {pair.M2 ok} {pair.M5 ok}}

test predict-2.4 {a device without its sizing-time figures fails} -body {
    brs::predict::block [block_copy nogm {apply {{t} { regsub { gm [0-9.e-]+} $t {} }}}]
} -returnCodes error -match glob -result {*pair.M1 has no sizing-time 'gm' in sizes.tcl*}

test predict-2.5 {a netlist that is not its sizes' fails} -body {
    set d [block_copy stale same]
    set t [readfile $d/pair.spice]
    set fh [open $d/pair.spice w]; puts -nonewline $fh [string map {W=1.65 W=1.7} $t]; close $fh
    brs::predict::block $d
} -returnCodes error -match glob -result {*pair.spice is not the netlist of its sizes.tcl (make schematics)*}

set blk [brs::block::load blocks/pair]
set good {}
foreach f [brs::predict::fingers $blk] {
    foreach p {id gm vgs vds vsb} { append good "[brs::predict::vector [lindex $f 1] $p] = 1.000000e-05\n" }
}

test predict-3.1 {a well-formed op log is read finger by finger} -body {
    dict size [brs::predict::read_op $good $blk test]
} -result 5

test predict-3.2 {an op point missing from the log fails} -body {
    brs::predict::read_op [string map {"op_m5_gm = 1.000000e-05\n" ""} $good] $blk test
} -returnCodes error -match glob -result {*'op_m5_gm' printed 0 times*}

test predict-3.3 {a garbled line in the log fails} -body {
    brs::predict::read_op [string map {"op_m5_gm = 1.000000e-05" "op_m5_gm = 1.0000x0e-05"} $good] $blk test
} -returnCodes error -match glob -result {*cannot read the line 'op_m5_gm = 1.0000x0e-05'*}

test predict-3.4 {a missing table fails with the make target that builds it} -setup {
    set brs::table::root [tmpdir notables]
    brs::table::forget
} -body {
    brs::predict::block blocks/pair
} -cleanup {
    set brs::table::root {}
} -returnCodes error -match glob -result {*no table for nfet_01v8 at corner 'tt', 27 degC*(make charz)*}

test predict-3.5 {the planted fault (tests/faults/idw_for_gmid.patch) in a copy fails on every table gm} -body {
    set d [tmpdir fault]
    foreach f {bin tcl blocks signoff tests} { file copy $f $d/$f }
    file mkdir $d/build
    file link -symbolic $d/build/charz [file join $::root build charz]
    exec sh -c {cd "$1" && patch -s -p1 < tests/faults/idw_for_gmid.patch} sh $d
    set rc [catch {exec tclsh $d/bin/brs predict $d/blocks/pair} out]
    set misses [regexp -all -line {^prediction miss: \S+ \(table at the simulated voltages\) gm} $out]
    list $rc $misses [regexp -all -line {^prediction miss} $out]
} -result {1 3 3}

cleanupTests

# An input pair that is off at another device's sizing condition sits
# outside the tables there; only the condition's own devices are read.
set offblk [dict create name x devices [dict create \
    A [dict create model sky130_fd_pr__nfet_01v8 wf 5 l 1 nf 1 d a g a s 0 b 0] \
    B [dict create model sky130_fd_pr__nfet_01v8 wf 5 l 1 nf 1 d b g c s d b 0]]]
set offop [dict create \
    xa [dict create device A id 1e-6 gm 2e-5 vgs 0.5 vds 0.5 vsb 0] \
    xb [dict create device B id 1e-15 gm 1e-14 vgs -0.3 vds 0.9 vsb 1.2]]
test predict-5.1 {a condition reads its own devices and skips one outside the tables} -body {
    dict keys [brs::predict::device_figures $offblk {corner tt temp 27} $offop A]
} -result {A}

test predict-5.2 {the same device read at that condition fails} -body {
    brs::predict::device_figures $offblk {corner tt temp 27} $offop {A B}
} -returnCodes error -match glob -result {*outside the grid*}
