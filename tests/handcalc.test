# Hand calculations against the steering bench's own figures: a factor of 2,
# or d1 and d2 swapped, would show here.
source [file join [file dirname [info script]] common.tcl]

# The bench at the committed sizes, with an op at zero input that reports
# each finger's gm and gds, then the bench's own sweep and measures.
proc bench_with_op {} {
    set blk [brs::block::load blocks/pair]
    lassign [brs::spice::bench_parts blocks/pair/benches/steer.sp] circuit body
    set dev msky130_fd_pr__nfet_01v8
    set ops {}
    foreach f {xm1_1 xm1_2 xm2_1 xm2_2} {
        lappend ops "print @m.xdut.$f.$dev\[gm\] @m.xdut.$f.$dev\[gds\]"
    }
    set deck [join [list "* hand calculation of the pair's gain" [brs::spice::lib_line tt] \
        ".param vdd=1.8" [brs::netlist::subckt $blk cell] $circuit .control op {*}$ops \
        $body .endc .end] \n]
    set log [brs::spice::run [file join $::root build runs handcalc] $deck]
    set gm 0; set gds 0
    foreach f {xm1_1 xm1_2} {
        regexp "@m.xdut.$f.$dev\\\[gm\\\] = (\\S+)" $log -> g
        regexp "@m.xdut.$f.$dev\\\[gds\\\] = (\\S+)" $log -> o
        set gm [expr {$gm + $g}]; set gds [expr {$gds + $o}]
    }
    set figs [brs::spice::pick [brs::spice::figures $log] {gain itail_ua} handcalc]
    list $gm $gds [dict get $figs gain] [dict get $figs itail_ua]
}

lassign [bench_with_op] gm gds gain itail

test handcalc-1.1 {gain at zero input against gm(M1) x 50 kOhm, within 10 %} -body {
    set hand [expr {$gm * 50e3}]
    set err [expr {abs($gain - $hand) / $hand}]
    puts [format "handcalc: gm(M1) %.3f uS, gm*50k %.3f, gm*(50k||ro) %.3f, bench gain %.3f (%.1f %%)" \
        [expr {$gm * 1e6}] $hand [expr {$gm / (1 / 50e3 + $gds)}] $gain [expr {100 * $err}]]
    expr {$err < 0.10 && $gain > 0}
} -result 1

test handcalc-1.2 {each side carries half the tail at zero input: gm/ID of M1 from the op is that of ID = itail/2} -body {
    # Weak to moderate inversion: gm/ID lies between 5 and 1/(n UT) ~ 28 /V;
    # ID = itail (not itail/2) would halve it below the pair's range.
    set gmid [expr {$gm / ($itail * 1e-6 / 2)}]
    puts [format "handcalc: gm/ID of M1 at ID = itail/2: %.2f /V" $gmid]
    expr {$gmid > 10 && $gmid < 28}
} -result 1

cleanupTests
