#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh and sums the results. A failing
# test named in tests/misses (a listed miss) is counted apart and does not
# fail the run; a listed miss that passes, a skipped test or a file that
# crashes does. The last line is "N passed, M failed".
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
set misses {}
if {[file exists $here/misses]} {
    set fh [open $here/misses]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name why]} { error "tests/misses: cannot read '$line'" }
        dict set misses $name $why
    }
    close $fh
}
set only [lindex $argv 0]
set passed 0; set failed 0; set missed {}; set problems {}
set files [lmap f [lsort [glob -directory $here *.test]] {
    expr {$only eq "" || [string match *$only* [file tail $f]] ? $f : [continue]}}]
if {$files eq ""} { lappend problems "no test file matches '$only'"; incr failed }
foreach f $files {
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        lappend problems "[file tail $f]: no tcltest summary (crashed?)"
        incr failed
        continue
    }
    if {$s > 0} { lappend problems "[file tail $f]: $s skipped; a test that can't run fails" ; incr failed $s }
    incr passed $p
    # tcltest names a failed test on two lines; count it once.
    set names [lsort -unique [lmap {all name} [regexp -all -inline {(?n)^==== (\S+) .*FAILED$} $out] {set name}]]
    foreach name $names {
        if {[dict exists $misses $name]} { lappend missed $name } else { incr failed }
    }
}
dict for {name why} $misses {
    if {$only ne ""} break
    if {$name ni $missed} { lappend problems "listed miss $name did not fail: take it off tests/misses"; incr failed }
}
foreach m $missed { puts "listed miss: $m -- [dict get $misses $m]" }
foreach p $problems { puts "problem: $p" }
set line "$passed passed, $failed failed"
# A run of some files must not stand as the whole suite's count.
if {$only eq ""} {
    file mkdir build/tests
    set fh [open build/tests/summary.txt w]; puts $fh $line; close $fh
}
puts $line
exit [expr {$failed > 0}]
