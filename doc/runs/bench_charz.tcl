# Figures of the characteriser and the table reader, written to doc/benchmarks.md.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs
cd $root
set runs 3
set bench [file join $root build bench]

proc median {xs} { lindex [lsort -real $xs] [expr {[llength $xs] / 2}] }
proc spread {xs} { list [tcl::mathfunc::min {*}$xs] [median $xs] [tcl::mathfunc::max {*}$xs] }

# Wall seconds and peak resident memory (KiB) of the largest single process,
# from GNU time, and the peak of the summed memory of all ngspice and tclsh
# processes, sampled every 0.2 s.
proc timed {cmd} {
    set tf [file join $::bench time.txt]
    set pid [exec /usr/bin/time -f "%e %M" -o $tf {*}$cmd > [file join $::bench last.log] 2>@1 &]
    set sum 0
    while {[file exists /proc/$pid]} {
        catch {
            set s 0
            foreach r [exec ps -C ngspice,tclsh -o rss=] { incr s $r }
            if {$s > $sum} { set sum $s }
        }
        after 200
        catch {exec kill -0 $pid}
        if {![catch {exec ps -p $pid -o stat=} st] && [string match Z* $st]} break
    }
    while {![file exists $tf] || [file size $tf] == 0} { after 100 }
    after 100
    set fh [open $tf]; set t [read $fh]; close $fh
    if {[llength [lindex [split [string trim $t] \n] end]] != 2} { error "bench: time printed '$t' for $cmd" }
    lassign [lindex [split [string trim $t] \n] end] wall peak
    if {[string match "*Command exited with non-zero status*" $t]} { error "bench: $cmd failed, see build/bench/last.log" }
    return [list $wall $peak $sum]
}

