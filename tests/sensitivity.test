# The sensitivity bench and its reader.
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/sensitivity
set run [tmpdir sensitivity]
set fingers [readfile $cases/fingers.spice]

proc lines_of {text pattern} { lsearch -all -inline -regexp [split $text \n] $pattern }

# Writer

test sensitivity-1.1 {every finger's gate moves to the new node, and the source runs from the gate net to it} -body {
    set r [brs::sensitivity::insert $fingers m1 1e-3]
    list [lines_of [dict get $r text] {^(Xm1_|Vsens)}] [dict get $r gate] [dict get $r fingers] [dict get $r shared]
} -result {{{Xm1_1 b sens_m1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1} {Xm1_2 b sens_m1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1} {Vsens_m1 sens_m1 a dc 1e-3}} a {xm1_1 xm1_2} {}}

test sensitivity-1.2 {only the named device changes, not Xm10 on the same gate} -body {
    set r [brs::sensitivity::insert $fingers m1]
    set before [lmap l [split $fingers \n] {expr {[regexp {^Xm1_} $l] ? [continue] : $l}}]
    set after [lmap l [split [dict get $r text] \n] {expr {[regexp {^(Xm1_|Vsens)} $l] ? [continue] : $l}}]
    expr {$before eq $after}
} -result 1

test sensitivity-1.3 {a diode moves its gate pin only; its drain stays on the gate net} -body {
    set r [brs::sensitivity::insert $fingers diode]
    list [lines_of [dict get $r text] {^(Xdiode|Vsens)}] [dict get $r shared]
} -result {{{Xdiode c sens_diode vss vss sky130_fd_pr__nfet_01v8 W=2 L=1} {Vsens_diode sens_diode c dc 0}} d}

test sensitivity-1.4 {a device the netlist does not hold fails} -body {
    brs::sensitivity::insert $fingers m2
} -returnCodes error -match glob -result {*holds no finger of m2*}

test sensitivity-1.5 {a finger with no gate net fails} -body {
    brs::sensitivity::insert $fingers gateless
} -returnCodes error -result {sensitivity: Xgateless has 3 nodes, expected drain, gate, source and bulk}

test sensitivity-1.6 {X<dev> beside X<dev>_1 fails as ambiguous} -body {
    brs::sensitivity::insert [string map {Xm10 Xm1} $fingers] m1
} -returnCodes error -match glob -result {*both Xm1 and Xm1_N*}

test sensitivity-1.7 {fingers on two gate nets fail} -body {
    brs::sensitivity::insert [string map {{Xm1_2 b a} {Xm1_2 b c}} $fingers] m1
} -returnCodes error -result {sensitivity: the fingers of m1 have the gates a and c}

test sensitivity-1.8 {a netlist already holding the new node's name fails} -body {
    brs::sensitivity::insert [string map {{Xm10 c a} {Xm10 c sens_m1}} $fingers] m1
} -returnCodes error -result {sensitivity: the netlist already holds the name sens_m1}

test sensitivity-1.9 {a netlist with no subcircuit, or with two, fails} -body {
    set out {}
    foreach text [list [lines_of $fingers {^X}] "$fingers\n.subckt other x\n.ends"] {
        lappend out [catch {brs::sensitivity::insert [join $text \n] m1} msg] $msg
    }
    set out
} -result {1 {sensitivity: the netlist holds 0 subcircuits, expected one} 1 {sensitivity: the netlist holds 2 subcircuits, expected one}}

test sensitivity-1.10 {a finger continued on the next line fails} -body {
    brs::sensitivity::insert [string map {{W=2 L=1
Xm1_2} {W=2
+ L=1
Xm1_2}} $fingers] m1
} -returnCodes error -match glob -result {*continues on the next line*}

# Reader

proc log {args} {
    set d {sens_base 0.5 sens_out_m1 0.4975 sens_step_m1 1e-3 sens_out_m2 0.501 sens_step_m2 1e-3 sens_end 0.5}
    foreach {k v} $args { dict set d $k $v }
    join [lmap {k v} $d {expr {$v eq "-" ? [continue] : "$k = $v"}}] \n
}

test sensitivity-2.1 {S is the output's shift over the step, with its sign} -body {
    set r [brs::sensitivity::read_log [log] {m1 m2} 1e-3 test]
    lmap {k v} [dict get $r devices] {list $k [format %.6f $v]}
} -result {{m1 -2.500000} {m2 1.000000}}

test sensitivity-2.2 {a garbled, missing or repeated line fails} -body {
    set out {}
    foreach text [list [log sens_out_m1 0.49.75] [log sens_out_m2 -] "[log]\nsens_out_m1 = 0.4975" [log sens_end nan]] {
        lappend out [catch {brs::sensitivity::read_log $text {m1 m2} 1e-3 test} msg] $msg
    }
    set out
} -result {1 {sensitivity: test: cannot read the line 'sens_out_m1 = 0.49.75'} 1 {spice: test: 'sens_out_m2' printed 0 times, expected once} 1 {spice: test: 'sens_out_m1' printed 2 times, expected once} 1 {sensitivity: test: cannot read the line 'sens_end = nan'}}

