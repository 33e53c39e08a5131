# The sizing engine: hand calculations, refused inputs, the max-min choice,
# refinement and the one-device simulation. Needs the tables (make charz).
source [file join [file dirname [info script]] common.tcl]

# A table file's row at VSB 0, VDS 0.9 as {vgs idw gmid}, in VGS order.
proc file_rows {path} {
    set out {}
    foreach line [split [readfile $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] l vsb vds vgs idw gmid
        if {$vsb == 0 && $vds == 0.9} { lappend out [list $vgs $idw $gmid] }
    }
    return $out
}

# ID/W where gm/ID falls through g, read straight from the file's rows:
# linear in gm/ID between the two rows, ID/W taken geometrically.
proc idw_at_gmid {rows g} {
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a v0 i0 g0; lassign $b v1 i1 g1
        if {$g0 >= $g && $g1 < $g} {
            set f [expr {($g0 - $g) / ($g0 - $g1)}]
            return [expr {exp(log($i0) + $f * (log($i1) - log($i0)))}]
        }
    }
    error "no crossing of $g"
}

proc size_cli {args} {
    set out [exec tclsh bin/brs size {*}$args]
    return [lindex [split $out \n] 0]
}

test sizer-1.1 {W for gm/ID 20, L 1, ID 1 uA at tt, 27 C against ID over the ID/W of the table files} -body {
    set r [size_cli nfet_01v8 --corner tt --temp 27 --gmid 20 --L 1 --id 1e-6]
    set wf [dict get $r wf]
    set d build/charz/nfet_01v8/tt_27
    set i5 [idw_at_gmid [file_rows $d/L_1.tsv] 20]
    set i2 [idw_at_gmid [file_rows $d/Wf_2/L_1.tsv] 20]
    # The engine's finger lies between the W0 rows (5 um) and the 2 um rows.
    set f [expr {(1.0 / $wf - 1.0 / 5) / (1.0 / 2 - 1.0 / 5)}]
    set hand [expr {1e-6 / exp(log($i5) + $f * (log($i2) - log($i5)))}]
    set err [expr {[dict get $r w] / $hand - 1}]
    puts "sizer: gm/ID 20 L 1 ID 1 uA: engine W [dict get $r w] um (Wf $wf, nf [dict get $r nf]); from the files [format %.4f $hand] um ([format %+.2f [expr {$err * 100}]] %); W0 rows alone give [format %.4f [expr {1e-6 / $i5}]] um"
    list [dict get $r nf] [expr {abs($err) < 0.01}] [expr {abs([dict get $r gmid] - 20) < 0.1}]
} -result {1 1 1}

test sizer-1.2 {gm and gds are gm/ID and gds/ID times ID, and W is nf times Wf} -body {
    set r [size_cli pfet_01v8 --corner ss --temp 125 --gmid 12 --L 0.5 --id 5e-6 --vsb 0.4 --vds 0.5 --nf 3]
    dict with r {}
    list [expr {abs($gm / ($gmid * $id) - 1) < 1e-9}] [expr {abs($w / ($wf * $nf) - 1) < 1e-3}] $nf
} -result {1 1 3}

test sizer-1.3 {with a finger width given, the engine picks nf and reports the gm/ID that W gives} -body {
    set r [size_cli nfet_01v8 --corner tt --temp 27 --gmid 15 --L 1 --id 20e-6 --wf 2]
    list [dict get $r wf] [dict get $r nf] [expr {abs([dict get $r gmid] - 15) < 0.5}] \
        [expr {abs([dict get $r id_w] * [dict get $r w] / 20e-6 - 1) < 1e-6}]
} -result {2.000 7 1 1}

test sizer-2.1 {a gm/ID above the weak-inversion plateau fails, naming the plateau} -body {
    exec tclsh bin/brs size nfet_01v8 --corner tt --temp 27 --gmid 40 --L 1 --id 1e-6
} -returnCodes error -match glob -result {*gm/ID 40 /V is above the weak-inversion plateau, 27.4* /V at VGS 0 V*}

test sizer-2.2 {a gm/ID below what VGS 1.8 V gives fails} -body {
    exec tclsh bin/brs size nfet_01v8 --corner tt --temp 27 --gmid 0.5 --L 1 --id 1e-6
} -returnCodes error -match glob -result {*gm/ID 0.5 is outside the range*}

