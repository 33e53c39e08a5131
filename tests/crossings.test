# The crossings page writer (doc/runs/crossings.tcl) on recorded signoff sim output. No simulation.
source [file join [file dirname [info script]] common.tcl]
source doc/runs/crossings.tcl
cd $::root

proc recorded {name} { join [lrange [split [string trim [readfile tests/fixtures/crossings/$name.txt]] \n] 1 end] \n }
set steer [recorded pair.steer]
set drive [recorded drv.drive]
set quiescent [recorded rr_opamp.quiescent]
set loop [recorded rr_opamp.loop]

proc pair_page {text {status 1}} {
    set results [dict create steer [crossings::parse pair steer $text $status]]
    crossings::check pair $results
    crossings::page pair $results 2026-12-25
}
proc rr_page {q l} {
    set results [dict create quiescent [crossings::parse rr_opamp quiescent $q 0] loop [crossings::parse rr_opamp loop $l 0]]
    crossings::check rr_opamp $results
    crossings::page rr_opamp $results 2026-12-25
}
proc works {block bench text} {
    crossings::works $block [dict create $bench [crossings::parse $block $bench $text 1]]
}

# normal pages

test crossings-1.1 {the pair's page holds each crossing's figures and signoff's row lines as printed} -body {
    set p [pair_page $steer]
    list [regexp "(?n)^\\| tt_cold \\| tt \\| \u221240 \\| 19\\.83 \\| 6\\.613 \\| 145\\.3 \\|\$" $p] \
        [string match "*\nrow gain, missed: 4.699931 V/V (at least 5.2) at fs_hot; 8 values from 4.6999 to 6.6476, 4 outside\n*" $p] \
        [string match "*The rows tail_current, gain and steer90 bind at tt alone*" $p] \
        [string match "*The row steer90_mismatch needs 40 mismatch samples*" $p] \
        [string match "*The block still works at every crossing*" $p]
} -result {1 1 1 1 1}

test crossings-1.2 {rr_opamp's page shows the loop at three common modes of each crossing and temperature, and says why offset_sigma is not run} -body {
    set p [rr_page $quiescent $loop]
    list [llength [regexp -all -inline {(?n)^\| \S+_rc_\S+ \| [^|]+ \| \S+ \| (?:0\.1|0\.9|1\.7) \|} $p]] \
        [regexp {(?n)^\| fs_rc_low \| fs, res and cap low \| 125 \| 0\.1 \| 56\.00 \| 1\.167 \| 56\.91 \| 12\.47 \|$} $p] \
        [string match "*The row offset_sigma names the corners tt, ss, ff, sf and fs and needs 40 mismatch samples, so it is not run at a crossing.*" $p] \
        [string match "*The block still works at every crossing*" $p]
} -result {54 1 1 1}

test crossings-1.3 {the rows are printed in the order of the crossings, then temperature and common mode} -body {
    set p [rr_page $quiescent $loop]
    set at [lmap line [split $p \n] {expr {[regexp {^\| (tt_rc_low) \| [^|]+ \| (\S+) \| (\S+) \| \S+ \| \S+ \| \S+ \| \S+ \|$} $line -> c t v] ? "$t/$v" : [continue]}}]
} -result "\u221240/0.1 \u221240/0.9 \u221240/1.7 27/0.1 27/0.9 27/1.7 125/0.1 125/0.9 125/1.7"

# missing or garbled output fails

