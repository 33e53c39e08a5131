# The schematic writer and the reader of a block's sources.
source [file join [file dirname [info script]] common.tcl]

test netlist-1.1 {the committed schematics equal the writer's output from sizes.tcl} -body {
    set blk [brs::block::load blocks/pair]
    set d [tmpdir netlist]
    brs::netlist::write $blk $d/pair.spice cell
    brs::netlist::write $blk $d/pair_grader.spice grader
    list [expr {[readfile $d/pair.spice] eq [readfile blocks/pair/pair.spice]}] \
         [expr {[readfile $d/pair_grader.spice] eq [readfile blocks/pair/pair_grader.spice]}]
} -result {1 1}

test netlist-1.2 {nf separate instances of width Wf; the grader form ties vss to 0} -body {
    set blk [brs::block::load blocks/pair]
    dict set blk devices M1 nf 3
    dict set blk devices M1 wf 1.25
    set t [brs::netlist::subckt $blk grader]
    list [llength [regexp -all -inline {(?n)^XM1_\d d1 inp tail 0 sky130_fd_pr__nfet_01v8 W=1.25 L=1$} $t]] \
         [regexp {(?n)^\.subckt pair inp inn d1 d2 nb$} $t] [regexp {vss} $t]
} -result {3 1 0}

test netlist-1.3 {an unknown form fails} -body {
    brs::netlist::subckt [brs::block::load blocks/pair] layout
} -returnCodes error -match glob -result {*unknown form*}

proc badblock {sizes} {
    set d [tmpdir badblock/pair]
    file copy -force blocks/pair/topology.tcl $d/topology.tcl
    set fh [open $d/sizes.tcl w]; puts $fh $sizes; close $fh
    brs::block::load $d
}

test block-2.1 {a device with no size fails} -body {
    badblock {set sizes {M1 {model sky130_fd_pr__nfet_01v8 wf 1 nf 1 l 1} M2 {model sky130_fd_pr__nfet_01v8 wf 1 nf 1 l 1}}}
} -returnCodes error -match glob -result {*M5 has no size*}

test block-2.2 {a finger count that is no positive integer fails} -body {
    badblock {set sizes {M1 {model sky130_fd_pr__nfet_01v8 wf 1 nf 1.5 l 1} M2 {model sky130_fd_pr__nfet_01v8 wf 1 nf 1 l 1} M5 {model sky130_fd_pr__nfet_01v8 wf 1 nf 1 l 1}}}
} -returnCodes error -match glob -result {*nf '1.5'*}

test block-2.3 {a width that is nan fails} -body {
    badblock {set sizes {M1 {model sky130_fd_pr__nfet_01v8 wf nan nf 1 l 1} M2 {model sky130_fd_pr__nfet_01v8 wf 1 nf 1 l 1} M5 {model sky130_fd_pr__nfet_01v8 wf 1 nf 1 l 1}}}
} -returnCodes error -match glob -result {*wf 'nan'*}

test block-2.4 {a garbled sizes file fails} -body {
    badblock "set sizes \{M1 \{model"
} -returnCodes error -match glob -result {*sizes.tcl*}

test block-2.5 {a sizes file that runs a command fails} -body {
    badblock {exec touch /tmp/x; set sizes {}}
} -returnCodes error -match glob -result {*sizes.tcl*}

test block-2.6 {a missing block folder fails} -body {
    brs::block::load tests/cases/no_such_block
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
