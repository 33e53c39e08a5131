# The characteriser's job, its acceptance of a run, and the table reader.
source [file join [file dirname [info script]] common.tcl]

# A small grid that runs in under a second: two temperatures, two L, two VSB.
proc small_grid {} {
    set g [brs::charz::default_grid]
    dict set g temps {-40 27}
    dict set g L {1 2}
    dict set g vsb {0 0.2}
    dict set g vgs_step 0.3
    dict set g wf {1 20}
    return $g
}

# One good small job; each acceptance case starts from a copy of its run folder.
set small [tmpdir charz-small]
brs::charz::job nfet_01v8 tt $small [small_grid]
set goodrun [file join $small run good]
file mkdir $goodrun
file copy [file join $small run nfet_01v8_tt deck.sp] $goodrun
proc ngspice_in {dir} { exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2> run.err} sh $dir }
ngspice_in $goodrun

proc run_copy {tag} {
    set d [tmpdir charz-$tag]
    foreach f [glob -directory $::goodrun *] { file copy $f $d }
    return $d
}

proc accept_in {run} {
    set out [file join $run tables]
    brs::charz::accept $run nfet_01v8 tt $out [small_grid] ngspice-45
    return $out
}

proc edit {path map} {
    set text [readfile $path]
    set new [string map $map $text]
    if {$new eq $text} { error "edit: nothing to change in $path" }
    set fh [open $path w]; puts -nonewline $fh $new; close $fh
}

proc replace_line {path pattern with} {
    set lines [split [readfile $path] \n]
    set i [lsearch -regexp $lines $pattern]
    if {$i < 0} { error "replace_line: no line matches $pattern in $path" }
    set fh [open $path w]; puts -nonewline $fh [join [lreplace $lines $i $i {*}$with] \n]; close $fh
}