test sizer-2.3 {a finger of 60 um fails} -body {
    exec tclsh bin/brs size pfet_01v8 --corner tt --temp 27 --gmid 15 --L 1 --id 1e-6 --wf 60
} -returnCodes error -match glob -result {*finger width 60 um is outside the width rows (0.5 to 50 um)*}

test sizer-2.4 {a device that needs a finger wider than the rows fails} -body {
    exec tclsh bin/brs size pfet_01v8 --corner tt --temp 27 --gmid 20 --L 1 --id 10e-6
} -returnCodes error -match glob -result {*outside the width rows*}

test sizer-2.5 {a kit named nokit fails} -body {
    exec env PDK=nokit tclsh bin/brs size nfet_01v8 --corner tt --temp 27 --gmid 20 --L 1 --id 1e-6
} -returnCodes error -match glob -result {*no model library at */nokit/libs.tech/combined/sky130.lib.spice (kit 'nokit')*}

test sizer-2.6 {an L, VSB or temperature off the grid fails; nothing is clamped} -body {
    set out {}
    foreach a {{--L 16.005} {--L 1 --vsb 1.5} {--L 1 --vds 2}} {
        catch {exec tclsh bin/brs size nfet_01v8 --corner tt --temp 27 --gmid 15 --id 1e-6 {*}$a} m
        lappend out [regexp {outside the grid} $m]
    }
    catch {exec tclsh bin/brs size nfet_01v8 --corner tt --temp 27 --gmid 15 --L 0.1 --id 1e-6} m
    lappend out [string match "*L 0.1 um is outside the kit's range for nfet_01v8 (0.15 to 20.2 um)" $m]
    catch {exec tclsh bin/brs size nfet_01v8 --corner tt --temp 50 --gmid 15 --L 1 --id 1e-6} m
    lappend out [string match "*no table at 50 degC (the tables hold -40, 27, 125 degC)" $m]
} -result {1 1 1 1 1}

test sizer-2.7 {missing tables fail with the make target that builds them} -setup {
    set brs::table::root [tmpdir notables]
    brs::table::forget
} -body {
    brs::sizer::size nfet_01v8 tt 27 20 1 1e-6
} -cleanup {
    set brs::table::root {}
} -returnCodes error -match glob -result {*no table for nfet_01v8 at corner 'tt', 27 degC under */notables (make charz)*}

test sizer-2.8 {a garbled number fails} -body {
    exec tclsh bin/brs size nfet_01v8 --corner tt --temp 27 --gmid 2O --L 1 --id 1e-6
} -returnCodes error -match glob -result {*gm/ID '2O' is not a positive number*}

# Margins and the max-min choice of the pair.
set lim signoff/pair.limits.toml
set gain [list gain [brs::limits::row $lim gain]]
set steer [list v90_mv [brs::limits::row $lim steer90]]
set tail [list itail_ua [brs::limits::row $lim tail_current]]

test sizer-3.1 {a margin just inside and just past each side of a row} -body {
    set row [brs::limits::row $lim tail_current]
    lmap v {19.01 18.99 20.99 21.01} { expr {[brs::sizer::margin $row $v] > 0} }
} -result {1 0 1 0}

# At 1.60 gain has the lesser margin, at 1.70 steer90; 1.65 balances them.
# The tail sits at 20 uA, 4.76 % inside, less than either: in the max-min it
# would tie every candidate.
set cands {
    {1.60 {gain 5.50 v90_mv 175 itail_ua 20.0}}
    {1.65 {gain 5.60 v90_mv 172 itail_ua 20.0}}
    {1.70 {gain 5.70 v90_mv 168 itail_ua 20.0}}
}

test sizer-3.2 {unequal margins of gain and steer90, in both orders, choose the same Wf} -body {
    list [lindex [brs::sizer::maxmin $cands [list $gain $steer] [list $tail]] 0] \
         [lindex [brs::sizer::maxmin [lreverse $cands] [list $steer $gain] [list $tail]] 0]
} -result {1.65 1.65}

test sizer-3.3 {the tail is a constraint: in the max-min it would decide by a tie} -body {
    list [lindex [brs::sizer::maxmin $cands [list $gain $steer $tail]] 0] \
         [lindex [brs::sizer::maxmin $cands [list $gain $steer] [list $tail]] 0]
} -result {1.60 1.65}

