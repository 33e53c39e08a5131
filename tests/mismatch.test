# The mismatch bench and its reader.
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/mismatch
set temps {-40 27}

proc read_case {name {samples 10}} { brs::mismatch::read $::cases/$name $::temps $samples }
proc sigma {r t} { dict get $r $t sigma }
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# The kit's matching constant of a device, V um
proc kit_constant {device} {
    set path [file join [file dirname [brs::spice::kitlib]] continuous models_global.spice]
    if {![regexp "sw_mm_vth0_sky130_fd_pr__${device} = (\\S+)" [readfile $path] -> v]} { error "no sw_mm_vth0 of $device in $path" }
    return $v
}

# One run at one temperature, in its own folder
proc bench {tag device wf l id vds samples seed {temps 27}} {
    brs::mismatch::run [tmpdir mismatch_$tag] $device tt $temps $wf 1 $l $id $vds 0 $samples $seed
}

# A kit of its own whose tt_mm section loads nothing and leaves mismatch off
proc nokit {} {
    set root [tmpdir mismatch_nokit]
    file mkdir $root/nokit/libs.tech/combined
    set fh [open $root/nokit/libs.tech/combined/sky130.lib.spice w]
    puts $fh ".lib tt_mm\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.endl tt_mm"
    close $fh
    return $root
}

# The reader's arithmetic

test mismatch-1.1 {+-1 mV alternating over 10 pairs: sigma 1 mV * sqrt(10/9) = 1.05409 mV, not the population's 1 mV; mean 0} -body {
    set r [read_case alternating.txt]
    list [near [sigma $r -40] [expr {1e-3 * sqrt(10.0 / 9)}] 1e-9] [expr {abs([dict get $r -40 mean]) < 1e-15}] \
        [llength [dict get $r -40 dvgs]]
} -result {1 1 10}

test mismatch-1.2 {1 to 10 mV: mean 5.5 mV, squares 82.5 mV2, sigma sqrt(82.5 / 9) = 3.02765 mV} -body {
    set r [read_case alternating.txt]
    list [near [sigma $r 27] [expr {1e-3 * sqrt(82.5 / 9)}] 1e-9] [near [dict get $r 27 mean] 5.5e-3 1e-12]
} -result {1 1}

test mismatch-1.3 {the sigma of 1.05409 mV is neither half nor twice nor the population's} -body {
    set s [sigma [read_case alternating.txt] -40]
    list [near $s 0.5e-3 0.01] [near $s 2e-3 0.01] [near $s 1e-3 0.01]
} -result {0 0 0}

test mismatch-1.4 {two samples, +-1 mV: sigma sqrt(2e-6 / 1) = 1.41421 mV} -body {
    lassign [brs::mismatch::stats {1e-3 -1e-3}] s m
    list [near $s [expr {sqrt(2) * 1e-3}] 1e-12] $m
} -result {1 0.0}

test mismatch-1.5 {one sample gives no sigma} -body {
    brs::mismatch::stats {1e-3}
} -returnCodes error -result {mismatch: a sigma needs at least 2 samples, not 1}

test mismatch-1.6 {the reader asked for one pair gives no sigma} -body {
    read_case alternating.txt 1
} -returnCodes error -result {mismatch: samples '1' is not an integer of at least 2}

test mismatch-1.7 {pairs in two batches are read in order, as one batch} -body {
    set r [read_case batches.txt]
    list [near [sigma $r -40] [expr {1e-3 * sqrt(10.0 / 9)}] 1e-9] [near [sigma $r 27] [expr {1e-3 * sqrt(82.5 / 9)}] 1e-9]
} -result {1 1}

# Outputs that must fail

test mismatch-2.1 {a missing output file fails} -body {
    read_case no_such_file.txt
} -returnCodes error -match glob -result {mismatch: no output at *no_such_file.txt}

test mismatch-2.2 {a pair line with a field missing fails} -body {
    read_case garbled.txt
} -returnCodes error -match glob -result {*cannot read 'mismatch_pair 5 0.005 0.6'}

