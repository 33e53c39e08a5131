# The rr_opamp variants of the design note.
source [file join [file dirname [info script]] common.tcl]

proc body {path} { lrange [split [string trim [readfile $path]] \n] 1 end }

test variant-1.1 {the variant resized, which changes nothing, writes the committed netlist again} -body {
    exec tclsh doc/runs/rr_opamp_variant.tcl resized
    expr {[body build/runs/rr_opamp_resized/rr_opamp.spice] eq [body blocks/rr_opamp/rr_opamp.spice]}
} -result 1

test variant-1.2 {a variant with a setting differs from the committed netlist} -body {
    exec tclsh doc/runs/rr_opamp_variant.tcl sinks_l8
    expr {[body build/runs/rr_opamp_sinks_l8/rr_opamp.spice] eq [body blocks/rr_opamp/rr_opamp.spice]}
} -result 0

test variant-1.3 {an unknown variant fails and names the known ones} -body {
    list [catch {exec tclsh doc/runs/rr_opamp_variant.tcl nokit 2>@1} m] [string match "*no variant 'nokit' (the variants are resized, *" $m]
} -result {1 1}

test variant-1.4 {before_tail gives the netlist of the sizing before the tail ratio was set in its window} -body {
    exec tclsh doc/runs/rr_opamp_variant.tcl before_tail
    expr {[body build/runs/rr_opamp_before_tail/rr_opamp.spice] eq [body tests/cases/rr_opamp_before_tail.spice]}
} -result 1

cleanupTests
