# Direct ngspice ops of single devices, the reference for the table tests.
namespace eval tableop {
    variable runs [file join $::root build runs tableop]
}

# A point as the tables name it: magnitudes for the pfet, finger width in um.
proc tableop::point {dev corner temp l vsb vds vgs {wf 5}} {
    dict create dev $dev corner $corner temp $temp L $l VSB $vsb VDS $vds VGS $vgs WF $wf
}

# One device a point with its own sources, turned round for the pfet as in
# the charz deck, and all of them in one op.
proc tableop::deck {corner temp points} {
    set d [list "* tableop $corner $temp" {*}[brs::charz::lib_section_lines $corner] ".temp $temp"]
    set k 0
    foreach p $points {
        incr k
        set model sky130_fd_pr__[dict get $p dev]
        lappend d "XM$k d$k g$k 0 b$k $model W=[dict get $p WF] L=[dict get $p L]"
        if {[dict get $p dev] eq "nfet_01v8"} {
            lappend d "Vg$k g$k 0 [dict get $p VGS]" "Vd$k d$k 0 [dict get $p VDS]" "Vb$k 0 b$k [dict get $p VSB]"
        } else {
            lappend d "Vg$k 0 g$k [dict get $p VGS]" "Vd$k 0 d$k [dict get $p VDS]" "Vb$k b$k 0 [dict get $p VSB]"
        }
    }
    lappend d "Bt t 0 V=temper" .control "set numdgt=9" op "print v(t)"
    set k 0
    foreach p $points {
        incr k
        set m "@m.xm$k.msky130_fd_pr__[dict get $p dev]"
        lappend d "print $m\[id\] $m\[gm\] $m\[cgg\]"
    }
    lappend d .endc .end
    return [join $d \n]
}

# Ops of a list of points in one ngspice process for each corner and
# temperature, run in build/runs/tableop/TAG/CORNER_TEMP. Each point gets a
# dict of the device's ID, GM and CGG and of ID_W and GM_ID as the tables
# hold them.
proc tableop::ops {tag points} {
    variable runs
    set groups {}
    set i 0
    foreach p $points {
        dict lappend groups [list [dict get $p corner] [dict get $p temp]] $i
        incr i
    }
    set out [lrepeat [llength $points] {}]
    dict for {key idx} $groups {
        lassign $key corner temp
        set group [lmap i $idx {lindex $points $i}]
        set dir [file join $runs $tag ${corner}_$temp]
        file delete -force $dir
        set log [brs::spice::run $dir [deck $corner $temp $group]]
        set printed {}
        foreach line [split $log \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set printed $name $value }
        }
        if {![dict exists $printed v(t)] || abs([dict get $printed v(t)] - $temp) > 1e-6} {
            error "tableop: $dir did not run at $temp degC"
        }
        set k 0
        foreach i $idx p $group {
            incr k
            set m "@m.xm$k.msky130_fd_pr__[dict get $p dev]"
            set r {}
            foreach q {id gm cgg} {
                if {![dict exists $printed $m\[$q\]]} { error "tableop: $dir: no $m\[$q\] in the log" }
                dict set r [string toupper $q] [dict get $printed $m\[$q\]]
            }
            set id [expr {abs([dict get $r ID])}]
            dict set r ID_W [expr {$id / [dict get $p WF]}]
            dict set r GM_ID [expr {[dict get $r GM] / $id}]
            lset out $i $r
        }
    }
    return $out
}

# Relative error of a against the reference b.
proc tableop::err {a b} {
    expr {abs($a - $b) / abs($b)}
}

proc tableop::lookup {p} {
    set wf [expr {[dict get $p WF] == 5 ? "" : [dict get $p WF]}]
    brs::table::lookup [dict get $p dev] [dict get $p corner] [dict get $p temp] \
        [dict get $p L] [dict get $p VSB] [dict get $p VDS] [dict get $p VGS] {*}$wf
}