test sensitivity-2.3 {a clean op that moves by just under the limit passes, just over fails, either way} -body {
    set lim $::brs::sensitivity::repeat_limit
    lmap k {0.99 1.01 -0.99 -1.01} {
        catch {brs::sensitivity::read_log [log sens_end [expr {0.5 + $k * $lim}]] {m1 m2} 1e-3 test}
    }
} -result {0 1 0 1}

test sensitivity-2.4 {a step read back just within its limit passes, just past fails, either way} -body {
    set lim $::brs::sensitivity::readback_limit
    lmap k {0.99 1.01 -0.99 -1.01} {
        catch {brs::sensitivity::read_log [log sens_step_m2 [expr {1e-3 * (1 + $k * $lim)}]] {m1 m2} 1e-3 test}
    }
} -result {0 1 0 1}

# Sums

test sensitivity-3.1 {the root sum of |S| times sigma} -body {
    set r [brs::sensitivity::root_sum {a 3.0 b -4.0} {pair {a 1.0} sinks {b 0.5}}]
    list [format %.6f [dict get $r total]] [dict get $r parts sinks part]
} -result {3.605551 2.0}

test sensitivity-3.2 {a group with no S, a sigma missing, garbled, 0 or negative fails, and so do no groups} -body {
    set out {}
    foreach g {{pair {c 1.0}} {pair a} {pair {a 1.0.0}} {pair {a 0}} {pair {a -0.1}} {}} {
        lappend out [catch {brs::sensitivity::root_sum {a 3.0} $g}]
    }
    set out
} -result {1 1 1 1 1 1}

test sensitivity-3.3 {24.9 % off is within 25 %, 25.1 % is not, above and below} -body {
    lmap sum {1.249 1.251 0.751 0.749} { lindex [brs::sensitivity::compare $sum 1.0] 1 }
} -result {1 0 1 0}

test sensitivity-3.4 {a figure of 0, or one that is not a number, fails} -body {
    list [catch {brs::sensitivity::compare 1.0 0}] [catch {brs::sensitivity::compare 1.0 x}] [catch {brs::sensitivity::compare {} 1.0}]
} -result {1 1 1}

# The mirror against its small-signal formula

# gm and gds of each device and v(out) from the op of the clean bench.
proc mirror_op {} {
    lassign [brs::spice::bench_parts $::cases/mirror.sp] circuit
    set c [list "set numdgt=12" op "let vout = v(out)" "print vout"]
    foreach m {m1 m2} {
        foreach p {gm gds} { lappend c "let ${m}_$p = @m.xdut.x$m.msky130_fd_pr__nfet_01v8\[$p\]" "print ${m}_$p" }
    }
    set d [brs::spice::block_deck "sensitivity test: the mirror's op" tt 27 1.8 \
        [string trim [readfile $::cases/mirror.spice]] $circuit $c]
    set f [brs::spice::figures [brs::spice::run [file join $::run op] $d]]
    brs::spice::pick $f {vout m1_gm m1_gds m2_gm m2_gds} "the mirror's op"
}

# Within 1 %: the 1 mV step reads the secant, about 0.3 % off the tangent
# here, and the op's gm is the intrinsic device's, without the 13 ohm that
# the kit puts in series with its source (rsh times nrs), another 0.3 %.
set tolerance 0.01

test sensitivity-4.1 {the mirror's S within 1 % of -gm2 R/(1 + gds2 R), and the diode's within 1 % of -S2 gm1/(gm1 + gds1)} -body {
    set op [mirror_op]
    set r [brs::sensitivity::run $cases/mirror.spice $cases/mirror.sp {m1 m2} -rundir [file join $run mirror]]
    set R 30e3
    set formula2 [expr {-[dict get $op m2_gm] * $R / (1 + [dict get $op m2_gds] * $R)}]
    set formula1 [expr {-$formula2 * [dict get $op m1_gm] / ([dict get $op m1_gm] + [dict get $op m1_gds])}]
    set s [dict get $r devices]
    puts [format "sensitivity-4.1: S(m1) %.4f, formula %.4f; S(m2) %.4f, formula %.4f; v(out) %.4f V" \
        [dict get $s m1] $formula1 [dict get $s m2] $formula2 [dict get $r base]]
    list [expr {abs([dict get $s m1] / $formula1 - 1) < $tolerance}] [expr {abs([dict get $s m2] / $formula2 - 1) < $tolerance}] \
        [expr {[dict get $s m2] < -1}] [expr {abs([dict get $r base] - [dict get $op vout]) < 1e-9}]
} -result {1 1 1 1}