test mismatch-2.3 {a value that is not a number fails} -body {
    read_case not_a_number.txt
} -returnCodes error -match glob -result {*'0.007x' is not a number*}

test mismatch-2.4 {nan fails} -body {
    read_case nan.txt
} -returnCodes error -match glob -result {*'nan' is not a number*}

test mismatch-2.5 {9 pairs of 10 at one temperature fail} -body {
    read_case short_pairs.txt
} -returnCodes error -match glob -result {*holds 9 pairs at 27 C, not 10}

test mismatch-2.6 {one temperature of two fails} -body {
    read_case short_temps.txt
} -returnCodes error -match glob -result {*holds 0 pairs at 27 C, not 10}

test mismatch-2.7 {an eleventh pair of 10 fails} -body {
    read_case extra_pair.txt
} -returnCodes error -match glob -result {*pair 11 at 27 C, more than the 10 asked}

test mismatch-2.8 {pair 4 before pair 3 fails} -body {
    read_case out_of_order.txt
} -returnCodes error -match glob -result {*pair 4 at 27 C follows pair 2}

test mismatch-2.9 {a pass run at 27 C and labelled -40 C fails} -body {
    read_case wrong_temperature.txt
} -returnCodes error -match glob -result {*ran at 27 C, labelled -40 C}

test mismatch-2.10 {a temperature not asked for fails} -body {
    read_case unasked_temperature.txt
} -returnCodes error -match glob -result {*temperature 125 was not asked for (-40, 27)}

test mismatch-2.11 {a pair before any temperature fails} -body {
    read_case pair_first.txt
} -returnCodes error -match glob -result {*a pair before any temperature}

test mismatch-2.12 {a line of the bench's prefix that the reader does not know fails} -body {
    read_case unknown_line.txt
} -returnCodes error -match glob -result {*cannot read 'mismatch_sigma 27 0.001'}

test mismatch-2.13 {pairs that differ by solver noise alone (1e-13 V) fail: no mismatch was drawn} -body {
    read_case equal.txt
} -returnCodes error -match glob -result {*at -40 C the pairs come out equal (sigma *): no mismatch was drawn}

test mismatch-2.14 {no temperature to read fails} -body {
    brs::mismatch::read $cases/alternating.txt {} 10
} -returnCodes error -result {mismatch: no temperature}

test mismatch-2.15 {a temperature asked twice fails} -body {
    brs::mismatch::read $cases/alternating.txt {-40 27 -40.0} 10
} -returnCodes error -result {mismatch: a temperature is repeated in '-40 27 -40.0'}

# Limits

test mismatch-3.1 {sigma 1.054 nV, just above the 1 nV floor, is read} -body {
    near [sigma [read_case floor_above.txt] -40] [expr {1e-9 * sqrt(10.0 / 9)}] 1e-9
} -result 1

test mismatch-3.2 {sigma 0.949 nV, just below the floor, fails} -body {
    read_case floor_below.txt
} -returnCodes error -match glob -result {*no mismatch was drawn}

test mismatch-3.3 {VGS 1.8 V, the devices' rating, is read} -body {
    near [sigma [read_case vgs_at_limit.txt] -40] [expr {1e-3 * sqrt(10.0 / 9)}] 1e-9
} -result 1

test mismatch-3.4 {VGS 1.80001 V fails} -body {
    read_case vgs_past_limit.txt
} -returnCodes error -match glob -result {*pair 4 at -40 C has a VGS of 1.80001 V, outside 0 to 1.8 V*}

test mismatch-3.5 {VGS 0 fails} -body {
    read_case vgs_zero.txt
} -returnCodes error -match glob -result {*pair 4 at -40 C has a VGS of 0 V*}

