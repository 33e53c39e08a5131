#!/usr/bin/env tclsh
# rr_opamp: the budget at each row's own worst point, from the tables and the loop macromodel.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root blocks rr_opamp headroom.tcl]

namespace eval budget {
    variable root $::root
    variable out [file join $::root build macromodel budget]
    variable cl 20e-12
    variable vcms {0.1 0.9 1.7}
    variable load 8e-6
    # A pair carrying less than this share of its tail is left out of gm1.
    variable off 1e-4
    # The gain margin's row is budgeted with the macromodel's largest excess
    # over the loop bench held back (design note, "The macromodel against
    # the transistor level"), because the macromodel has no junction or
    # gate-drain capacitance.
    variable excess 4.6
    variable gm_vcms {1.4 1.5 1.6 1.7}
}

proc budget::size {dev key} { headroom::size $dev $key }
proc budget::dev {corner temp dev {opts {}}} { headroom::device $corner $temp $dev $opts }

# The MIM capacitor at the kit's cap corner (nom, high or low), from the
# kit's parameter file and the capacitor's sized sides.
proc budget::mim {cap} {
    if {$cap ni {nom high low}} { error "budget: cap corner '$cap' is not nom, high or low" }
    set path [file join [file dirname [brs::spice::kitlib]] continuous parameters_cap_$cap.spice]
    if {![file readable $path]} { error "budget: cannot read $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    foreach p {ca dw} {
        if {![regexp "sw_cap_mim_$p = \\{(\[^+\]+)\\+corner_factor\\*(\[^\}\]+)\\}" $text -> base step]
            || ![brs::isnum $base] || ![brs::isnum $step]} {
            error "budget: $path has no sw_cap_mim_$p line that reads as base + corner_factor * step"
        }
        set v($p) [expr {$base + $step}]
    }
    set w [expr {[size miller w] + $v(dw) * 1e6}]
    set l [expr {[size miller l] + $v(dw) * 1e6}]
    return [expr {$v(ca) * $w * $l}]
}

# The p tail's split at vcm between the p-pair and the switch, whose gates
# sit at vcm and vswitch: V(tailp) bisected until the two carry the tail.
# The n-pair's tail is the switch's share times the sized mirror ratio.
# Returns {p n}: the current of each pair, both sides together.
proc budget::share {corner temp vcm} {
    set vsw [dict get [dev $corner $temp switch_ref] vgs]
    set tail [size ptail id]
    set pair [list pin_plus [expr {2 * [size pin_plus nf]}] [dict get $headroom::intent pin_plus vds]]
    set switch [list switch [size switch nf] [dict get $headroom::intent switch vds]]
    set lo [expr {min($vcm, $vsw)}]; set hi 1.8
    for {set i 0} {$i < 60} {incr i} {
        set t [expr {($lo + $hi) / 2}]
        set ip [carry $corner $temp {*}$pair [expr {$t - $vcm}]]
        set is [carry $corner $temp {*}$switch [expr {$t - $vsw}]]
        if {$ip + $is > $tail} { set hi $t } else { set lo $t }
    }
    set ratio [expr {[size ntail id] / [size switch_diode id]}]
    return [list $ip [expr {$is * $ratio}]]
}

# The current of nf fingers of dev's finger at VSG v (none below 0 V).
proc budget::carry {corner temp dev nf vds v} {
    if {$v <= 0} { return 0.0 }
    set r [brs::table::lookup [size $dev model] $corner $temp [size $dev l] 0 $vds $v [size $dev wf]]
    expr {[dict get $r ID_W] * [size $dev wf] * $nf}
}

# The input pairs' figures at vcm: {gm_p gm_n gds_p gds_n ip in}, a pair
# below the off share of its tail left out.
proc budget::inputs {corner temp vcm} {
    variable off
    lassign [share $corner $temp $vcm] ip in
    set r [dict create gm_p 0.0 gm_n 0.0 gds_p 0.0 gds_n 0.0 ip $ip in $in]
    if {$ip > $off * [size ptail id]} {
        set p [dev $corner $temp pin_plus [list id [expr {$ip / 2}]]]
        dict set r gm_p [dict get $p gm]
        dict set r gds_p [dict get $p gds]
    }
    # Below the hand-over the switch leaks a little current to the n-pair,
    # whose source would then sit under vss: it is left out while its VGS
    # at VSB 0 is above the common mode, and its VSB is held at 0 or more.
    set v0 $vcm
    if {$in > $off * [size ntail id]} {
        set v0 [dict get [headroom::device $corner $temp nin_plus [list id [expr {$in / 2}] vsb 0]] vgs]
    }
    if {$v0 < $vcm} {
        set script [list apply {{c t vcm i v} {
            dict get [headroom::device $c $t nin_plus [list id $i vsb [expr {max(0.0, $vcm - $v)}]]] vgs
        }} $corner $temp $vcm [expr {$in / 2}]]
        set v [headroom::settle $script $v0 "VGS of nin_plus at VCM $vcm V"]
        set n [dev $corner $temp nin_plus [list id [expr {$in / 2}] vsb [expr {max(0.0, $vcm - $v)}]]]
        dict set r gm_n [dict get $n gm]
        dict set r gds_n [dict get $n gds]
    }
    return $r
}