test sizer-3.4 {a candidate whose tail misses its row is never chosen} -body {
    set c [lreplace $cands 1 1 {1.65 {gain 5.60 v90_mv 172 itail_ua 18.9}}]
    lindex [brs::sizer::maxmin $c [list $gain $steer] [list $tail]] 0
} -result {1.60}

test sizer-3.5 {a candidate without a figure fails} -body {
    brs::sizer::maxmin {{1.6 {gain 5.5}}} [list $gain $steer]
} -returnCodes error -match glob -result {*no figure 'v90_mv' at 1.6*}

# Refinement against a stand-in current of 2.5 uA per um of finger.
proc linear {per size} { expr {$per * [dict get $size wf] * [dict get $size nf]} }
# A current that grows as the root of Wf: each pass halves the error in log.
set calls 0
proc root_law {size} { incr ::calls; expr {1e-6 * sqrt([dict get $size wf] / 8.0)} }

test sizer-4.1 {refinement rescales Wf until the current is within 0.2 %} -body {
    set r [brs::sizer::refine {linear 2.5e-6} 8 1 20e-6]
    list [dict get $r wf] [llength [dict get $r history]]
} -result {8.000 1}

test sizer-4.2 {refinement from a wrong start lands on the kit's grid} -body {
    set r [brs::sizer::refine {linear 2.5e-6} 7 1 20.5e-6]
    list [dict get $r wf] [llength [dict get $r history]]
} -result {8.200 2}

test sizer-4.3 {refinement that does not converge stops after 5 simulations and fails} -body {
    set ::calls 0
    list [catch {brs::sizer::refine root_law 8 1 1.3e-6} m] $::calls [string match "*after 5 simulations*" $m]
} -result {1 5 1}

test sizer-4.4 {refinement in nf rounds to whole fingers} -body {
    set r [brs::sizer::refine {linear 2.5e-6} 2 1 20e-6 nf]
    list [dict get $r nf] [dict get $r wf]
} -result {4 2.000}

test sizer-4.5 {brs refine on ngspice: a 7 um finger rescaled at the diode's VGS and the tail's VDS} -body {
    set out [exec tclsh bin/brs refine nfet_01v8 --corner tt --temp 27 --L 1 --id 20e-6 --vgs 0.715 --vds 0.47 --wf 7]
    set r [lindex [split $out \n] end]
    puts "sizer: brs refine: [join [lrange [split $out \n] 0 end-1] {; }]"
    list [expr {abs([dict get $r current] / 20e-6 - 1) <= 0.002}] [expr {[dict get $r wf] > 7.5 && [dict get $r wf] < 8.5}]
} -result {1 1}

# The one-device simulation, a second simulation of the engine's figures.
test sizer-5.1 {brs size --sim: ID, gm and VGS within 2 % of the simulated device, gds within 10 %} -body {
    set out [exec tclsh bin/brs size nfet_01v8 --corner tt --temp 27 --gmid 20 --L 1 --id 1e-6 --sim]
    set errs {}
    foreach line [lrange [split $out \n] 2 end] {
        dict set errs [lindex $line 0] [string trimright [lindex $line end-1] %]
    }
    puts "sizer: --sim errors (%): $errs"
    list [dict size $errs] [expr {abs([dict get $errs id]) < 2}] [expr {abs([dict get $errs gm]) < 2}] \
        [expr {abs([dict get $errs vgs]) < 2}] [expr {abs([dict get $errs gds]) < 10}]
} -result {4 1 1 1 1}

test sizer-5.2 {brs size --sim on a pfet of three fingers} -body {
    set out [exec tclsh bin/brs size pfet_01v8 --corner ss --temp 125 --gmid 12 --L 0.5 --id 5e-6 --vsb 0.4 --vds 0.5 --nf 3 --sim]
    set errs {}
    foreach line [lrange [split $out \n] 2 end] { dict set errs [lindex $line 0] [string trimright [lindex $line end-1] %] }
    puts "sizer: pfet --sim errors (%): $errs"
    list [expr {abs([dict get $errs id]) < 2}] [expr {abs([dict get $errs gm]) < 2}] [expr {abs([dict get $errs vgs]) < 2}]
} -result {1 1 1}