test mismatch-3.6 {least and greatest of unequal values, in one order} -body {
    brs::mismatch::extremes {{1.2e-3 {tt 27}} {0.9e-3 {ss -40}} {1.5e-3 {ff 125}}}
} -result {{0.9e-3 {ss -40}} {1.5e-3 {ff 125}}}

test mismatch-3.7 {least and greatest of the same values in the other order} -body {
    brs::mismatch::extremes {{1.5e-3 {ff 125}} {0.9e-3 {ss -40}} {1.2e-3 {tt 27}}}
} -result {{0.9e-3 {ss -40}} {1.5e-3 {ff 125}}}

test mismatch-3.8 {nothing to pick from fails} -body {
    brs::mismatch::extremes {}
} -returnCodes error -result {mismatch: nothing to pick the least and greatest of}

test mismatch-3.9 {a value to pick from that is no number fails} -body {
    brs::mismatch::extremes {{1.2e-3 a} {x b}}
} -returnCodes error -result {mismatch: 'x' is not a number}

# The deck

test mismatch-4.1 {the deck loads the corner's mismatch section and fixes the seed before the netlist is read} -body {
    set d [split [brs::mismatch::deck nfet_01v8 ss {27} 1 2 0.5 1e-6 0.5 0 10 7] \n]
    list [llength [lsearch -all -exact $d ".param MC_MM_SWITCH=1"]] [llength [lsearch -all -exact $d ".param MC_PR_SWITCH=0"]] \
        [lsearch -inline -glob $d *parameters_fet_ss.spice] [lsearch -inline -glob $d pre_setseed*]
} -match glob -result {1 1 {.include */parameters_fet_ss.spice} {pre_setseed 7}}

test mismatch-4.2 {90 pairs: 40 in the netlist, drawn three times, the last batch 10 pairs up to pair 90} -body {
    set d [split [brs::mismatch::deck pfet_01v8 tt {-40 27} 1 1 0.5 1e-6 0.5 0 90 1] \n]
    list [llength [lsearch -all -glob $d {X*_a_1 *}]] [llength [lsearch -all -exact $d mc_source]] \
        [llength [lsearch -all -glob $d {echo mismatch_pair *}]] [lindex [lsearch -inline -all -glob $d {echo mismatch_pair *}] end]
} -result {40 2 180 {echo mismatch_pair 90 $&dvgs $&vgs_a $&vgs_b >> mismatch.txt}}

test mismatch-4.3 {each side is nf instances of the finger, the pfet's voltages turned round} -body {
    set d [split [brs::mismatch::deck pfet_01v8 tt {27} 2.5 3 0.5 1e-6 0.4 0.2 2 1] \n]
    list [lsearch -all -inline -glob $d {X1_a_*}] [lsearch -inline -glob $d {Vrail *}] [lsearch -inline -glob $d {Vbulk *}]
} -result {{{X1_a_1 d1_a g1_a 0 bulk sky130_fd_pr__pfet_01v8 W=2.5 L=0.5} {X1_a_2 d1_a g1_a 0 bulk sky130_fd_pr__pfet_01v8 W=2.5 L=0.5} {X1_a_3 d1_a g1_a 0 bulk sky130_fd_pr__pfet_01v8 W=2.5 L=0.5}} {Vrail rail 0 -0.4} {Vbulk bulk 0 0.2}}

test mismatch-4.4 {a diode has its drain on its gate and its current into that node} -body {
    set d [split [brs::mismatch::deck nfet_01v8 tt {27} 1 1 0.5 1e-6 diode 0 2 1] \n]
    list [lsearch -inline -glob $d {X1_a_1 *}] [lsearch -inline -glob $d {I1_a *}] [lsearch -inline -glob $d {H1_a *}] [lsearch -inline -glob $d {Vrail *}]
} -result {{X1_a_1 g1_a g1_a 0 bulk sky130_fd_pr__nfet_01v8 W=1 L=0.5} {I1_a 0 g1_a 1e-6} {} {}}