# The macromodel's parameters at one point. The output devices sit at the
# follower's output, vcm, unless out gives them {out_n OPTS out_p OPTS}.
proc budget::params {corner temp cap vcm {out {}}} {
    variable cl
    set in [inputs $corner $temp $vcm]
    foreach d {nsink_plus ncascode_plus pcascode_plus psource_plus follower follower_sink
               classab_n classab_p} {
        set f($d) [dev $corner $temp $d]
    }
    set o [dict merge [dict create out_n [list vds $vcm] out_p [list vds [expr {1.8 - $vcm}]]] $out]
    foreach d {out_n out_p} { set f($d) [dev $corner $temp $d [dict get $o $d]] }
    set g [dict create]
    dict set g gm1p [dict get $in gm_p]
    dict set g gm1n [dict get $in gm_n]
    dict set g gx [expr {[dict get $f(nsink_plus) gds] + [dict get $in gds_p]}]
    dict set g cx [dict get $f(ncascode_plus) cgg]
    dict set g gsink [dict get $f(nsink_plus) gm]
    dict set g clower [expr {2 * [dict get $f(nsink_plus) cgg]}]
    dict set g gxp [expr {[dict get $f(psource_plus) gds] + [dict get $in gds_n]}]
    dict set g cxp [dict get $f(pcascode_plus) cgg]
    dict set g gmc [dict get $f(ncascode_plus) gm]
    dict set g gmcp [dict get $f(pcascode_plus) gm]
    dict set g gdsc [dict get $f(ncascode_plus) gds]
    dict set g cn [expr {[dict get $f(out_n) cgg] + [dict get $f(classab_n) cgg]}]
    dict set g gdscp [dict get $f(pcascode_plus) gds]
    dict set g ca [dict get $f(classab_p) cgg]
    dict set g gmabn [dict get $f(classab_n) gm]
    dict set g gmabp [dict get $f(classab_p) gm]
    dict set g gab [expr {[dict get $f(classab_n) gds] + [dict get $f(classab_p) gds]}]
    dict set g gmf [dict get $f(follower) gm]
    dict set g gf [expr {[dict get $f(follower) gds] + [dict get $f(follower_sink) gds]}]
    dict set g cf [dict get $f(follower) cgg]
    dict set g cgp [dict get $f(out_p) cgg]
    dict set g gmon [dict get $f(out_n) gm]
    dict set g gmop [dict get $f(out_p) gm]
    dict set g go [expr {[dict get $f(out_n) gds] + [dict get $f(out_p) gds]}]
    dict set g cc [mim $cap]
    dict set g cl $cl
    return $g
}

