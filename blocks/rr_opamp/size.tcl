#!/usr/bin/env tclsh
# rr_opamp: each device's intent in gm/ID terms, sized by the engine; writes sizes.tcl.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs

set corner tt
set temp 27
set vdd 1.8

# Sizing conditions: the p side at VCM 0.1 V, the n side and the gm control
# at 1.7 V, the rest at 0.9 V (design review R3.1), each the quiescent bench.
proc at {vcm} { list bench quiescent corner $::corner temp $::temp vdd $::vdd sources [list Vin $vcm] }
set low [at 0.1]
set mid [at 0.9]
set high [at 1.7]

# Currents at tt, 27 C
source [file join $root blocks rr_opamp currents.tcl]
set itail_n [expr {$ntail_ratio * $itail_p}]
set ileg [expr {$isource - $itail_n / 2}]

# Intent: model, L, fingers, current and the condition it holds at. Each
# device is sized either at its own gm/ID (gmid) or as a mirror output at
# the gate voltage of another device (gate), with its own VDS and VSB, or
# for a bias voltage at a stated finger width (wf), or as a one-finger
# replica of another device (like). The
# replicas of the class-AB loop run at their partner's gm/ID and L, so that
# each carries its partner's current density.
set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8
set intent [subst {
    bias_diode       {model $n l 2    nf 1  id $iref          wf 20 vds diode vsb 0    at {$mid} role bias}
    pbias_sink       {model $n l 2    nf 1  id $ipbias        gate bias_diode vds 0.9  vsb 0 at {$mid} role bias}
    pbias_diode      {model $p l $lpsource    nf 1  id $ipbias        wf $wpbias vds diode vsb 0    at {$mid} role bias}

    ptail            {model $p l $lpsource    nf 2  id $itail_p       gate pbias_diode vds 0.6 vsb 0 at {$low} role tail}
    pin_minus        {model $p l $lpin    nf 4  id [expr {$itail_p / 2}] like pin_plus vds 0.75 vsb 0 at {$low} role input}
    pin_plus         {model $p l $lpin    nf 4  id [expr {$itail_p / 2}] gmid 19 vds 0.75 vsb 0 at {$low} role input}
    switch           {model $p l $lpin    nf 8  id $itail_p       like pin_plus vds 1.0 vsb 0 at {$high} role switch}
    switch_diode     {model $n l 2    nf 1  id $itail_p       gmid 22 vds diode vsb 0    at {$high} role switch}
    ntail            {model $n l 2    nf 1  id $itail_n       gate switch_diode vds 1.2 vsb 0 at {$high} role tail}
    nin_minus        {model $n l $lnin nf $nin_fingers  id [expr {$itail_n / 2}] like nin_plus vds 0.4 vsb 1.2 at {$high} role input}
    nin_plus         {model $n l $lnin nf $nin_fingers  id [expr {$itail_n / 2}] gmid $nin_gmid vds 0.4 vsb 1.2 at {$high} role input}
    switch_source    {model $p l $lpsource    nf 1  id $iaux          gate pbias_diode vds 1.0 vsb 0 at {$mid} role bias}
    switch_ref       {model $n l $lswitch nf 1 id $iaux       wf $wswitch vds diode vsb 0 at {$mid} role bias}

    psource_minus    {model $p l $lpsource    nf $source_fingers  id $isource       gate pbias_diode vds 0.1 vsb 0 at {$mid} role source}
    psource_plus     {model $p l $lpsource    nf $source_fingers  id $isource       gate pbias_diode vds 0.1 vsb 0 at {$mid} role source}
    pcascode_minus   {model $p l $lpcascode  nf 1  id $ileg          like pcascode_plus vds 0.2 vsb 0.2    at {$mid} role cascode}
    pcascode_plus    {model $p l $lpcascode  nf 1  id $ileg          gmid 16.5 vds 0.2 vsb 0.2    at {$mid} role cascode}
    ncascode_minus   {model $n l $lncascode  nf 1  id $ileg          like ncascode_plus vds 0.3 vsb 0.2    at {$mid} role cascode}
    ncascode_plus    {model $n l $lncascode  nf 1  id $ileg          gmid 24 vds 0.3 vsb 0.2    at {$mid} role cascode}
    nsink_minus      {model $n l $lsink nf $sink_fingers id $ileg like nsink_plus vds $sink_vds vsb 0      at {$mid} role mirror}
    nsink_plus       {model $n l $lsink nf $sink_fingers id $ileg gmid $sink_gmid vds $sink_vds vsb 0      at {$mid} role mirror}
    float_n          {model $n l $lab nf $classab_fingers  id [expr {$ileg / 2}] like classab_n vds 0.9 vsb 0.5 at {$mid} role classab}
    float_p          {model $p l $lab nf $classab_fingers  id [expr {$ileg / 2}] like classab_p vds 0.9 vsb 0.3 at {$mid} role classab}
    classab_n        {model $n l $lab nf $classab_fingers  id [expr {$ileg / 2}] wf $classab_n_finger vds 0.9 vsb 0.5 at {$mid} role classab}
    classab_p        {model $p l $lab nf $classab_fingers  id [expr {$ileg / 2}] wf $classab_p_finger vds 0.9 vsb 0.3 at {$mid} role classab}

    pcas_sink        {model $n l 2    nf 1  id $iaux          gate bias_diode vds 0.8 vsb 0 at {$mid} role bias}
    pcas_ref         {model $p l $lcascode_ref nf 1 id $iaux  wf $wcascode_ref vds diode vsb 0 at {$mid} role bias}
    ncas_source      {model $p l $lpsource    nf 1  id $iaux          gate pbias_diode vds 1.0 vsb 0 at {$mid} role bias}
    ncas_ref         {model $n l $lncas_ref nf 1 id $iaux  wf $wcascode_ref vds diode vsb 0 at {$mid} role bias}

    vbn_source       {model $p l $lpsource    nf 1  id $iloop         gate pbias_diode vds 0.6 vsb 0 at {$mid} role bias}
    vbn_ref_upper    {model $n l $lab nf 1  id $iloop         like classab_n vds diode vsb 0.5  at {$mid} role classab}
    vbn_ref_lower    {model $n l $lout nf 1 id $iloop         like out_n vds diode vsb 0    at {$mid} role classab}
    vbp_ref_out      {model $p l $lout nf 1 id $iloop         like out_p vds diode vsb 0    at {$mid} role classab}
    vbp_sink_a       {model $n l 2    nf 1  id [expr {2 * $iloop}] gate bias_diode vds 0.9 vsb 0 at {$mid} role bias}
    vbp_ref_follower {model $n l 0.5  nf 1  id $iloop         like follower vds diode vsb 0    at {$mid} role classab}
    vbp_source_b     {model $p l $lpsource    nf 1  id [expr {2 * $iloop}] gate pbias_diode vds 0.2 vsb 0 at {$mid} role bias}
    vbp_ref_upper    {model $p l $lab nf 1  id $iloop         like classab_p vds diode vsb 0.3  at {$mid} role classab}
    vbp_sink         {model $n l 2    nf 1  id $iloop         gate bias_diode vds 0.6 vsb 0 at {$mid} role bias}

    follower         {model $n l 0.5  nf $follower_fingers id [expr {$follower_fingers * $iloop}] wf $follower_finger vds 0.9 vsb 0 at {$mid} role follower}
    follower_sink    {model $n l 2    nf 1  id [expr {$follower_fingers * $iloop}] gate bias_diode vds 0.9 vsb 0 at {$mid} role bias}
    out_p            {model $p l $lout nf $out_fingers id [expr {$out_fingers * $iloop}] wf $out_p_finger vds 0.9 vsb 0 at {$mid} role output}
    out_n            {model $n l $lout nf $out_fingers id [expr {$out_fingers * $iloop}] wf 2 vds 0.9 vsb 0 at {$mid} role output}
}]

