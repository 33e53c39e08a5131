# The pair sized by the engine: the committed sizes.tcl is what the engine
# writes now, and its table figures hold against the bench. About 15 s.
source [file join [file dirname [info script]] common.tcl]
source blocks/pair/size.tcl

test pair-size-1.1 {blocks/pair/sizes.tcl is what blocks/pair/size.tcl writes now} -body {
    set out [file join [tmpdir pair_size] sizes.tcl]
    main $out
    expr {[readfile $out] eq [readfile blocks/pair/sizes.tcl]}
} -result 1

test pair-size-1.2 {the tables' gain and steer90 at the committed sizes within 2 % of the bench's} -body {
    set blk [brs::block::load blocks/pair]
    set wf [dict get $blk devices M1 wf]
    set m1 [input_device {} $wf]
    set gain [expr {[dict get $m1 gm] * $rload / (1 + [dict get $m1 gds] * $rload)}]
    set v90 [steer90 $wf 2]
    set b [bench $wf [dict get $blk devices M5 wf]]
    set eg [expr {$gain / [dict get $b gain] - 1}]
    set ev [expr {$v90 / [dict get $b v90_mv] - 1}]
    puts [format "pair-size: gain tables %.4f bench %.4f (%+.2f %%), steer90 tables %.2f bench %.2f mV (%+.2f %%)" \
        $gain [dict get $b gain] [expr {$eg * 100}] $v90 [dict get $b v90_mv] [expr {$ev * 100}]]
    list [expr {abs($eg) < 0.02}] [expr {abs($ev) < 0.02}]
} -result {1 1}

test pair-size-1.3 {the committed tail sits within 0.2 % of 20 uA on the bench} -body {
    set blk [brs::block::load blocks/pair]
    set b [bench [dict get $blk devices M1 wf] [dict get $blk devices M5 wf]]
    expr {abs([dict get $b itail_ua] / 20.0 - 1) <= 0.002}
} -result 1

cleanupTests