test mismatch-4.5 {L 20.2 um, the kit's longest, is written} -body {
    llength [lsearch -all -glob [split [brs::mismatch::deck nfet_01v8 tt {27} 1 1 20.2 1e-6 0.5 0 2 1] \n] {X*L=20.2}]
} -result 4

test mismatch-4.6 {L 20.205 um, one grid step longer, fails} -body {
    brs::mismatch::deck nfet_01v8 tt {27} 1 1 20.205 1e-6 0.5 0 2 1
} -returnCodes error -match glob -result {mismatch: L 20.205 um is outside the kit's range*}

test mismatch-4.7 {a device the kit does not have fails} -body {
    brs::mismatch::deck nokit tt {27} 1 1 1 1e-6 0.5 0 2 1
} -returnCodes error -match glob -result {table: unknown device 'nokit'*}

test mismatch-4.8 {a corner the kit does not have fails} -body {
    brs::mismatch::deck nfet_01v8 nokit {27} 1 1 1 1e-6 0.5 0 2 1
} -returnCodes error -result {mismatch: unknown corner 'nokit' (tt ss ff sf fs)}

test mismatch-4.9 {seed 0, nf 0, VDS 0, VSB -0.1, a repeated temperature and one sample each fail} -body {
    lmap a {
        {nfet_01v8 tt {27} 1 1 1 1e-6 0.5 0 2 0}
        {nfet_01v8 tt {27} 1 0 1 1e-6 0.5 0 2 1}
        {nfet_01v8 tt {27} 1 1 1 1e-6 0 0 2 1}
        {nfet_01v8 tt {27} 1 1 1 1e-6 0.5 -0.1 2 1}
        {nfet_01v8 tt {27 27.0} 1 1 1 1e-6 0.5 0 2 1}
        {nfet_01v8 tt {27} 1 1 1 1e-6 0.5 0 1 1}
    } { catch {brs::mismatch::deck {*}$a} }
} -result {1 1 1 1 1 1}

test mismatch-4.10 {a kit whose mismatch section leaves mismatch off fails before any run} -setup {
    set saved [array get ::env PDK*]
    set ::env(PDK_ROOT) [nokit]
    set ::env(PDK) nokit
} -body {
    brs::mismatch::deck nfet_01v8 tt {27} 1 1 1 1e-6 0.5 0 2 1
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT) ::env(PDK)
    array set ::env $saved
} -returnCodes error -result {mismatch: section tt_mm of the kit's library does not set MC_MM_SWITCH=1 once}

# rr_opamp's script

source blocks/rr_opamp/mismatch.tcl

test mismatch-4.11 {the script refuses an unknown option, one given twice, one without a value, an unknown group and corner} -body {
    lmap a {
        {--sample 40}
        {--seed 1 --seed 2}
        {--samples}
        {--groups p_pair,tails}
        {--corners tt,nokit}
    } { catch {mismatch::options $a} msg; lindex [split $msg \n] 0 }
} -result {{mismatch: unknown option --sample} {mismatch: option --seed given twice} {mismatch: option --samples has no value} {mismatch: unknown group 'tails' (p_pair, n_pair, n_sinks, p_sources, n_cascodes, p_cascodes)} {mismatch: unknown corner 'nokit' (tt, ss, ff, sf, fs)}}

test mismatch-4.12 {a matched group whose two devices differ fails} -body {
    set path [file join [tmpdir mismatch_sizes] sizes.tcl]
    set text [readfile blocks/rr_opamp/sizes.tcl]
    if {![regsub {(nsink_minus \{model \S+ wf )(\S+)} $text {\1 9.99} text]} { error "no nsink_minus in sizes.tcl" }
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    headroom::load $path
    mismatch::condition n_sinks
} -returnCodes error -match glob -result {mismatch: the devices of n_sinks differ: *}

# ngspice against the kit

# The kit draws one VT shift per instance, sw_mm_vth0 * N(0,1) / sqrt(W L
# mult) in um, so a pair differs by sw_mm_vth0 * sqrt(2 / (W L)), which is
# its dVGS at equal current. The nfet multiplies it by the geometry factor of
# its delvto. Each figure may lie within 11 %: three standard errors of a
# sigma from 400 samples, 3 / sqrt(2 * 399) = 10.6 %.

test mismatch-5.1 {pfet W 2, L 1 at 1 uA, VDS 0.5 V, 27 C: 5.856 mV * sqrt(2 / 2) = 5.856 mV within 11 %} -body {
    set want [expr {[kit_constant pfet_01v8] * sqrt(2.0 / (2 * 1))}]
    set r [bench pfet_kit pfet_01v8 2 1 1e-6 0.5 400 1]
    list [near [sigma $r 27] $want 0.11] [format %.3f [expr {1e3 * $want}]]
} -result {1 5.856}

test mismatch-5.2 {nfet W 5, L 2 at 1 uA, VDS 0.5 V, 27 C: 3.356 mV * sqrt(2 / 10) * 1.0431 = 1.566 mV within 11 %} -body {
    set w 5.0; set l 2.0
    set shape [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    set want [expr {[kit_constant nfet_01v8] * sqrt(2 / ($w * $l)) * $shape}]
    set r [bench nfet_kit nfet_01v8 5 2 1e-6 0.5 400 1]
    list [near [sigma $r 27] $want 0.11] [format %.3f [expr {1e3 * $want}]]
} -result {1 1.566}

test mismatch-5.3 {the same seed twice gives the same draw, seed 2 another} -body {
    set a [bench seed_1a nfet_01v8 1 0.5 1e-6 0.5 40 1]
    set b [bench seed_1b nfet_01v8 1 0.5 1e-6 0.5 40 1]
    set c [bench seed_2 nfet_01v8 1 0.5 1e-6 0.5 40 2]
    list [expr {[dict get $a 27 dvgs] eq [dict get $b 27 dvgs]}] [expr {[sigma $a 27] == [sigma $b 27]}] \
        [expr {abs([sigma $a 27] - [sigma $c 27]) > 1e-6}]
} -result {1 1 1}

test mismatch-5.4 {the draw survives the change of temperature: 27 C after -40 C is 27 C alone} -body {
    set a [bench temps_one nfet_01v8 1 0.5 1e-6 0.5 40 3]
    set b [bench temps_three nfet_01v8 1 0.5 1e-6 0.5 40 3 {-40 27 125}]
    list [expr {[dict get $a 27 dvgs] eq [dict get $b 27 dvgs]}] [expr {[dict get $b -40 dvgs] ne [dict get $b 27 dvgs]}]
} -result {1 1}

test mismatch-5.5 {each pair draws its own: 80 pairs give 80 values, and the second batch of 40 is not the first} -body {
    set v [dict get [bench batches nfet_01v8 1 0.5 1e-6 0.5 80 1] 27 dvgs]
    list [llength [lsort -unique -real $v]] [expr {[lrange $v 0 39] ne [lrange $v 40 79]}]
} -result {80 1}

test mismatch-5.6 {a diode draws the same pairs as the drain at 0.5 V and reads the same sigma within 2 %} -body {
    set a [bench diode nfet_01v8 1 0.5 1e-6 diode 40 1]
    set b [bench drain nfet_01v8 1 0.5 1e-6 0.5 40 1]
    near [sigma $a 27] [sigma $b 27] 0.02
} -result 1

test mismatch-5.7 {the same deck with mismatch switched off fails in the reader} -body {
    set dir [tmpdir mismatch_off]
    set deck [brs::mismatch::deck nfet_01v8 tt {27} 1 1 0.5 1e-6 0.5 0 10 1]
    brs::spice::run $dir [string map {{.param MC_MM_SWITCH=1} {.param MC_MM_SWITCH=0}} $deck]
    brs::mismatch::read $dir/mismatch.txt {27} 10
} -returnCodes error -match glob -result {*no mismatch was drawn}

cleanupTests