test sensitivity-4.2 {a bench that does not instantiate the block fails before ngspice runs} -body {
    set bench [file join $run nodut.sp]
    set fh [open $bench w]; puts $fh [string map {{Xdut in out 0 mirror} {Rdut in 0 1k}} [readfile $cases/mirror.sp]]; close $fh
    brs::sensitivity::run $cases/mirror.spice $bench {m1} -rundir [file join $run nodut]
} -returnCodes error -result {predict: the bench instantiates mirror 0 times, expected once}

test sensitivity-4.3 {a device the netlist does not hold fails before ngspice runs} -body {
    brs::sensitivity::run $cases/mirror.spice $cases/mirror.sp {m1 m3} -rundir [file join $run nodevice]
} -returnCodes error -match glob -result {*holds no finger of m3*}

test sensitivity-4.4 {an unknown option, or a step of 0, fails} -body {
    list [catch {brs::sensitivity::run $cases/mirror.spice $cases/mirror.sp {m1} -steps 1e-3} m1] $m1 \
        [catch {brs::sensitivity::run $cases/mirror.spice $cases/mirror.sp {m1} -step 0} m2] $m2
} -result {1 {sensitivity: unknown option -steps} 1 {sensitivity: the step '0' is not a number other than 0}}

# rr_opamp's readers

source blocks/rr_opamp/sensitivity.tcl

test sensitivity-5.1 {the kit's sigma: a pfet's is its coefficient over sqrt(W L), an nfet's carries its geometry factor} -body {
    set p [sensitivity::kit_sigma sky130_fd_pr__pfet_01v8 13.68 0.5 4]
    set n [sensitivity::kit_sigma sky130_fd_pr__nfet_01v8 11.17 2 2]
    set np [expr {3.356 / sqrt(11.17 * 2 * 2) * (0.008 * 8 / 2 + 0.992) * (0.035 * 7 / 11.17 + 0.965) * (0.001 * 56 / (11.17 * 2) + 0.999)}]
    list [format %.6f $p] [format %.6f [expr {5.856 / sqrt(13.68 * 0.5 * 4)}]] [format %.6f $n] [format %.6f $np]
} -result {1.119549 1.119549 0.508168 0.508168}

test sensitivity-5.2 {a model the kit does not hold fails} -body {
    sensitivity::kit_sigma nokit 1 1 1
} -returnCodes error -result {sensitivity: the kit's models_global.spice has no sw_mm_vth0_nokit}

test sensitivity-5.3 {a sigma file gives every group} -body {
    dict get [sensitivity::file_sigmas $cases/sigma.txt] n_sinks
} -result 0.72

test sensitivity-5.4 {a sigma file with a group missing, unknown, garbled or given twice fails} -body {
    lmap f {missing unknown garbled twice} {
        catch {sensitivity::file_sigmas $cases/sigma_$f.txt} msg
        set msg
    }
} -result [list "sensitivity: $cases/sigma_missing.txt gives no sigma for n_cascodes" \
    "sensitivity: $cases/sigma_unknown.txt names the group n_pairs, which is not one of p_pair n_pair n_sinks p_sources p_cascodes n_cascodes" \
    "sensitivity: $cases/sigma_garbled.txt: cannot read 'p_pair      1.5.8'" \
    "sensitivity: $cases/sigma_twice.txt gives n_sinks twice"]

set where {tt temp=27.0 vcm=0.1, sigma of 40 samples}

test sensitivity-5.5 {signoff's offset_sigma read from its values.csv} -body {
    sensitivity::read_figure tests/fixtures/sensitivity_values.csv $where
} -result 6.40220484324378

test sensitivity-5.6 {another point, a row twice, a garbled figure, another unit or no file fails} -body {
    set out [list [catch {sensitivity::read_figure tests/fixtures/sensitivity_values.csv [string map {0.1 0.9} $where]}]]
    foreach f {twice garbled unit nofile} { lappend out [catch {sensitivity::read_figure $cases/values_$f.csv $where}] }
    set out
} -result {1 1 1 1 1}

test sensitivity-5.7 {the options: signoff's 40 samples unless given, and a bad count or option fails} -body {
    list [sensitivity::options {--sigma mismatch}] [sensitivity::options {--samples 400 --sigma kit}] \
        [catch {sensitivity::options {--sigma kit --samples 1}} a] $a \
        [catch {sensitivity::options {--sigma kit --samples many}} b] $b \
        [catch {sensitivity::options {--samples 400}} c] [catch {sensitivity::options {--sigma kit --seed 2}} d]
} -result {{samples 40 sigma mismatch} {samples 400 sigma kit} 1 {sensitivity: --samples wants a count of 2 or more, not '1'} 1 {sensitivity: --samples wants a count of 2 or more, not 'many'} 1 1}

cleanupTests