proc model_name {model} { string map {sky130_fd_pr__ {}} $model }

proc size_one {dev i sized} {
    global corner temp
    set name [model_name [dict get $i model]]
    set l [dict get $i l]; set nf [dict get $i nf]; set id [dict get $i id]; set vsb [dict get $i vsb]
    if {[dict exists $i gmid]} {
        set vds [dict get $i vds]
        if {$vds eq "diode"} {
            # A diode's VDS is its VGS: size, then size again at that VDS.
            set sz [brs::sizer::size $name $corner $temp [dict get $i gmid] $l $id 0.5 $vsb {} $nf]
            for {set pass 0} {$pass < 8} {incr pass} {
                set v [dict get $sz vgs]
                set sz [brs::sizer::size $name $corner $temp [dict get $i gmid] $l $id $v $vsb {} $nf]
                if {abs([dict get $sz vgs] - $v) < 1e-4} { return $sz }
            }
            error "rr_opamp: the diode $dev does not settle in 8 passes"
        }
        return [brs::sizer::size $name $corner $temp [dict get $i gmid] $l $id $vds $vsb {} $nf]
    }
    if {[dict exists $i wf] || [dict exists $i like]} {
        # A bias device of stated finger width, or a replica of another
        # device's finger: the engine gives its bias.
        set vds [dict get $i vds]
        if {[dict exists $i like]} {
            set ref [dict get $i like]
            if {![dict exists $sized $ref]} { error "rr_opamp: $dev copies $ref, which is not sized yet" }
            set wf [dict get $sized $ref wf]
        } else {
            set wf [dict get $i wf]
        }
        if {$vds eq "diode"} { return [brs::sizer::diode $name $corner $temp $l $id $wf $nf $vsb] }
        return [brs::sizer::bias $name $corner $temp $l $id $vsb $vds $wf $nf]
    }
    set ref [dict get $i gate]
    if {![dict exists $sized $ref]} { error "rr_opamp: $dev mirrors $ref, which is not sized yet" }
    return [brs::sizer::at_bias $name $corner $temp $l $id [dict get $sized $ref vgs] [dict get $i vds] $vsb $nf]
}