test charz-1.1 {a small job writes one table per L, with the header the readers need} -body {
    set t [readfile [file join $small nfet_01v8 tt_-40 L_2.tsv]]
    set miss {}
    foreach key {device corner temperature W0 L vsb vds vgs units ngspice model columns} {
        if {![regexp "(?n)^# $key " $t]} { lappend miss $key }
    }
    list $miss [regexp {(?n)^# units .*ID_W A/um} $t] [regexp {(?n)^# ngspice ngspice-45$} $t] \
        [regexp {(?n)^# temperature -40 degC$} $t] \
        [lsort [glob -tails -directory [file join $small nfet_01v8 tt_27] *]]
} -result {{} 1 1 1 {L_1.tsv L_2.tsv Wf_1 Wf_20}}

test charz-1.2 {the accepted run of the good deck writes the same tables as the job} -body {
    set out [accept_in [run_copy ok]]
    set same 1
    foreach f [glob -directory [file join $small nfet_01v8 tt_27] -tails L_*.tsv] {
        if {[readfile [file join $small nfet_01v8 tt_27 $f]] ne [readfile [file join $out nfet_01v8 tt_27 $f]]} { set same 0 }
    }
    set same
} -result 1

test charz-1.3 {a job with an L that has no model exits non-zero, naming the job, and leaves no table (L4)} -body {
    set out [tmpdir charz-badl]
    set rc [catch {exec tclsh bin/brs charz-job nfet_01v8 tt --out $out --temps 27 --L {1 0.1} --vsb 0 --vgs-step 0.6 --wf {} 2>@1} msg]
    list $rc [string match "*job nfet_01v8_tt failed*" $msg] [glob -nocomplain -directory $out nfet_01v8/*/*.tsv]
} -result {1 1 {}}

test charz-1.4 {a kit named nokit fails with a clear message} -body {
    set out [tmpdir charz-nokit]
    set rc [catch {exec env PDK=nokit tclsh bin/brs charz-job nfet_01v8 tt --out $out 2>@1} msg]
    list $rc [string match "*no model library at */nokit/*(kit 'nokit')*" $msg]
} -result {1 1}

test charz-1.5 {a corner the kit's library does not hold fails with a clear message} -body {
    set out [tmpdir charz-nocorner]
    set rc [catch {exec tclsh bin/brs charz-job nfet_01v8 xx --out $out 2>@1} msg]
    list $rc [string match "*has no corner 'xx'*" $msg]
} -result {1 1}

test charz-1.6 {the job list is ten shell commands, one per device and corner} -body {
    set lines [split [string trim [exec tclsh bin/brs charz --list --out build/tests/charz-list]] \n]
    list [llength $lines] [llength [lsearch -all $lines "env PDK_ROOT=* tclsh */bin/brs charz-job * --out */build/tests/charz-list"]] \
        [lmap l $lines {lindex $l end-3}] [lmap l $lines {lindex $l end-2}]
} -result {10 10 {nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8} {tt ss ff sf fs tt ss ff sf fs}}

test charz-1.7 {a VDS grid without the width rows' 0.1 and 0.9 V runs when no width rows are asked} -body {
    set out [tmpdir charz-vds-nowf]
    exec tclsh bin/brs charz-job nfet_01v8 tt --out $out --temps 27 --L 1 --vsb 0 --vgs-step 0.6 --vds {0.005 0.03 0.5} --wf {} 2>@1
    set t [readfile [file join $out nfet_01v8 tt_27 L_1.tsv]]
    list [lsort -unique -real [lmap line [split $t \n] {
        expr {[regexp {^[0-9]} $line] ? [lindex $line 2] : [continue]}}]] \
        [glob -nocomplain -directory [file join $out nfet_01v8 tt_27] Wf_*]
} -result {{0.005 0.03 0.5} {}}

test charz-1.8 {the same grid with width rows asked still fails on their missing VDS} -body {
    set out [tmpdir charz-vds-wf]
    list [catch {exec tclsh bin/brs charz-job nfet_01v8 tt --out $out --temps 27 --L 1 --vsb 0 --vgs-step 0.6 --vds {0.005 0.03 0.5} --wf 1 2>@1} msg] \
        [string match "*width-row VDS 0.1 is not on the VDS grid*" $msg]
} -result {1 1}

# Stamps: the small job's tables in a folder of their own, stamped as make stamps them.

proc stamped {tag} {
    set out [tmpdir charz-stamp-$tag]
    file copy [file join $::small nfet_01v8] $out
    file mkdir [file join $out run]
    file copy [file join $::small run nfet_01v8_tt tables.txt] [file join $out run nfet_01v8_tt.done]
    return $out
}

proc stamp_of {out} { file join $out run nfet_01v8_tt.done }

proc check_in {out} { list [brs::charz::check_stamps $out] [file exists [stamp_of $out]] }

test charz-1.9 {a job records each table it wrote with its size} -body {
    set lines [split [string trim [readfile [file join $small run nfet_01v8_tt tables.txt]]] \n]
    set tables [lsort [glob -directory $small nfet_01v8/*/*.tsv nfet_01v8/*/*/*.tsv]]
    set sizes [lmap t $tables {
        set rel [file join {*}[lrange [file split $t] [llength [file split $small]] end]]
        list $rel [file size $t]
    }]
    list [lindex $lines 0] [lindex $lines end] [expr {[lsort [lmap l [lrange $lines 1 end-1] {split $l \t}]] eq $sizes}]
} -result {{# brs charz tables of nfet_01v8_tt} {# end of 12 tables} 1}

test charz-1.10 {intact tables keep their stamp, and a stray file beside them does not matter} -body {
    set out [stamped intact]
    set fh [open [file join $out nfet_01v8 tt_27 notes.txt] w]; puts $fh stray; close $fh
    check_in $out
} -result {{} 1}

test charz-1.11 {a table cut short removes its job's stamp, naming the table} -body {
    set out [stamped short]
    set fh [open [file join $out nfet_01v8 tt_27 L_1.tsv] r+]; chan truncate $fh 5000; close $fh
    check_in $out
} -match glob -result {{{charz: remaking nfet_01v8_tt: */charz-stamp-short/nfet_01v8/tt_27/L_1.tsv is 5000 bytes, the job wrote 24*}} 0}

test charz-1.12 {a table missing removes its job's stamp, naming the table} -body {
    set out [stamped missing]
    file delete [file join $out nfet_01v8 tt_-40 Wf_20 L_2.tsv]
    check_in $out
} -match glob -result {{{charz: remaking nfet_01v8_tt: */charz-stamp-missing/nfet_01v8/tt_-40/Wf_20/L_2.tsv is missing}} 0}

test charz-1.13 {a garbled record removes the stamp, whatever the garble} -body {
    lmap {how script} {
        size {lset lines 3 [regsub {\t[0-9]+$} [lindex $lines 3] "\tx12"]}
        dropped {set lines [lreplace $lines 2 2]}
        cut {set lines [lrange $lines 0 5]}
        other {lset lines 0 "# brs charz tables of pfet_01v8_tt"}
        absolute {lset lines 3 "/[lindex $lines 3]"}
    } {
        set out [stamped garbled-$how]
        set lines [split [string trim [readfile [stamp_of $out]]] \n]
        eval $script
        set fh [open [stamp_of $out] w]; puts $fh [join $lines \n]; close $fh
        lassign [check_in $out] said kept
        list $how [regsub {.*nfet_01v8_tt.done } [join $said] {}] $kept
    }
} -result {{size {line 4 is not a table and its size} 0} {dropped {records 11 tables where its end line says 12} 0} {cut {has no end line (cut short)} 0} {other {does not start with the record of nfet_01v8_tt} 0} {absolute {line 4 is not a table and its size} 0}}

test charz-1.14 {a stamp from before the record, empty, is removed once} -body {
    set out [stamped old]
    close [open [stamp_of $out] w]
    list [check_in $out] [llength [brs::charz::check_stamps $out]]
} -match glob -result {{{{charz: remaking nfet_01v8_tt: its stamp */nfet_01v8_tt.done holds no record of the tables (a stamp from before the record)}} 0} 0}

test charz-1.15 {a stamp that cannot be read fails the check} -body {
    set out [stamped unreadable]
    file delete [stamp_of $out]
    file mkdir [stamp_of $out]
    list [catch {brs::charz::check_stamps $out} msg] [string match "*nfet_01v8_tt.done*" $msg]
} -result {1 1}

test charz-1.16 {make remakes the job whose table was cut short, and only that job} -body {
    set out [tmpdir charz-make]
    set script [list lappend auto_path [file join $::root tcl]]\n
    append script "package require brs\n"
    append script [list brs::charz::run_all $out 4 {--temps 27 --L 1 --vsb 0 --vgs-step 0.6 --wf 1}]
    set first [exec tclsh << $script 2>@1]
    set table [file join $out nfet_01v8 tt_27 L_1.tsv]
    set size [file size $table]
    set fh [open $table r+]; chan truncate $fh 500; close $fh
    set second [exec tclsh << $script 2>@1]
    set third [exec tclsh << $script 2>@1]
    list [llength [regexp -all -inline {brs: job \S+ done} $first]] \
        [regexp -all -inline {charz: remaking \S+|brs: job \S+ done} $second] \
        [expr {[file size $table] == $size}] \
        [regexp -all -inline {charz: remaking \S+|brs: job \S+ done} $third]
} -result {10 {{charz: remaking nfet_01v8_tt:} {brs: job nfet_01v8_tt done}} 1 {}}

# Acceptance: each trap of design review O2 and L4, and each way a run can be short.

test charz-2.1 {a deck that sets no temperature after reset is refused: its -40 degC slices ran at 27 (O2)} -body {
    set run [run_copy notemp]
    set deck [file join $run deck.sp]
    set lines [lsearch -all -inline -not -regexp [split [readfile $deck] \n] {^option temp=}]
    set fh [open $deck w]; puts $fh [join $lines \n]; close $fh
    file delete {*}[glob -directory $run data_*.txt]
    ngspice_in $run
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*slice 'main -40 1 0 5' ran at 27 degC}}

test charz-2.2 {a slice with no model keeps the last plot: the deck's own failure is refused (L4)} -body {
    set run [run_copy nomodel]
    edit [file join $run deck.sp] {{foreach lv 1 2} {foreach lv 1 0.1}}
    file delete {*}[glob -directory $run data_*.txt]
    ngspice_in $run
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*run.*: *}}

test charz-2.3 {a slice that reports the plot of the slice before is refused} -body {
    set run [run_copy oldplot]
    edit [file join $run run.log] {{brs_slice main -40 1 0.2 5 dc2} {brs_slice main -40 1 0.2 5 dc1}}
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*slice 'main -40 1 0.2 5' is plot dc1 again, not a new plot}}

test charz-2.4 {a slice that appears twice is refused} -body {
    set run [run_copy twice]
    edit [file join $run run.log] {{brs_slice main -40 1 0.2 5} {brs_slice main -40 1 0 5}}
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*slice 'main -40 1 0 5' where 'main -40 1 0.2 5' was planned}}

test charz-2.5 {a data file one slice short is refused} -body {
    set run [run_copy short]
    set path [file join $run data_27.txt]
    set text [readfile $path]
    set last [string last "\n v-sweep" $text]
    set fh [open $path w]; puts -nonewline $fh [string range $text 0 $last]; close $fh
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*data_27.txt holds 15 slices, the grid has 16}}

