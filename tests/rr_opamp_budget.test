# rr_opamp's headroom table and loop budget: a planted macromodel, one branch summed from its table figures, broken sizes files.
source [file join [file dirname [info script]] common.tcl]
source [file join $::root blocks rr_opamp budget.tcl]

set cases tests/cases/rr_opamp_budget
set run [tmpdir rr_opamp_budget]
set pi [expr {acos(-1)}]
headroom::load

# The macromodel

test rr_opamp_budget-1.1 {planted gm1 10 uS and Cc 2 pF with the other poles far: ugf within 10 % of gm1/(2 pi Cc)} -body {
    set p {gm1p 10e-6 gm1n 0 gx 1e-6 gxp 1e-6 cx 1e-15 cxp 1e-15 gmc 1e-3 gmcp 1e-3 gdsc 1e-3 gdscp 1e-3
           cn 1e-15 ca 1e-15 gmabn 1e-3 gmabp 1e-3 gab 1e-6 gmf 1e-3 gf 1e-6 cf 1e-16 cgp 1e-15
           gmon 1e-3 gmop 1e-3 go 20e-6 cc 2e-12 cl 20e-12}
    set r [budget::run $p [file join $run planted]]
    set want [expr {10e-6 / (2 * $pi * 2e-12) / 1e6}]
    list [expr {abs([dict get $r ugf_mhz] / $want - 1) < 0.1}] [expr {[dict get $r pm_deg] > 80}]
} -result {1 1}

test rr_opamp_budget-1.2 {the same gm1 from the n-pair, into the other folding node: the same ugf within 10 %} -body {
    dict set p gm1p 0
    dict set p gm1n 10e-6
    set r [budget::run $p [file join $run planted_n]]
    expr {abs([dict get $r ugf_mhz] / $want - 1) < 0.1}
} -result 1

test rr_opamp_budget-1.3 {a run with no parameters fails} -body {
    budget::run {} [file join $run none]
} -returnCodes error -result {budget: no parameters}

# The headroom table

test rr_opamp_budget-2.1 {the vbn branch at ss, -40 C is the hand sum of its table figures} -body {
    set s [dict get [brs::block::read_vars blocks/rr_opamp/sizes.tcl sizes] sizes]
    set ut [expr {1.380649e-23 * 233.15 / 1.602176634e-19}]
    set fig {}
    foreach d {vbn_ref_lower vbn_ref_upper vbn_source} {
        foreach k {model l id wf nf} { set $k [dict get $s $d $k] }
        switch $d {
            vbn_ref_lower { set f [brs::sizer::diode $model ss -40 $l $id $wf $nf 0] }
            vbn_ref_upper { set f [brs::sizer::diode $model ss -40 $l $id $wf $nf [dict get $fig vbn_ref_lower vgs]] }
            vbn_source { set f [brs::sizer::bias $model ss -40 $l $id 0 [dict get $headroom::intent $d vds] $wf $nf] }
        }
        dict set fig $d $f
    }
    set hand [expr {max(4 * $ut, 2.0 / [dict get $fig vbn_source gmid]) + [dict get $fig vbn_ref_upper vgs]
                    + [dict get $fig vbn_ref_lower vgs]}]
    set b [headroom::branch vbn ss]
    list [expr {abs([dict get $b sum] - $hand) < 1e-9}] [llength [dict get $b need]] [dict get $b avail]
} -result {1 3 1.7}

test rr_opamp_budget-2.2 {a sum just past the rails less the spare is a miss, just inside is none} -body {
    list [headroom::cell 1.7008 {}] [headroom::cell 1.6992 {}]
} -result {{1.701 **miss**} 1.699}

test rr_opamp_budget-2.3 {a loop's need just past what it has is a miss, in both orders} -body {
    list [headroom::cell 0.501 0.500] [headroom::cell 0.500 0.501]
} -result {{0.501 of 0.500 **miss**} {0.500 of 0.501}}

test rr_opamp_budget-2.4 {the least figure over the common modes, with unequal values in both orders} -body {
    list [budget::worst {0.1 {{} {pm_deg 60}} 1.7 {{} {pm_deg 55}}} pm_deg min] \
         [budget::worst {0.1 {{} {pm_deg 55}} 1.7 {{} {pm_deg 60}}} pm_deg min]
} -result {{55 1.7} {55 0.1}}

test rr_opamp_budget-2.5 {the largest error over the points, with unequal values in both orders} -body {
    list [budget::largest {{1.2 ss 0.1} {1.5 fs 1.7}}] [budget::largest {{1.5 fs 1.7} {1.2 ss 0.1}}]
} -result {{1.5 fs 1.7} {1.5 fs 1.7}}

# Broken inputs