test crossings-2.1 {no output at all fails} -body {
    crossings::parse pair steer "" 1
} -returnCodes error -match glob -result {*does not end with signoff sim's last line*}

test crossings-2.2 {output cut before signoff sim's last line fails} -body {
    crossings::parse pair steer [join [lrange [split $steer \n] 0 end-1] \n] 1
} -returnCodes error -match glob -result {*does not end*}

test crossings-2.3 {an exit status past 1 fails, whatever was printed} -body {
    crossings::parse pair steer $steer 2
} -returnCodes error -match glob -result {*ended with '2'*}

test crossings-2.11 {a run on another view or in another run folder than the variant's fails} -body {
    set last [lindex [split $steer \n] end]
    list [catch {crossings::parse pair steer [string map [list $last "Not a sign-off. Schematic of pair; runs in build/signoff/pair-crossings.sim.steer/spec"] $steer] 1} m1] \
        [catch {crossings::parse pair steer [string map [list $last "Not a sign-off. Extracted netlists; runs in build/signoff/pair.sim.steer/spec"] $steer] 1} m2] \
        [string match "*not on the extracted netlist of the variant pair-crossings*" $m1]
} -result {1 1 1}

test crossings-2.4 {a line that is neither figures, a row nor a note fails} -body {
    crossings::parse pair steer [string map {"row gain, missed:" "gain missed"} $steer] 1
} -returnCodes error -match glob -result {*cannot read the line 'gain missed*}

test crossings-2.5 {a figure that is not a number fails} -body {
    crossings::parse pair steer [string map {gain=6.6128 gain=nan} $steer] 1
} -returnCodes error -match glob -result {*cannot read the figure 'gain=nan' at tt_cold*}

test crossings-2.6 {figures of another bench fail} -body {
    crossings::parse pair steer [string map {"steer tt_hot:" "drive tt_hot:"} $steer] 1
} -returnCodes error -match glob -result {*cannot read the line 'drive tt_hot*}

test crossings-2.7 {a point printed twice fails} -body {
    crossings::parse pair steer "[lindex [split $steer \n] 0]\n$steer" 1
} -returnCodes error -match glob -result {*tt_cold is printed twice*}

test crossings-2.8 {output with no row line fails} -body {
    crossings::parse pair steer [join [lsearch -all -inline -not [split $steer \n] row*] \n] 1
} -returnCodes error -match glob -result {*printed no row*}

test crossings-2.9 {a figure shown in the table but not printed fails} -body {
    pair_page [string map {", v90_mv=205.68" ""} $steer]
} -returnCodes error -match glob -result {*no figure v90_mv at tt_hot*}

test crossings-2.10 {a row of a bench that ran with no verdict line fails} -body {
    pair_page [join [lsearch -all -inline -not [split $steer \n] {row gain,*}] \n]
} -returnCodes error -match glob -result {*row gain: signoff printed no verdict*}

# a crossing with no result fails

test crossings-3.1 {a crossing missing from the output fails} -body {
    pair_page [join [lsearch -all -inline -not [split $steer \n] {steer tt_hot:*}] \n]
} -returnCodes error -match glob -result {*no result at the crossing tt_hot*}

test crossings-3.2 {a loop missing at one of the three common modes of a crossing fails} -body {
    rr_page $quiescent [join [lsearch -all -inline -not [split $loop \n] {loop sf_rc_high temp=*vcm=1.7:*}] \n]
} -returnCodes error -match glob -result {*no result at sf_rc_high, VCM 1.7 V*}

test crossings-3.3 {a quiescent run missing at a crossing fails} -body {
    rr_page [join [lsearch -all -inline -not [split $quiescent \n] {quiescent fs_rc_low *}] \n] $loop
} -returnCodes error -match glob -result {*quiescent: no result at the crossing fs_rc_low*}

# whether the block works, just either side of each edge

proc quiescent_at {mv} {
    set line "quiescent ss_rc_low temp=27: iq_ua=11.624, out_mv=$mv"
    regsub {(?n)^quiescent ss_rc_low temp=27: .*$} $::quiescent $line
}

test crossings-4.1 {v(out) 10 mV either side of v(inp) works, 10.01 mV does not} -body {
    lmap mv {10 -10 10.01 -10.01} { string match "The block still works*" [works rr_opamp quiescent [quiescent_at $mv]] }
} -result {1 1 0 0}

test crossings-4.2 {a failing point is named wherever it lies in the output} -body {
    set first [regsub {(?n)^(quiescent tt_rc_low temp=-40: .*out_mv=)\S+$} $quiescent {\112}]
    set last [regsub {(?n)^(quiescent fs_rc_low temp=125: .*out_mv=)\S+$} $quiescent {\112}]
    list [works rr_opamp quiescent $first] [works rr_opamp quiescent $last]
} -result {{The block does not work at every crossing, where quiescent fails 'abs($out_mv) <= 10' at tt_rc_low temp=-40.} {The block does not work at every crossing, where quiescent fails 'abs($out_mv) <= 10' at fs_rc_low temp=125.}}

test crossings-4.3 {a gain of 1 stops the pair, 1.001 does not} -body {
    lmap g {1 1.001} { string match "The block still works*" [works pair steer [string map [list gain=4.7203 gain=$g] $steer]] }
} -result {0 1}

test crossings-4.4 {30 uA in either half stops drv, 30.01 uA does not} -body {
    lmap {k v} {in_ua 30 in_ua 30.01 ip_ua 30 ip_ua 30.01} {
        string match "The block still works*" [works drv drive [regsub "$k=\[0-9.\]+" $drive "$k=$v"]]
    }
} -result {0 1 0 1}

test crossings-4.5 {a loop that its reader could not read stops the block at any common mode, one the table shows or not} -body {
    set why "the post of bench loop exited with 1: no 0 dB crossing"
    lmap v {0.9 0.5} {
        string match "The block still works*" [works rr_opamp loop [regsub "(?n)^(loop ss_rc_low temp=27 vcm=$v): .*\$" $loop "\\1: $why"]]
    }
} -result {0 0}

cleanupTests