test charz-2.6 {a slice one row short is refused} -body {
    set run [run_copy row]
    replace_line [file join $run data_27.txt] {^ 3\.0+e-01 } {}
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*slice 'main 27 1 0 5' has 139 rows, the grid has 140}}

test charz-2.7 {a field that is not a number is refused} -body {
    set run [run_copy nan]
    set path [file join $run data_27.txt]
    set lines [split [readfile $path] \n]
    set row [lindex $lines 2]
    lset lines 2 [lreplace $row 4 4 nan]
    set fh [open $path w]; puts -nonewline $fh [join $lines \n]; close $fh
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*slice 'main 27 1 0 5' row 1: a field is not a finite number*}}

test charz-2.8 {a log that holds "ignored" is refused though every slice is there} -body {
    set run [run_copy ignored]
    set fh [open [file join $run run.log] a]; puts $fh "    Command 'alterparam' ignored"; close $fh
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*run.log:*ignored}}

test charz-2.11 {a slice whose dc did not run, left on the const plot, is refused} -body {
    set run [run_copy const]
    set path [file join $run run.log]
    set text [regsub {brs_slice main 27 2 0 5 dc[0-9]+} [readfile $path] {brs_slice main 27 2 0 5 const}]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*slice 'main 27 2 0 5' ran on no dc plot (plot const)}}

