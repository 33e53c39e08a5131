# rr_opamp's headroom table and loop budget.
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

test rr_opamp_budget-1.4 {the mirror's pole at the ugf costs the n-pair phase margin, and the p-pair none} -body {
    set far [dict merge $p {gsink 20e-6 clower 1e-15}]
    set near [dict merge $p [list gsink 20e-6 clower [expr {20e-6 / (2 * $pi * $want * 1e6)}]]]
    set n_far [budget::run $far [file join $run mirror_far]]
    set n_near [budget::run $near [file join $run mirror_near]]
    set p_near [budget::run [dict merge $near {gm1p 10e-6 gm1n 0}] [file join $run mirror_p]]
    set p_far [budget::run [dict merge $far {gm1p 10e-6 gm1n 0}] [file join $run mirror_p_far]]
    set loss [expr {[dict get $n_far pm_deg] - [dict get $n_near pm_deg]}]
    list [expr {$loss > 5 && $loss < 30}] [expr {abs([dict get $p_far pm_deg] - [dict get $p_near pm_deg]) < 0.1}]
} -result {1 1}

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
    set b [headroom::branch vbn ss -40]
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

test rr_opamp_budget-2.6 {the room above gatea at fs, 125 C is VSG(out_p) less VGS(follower), the stack the p source's VSD and the p cascode's Vsat} -body {
    set s [dict get [brs::block::read_vars blocks/rr_opamp/sizes.tcl sizes] sizes]
    foreach d {out_p follower} {
        foreach k {model l id wf nf} { set $k [dict get $s $d $k] }
        set v($d) [dict get [brs::sizer::bias $model fs 125 $l $id 0 [dict get $headroom::intent $d vds] $wf $nf] vgs]
    }
    set b [headroom::branch above_gatea fs 125]
    list [expr {abs([dict get $b avail] - ($v(out_p) - $v(follower))) < 1e-9}] [lmap t [dict get $b need] {lindex $t 0}]
} -result {1 {VSD(psource_plus) Vsat(pcascode_plus)}}

test rr_opamp_budget-2.7 {the room under gaten at sf, 125 C is VGS(out_n), the stack the n sink's VDS and the n cascode's Vsat} -body {
    set s [dict get [brs::block::read_vars blocks/rr_opamp/sizes.tcl sizes] sizes]
    foreach k {model l id wf nf} { set $k [dict get $s out_n $k] }
    set room [dict get [brs::sizer::bias $model sf 125 $l $id 0 [dict get $headroom::intent out_n vds] $wf $nf] vgs]
    set b [headroom::branch under_gaten sf 125]
    list [expr {abs([dict get $b avail] - $room) < 1e-9}] [lmap t [dict get $b need] {lindex $t 0}]
} -result {1 {VDS(nsink_plus) Vsat(ncascode_plus)}}

test rr_opamp_budget-2.8 {the least spare with unequal spares in both orders, and a tie at the printed mV named with it} -body {
    list [headroom::least {{ss -40 0.20} {tt 27 0.31} {fs 125 0.10}}] \
         [headroom::least {{fs 125 0.10} {tt 27 0.31} {ss -40 0.20}}] \
         [headroom::summary {{sf -40 0.1002} {tt 27 0.3} {fs 125 0.1004}}]
} -result [list {0.10 {{fs 125}} 0} {0.10 {{fs 125}} 0} [list 0.100 "sf, -40 \u00b0C and fs, 125 \u00b0C" none]]

test rr_opamp_budget-2.9 {a spare just below zero is a miss, just above is none} -body {
    list [headroom::summary {{tt 27 -0.0008} {ss -40 0.5}}] [headroom::summary {{tt 27 0.0008} {ss -40 0.5}}]
} -result [list [list {-0.001 **miss**} "tt, 27 \u00b0C" {1 of 2}] [list 0.001 "tt, 27 \u00b0C" none]]

test rr_opamp_budget-2.10 {no points, a point short of its spare and a garbled spare fail} -body {
    lmap p {{} {{ss -40}} {{ss -40 0.1O}}} { list [catch {headroom::least $p} msg] $msg }
} -result {{1 {headroom: no points to take the least spare of}} {1 {headroom: point 'ss -40' is not {corner temp spare}}} {1 {headroom: spare '0.1O' at ss, -40 C is not a number}}}

test rr_opamp_budget-2.11 {in a planted row's grid the one point past its room is marked, and the table names it} -body {
    set grid {}
    foreach c {tt ss ff sf fs} {
        foreach t {-40 27 125} {
            set a [expr {$c eq "sf" && $t == 27 ? 0.19 : 0.3}]
            dict set grid [list $c $t] [dict create sum 0.2 avail $a spare [expr {$a - 0.2}] need {}]
        }
    }
    set g [dict create planted [dict create label "a planted stack" rule "X + Y against Z" given 1 grid $grid]]
    list [lindex [split [headroom::grid_table $g planted] \n] 5] [lindex [split [headroom::table $g] \n] 2]
} -result [list {| 27 | 0.200 of 0.300 | 0.200 of 0.300 | 0.200 of 0.300 | 0.200 of 0.190 **miss** | 0.200 of 0.300 |} \
    "| `planted` | a planted stack | X + Y against Z | -0.010 **miss** | sf, 27 \u00b0C | 1 of 15 |"]

test rr_opamp_budget-2.12 {a row the grid has not, and a point the tables have not, fail} -body {
    set g {planted {label {a planted stack} rule {X against Z} given 1 grid {}}}
    list [catch {headroom::grid_table $g nosuch} a] $a [catch {headroom::branch vbn ss 85} b] [string match *85* $b]
} -result {1 {headroom: no row 'nosuch'; the rows are planted} 1 1}

test rr_opamp_budget-2.13 {a --grid without its row, or with two sizes files, is refused before any table is read} -body {
    lmap a {--grid {--grid=above_gatea a.tcl b.tcl}} {
        set rc [catch {exec tclsh blocks/rr_opamp/headroom.tcl {*}$a 2>@1} out]
        list $rc [string match "rr_opamp headroom: usage: *" $out]
    }
} -result {{1 1} {1 1}}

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

# The input pairs over the common mode
test rr_opamp_budget-4.1 {below the hand-over the n-pair is left out, where its source would sit under vss} -body {
    set r [budget::inputs tt 27 0.2]
    list [expr {[dict get $r gm_p] > 5e-6}] [dict get $r gm_n]
} -result {1 0.0}

test rr_opamp_budget-4.2 {inside the hand-over both pairs carry, and above it the n-pair alone} -body {
    set mid [budget::inputs tt 27 0.6]
    set high [budget::inputs tt 27 1.7]
    list [expr {[dict get $mid gm_p] > 1e-6 && [dict get $mid gm_n] > 1e-6}] [dict get $high gm_p] [expr {[dict get $high gm_n] > 5e-6}]
} -result {1 0.0 1}

cleanupTests
