# rr_opamp sized again with changed settings of currents.tcl, drawn, extracted and run on signoff's benches.
# Usage: tclsh doc/runs/rr_opamp_layout_variant.tcl NAME [SETTING=VALUE ...] [--jobs=N] [--benches=B,B] [--samples=N]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set jobs [exec nproc]
set benches {loop quiescent}
set samples 0
set settings {}
set name [lindex $argv 0]
if {$name eq "" || [string match -* $name]} {
    puts stderr "usage: tclsh doc/runs/rr_opamp_layout_variant.tcl NAME \[SETTING=VALUE ...\] \[--jobs=N\] \[--benches=B,B\] \[--samples=N\]"
    exit 2
}
foreach a [lrange $argv 1 end] {
    if {[regexp {^--jobs=(\d+)$} $a -> jobs]} continue
    if {[regexp {^--benches=(.+)$} $a -> b]} { set benches [split $b ,]; continue }
    if {[regexp {^--samples=(\d+)$} $a -> samples]} continue
    if {[regexp {^([a-z_]+)=(\S+)$} $a -> k v]} { lappend settings $k $v; continue }
    error "unknown argument '$a'"
}

# The committed sources in a folder of their own, sharing the tables
set dir [file join $root build runs layout_$name]
file delete -force $dir
file mkdir $dir/build
exec git archive HEAD | tar -x -C $dir
exec ln -s [file join $root build charz] $dir/build/charz

# The settings, each of which currents.tcl must already set
set path $dir/blocks/rr_opamp/currents.tcl
set fh [open $path]; set text [read $fh]; close $fh
foreach {k v} $settings {
    if {![regsub -line "^set $k \\S+\$" $text "set $k $v" text]} { error "currents.tcl sets no $k" }
}
set fh [open $path w]; puts -nonewline $fh $text; close $fh

# Sized, drawn and run
cd $dir
exec make rr_opamp-size >@ stdout 2>@ stderr
exec make build/gds/rr_opamp.gds >@ stdout 2>@ stderr
set cmd [list signoff sim signoff/rr_opamp.toml {*}$benches --samples $samples -j $jobs --out [file join $dir sim]]
puts "variant $name: [join $settings { }]"
catch {exec {*}$cmd 2>@1} out
foreach line [split $out \n] { if {[string match row* $line]} { puts $line } }
