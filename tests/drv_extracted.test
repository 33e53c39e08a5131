# The extracted drv holds the schematic's two FETs and nothing more, so a
# dummy cannot hide in its gate area (design review B5). Needs build/gds/drv.gds.
source [file join [file dirname [info script]] common.tcl]

if {[catch {exec signoff extract signoff/drv.toml drv 2>@1} out]} { puts "drv extraction: $out" }
set sch [brs::gatearea::read blocks/drv/drv.spice drv]

test drv-extracted-1.1 {the extracted drv has exactly two FETs, one of each model, each W and L the schematic's} -body {
    set ext [brs::gatearea::read build/extracted/drv.spice drv]
    set key {apply {{f} { lassign $f name model w l m; format "%s %.4f %.4f %s" $model $w $l $m }}}
    list [llength [dict get $ext fets]] \
        [expr {[lsort [lmap f [dict get $ext fets] {{*}$key $f}]] eq [lsort [lmap f [dict get $sch fets] {{*}$key $f}]]}] \
        [expr {abs([dict get $ext area] - [dict get $sch area]) < 1e-9}]
} -result {2 1 1}

cleanupTests