test charz-2.12 {an "Error" on ngspice's stderr is refused, and so is a run with no stderr file} -body {
    set run [run_copy stderr]
    set fh [open [file join $run run.err] a]; puts $fh "Error: no such vector vsb"; close $fh
    set a [list [catch {accept_in $run} msg] $msg]
    set run [run_copy noerr]
    file delete [file join $run run.err]
    list $a [catch {accept_in $run} msg] $msg
} -match glob -result {{1 {*run.err: Error: no such vector vsb}} 1 {no run.err in *}}

test charz-2.13 {a slice whose L or W read back differs from its label is refused} -body {
    lmap {field value want} {8 1.5 {ran at L 1.5} 9 4 {ran at W 4}} {
        set run [run_copy readback]
        set path [file join $run run.log]
        set lines [split [readfile $path] \n]
        set i [lsearch -glob $lines "brs_slice main 27 2 0 5 *"]
        set mk [regexp -all -inline {\S+} [lindex $lines $i]]
        lset lines $i [join [lreplace $mk $field $field $value]]
        set fh [open $path w]; puts -nonewline $fh [join $lines \n]; close $fh
        list [catch {accept_in $run} msg] [string match "*slice 'main 27 2 0 5' $want" $msg]
    }
} -result {{1 1} {1 1}}

