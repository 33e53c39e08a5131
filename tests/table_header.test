# A table slice whose header disagrees with its place or with the kit in
# use is refused, at the first lookup that reads it.
source [file join [file dirname [info script]] common.tcl]

set real [brs::table::root]

# A table root whose nfet tt 27 C folder links every real file but one,
# which is the real L_1.tsv with its text edited by map (or another file's).
proc planted {tag map {from L_1.tsv}} {
    set d [tmpdir table_header_$tag]
    set f $d/nfet_01v8/tt_27
    file mkdir $f
    foreach p [glob -directory $::real/nfet_01v8/tt_27 *] {
        if {[file tail $p] ne "L_1.tsv"} { file link -symbolic $f/[file tail $p] $p }
    }
    set fh [open $f/L_1.tsv w]
    puts -nonewline $fh [string map $map [readfile $::real/nfet_01v8/tt_27/$from]]
    close $fh
    set ::brs::table::root $d
    brs::table::forget
    return $d
}

proc lookup_error {} {
    set rc [catch {brs::table::lookup nfet_01v8 tt 27 1 0 0.9 0.6} m]
    set ::brs::table::root {}
    brs::table::forget
    list $rc $m
}

test table-header-1.1 {the real tables read} -body {
    lindex [list [catch {brs::table::lookup nfet_01v8 tt 27 1 0 0.9 0.6}]] 0
} -result 0

test table-header-1.2 {a file named L_1 holding the L 1.5 slice fails} -body {
    planted l15 {} L_1.5.tsv
    lookup_error
} -match glob -result {1 {table: */L_1.tsv says 'L 1.5' in its header, where its place and the kit in use give 'L 1' (make charz)}}

test table-header-1.3 {a slice headed with corner ss in the tt folder fails} -body {
    planted corner [list "# corner tt" "# corner ss"]
    lookup_error
} -match glob -result {1 {*says 'corner ss'*give 'corner tt'*}}

test table-header-1.4 {a slice made at another temperature fails} -body {
    planted temp [list "# temperature 27 degC" "# temperature 125 degC"]
    lookup_error
} -match glob -result {1 {*says 'temperature 125 degC'*}}

test table-header-1.5 {a slice made from another section of the kit fails} -body {
    planted model [list "section tt" "section ff"]
    lookup_error
} -match glob -result {1 {*says 'model * section ff'*}}

test table-header-1.6 {a slice made for another device fails} -body {
    planted device [list "sky130_fd_pr__nfet_01v8" "sky130_fd_pr__pfet_01v8"]
    lookup_error
} -match glob -result {1 {*says 'device sky130_fd_pr__pfet_01v8'*}}

cleanupTests