# The macromodel with params after its defaults, run in dir; the loop
# bench's figures from its loop.dat.
proc budget::run {params dir} {
    variable root
    if {![dict size $params]} { error "budget: no parameters" }
    set path [file join $root blocks rr_opamp macromodel.sp]
    if {![file readable $path]} { error "budget: cannot read $path" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set at [lsearch -exact [lmap l $lines {string tolower [string trim $l]}] .control]
    if {$at < 0} { error "budget: $path has no .control line" }
    set p [lmap {k v} $params { format ".param %s=%.6g" $k $v }]
    set deck [join [concat [lrange $lines 0 $at-1] $p [lrange $lines $at end]] \n]
    brs::spice::run $dir $deck
    return [brs::loop::read [file join $dir loop.dat]]
}

# One point at each common mode: {vcm {params figures}}.
proc budget::point {corner temp cap {at {}}} {
    variable out
    variable vcms
    if {$at eq ""} { set at $vcms }
    set r {}
    foreach v $at {
        set p [params $corner $temp $cap $v]
        lappend r $v [list $p [run $p [file join $out ${corner}_${temp}_${cap}_vcm_$v]]]
    }
    return $r
}

# The sized currents drawn from vdd, the 1 uA reference among them.
proc budget::iq {} {
    set sum 1e-6
    foreach d {pbias_diode ptail switch_source psource_minus psource_plus pcas_ref ncas_source
               vbn_source vbp_ref_out vbp_source_b follower out_p} {
        set sum [expr {$sum + [size $d id]}]
    }
    return $sum
}

# 8 uA into 100 kOhm at an input at a rail's end: 8 uA times the closed
# loop's output resistance, 1/(go L0), with the sinking or sourcing output
# device at 8 uA and 0.1 V across it and L0 the macromodel's DC loop gain there.
proc budget::load_error {corner temp vcm} {
    variable load
    variable out
    set dev [expr {$vcm < 0.9 ? "out_n" : "out_p"}]
    set p [params $corner $temp nom $vcm [list $dev [list id $load vds 0.1]]]
    set r [run $p [file join $out load_${corner}_${temp}_vcm_$vcm]]
    expr {$load / ([dict get $p go] * 10 ** ([dict get $r gain_db] / 20))}
}

# The least or greatest of key over a point's common modes: {value vcm}.
proc budget::worst {pt key how} {
    set vs [lmap {v r} $pt { dict get [lindex $r 1] $key }]
    set x [tcl::mathfunc::$how {*}$vs]
    set at [lindex [dict keys $pt] [lsearch -exact $vs $x]]
    list $x $at
}

# Of items {value ...}, the one of greatest value
proc budget::largest {items} {
    if {![llength $items]} { error "budget: nothing to pick the largest of" }
    lindex [lsort -real -decreasing -index 0 $items] 0
}

proc budget::loop_lines {corner temp cap pt} {
    set out {}
    foreach {v r} $pt {
        lassign $r p f
        lappend out [format "loop %s %d C cap %s VCM %.1f: gm1 %.3g uS, clower %.3f pF, gain_db %.2f, ugf_mhz %.4f, pm_deg %.2f, gm_db %.2f" \
            $corner $temp $cap $v [expr {([dict get $p gm1p] + [dict get $p gm1n]) * 1e6}] [expr {[dict get $p clower] * 1e12}] \
            [dict get $f gain_db] [dict get $f ugf_mhz] [dict get $f pm_deg] [dict get $f gm_db]]
    }
    return $out
}

proc budget::main {argv} {
    variable excess
    variable gm_vcms
    set sizes {}
    set points {}
    foreach a $argv {
        if {[regexp {^--at=(\w+),(-?\d+),(\w+)$} $a -> c t k]} { lappend points [list $c $t $k]; continue }
        if {$sizes ne "" || [string match -* $a]} { error "usage: budget.tcl \[--at=CORNER,TEMP,CAP ...\] \[SIZES\]" }
        set sizes $a
    }
    headroom::load $sizes
    if {[llength $points]} {
        foreach p $points { puts [join [loop_lines {*}$p [point {*}$p]] \n] }
        return
    }

    set ugf [point ss 125 high]
    set pm [point ff -40 low]
    set gm [point sf -40 low $gm_vcms]
    puts [join [concat [loop_lines ss 125 high $ugf] [loop_lines ff -40 low $pm] [loop_lines sf -40 low $gm]] \n]
    set err {}
    foreach c {tt ss ff sf fs} {
        foreach v {0.1 1.7} { lappend err [list [expr {1e3 * [load_error $c 125 $v]}] $c $v] }
    }
    set err [largest $err]

    puts ""
    puts "| Row | Worst point | From the tables |"
    puts "|---|---|---|"
    puts [format "| iq | fs and sf, -40 C | %.2f uA, the sized currents from vdd with the reference |" [expr {[iq] * 1e6}]]
    lassign [worst $ugf ugf_mhz min] x at
    puts [format "| ugf | ss, 125 C, cap high | %.3f MHz, least at VCM %.1f V |" $x $at]
    lassign [worst $pm pm_deg min] x at
    puts [format "| pm | ff, -40 C, cap low | %.1f deg, least at VCM %.1f V |" $x $at]
    lassign [worst $gm gm_db min] x at
    puts [format "| gain_margin | sf, -40 C, cap low, VCM 1.4 to 1.7 V | %.1f dB, least at VCM %.1f V, and %.1f dB with the macromodel's excess of %.1f dB held back |" \
        $x $at [expr {$x - $excess}] $excess]
    puts [format "| follower_error | inputs 0.1 and 1.7 V, 125 C | %.3f mV from the load alone, largest at %s, input %.1f V |" {*}$err]
    puts "| offset_sigma | every point | tclsh blocks/rr_opamp/mismatch.tcl, from the kit's mismatch models |"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} msg]} {
        puts stderr "rr_opamp budget: $msg"
        exit 1
    }
}
