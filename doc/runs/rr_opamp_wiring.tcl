# rr_opamp's loop at one point on its extraction, with the wiring capacitance of one net at a time taken out.
# Usage: tclsh doc/runs/rr_opamp_wiring.tcl [CORNER TEMP VCM [NET ...]]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
lassign [expr {$argc >= 3 ? $argv : {sf 27 1.7}}] corner temp vcm
set nets [expr {$argc > 3 ? [lrange $argv 3 end] : {gatea gaten gatep foldn2 foldn1 out lower upper}}]
set out build/runs/rr_opamp_wiring
file delete -force $out

# The extracted run at the point; signoff sim exits 1 where a row misses
catch {exec signoff sim signoff/rr_opamp.toml loop --corner $corner --samples 0 \
    --at vcm=$vcm --at temp=$temp -j 1 --out $out 2>@ stderr}
set dirs [glob -nocomplain -type d $out/spec/loop/*]
if {[llength $dirs] != 1} { error "rr_opamp_wiring: [llength $dirs] loop runs in $out, not one" }
set dir [lindex $dirs 0]
set init [file normalize $out/spice]
set fh [open $dir/cells.spice]
set cells [split [read $fh] \n]
close $fh

# A variant's netlist, run in a folder of its own
proc figures {name lines} {
    global dir init root
    set d $dir/$name
    file mkdir $d
    file copy -force $dir/run.sp $d/run.sp
    set fh [open $d/cells.spice w]
    puts $fh [join $lines \n]
    close $fh
    cd $d
    exec env SPICE_USERINIT_DIR=$init OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>@1
    cd $root
    set r {}
    foreach line [split [exec tclsh bin/brs loop $d/loop.dat] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set r $k $v }
    }
    return $r
}

# The net a piece of the extraction belongs to
proc net {node} { lindex [split [string map {__ \x01} $node] \x01] 0 }

proc row {name r} {
    puts [format "%-22s %10.4f %8.2f %8.3f" $name [dict get $r ugf_mhz] [dict get $r pm_deg] [dict get $r gm_db]]
}
puts "loop at $corner, $temp C, VCM $vcm V"
puts [format "%-22s %10s %8s %8s" netlist ugf_MHz pm_deg gm_dB]
row extracted [figures extracted $cells]
row "no wiring capacitor" [figures no_wiring [lsearch -all -inline -not -glob $cells Cw*]]
foreach n $nets {
    set kept [lmap line $cells {
        if {[string match Cw* $line] && $n in [list [net [lindex $line 1]] [net [lindex $line 2]]]} continue
        set line
    }]
    row "without $n's" [figures no_$n $kept]
}
set fh [open blocks/rr_opamp/rr_opamp.spice]
row schematic [figures schematic [split [read $fh] \n]]
close $fh
