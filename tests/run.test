# The runner of make and make test (bin/run), in a copy of the tree with a stand-in make.
source [file join [file dirname [info script]] common.tcl]

# The stand-in make: unit writes the count given, signoff-B writes the
# verdict that B names (no report for a block named bad), a target whose
# name is in FAIL exits 1, and unit and signoff-B fail with charz.
set standin {#!/bin/sh
for target in "$@"; do
    case $target in
    --*) ;;
    unit|signoff-*)
        # both need the tables, as in the Makefile
        case " $FAIL " in *" charz "*) exit 1 ;; esac ;;
    esac
    case $target in
    unit)
        mkdir -p build/tests
        [ -n "$UNIT" ] && echo "$UNIT" > build/tests/summary.txt ;;
    signoff-*)
        block=${target#signoff-}
        mkdir -p build/signoff/$block
        case $block in
        pass) echo '{"verdict": "PASS", "name": "pass"}' > build/signoff/$block/report.json ;;
        open) echo '{"verdict": "OPEN", "name": "open"}' > build/signoff/$block/report.json ;;
        fail) echo '{"verdict": "FAIL", "name": "fail"}' > build/signoff/$block/report.json; exit 1 ;;
        garbled) echo '{"verdict": }' > build/signoff/$block/report.json ;;
        partial) echo '{"verdict": "PARTIAL"}' > build/signoff/$block/report.json ;;
        bad) exit 1 ;;
        esac ;;
    esac
    case " $FAIL " in *" $target "*) exit 1 ;; esac
done
exit 0
}

proc run {tag mode blocks {unit "5 passed, 0 failed"} {fail {}} {stale {}} {tail 1}} {
    set d [tmpdir run-$tag]
    file mkdir $d/bin $d/path
    file copy bin/run $d/bin/run
    set fh [open $d/path/make w]; puts $fh $::standin; close $fh
    file attributes $d/path/make -permissions 0755
    foreach b $stale {
        file mkdir $d/build/signoff/$b
        set fh [open $d/build/signoff/$b/report.json w]; puts $fh {{"verdict": "PASS"}}; close $fh
    }
    set rc [catch {exec env PATH=$d/path:$::env(PATH) UNIT=$unit FAIL=$fail [info nameofexecutable] $d/bin/run $mode {*}$blocks 2>@1} out]
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    list $rc [expr {$tail == 1 ? [lindex $lines end] : [lrange $lines end-[expr {$tail - 1}] end]}]
}

test run-1.1 {every step passes: the count is the last line and the exit is 0} -body {
    run pass test {pass open}
} -result {0 {tests: 8 passed, 0 failed}}

test run-1.2 {a failed unit test still lets the sign-off run; the count is the last line and the exit fails} -body {
    run unitfail test {pass open} "5 passed, 2 failed" unit
} -result {1 {tests: 8 passed, 2 failed}}

test run-1.3 {a unit run that wrote no count is one failure} -body {
    run nocount test pass ""
} -result {1 {tests: 2 passed, 1 failed}}

test run-1.4 {a failed sign-off, one that wrote no report and one whose report cannot be read each fail once} -body {
    run signoff test {pass fail bad garbled}
} -result {1 {tests: 7 passed, 3 failed}}

test run-1.5 {a report left by an earlier run is not read as this run's verdict} -body {
    run stale test bad "5 passed, 0 failed" {} bad
} -result {1 {tests: 6 passed, 1 failed}}

test run-1.6 {a failed prediction check fails once; tables that did not build fail the unit tests and each sign-off with them} -body {
    list [run prediction test pass "5 passed, 0 failed" check-prediction] [run charz test pass "5 passed, 0 failed" charz]
} -result {{1 {tests: 6 passed, 1 failed}} {1 {tests: 1 passed, 3 failed}}}

test run-2.1 {the main job ends with each block's verdict and no test count} -body {
    lindex [run main main {pass open fail} "5 passed, 0 failed" {} {} 4] 1
} -result {{  pass: SIGNOFF PASS} {  open: SIGNOFF OPEN} {  fail: SIGNOFF FAIL} {  prediction check: every comparison within 10 % or listed}}

test run-2.2 {the main job fails when a block fails and passes when each is PASS or OPEN} -body {
    list [lindex [run mainfail main {pass fail}] 0] [lindex [run mainpass main {pass open}] 0]
} -result {1 0}

test run-2.3 {a block's PARTIAL fails} -body {
    run partial test {pass partial}
} -result {1 {tests: 7 passed, 1 failed}}

test run-3.1 {no mode or no block is a usage error} -body {
    list [catch {exec [info nameofexecutable] bin/run test 2>@1} out] [string match "usage: *" $out]
} -result {1 1}

cleanupTests