proc many {n cmd {before {}}} {
    set walls {}; set peaks {}; set sums {}
    for {set i 0} {$i < $n} {incr i} {
        if {$before ne ""} { uplevel #0 $before }
        lassign [timed $cmd] w p s
        lappend walls $w; lappend peaks $p; lappend sums $s
    }
    return [list $walls $peaks $sums]
}

file delete -force $bench
file mkdir $bench
set figures {}

# One device, corner and temperature on 5 L, 3 VSB, 181 VGS and 73 VDS
set vds 0.01
for {set i 1} {$i <= 72} {incr i} { lappend vds [format %g [expr {$i * 0.025}]] }
set one [list taskset -c 0 tclsh bin/brs charz-job nfet_01v8 tt --out [file join $bench one] \
    --temps 27 --L {0.15 0.5 1 2 8} --vsb {0 0.6 1.2} --vgs-step 0.01 --vds $vds --wf {}]
lassign [many $runs $one] walls peaks
dict set figures one [list "one device, corner and temperature on 5 L x 3 VSB x 181 VGS x 73 VDS, one core (taskset -c 0)" "7 s" {*}[spread $walls] s]
dict set figures one_peak [list "peak memory of that job, largest process" "" {*}[spread [lmap p $peaks {expr {$p / 1024}}]] MiB]

# All 30 tables, on 8 cores and on 2
set all8 [list tclsh bin/brs charz --out [file join $bench all] --cores 8]
lassign [many $runs $all8 [list file delete -force [file join $bench all]]] walls peaks sums
dict set figures all8 [list "all 30 tables, 8 cores (make -j 8)" "2 min" {*}[spread $walls] s]
dict set figures peak [list "peak memory of that run, largest single process" "4 GiB" {*}[spread [lmap p $peaks {expr {$p / 1024}}]] MiB]
dict set figures peaksum [list "peak memory of that run, all its processes together" "4 GiB" {*}[spread [lmap p $sums {expr {$p / 1024}}]] MiB]
set du [lindex [exec du -sk --exclude=run [file join $bench all]] 0]
dict set figures disk [list "all tables on disk (du, run folders left out)" "1 GB" {*}[lrepeat 3 [format %.0f [expr {$du * 1024 / 1e6}]]] MB]

set all2 [list taskset -c 0,1 tclsh bin/brs charz --out [file join $bench all]]
lassign [many $runs $all2 [list file delete -force [file join $bench all]]] walls
dict set figures all2 [list "all 30 tables, 2 cores (taskset -c 0,1)" "" {*}[spread $walls] s]

# Reading: two L slices, then one lookup between them
set brs::table::root [file join $bench all]
set loads {}
for {set i 0} {$i < 5} {incr i} {
    brs::table::forget
    set t0 [clock microseconds]
    brs::table::load [file join $bench all nfet_01v8 tt_27 L_1.tsv]
    brs::table::load [file join $bench all nfet_01v8 tt_27 L_1.5.tsv]
    lappend loads [expr {([clock microseconds] - $t0) / 1e6}]
}
dict set figures load [list "loading two L slices" "0.5 s" {*}[spread $loads] s]
foreach {key wf what} {lookup {} "one interpolated lookup (two slices loaded)" lookupwf 30 "one lookup at a 30 um finger (width correction)"} {
    set ts {}
    for {set i 0} {$i < 5} {incr i} {
        lappend ts [expr {[lindex [time {brs::table::lookup nfet_01v8 tt 27 1.2 0.3 0.75 0.613 {*}$wf} 200] 0] / 1000.0}]
    }
    dict set figures $key [list $what "10 ms" {*}[spread $ts] ms]
}

# The model load: a .lib line against the section's own lines, one op each
set op {XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1} 
foreach {key head} [list lib [list [brs::spice::lib_line tt]] section [brs::charz::lib_section_lines tt]] {
    set dir [file join $bench load_$key]
    file mkdir $dir
    set fh [open [file join $dir deck.sp] w]
    puts $fh [join [list "* model load" {*}$head $op "Vg g 0 0.5" "Vd d 0 0.5" .control op "print @m.xm1.msky130_fd_pr__nfet_01v8\[id\]" .endc .end] \n]
    close $fh
    set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
    set log [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $dir]
    regexp {\[id\] = (\S+)} $log -> id($key)
    lassign [many $runs [list sh -c "cd $dir && exec ngspice -b deck.sp"]] walls
    dict set figures load_$key [list "ngspice, one op after [expr {$key eq "lib" ? "the line `.lib FILE tt`" : "the tt section's own lines"}]" "" {*}[spread $walls] s]
}
if {$id(lib) != $id(section)} { error "bench: the two loads give different ops: $id(lib) and $id(section)" }

# The page
set cpu [string trim [lindex [split [exec sh -c {grep -m1 "model name" /proc/cpuinfo}] :] 1]]
set cores [exec env -u OMP_NUM_THREADS nproc]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set run "`make bench-charz` of $date on $cores cores ($cpu), $runs runs a figure"
set lines [list "<!-- generated by doc/runs/bench_charz.tcl (make bench-charz); do not edit -->" \
    "# Benchmarks" "" \
    "## Characterisation and table reading" "" \
    "Every figure below comes from one run, $run. Times are wall times of the whole command from the shell, by GNU time; loading and lookup are timed inside tclsh with the operating system's file cache warm. The figure to quote is the median." "" \
    "| Figure | Target | Min | Median | Max | Unit | Met |" "|---|---|---|---|---|---|---|"]
set misses {}
foreach key [dict keys $figures] {
    lassign [dict get $figures $key] what target lo mid hi unit
    set met ""
    if {$target ne ""} {
        lassign $target tv tu
        set scale [dict get {s 1 min 60 ms 1 MiB 1 GiB 1024 GB 1000} $tu]
        set limit [expr {$tv * $scale}]
        set ok [expr {$mid <= $limit}]
        set met [expr {$ok ? "yes" : "no"}]
        if {!$ok} { lappend misses "charz:bench:$key  $what: median $mid $unit against $target" }
    }
    lappend lines "| $what | $target | [format %.3g $lo] | [format %.3g $mid] | [format %.3g $hi] | $unit | $met |"
}
lappend lines "" "A job's deck writes the corner's section of the kit's combined library, its includes made absolute, in place of the line `.lib FILE CORNER`. The two give the same drain current in the op above ($id(lib) A), and the last two rows show what the section's lines save on every job."
# The CI time comes from clean-clone runs that this script does not make;
# its section is kept beside it and carried over whole.
set ci [file join $root doc runs ci_time.md]
if {![file readable $ci]} { error "bench: cannot read $ci, the CI time section" }
set fh [open $ci]; set citext [string trimright [read $fh]]; close $fh
lappend lines "" $citext
set fh [open [file join $root doc benchmarks.md] w]; puts $fh [join $lines \n]; close $fh
puts [join $lines \n]
foreach m $misses { puts "missed: $m" }
