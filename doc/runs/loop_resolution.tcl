# The loop bench at 100 points a decade against 400, on rr_opamp's extracted netlist.
# Usage: tclsh doc/runs/loop_resolution.tcl [JOBS]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set jobs [expr {$argc ? [lindex $argv 0] : 8}]
set out build/runs/loop_resolution
file delete -force $out

# The committed deck at eight points of the loop rows' extremes. signoff
# sim exits 1 where a row misses, so its runs are counted instead.
catch {exec signoff sim signoff/rr_opamp.toml loop --corner fs,sf --samples 0 \
    --at vcm=0.1,1.7 --at temp=27,125 -j $jobs --out $out >@ stdout 2>@ stderr}

# The same runs again at 400 points a decade
set init [file normalize $out/spice]
set points [lsort [glob -type d $out/spec/loop/*]]
if {[llength $points] != 8} { error "loop_resolution: [llength $points] runs in $out, not 8" }
foreach dir $points {
    set fh [open $dir/run.sp]
    set deck [read $fh]
    close $fh
    if {[regsub {ac dec 100 1 1e9} $deck {ac dec 400 1 1e9} deck] != 1} { error "loop_resolution: $dir/run.sp has no ac dec 100" }
    file mkdir $dir/dec400
    file copy -force $dir/cells.spice $dir/dec400/cells.spice
    set fh [open $dir/dec400/run.sp w]
    puts -nonewline $fh $deck
    close $fh
    cd $dir/dec400
    exec env SPICE_USERINIT_DIR=$init OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>@1
    cd $root
}

# Figures side by side
proc figures {path} {
    set r {}
    foreach line [split [exec tclsh bin/brs loop $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set r $k $v }
    }
    return $r
}
puts [format "%-26s %-8s %12s %12s %10s" point figure "100 a dec" "400 a dec" difference]
set worst {}
foreach dir $points {
    set a [figures $dir/loop.dat]
    set b [figures $dir/dec400/loop.dat]
    foreach k {ugf_mhz pm_deg gm_db} {
        set x [dict get $a $k]
        set y [dict get $b $k]
        set d [expr {$k eq "ugf_mhz" ? 100.0 * ($x - $y) / $y : $x - $y}]
        puts [format "%-26s %-8s %12.6g %12.6g %10.4f%s" [file tail $dir] $k $x $y $d [expr {$k eq "ugf_mhz" ? " %" : ""}]]
        if {![dict exists $worst $k] || abs($d) > [dict get $worst $k]} { dict set worst $k [expr {abs($d)}] }
    }
}
puts "largest differences: ugf [format %.4f [dict get $worst ugf_mhz]] %, pm [format %.4f [dict get $worst pm_deg]] deg, gain margin [format %.4f [dict get $worst gm_db]] dB"