# Two weaknesses of the width correction found while sizing the pair; both
# stay in as listed misses (tests/misses). The kit's models are binned in W
# between the width rows, which hold two VDS points.
proc op_current {model wf vgs vds} {
    set run [tmpdir opcur]
    set deck [join [list "* op" {*}[brs::charz::lib_section_lines tt] \
        "XD d g 0 0 $model W=$wf L=1" "Vd d 0 $vds" "Vg g 0 $vgs" \
        .control op "let sim_id = abs(@m.xd.m$model\[id\])" "let sim_gds = @m.xd.m$model\[gds\]" "print sim_id sim_gds" .endc .end] \n]
    brs::spice::pick [brs::spice::figures [brs::spice::run $run $deck]] {sim_id sim_gds} $run
}

test sizer-5.3 {gds/ID of an nfet at Wf 3, between the 2 um rows and W0, within 3 % of an op} -body {
    set t [brs::table::lookup nfet_01v8 tt 27 1 0 0.9 0.6 3]
    set s [op_current sky130_fd_pr__nfet_01v8 3 0.6 0.9]
    set err [expr {[dict get $t GDS_ID] * [dict get $t ID_W] * 3 / [dict get $s sim_gds] - 1}]
    puts "sizer: nfet Wf 3 L 1 VGS 0.6 VDS 0.9: gds table [format %.4g [expr {[dict get $t GDS_ID] * [dict get $t ID_W] * 3}]] op [format %.4g [dict get $s sim_gds]] S ([format %+.2f [expr {$err * 100}]] %)"
    expr {abs($err) < 0.03}
} -result 1

test sizer-5.4 {ID/W of an nfet at Wf 7, VDS 0.47, between the rows' VDS points, within 2 % of an op} -body {
    set t [brs::table::lookup nfet_01v8 tt 27 1 0 0.47 0.715 7]
    set s [op_current sky130_fd_pr__nfet_01v8 7 0.715 0.47]
    set err [expr {[dict get $t ID_W] * 7 / [dict get $s sim_id] - 1}]
    puts "sizer: nfet Wf 7 L 1 VGS 0.715 VDS 0.47: ID table [format %.4g [expr {[dict get $t ID_W] * 7}]] op [format %.4g [dict get $s sim_id]] A ([format %+.2f [expr {$err * 100}]] %)"
    expr {abs($err) < 0.02}
} -result 1


# A pfet mirror output at L 2 and 0.1 uA, whose width correction makes the
# fixed-point passes converge too slowly: the bracket must find the width
# whose own ID/W carries the current.
test sizer-6.1 {finger width by bracket where the passes do not settle in 20} -body {
    set d [brs::sizer::diode pfet_01v8 tt 27 2 0.25e-6 10 1]
    set sz [brs::sizer::at_bias pfet_01v8 tt 27 2 0.1e-6 [dict get $d vgs] 1.0 0 1]
    set wf [dict get $sz wf]
    set idw [dict get [brs::table::lookup pfet_01v8 tt 27 2 0 1.0 [dict get $d vgs] $wf] ID_W]
    set err [expr {abs($idw * $wf / 0.1e-6 - 1)}]
    list [expr {$err < 0.005}] [expr {$wf > 2.0 && $wf < 2.6}]
} -result {1 1}

test sizer-6.2 {the bracket fails where no width inside the rows carries the current} -body {
    set d [brs::sizer::diode pfet_01v8 tt 27 2 0.25e-6 10 1]
    brs::sizer::at_bias pfet_01v8 tt 27 2 0.002e-6 [dict get $d vgs] 1.0 0 1
} -returnCodes error -match glob -result {*outside the width rows*}

# out_p of rr_opamp at fs, 125 C, whose width correction moves the root
# three cells below the table's own.
test sizer-6.3 {a bias whose root lies three cells from the table's is found} -body {
    set sz [brs::sizer::bias pfet_01v8 fs 125 0.5 2.5292e-6 0 0.9 1.5 14]
    set idw [dict get [brs::table::lookup pfet_01v8 fs 125 0.5 0 0.9 [dict get $sz vgs] 1.5] ID_W]
    list [expr {abs($idw * 1.5 * 14 / 2.5292e-6 - 1) < 0.005}] [expr {[dict get $sz vgs] > 0.62 && [dict get $sz vgs] < 0.64}]
} -result {1 1}

cleanupTests
