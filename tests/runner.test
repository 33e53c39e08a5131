# The test runner (tests/all.tcl): listed misses, passing misses, crashes.
source [file join [file dirname [info script]] common.tcl]

proc runner {files misses} {
    set d [tmpdir runner/tests]
    file copy tests/all.tcl $d
    foreach f $files { file copy tests/cases/runner/$f $d }
    set fh [open $d/misses w]; puts $fh $misses; close $fh
    catch {exec [info nameofexecutable] $d/all.tcl 2>@1} out
    lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $out] end
}

test runner-1.1 {a listed failure is a miss; an unlisted one fails once} -body {
    runner sample.test "zz-1 listed for the test"
} -result {1 passed, 1 failed}

test runner-1.2 {a listed miss that passes fails the run} -body {
    runner sample.test "zz-1 listed\nzz-2 passes, yet listed"
} -result {1 passed, 2 failed}

test runner-1.3 {a file that crashes fails the run} -body {
    runner {sample.test crash.test} "zz-1 listed"
} -result {1 passed, 2 failed}

test runner-1.4 {a listed miss's reason prints as written, a semicolon and all} -body {
    set d [tmpdir runner/tests]
    file copy tests/all.tcl tests/cases/runner/sample.test $d
    set fh [open $d/misses w]; puts $fh "zz-1   gds 7.6 % above the op; the W bins {change} it"; close $fh
    catch {exec [info nameofexecutable] $d/all.tcl 2>@1} out
    lsearch -inline [split $out \n] "listed miss: *"
} -result {listed miss: zz-1 -- gds 7.6 % above the op; the W bins {change} it}

test runner-1.5 {a misses line with a name and no reason fails the run} -body {
    set d [tmpdir runner/tests]
    file copy tests/all.tcl tests/cases/runner/sample.test $d
    set fh [open $d/misses w]; puts $fh "zz-1"; close $fh
    list [catch {exec [info nameofexecutable] $d/all.tcl 2>@1} out] [string match "*tests/misses: cannot read 'zz-1'*" $out]
} -result {1 1}

cleanupTests
