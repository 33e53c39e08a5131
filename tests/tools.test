# The tools check that make and make test run first (bin/check-tools).
source [file join [file dirname [info script]] common.tcl]

# A folder of links to every command on PATH but those left out, and
# stand-ins written over some of them.
proc machine {tag left_out {standins {}}} {
    set d [tmpdir tools-$tag]
    foreach dir [split $::env(PATH) :] {
        foreach f [glob -nocomplain -directory $dir -tails *] {
            if {$f in $left_out || [file exists $d/$f] || ![file executable $dir/$f] || [file isdirectory $dir/$f]} continue
            file link -symbolic $d/$f $dir/$f
        }
    }
    dict for {name text} $standins {
        file delete $d/$name
        set fh [open $d/$name w]; puts $fh "#!/bin/sh\n$text"; close $fh
        file attributes $d/$name -permissions 0755
    }
    return $d
}

# exec adds a line of its own, and make one on failure; both go.
proc quiet {out} {
    join [lsearch -all -inline -not -regexp [split $out \n] {^(child process exited abnormally|make(\[[0-9]+\])?: \*\*\* .*)$}] \n
}

proc check {path} {
    list [catch {exec env PATH=$path /bin/sh bin/check-tools 2>@1} out] [quiet $out]
}

test tools-1.1 {on this machine every tool is there, and the check says nothing} -body {
    check $::env(PATH)
} -result {0 {}}

test tools-1.2 {a machine without GNU parallel fails in one line that says how to get it} -body {
    check [machine noparallel parallel]
} -result {1 {missing: parallel (apt-get install parallel)}}

test tools-1.3 {two missing tools share the one line} -body {
    check [machine two {parallel signoff}]
} -result {1 {missing: parallel (apt-get install parallel), signoff (the project's sign-off command, on the project's machines)}}

test tools-1.4 {an ngspice that is not version 45 fails} -body {
    check [machine ngspice44 {} {ngspice {echo "** ngspice-44 : Circuit level simulation program"}}]
} -result {1 {missing: ngspice 45 (this one is not version 45)}}

test tools-1.5 {a tclsh without tcllib fails, though tclsh on a pipe exits 0 after the error} -body {
    list [check [machine notcllib {} {tclsh {cat >/dev/null; exit 1}}]] \
        [check [machine notcllib0 {} {tclsh {cat >/dev/null; echo "can't find package json" >&2; exit 0}}]]
} -result {{1 {missing: tcllib (apt-get install tcllib)}} {1 {missing: tcllib (apt-get install tcllib)}}}

test tools-1.6 {a kit that is not there fails and names where it looked} -body {
    list [catch {exec env PDK=nokit /bin/sh bin/check-tools 2>@1} out] [quiet $out]
} -match glob -result {1 {missing: the SKY130 kit (*/nokit/libs.tech; set PDK_ROOT and PDK)}}

test tools-1.7 {no PYTHON_EXE, one that exits 0 without python, or one that fails, fails} -body {
    list [catch {exec env PYTHON_EXE= /bin/sh bin/check-tools 2>@1} a] [quiet $a] \
        [catch {exec env PYTHON_EXE=[auto_execok true] /bin/sh bin/check-tools 2>@1} b] [quiet $b] \
        [catch {exec env PYTHON_EXE=/bin/false /bin/sh bin/check-tools 2>@1} c] [quiet $c]
} -result {1 {missing: a python3 with the klayout module (set PYTHON_EXE to it)} 1 {missing: a python3 with the klayout module (set PYTHON_EXE to it)} 1 {missing: a python3 with the klayout module (set PYTHON_EXE to it)}}

test tools-2.1 {make test on a machine without parallel ends with the count line, and fails} -body {
    set d [machine maketest parallel]
    # A make test that got past the check would run the tests again inside this one.
    if {[lindex [check $d] 0] != 1} { error "the machine without parallel passes the tools check" }
    set rc [catch {exec env PATH=$d make --no-print-directory test 2>@1} out]
    list $rc [lrange [split [string trim [quiet $out]] \n] end-1 end]
} -result {1 {{missing: parallel (apt-get install parallel)} {tests: 0 passed, 1 failed}}}

cleanupTests