# The frozen sizes with one entry's key set to a value, or taken out where
# the value is empty, written to the test's folder.
proc broken {name dev key value} {
    set s [dict get [brs::block::read_vars blocks/rr_opamp/sizes.tcl sizes] sizes]
    if {$value eq ""} { dict set s $dev [dict remove [dict get $s $dev] $key] } else { dict set s $dev $key $value }
    set path [file join $::run $name.tcl]
    set fh [open $path w]; puts $fh [list set sizes $s]; close $fh
    return $path
}

test rr_opamp_budget-3.1 {a missing sizes file fails} -body {
    headroom::load [file join $run no_sizes.tcl]
} -returnCodes error -match glob -result {block: cannot read *no_sizes.tcl}

test rr_opamp_budget-3.2 {a sizes file cut off inside its list fails} -body {
    headroom::load $cases/sizes_unbalanced.tcl
} -returnCodes error -match glob -result {block: *sizes_unbalanced.tcl: missing close-brace}

test rr_opamp_budget-3.3 {a finger width that is no number fails} -body {
    headroom::load [broken bad_wf bias_diode wf 2O.000]
} -returnCodes error -match glob -result {block rr_opamp: bias_diode wf '2O.000' is not a positive number}

test rr_opamp_budget-3.4 {a sizes file without the block's other devices fails} -body {
    headroom::load $cases/sizes_one_device.tcl
} -returnCodes error -match glob -result {block rr_opamp: * has no size in sizes_one_device.tcl}

test rr_opamp_budget-3.7 {the frozen sizes load with their four bypass capacitors beside miller} -body {
    lmap c {miller ncas_bypass pcas_bypass vbn_bypass vbp_bypass} { headroom::size $c model }
} -result [lrepeat 5 sky130_fd_pr__cap_mim_m3_1]

test rr_opamp_budget-3.8 {a capacitor given a transistor's fingers fails} -body {
    headroom::load [broken cap_fingers ncas_bypass wf 22]
} -returnCodes error -match glob -result {block rr_opamp: capacitor ncas_bypass has wf, which only a transistor has}

test rr_opamp_budget-3.9 {a capacitor without its l fails} -body {
    headroom::load [broken cap_no_side vbp_bypass l {}]
} -returnCodes error -match glob -result {block rr_opamp: capacitor vbp_bypass has no l in cap_no_side.tcl}

test rr_opamp_budget-3.10 {a capacitor side that is no number fails} -body {
    headroom::load [broken cap_garbled pcas_bypass l 2O]
} -returnCodes error -match glob -result {block rr_opamp: capacitor pcas_bypass l '2O' is not a positive number}

test rr_opamp_budget-3.11 {the frozen sizes less one bypass capacitor fail, and with an entry no one knows} -body {
    set s [dict get [brs::block::read_vars blocks/rr_opamp/sizes.tcl sizes] sizes]
    set fh [open [file join $run no_bypass.tcl] w]; puts $fh [list set sizes [dict remove $s vbn_bypass]]; close $fh
    set fh [open [file join $run stray.tcl] w]; puts $fh [list set sizes [dict replace $s stray {model x w 1 l 1}]]; close $fh
    list [catch {headroom::load [file join $run no_bypass.tcl]} a] $a [catch {headroom::load [file join $run stray.tcl]} b] $b
} -match glob -result {1 {block rr_opamp: capacitor vbn_bypass has no size in no_bypass.tcl} 1 {block rr_opamp: stray.tcl sizes stray, which topology.tcl does not have}}

test rr_opamp_budget-3.5 {both scripts exit 1 on a broken sizes file} -body {
    lmap s {headroom budget} {
        set rc [catch {exec tclsh blocks/rr_opamp/$s.tcl $cases/sizes_unbalanced.tcl 2>@1} out]
        list $rc [string match "rr_opamp $s: block: *missing close-brace" [lindex [split $out \n] 0]]
    }
} -result {{1 1} {1 1}}

test rr_opamp_budget-3.6 {the MIM capacitor at the kit's cap corners, and a cap corner it has not} -body {
    set side [dict get [dict get [brs::block::read_vars blocks/rr_opamp/sizes.tcl sizes] sizes] miller w]
    set hand [dict create high [expr {2.23e-15 * ($side + 0.245) ** 2}] nom [expr {2e-15 * ($side + 0.15) ** 2}] \
                  low [expr {1.78e-15 * ($side + 0.055) ** 2}]]
    list {*}[lmap k {high nom low} { expr {abs([budget::mim $k] / [dict get $hand $k] - 1) < 1e-9} }] \
         [catch {budget::mim typical} msg] $msg
} -result {1 1 1 1 {budget: cap corner 'typical' is not nom, high or low}}

cleanupTests