# Current and figures of a sized device at a bias, from the tables.
proc table_at {sz vgs vsb vds} {
    set r [brs::table::lookup [dict get $sz device] $::corner $::temp [dict get $sz l] $vsb $vds $vgs [dict get $sz wf]]
    set id [expr {[dict get $r ID_W] * [dict get $sz wf] * [dict get $sz nf]}]
    return [list $id [expr {[dict get $r GM_ID] * $id}]]
}

proc vgs_of {sz id vsb vds} {
    dict get [brs::sizer::bias [dict get $sz device] $::corner $::temp [dict get $sz l] $id $vsb $vds [dict get $sz wf] [dict get $sz nf]] vgs
}

proc diode_of {sz id vsb} {
    dict get [brs::sizer::diode [dict get $sz device] $::corner $::temp [dict get $sz l] $id [dict get $sz wf] [dict get $sz nf] $vsb] vgs
}

# Bisection in log(x) for a zero of fn, which falls as x rises.
proc falling_zero {fn lo hi what} {
    set flo [{*}$fn $lo]; set fhi [{*}$fn $hi]
    if {$flo < 0 || $fhi > 0} { error "rr_opamp: $what has no root between [format %.3g $lo] and [format %.3g $hi]" }
    for {set i 0} {$i < 50 && $hi / $lo - 1 > 1e-7} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        if {[{*}$fn $m] > 0} { set lo $m } else { set hi $m }
    }
    return [expr {sqrt($lo * $hi)}]
}

