#!/usr/bin/env tclsh
# drv: each half's current at the seed's bias, sized by the engine; writes sizes.tcl.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs

# The conditions of the drive bench (benches/drive.sp) at tt, 27 C. Both
# halves see 1.2 V of drive and 1.2 V across them.
set corner tt
set temp 27
set vdd 1.8
set target 300e-6
set at [list bench drive corner $corner temp $temp vdd $vdd sources {}]

# Each half carries the target at L 0.15 in one finger, so that the drawn
# device is the whole gate area and no dummy is needed (design review B5).
set intent {
    N {model sky130_fd_pr__nfet_01v8 l 0.15 nf 1 role pulldown vgs 1.2 vds 1.2 row nmos_current}
    P {model sky130_fd_pr__pfet_01v8 l 0.15 nf 1 role pullup vgs 1.2 vds 1.2 row pmos_current}
}

# The window that ends a refinement short of 0.2 %: the device's own row.
proc window {row} {
    global root
    set r [brs::limits::row [file join $root signoff drv.limits.toml] $row]
    return [list [expr {[dict get $r min] * 1e-6}] [expr {[dict get $r max] * 1e-6}]]
}

proc model_name {model} { string map {sky130_fd_pr__ {}} $model }

# One device: Wf from the tables, then refined on its simulated current
# at the bench's bias. Returns {table refined final} where final holds the
# tables' figures at the refined Wf.
proc size_device {dev} {
    global root corner temp target intent
    set i [dict get $intent $dev]
    dict with i {}
    set name [model_name $model]
    set table [brs::sizer::at_bias $name $corner $temp $l $target $vgs $vds 0 $nf]
    set run [file join $root build runs drv_size $dev]
    set r [brs::sizer::refine [list brs::sizer::sim_current $name $corner $temp $l 0 $vds $vgs $run] \
               [dict get $table wf] $nf $target wf 5 0.002 [window $row]]
    file delete -force $run
    set wf [dict get $r wf]
    set idw [dict get [brs::table::lookup $name $corner $temp $l 0 $vds $vgs $wf] ID_W]
    set final [brs::sizer::figures $name $corner $temp $l [expr {$idw * $wf * $nf}] 0 $vds $wf $nf $vgs]
    return [list $table $r $final]
}

proc main {{path {}}} {
    global root intent at target
    set sizes {}
    set notes {}
    set area 0
    dict for {dev i} $intent {
        lassign [size_device $dev] table r final
        set steps [join [lmap h [dict get $r history] {
            format "%s um %.2f uA" [lindex $h 0] [expr {[lindex $h 2] * 1e6}] }] ", "]
        puts [format "drv: %s from the tables Wf %s um (%.2f uA in the tables); simulated %s" \
            $dev [dict get $table wf] [expr {[dict get $table id] * 1e6}] $steps]
        if {[dict get $r stopped]} { puts "drv: $dev [dict get $r note]" }
        set n [dict get $r simulations]
        lappend notes [format "%s: tables Wf %s um; simulated %d %s, refined to Wf %s um, %.2f uA." \
            $dev [dict get $table wf] $n [expr {$n == 1 ? "time" : "times"}] [dict get $r wf] [expr {[dict get $r current] * 1e6}]]
        dict set sizes $dev [list model [dict get $i model] wf [dict get $r wf] l [dict get $i l] \
            nf [dict get $i nf] role [dict get $i role] wf_tables [dict get $table wf] simulations $n \
            id [format %.5g [dict get $final id]] gm [format %.5g [dict get $final gm]] at $at]
        set area [expr {$area + [dict get $r wf] * [dict get $i nf] * [dict get $i l]}]
    }
    lappend notes [format "Gate area %.4f um2." $area] "Each device's id and gm are the tables' at its refined Wf and the condition 'at'."
    if {$path eq ""} { set path [file join $root blocks drv sizes.tcl] }
    brs::block::write_sizes $path "blocks/drv/size.tcl (make drv-size)" $sizes $notes
    puts [format "drv: gate area %.4f um2" $area]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main msg]} {
        puts stderr "drv size: $msg"
        exit 1
    }
}
