# Block drv sized by the engine: the refinement's window, the fixed-bias
# sizing, a hand calculation from the table files and the committed sizes.
source [file join [file dirname [info script]] common.tcl]
source blocks/drv/size.tcl

# A stand-in whose current stays k times the target whatever Wf is.
set calls 0
proc stubborn {k size} { incr ::calls; expr {$k * 300e-6} }
set window {285e-6 315e-6}

test drv-size-1.1 {refinement stopped at 5 simulations, its last current just inside +5 %: kept, and said so} -body {
    set ::calls 0
    set r [brs::sizer::refine {stubborn 1.0499} 1.77 1 300e-6 wf 5 0.002 $window]
    list $::calls [dict get $r simulations] [dict get $r stopped] [string match "*stopped at*after 5 simulations*" [dict get $r note]]
} -result {5 5 1 1}

test drv-size-1.2 {refinement stopped at 5 simulations, its last current just past +5 %: fails} -body {
    set ::calls 0
    list [catch {brs::sizer::refine {stubborn 1.0501} 1.77 1 300e-6 wf 5 0.002 $window} m] $::calls \
        [string match "*after 5 simulations*outside the window*" $m]
} -result {1 5 1}

test drv-size-1.3 {just inside and just past -5 %} -body {
    set in [brs::sizer::refine {stubborn 0.9501} 1.77 1 300e-6 wf 5 0.002 $window]
    list [dict get $in stopped] [catch {brs::sizer::refine {stubborn 0.9499} 1.77 1 300e-6 wf 5 0.002 $window}]
} -result {1 1}

test drv-size-1.4 {a refinement that converges is not marked stopped} -body {
    set r [brs::sizer::refine {apply {{size} { expr {250e-6 * [dict get $size wf]} }}} 1.6 1 300e-6 wf 5 0.002 $window]
    list [dict get $r stopped] [dict get $r wf] [dict get $r simulations]
} -result {0 1.200 2}

# 170 uA per um: 1.76 um gives 0.27 % too little, 1.77 um 0.3 % too much.
test drv-size-1.6 {a refinement the grid stops short of 0.2 %: kept inside the window and said so, refused without one} -body {
    set law {apply {{size} { expr {170e-6 * [dict get $size wf]} }}}
    set r [brs::sizer::refine $law 1.6 1 300e-6 wf 5 0.002 $window]
    list [dict get $r stopped] [string match "*the grid's next Wf is*again*" [dict get $r note]] \
        [catch {brs::sizer::refine $law 1.6 1 300e-6} m] [string match "*not within 0.2 %*grid's next Wf*" $m]
} -result {1 1 1 1}

test drv-size-1.5 {a window that is not two numbers fails} -body {
    brs::sizer::refine {stubborn 1} 1.77 1 300e-6 wf 5 0.002 {285e-6}
} -returnCodes error -match glob -result {*not two numbers*}

test drv-size-2.1 {fixed-bias sizing: the tables' current at the chosen Wf is the target within the grid's step} -body {
    set r [brs::sizer::at_bias nfet_01v8 tt 27 0.15 300e-6 1.2 1.2]
    set step [expr {$brs::sizer::grid / [dict get $r wf]}]
    list [dict get $r nf] [expr {abs([dict get $r id] / 300e-6 - 1) <= $step}] \
        [expr {abs([dict get $r id_w] * [dict get $r w] / [dict get $r id] - 1) < 1e-9}]
} -result {1 1 1}

test drv-size-2.2 {fixed-bias sizing refuses a negative current and a zero finger count} -body {
    list [catch {brs::sizer::at_bias nfet_01v8 tt 27 0.15 -300e-6 1.2 1.2} a] [string match "*ID*not a positive*" $a] \
        [catch {brs::sizer::at_bias nfet_01v8 tt 27 0.15 300e-6 1.2 1.2 0 0} b] [string match "*nf*" $b]
} -result {1 1 1 1}

