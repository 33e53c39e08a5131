# rr_opamp as a follower at tt, 27 C: ntail's current and the n-pair's gm over the common mode, from operating points.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs

proc main {} {
    global root
    set vcms {0.8 0.9 1.1 1.3 1.5 1.7}
    set dev {@m.xdut.x%s.msky130_fd_pr__nfet_01v8[%s]}
    set deck [join [list \
        "* rr_opamp follower: operating points over the common mode (doc/runs/rr_opamp_ntail_op.tcl)" \
        [brs::spice::lib_line tt] \
        ".include [file join $root blocks rr_opamp rr_opamp.spice]" \
        ".temp 27" \
        "Vdd vdd 0 1.8" \
        "Vin inp 0 0.9" \
        "Iref vdd ibias 1u" \
        "Cload out 0 20p" \
        "Xdut inp out out ibias vdd 0 rr_opamp" \
        ".control" \
        "foreach v $vcms" \
        "  alter vin dc = \$v" \
        "  op" \
        "  echo vcm \$v" \
        "  print [format $dev ntail id] [format $dev switch_diode id] [format $dev nin_plus_1 gm] v(xdut.tailn)" \
        "end" \
        ".endc" \
        ".end"] \n]
    set text [brs::spice::run [file join $root build runs rr_opamp_ntail_op] $deck]
    puts "| VCM (V) | ntail (uA) | switch_diode (uA) | gm of one n-pair finger (uS) | tailn (V) |"
    puts "|---|---|---|---|---|"
    set rows [regexp -all -inline {vcm ([0-9.]+)\s+\S+ = (\S+)\s+\S+ = (\S+)\s+\S+ = (\S+)\s+v\(xdut.tailn\) = (\S+)} $text]
    if {[llength $rows] != 6 * [llength $vcms]} { error "read [expr {[llength $rows] / 6}] of [llength $vcms] operating points in build/runs/rr_opamp_ntail_op" }
    foreach {- v itail isw gm tailn} $rows {
        puts [format "| %.1f | %.3f | %.3f | %.2f | %.3f |" $v [expr {$itail * 1e6}] [expr {$isw * 1e6}] [expr {$gm * 1e6}] $tailn]
    }
}

if {[catch main msg]} { puts stderr "rr_opamp ntail op: $msg"; exit 1 }