# The class-AB cell and the floating source at the quiescent point, from
# the tables: the translinear loops' reference voltages, then the output
# current at which the cell's two devices share the leg current, then the
# floating source's share at the mirror's gate. Returns device -> {id gm}.
proc quiescent {sized} {
    global vdd iloop ileg follower_fingers
    foreach d {vbn_ref_lower vbn_ref_upper vbp_ref_out vbp_ref_follower vbp_ref_upper out_n out_p classab_n classab_p \
               follower float_n float_p nsink_plus} { set $d [dict get $sized $d] }
    set mid [diode_of $vbn_ref_lower $iloop 0]
    set vbn [expr {$mid + [diode_of $vbn_ref_upper $iloop $mid]}]
    set refa [expr {$vdd - [diode_of $vbp_ref_out $iloop 0]}]
    set refb [expr {$refa + [diode_of $vbp_ref_follower $iloop 0]}]
    set vbp [expr {$refb - [diode_of $vbp_ref_upper $iloop [expr {$vdd - $refb}]]}]
    set ifollow [expr {$follower_fingers * $iloop}]
    set fn [list apply {{vdd vbn vbp ileg ifollow out_n out_p classab_n classab_p follower io} {
        set gaten [vgs_of $out_n $io 0 [expr {$vdd / 2}]]
        set gatep [expr {$vdd - [vgs_of $out_p $io 0 [expr {$vdd / 2}]]}]
        set gatea [expr {$gatep + [vgs_of $follower $ifollow 0 [expr {$vdd - $gatep}]]}]
        set icn [lindex [table_at $classab_n [expr {$vbn - $gaten}] $gaten [expr {$gatea - $gaten}]] 0]
        set icp [lindex [table_at $classab_p [expr {$gatea - $vbp}] [expr {$vdd - $gatea}] [expr {$gatea - $gaten}]] 0]
        expr {$icn + $icp - $ileg}
    }} $vdd $vbn $vbp $ileg $ifollow $out_n $out_p $classab_n $classab_p $follower]
    set io [falling_zero $fn 1e-8 1e-4 "the output current"]
    set gaten [vgs_of $out_n $io 0 [expr {$vdd / 2}]]
    set gatep [expr {$vdd - [vgs_of $out_p $io 0 [expr {$vdd / 2}]]}]
    set gatea [expr {$gatep + [vgs_of $follower $ifollow 0 [expr {$vdd - $gatep}]]}]
    set out [dict create \
        out_n [table_at $out_n $gaten 0 [expr {$vdd / 2}]] \
        out_p [table_at $out_p [expr {$vdd - $gatep}] 0 [expr {$vdd / 2}]] \
        classab_n [table_at $classab_n [expr {$vbn - $gaten}] $gaten [expr {$gatea - $gaten}]] \
        classab_p [table_at $classab_p [expr {$gatea - $vbp}] [expr {$vdd - $gatea}] [expr {$gatea - $gaten}]]]

    # Leg 1: the mirror's gate sets the floating source's lower node.
    set lower [vgs_of $nsink_plus $ileg 0 [dict get $::intent nsink_plus vds]]
    set fn [list apply {{vdd vbn vbp ileg lower float_n float_p up} {
        set u [expr {$lower + $up}]
        set ifn [lindex [table_at $float_n [expr {$vbn - $lower}] $lower $up] 0]
        set ifp [expr {$u > $vbp ? [lindex [table_at $float_p [expr {$u - $vbp}] [expr {$vdd - $u}] $up] 0] : 0}]
        expr {$ileg - $ifn - $ifp}
    }} $vdd $vbn $vbp $ileg $lower $float_n $float_p]
    set up [falling_zero $fn 0.05 [expr {$vdd - $lower - 0.05}] "the floating source's upper node"]
    set u [expr {$lower + $up}]
    dict set out float_n [table_at $float_n [expr {$vbn - $lower}] $lower $up]
    dict set out float_p [table_at $float_p [expr {$u - $vbp}] [expr {$vdd - $u}] $up]
    return $out
}

proc main {{path {}}} {
    global root intent
    set sized {}
    # Own gm/ID first, then the mirror outputs.
    foreach pass {gmid wf like gate} {
        dict for {dev i} $intent {
            if {![dict exists $i $pass]} continue
            if {[catch {size_one $dev $i $sized} sz]} { error "$dev: $sz" }
            dict set sized $dev $sz
        }
    }

    # The class-AB devices carry what the loops give, not their intent.
    set q [quiescent $sized]
    set sizes {}
    dict for {dev i} $intent {
        set sz [dict get $sized $dev]
        lassign [list [dict get $sz id] [dict get $sz gm]] id gm
        if {[dict exists $q $dev]} { lassign [dict get $q $dev] id gm }
        dict set sizes $dev [list model [dict get $i model] wf [dict get $sz wf] l [dict get $i l] nf [dict get $i nf] \
            role [dict get $i role] id [format %.5g $id] gm [format %.5g $gm] \
            gmid [format %.3f [expr {$gm / $id}]] at [dict get $i at]]
    }
    dict set sizes miller [list model sky130_fd_pr__cap_mim_m3_1 w $::miller_side l $::miller_side]
    foreach cap {ncas_bypass pcas_bypass vbn_bypass vbp_bypass} {
        dict set sizes $cap [list model sky130_fd_pr__cap_mim_m3_1 w $::bypass_side l $::bypass_side]
    }
    if {$path eq ""} { set path [file join $root blocks rr_opamp sizes.tcl] }
    brs::block::write_sizes $path "blocks/rr_opamp/size.tcl (make rr_opamp-size)" $sizes [list \
        "Each device's id, gm and gm/ID are the engine's at its intent and the condition 'at' (quiescent bench, tt, 27 C);" \
        "the class-AB cell, the output devices and the floating source carry the currents that the tables give for their loops." \
        "The p side is sized at VCM 0.1 V, the n side and the gm control at 1.7 V, the rest at 0.9 V."]
    puts "rr_opamp: sized [dict size $intent] devices into $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main msg]} {
        puts stderr "rr_opamp size: $msg"
        exit 1
    }
}