test drv-size-2.3 {fixed-bias sizing of a current no finger of the width rows can carry fails} -body {
    brs::sizer::at_bias nfet_01v8 tt 27 0.15 1e-9 1.2 1.2
} -returnCodes error -match glob -result {*outside the width rows*}

test drv-size-2.4 {brs size --vgs sizes at the fixed bias; --vgs with --gmid is refused} -body {
    set out [exec tclsh bin/brs size pfet_01v8 --corner tt --temp 27 --vgs 1.2 --vds 1.2 --L 0.15 --id 300e-6]
    set r [lindex [split $out \n] 0]
    set rc [catch {exec tclsh bin/brs size pfet_01v8 --corner tt --temp 27 --vgs 1.2 --gmid 3 --L 0.15 --id 300e-6} m]
    list [dict get $r wf] [expr {$r eq [brs::sizer::at_bias pfet_01v8 tt 27 0.15 300e-6 1.2 1.2]}] $rc [string match "*usage*" $m]
} -result {6.150 1 1 1}

# A VGS that jumps with the width, so that the width never settles.
test drv-size-2.5 {a finger width that does not settle in 20 passes fails} -body {
    brs::sizer::finger_width nfet_01v8 tt 27 0.15 0 1.2 300e-6 1 {apply {{f} { expr {$f > 2.5 ? 1.2 : 0.9} }}}
} -returnCodes error -match glob -result {*does not settle in 20 passes*}

# ID/W of the W0 rows at VSB 0, VDS 1.2, VGS 1.2, read straight from the
# table file of L 0.15.
proc file_idw {path} {
    foreach line [split [readfile $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] l vsb vds vgs idw
        if {$vsb == 0 && $vds == 1.2 && $vgs == 1.2} { return $idw }
    }
    error "no row at VDS 1.2, VGS 1.2 in $path"
}

test drv-size-3.1 {the tool's NMOS current against ID/W of the table file at VGS = VDS = 1.2 V times its W, within 10 %} -body {
    set blk [brs::block::load blocks/drv]
    set wf [dict get $blk devices N wf]
    set idw [file_idw build/charz/nfet_01v8/tt_27/L_0.15.tsv]
    set sim [brs::sizer::sim_current nfet_01v8 tt 27 0.15 0 1.2 1.2 [tmpdir drv_handcalc] [dict create wf $wf nf 1]]
    set hand [expr {$idw * $wf}]
    puts [format "drv-size: N Wf %s um: ID/W %.2f uA/um from the file, times W %.2f uA; simulated %.2f uA (%+.2f %%)" \
        $wf [expr {$idw * 1e6}] [expr {$hand * 1e6}] [expr {$sim * 1e6}] [expr {($hand / $sim - 1) * 100}]]
    expr {abs($hand / $sim - 1) < 0.10}
} -result 1

test drv-size-4.1 {blocks/drv/sizes.tcl is what blocks/drv/size.tcl writes now} -body {
    set out [file join [tmpdir drv_size] sizes.tcl]
    main $out
    expr {[readfile $out] eq [readfile blocks/drv/sizes.tcl]}
} -result 1

test drv-size-4.2 {both committed halves carry 300 uA within 0.5 % at tt, 27 C, in two gate areas under 1.5 um2} -body {
    set blk [brs::block::load blocks/drv]
    set area 0; set bad {}
    dict for {dev d} [dict get $blk devices] {
        set name [model_name [dict get $d model]]
        set i [brs::sizer::sim_current $name tt 27 [dict get $d l] 0 1.2 1.2 [tmpdir drv_sim_$dev] $d]
        if {abs($i / 300e-6 - 1) > 0.005} { lappend bad "$dev [format %.2f [expr {$i * 1e6}]] uA" }
        set area [expr {$area + [dict get $d wf] * [dict get $d nf] * [dict get $d l]}]
    }
    list $bad [expr {$area <= 1.5}]
} -result {{} 1}

cleanupTests
