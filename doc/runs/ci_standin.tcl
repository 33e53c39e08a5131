# Writes a stand-in of rr_opamp's extracted netlist over its schematic, for the 2-core CI time (doc/benchmarks.md).
# tclsh doc/runs/ci_standin.tcl DUMMIES CAPS: adds DUMMIES shorted dummy
# FETs and CAPS wiring capacitors of 1 fF between the cell's nets, the
# instance count that the layout is planned to add (design review B4).
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv dummies caps
foreach v [list $dummies $caps] {
    if {![string is integer -strict $v] || $v < 0} { error "ci_standin: give two counts, dummies and capacitors" }
}
set path [file join $root blocks rr_opamp rr_opamp.spice]
set fh [open $path]; set lines [split [read $fh] \n]; close $fh
set nets {}
foreach line $lines {
    if {![string match X* $line]} continue
    set count [expr {[string match *cap_mim* $line] ? 2 : 4}]
    foreach n [lrange $line 1 $count] { if {$n ni $nets} { lappend nets $n } }
}
set k [lsearch -exact $lines .ends]
if {$k < 0} { error "ci_standin: $path has no .ends" }
set add {}
for {set i 0} {$i < $dummies} {incr i} {
    if {$i % 2} {
        lappend add "Xstandin_dummy_$i vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5"
    } else {
        lappend add "Xstandin_dummy_$i vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5"
    }
}
set n [llength $nets]
for {set i 0} {$i < $caps} {incr i} {
    set a [lindex $nets [expr {$i % $n}]]
    set b [lindex $nets [expr {($i * 7 + 3) % $n}]]
    if {$a eq $b} { set b vss }
    lappend add "Cstandin_$i $a $b 1f"
}
set fh [open $path w]
puts $fh [join [concat [lrange $lines 0 $k-1] $add [lrange $lines $k end]] \n]
close $fh
puts "ci_standin: $path now holds $dummies dummies and $caps capacitors more"