test charz-2.9 {a refused run leaves no table, not even the slices that passed} -body {
    set run [run_copy partial]
    replace_line [file join $run data_27.txt] {^ 3\.0+e-01 } {}
    catch {accept_in $run}
    glob -nocomplain -directory [file join $run tables] */*/*.tsv* */*/*/*.tsv*
} -result {}

test charz-2.10 {a bulk source turned the wrong way is refused: its VSB reads back with the wrong sign} -body {
    set run [run_copy bulksign]
    edit [file join $run deck.sp] {{Vb 0 b 0} {Vb b 0 0}}
    file delete {*}[glob -directory $run data_*.txt]
    ngspice_in $run
    list [catch {accept_in $run} msg] $msg
} -match glob -result {1 {*slice 'main -40 1 0.2 5' ran at VSB -0.2}}

# The reader: the small tables of the job above are the job's own output.

proc small_table {} { file join $::small nfet_01v8 tt_27 L_1.tsv }

proc broken {tag script} {
    set d [tmpdir charz-broken-$tag]
    set path [file join $d L_1.tsv]
    set lines [split [string trimright [readfile [small_table]] \n] \n]
    set lines [apply [list lines $script] $lines]
    set fh [open $path w]; puts $fh [join $lines \n]; close $fh
    brs::table::forget
    return $path
}

test charz-3.1 {a truncated slice fails, naming the table} -body {
    set p [broken truncated {lrange $lines 0 end-5}]
    list [catch {brs::table::load $p} msg] $msg
} -match glob -result {1 {table: */L_1.tsv holds * fields in * rows, its grid needs 280 rows of 10 (truncated or a column missing)}}

test charz-3.2 {a field that is not a number fails, naming the line} -body {
    set p [broken text {lset lines 30 [lreplace [lindex $lines 30] 5 5 x12]; set lines}]
    list [catch {brs::table::load $p} msg] $msg
} -match glob -result {1 {table: */L_1.tsv line 31: a field is not a number:*x12*}}

test charz-3.3 {a missing column fails} -body {
    set p [broken column {lmap l $lines {expr {[string index $l 0] eq "#" ? $l : [join [lrange [split $l \t] 0 8] \t]}}}]
    list [catch {brs::table::load $p} msg] $msg
} -match glob -result {1 {table: */L_1.tsv holds * fields in 280 rows, its grid needs 280 rows of 10*}}

