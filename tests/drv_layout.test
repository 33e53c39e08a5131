# The drv layout refuses sizes it does not draw, and leaves no GDS behind.
source [file join [file dirname [info script]] common.tcl]

# A copy of the project's layout sources with drv's sizes.tcl edited by
# map; magic's exit code, its last error line, and whether a GDS is left.
proc draw {tag map} {
    set d [tmpdir drv_layout_$tag]
    file mkdir $d/blocks/drv $d/build/gds
    foreach f {tcl layout} { file link -symbolic $d/$f $::root/$f }
    foreach f {layout.tcl topology.tcl} { file copy blocks/drv/$f $d/blocks/drv/$f }
    set fh [open $d/blocks/drv/sizes.tcl w]; puts $fh [string map $map [readfile blocks/drv/sizes.tcl]]; close $fh
    set fh [open $d/build/gds/drv.gds w]; puts $fh stale; close $fh
    set rc [catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).magicrc \
        $d/blocks/drv/layout.tcl </dev/null 2>@1} out]
    set err [lindex [regexp -inline {layout: drv: [^\n]*} $out] 0]
    list $rc $err [file exists $d/build/gds/drv.gds]
}
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
if {![info exists ::env(PDK)]} { set ::env(PDK) sky130A }

set blk [brs::block::load blocks/drv]
set wn [dict get $blk devices N wf]

test drv-layout-1.1 {a pull-down of two fingers is refused} -body {
    draw nf [list "l 0.15 nf 1 role pulldown" "l 0.15 nf 2 role pulldown"]
} -result {1 {layout: drv: N is drawn as one finger, not nf 2} 0}

test drv-layout-1.2 {a finger width off the 10 nm grid is refused, since the kit draws it 5 nm wider} -body {
    draw grid [list "wf $wn " "wf [format %.3f [expr {$wn + 0.005}]] "]
} -match glob -result {1 {layout: drv: the kit draws sky130_fd_pr__nfet_01v8 * um wide, not *} 0}

test drv-layout-1.3 {two pull-downs are refused} -body {
    draw roles [list "role pullup" "role pulldown"]
} -result {1 {layout: drv: two devices have role pulldown} 0}

cleanupTests