test charz-3.4 {a missing header line fails} -body {
    set p [broken header {lsearch -all -inline -not -glob $lines {# vds *}}]
    list [catch {brs::table::load $p} msg] $msg
} -match glob -result {1 {table: */L_1.tsv has no '# vds' line in its header}}

test charz-3.5 {a row off its header's grid fails} -body {
    set p [broken grid {lset lines 20 [lreplace [lindex $lines 20] 3 3 0.31]; set lines}]
    list [catch {brs::table::load $p} msg] $msg
} -match glob -result {1 {table: */L_1.tsv line 21 is off the grid of its header*}}

proc with_small {script} {
    set brs::table::root $::small
    brs::table::forget
    set rc [catch {uplevel 1 $script} r]
    set brs::table::root {}
    brs::table::forget
    return -code $rc $r
}

proc row_of {l vsb vds vgs} {
    foreach line [split [readfile [file join $::small nfet_01v8 tt_27 L_$l.tsv]] \n] {
        if {[string index $line 0] eq "#" || $line eq ""} continue
        lassign [split $line \t] rl rv rd rg
        if {$rv == $vsb && $rd == $vds && $rg == $vgs} { return [split $line \t] }
    }
    error "no row $l $vsb $vds $vgs"
}

test charz-3.6 {on a grid point the lookup returns the table's row} -body {
    with_small {
        set r [brs::table::lookup nfet_01v8 tt 27 2 0.2 0.5 0.9]
        set t [row_of 2 0.2 0.5 0.9]
        set err 0
        foreach c {ID_W GM_ID GDS_ID FT CGG_W VTH} k {4 5 6 7 8 9} {
            set err [expr {max($err, abs([dict get $r $c] / [lindex $t $k] - 1))}]
        }
        expr {$err < 1e-9}
    }
} -result 1

test charz-3.7 {halfway in VGS, ID/W is the geometric mean and gm/ID the mean of its neighbours} -body {
    with_small {
        set r [brs::table::lookup nfet_01v8 tt 27 1 0 0.9 0.45]
        set a [row_of 1 0 0.9 0.3]; set b [row_of 1 0 0.9 0.6]
        list [expr {abs([dict get $r ID_W] / sqrt([lindex $a 4] * [lindex $b 4]) - 1) < 1e-9}] \
            [expr {abs([dict get $r GM_ID] / (([lindex $a 5] + [lindex $b 5]) / 2) - 1) < 1e-9}]
    }
} -result {1 1}

test charz-3.8 {between two L slices the weight is linear in log(L), in either order of the neighbours} -body {
    with_small {
        set l [expr {sqrt(2.0)}]
        set r [brs::table::lookup nfet_01v8 tt 27 $l 0 0.9 0.6]
        set a [row_of 1 0 0.9 0.6]; set b [row_of 2 0 0.9 0.6]
        set want [expr {sqrt([lindex $a 4] * [lindex $b 4])}]
        list [expr {abs([dict get $r ID_W] / $want - 1) < 1e-9}] [expr {[lindex $a 4] != [lindex $b 4]}]
    }
} -result {1 1}

test charz-3.9 {a query outside the grid is an error, not a clamp} -body {
    with_small {
        lmap q {{2.5 0 0.9 0.6} {1 0.3 0.9 0.6} {1 0 1.9 0.6} {1 0 0.9 -0.01} {0.9 0 0.9 0.6}} {
            set rc [catch {brs::table::lookup nfet_01v8 tt 27 {*}$q} msg]
            list $rc [string match "table: * is outside the grid*" $msg]
        }
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test charz-3.10 {a corner or temperature with no table is a clear error} -body {
    with_small {
        set a [list [catch {brs::table::lookup nfet_01v8 ss 27 1 0 0.9 0.6} msg] $msg]
        set b [list [catch {brs::table::lookup nfet_01v8 tt 125 1 0 0.9 0.6} msg] $msg]
        list $a $b
    }
} -match glob -result {{1 {table: no table for nfet_01v8 at corner 'ss', 27 degC under *}} {1 {table: no table for nfet_01v8 at corner 'tt', 125 degC under *}}}

test charz-3.11 {a finger width outside the width rows is an error, never an extrapolation} -body {
    with_small {
        set a [catch {brs::table::lookup nfet_01v8 tt 27 1 0 0.9 0.6 0.9} m1]
        set b [catch {brs::table::lookup nfet_01v8 tt 27 1 0 0.9 0.6 21} m2]
        list $a [string match "*outside the width rows (1 to 20 um)*" $m1] $b $m2
    }
} -result {1 1 1 {table: finger width 21 is outside the width rows (1 to 20 um)}}

test charz-3.14 {on the built tables a pfet finger of 60 um is refused, 50 um is read (R3.3)} -body {
    brs::table::forget
    set a [catch {brs::table::lookup pfet_01v8 tt 27 1 0 0.9 0.81 60} m]
    set b [catch {brs::table::lookup pfet_01v8 tt 27 1 0 0.9 0.81 50} r]
    list $a $m $b
} -result {1 {table: finger width 60 is outside the width rows (0.5 to 50 um)} 0}

test charz-3.12 {at a width row, the lookup returns that row's table; the correction is exact there} -body {
    with_small {
        set r [brs::table::lookup nfet_01v8 tt 27 1 0 0.9 0.6 20]
        set d [brs::table::at nfet_01v8 tt 27 1 0 0.9 0.6 20]
        expr {abs([dict get $r ID_W] / [dict get $d ID_W] - 1) < 1e-9 && abs([dict get $r VTH] - [dict get $d VTH]) < 1e-9}
    }
} -result 1

test charz-3.13 {outside the rows' VDS the width correction is held at their edge and the row says so} -body {
    with_small { dict get [brs::table::lookup nfet_01v8 tt 27 1 0 1.5 0.6 20] held }
} -result VDS

cleanupTests
