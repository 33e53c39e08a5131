# The datasheet writer both blocks share: the seed's examples, the
# sign-off figures, the included notes and the number format. No ngspice.
source [file join [file dirname [info script]] common.tcl]

set fixture tests/fixtures/differential-pair-steering-exercise.txt
set figs {
    itail_ua {Tail current: ([0-9.]+) \u00b5A}
    gain     {Differential gain: ([0-9.]+) }
    v90_mv   {Input for 90 % steering: ([0-9.]+) mV}
}
set flat {current {Current: ([0-9.]+) \u00b5A} area {Gate area: ([0-9.]+) (\S?)\u00b5m\u00b2}}

proc cut {from to} {
    set t [readfile $::fixture]
    set d [tmpdir datasheet]
    set fh [open $d/seed.txt w]; fconfigure $fh -encoding utf-8; puts $fh [string map [list $from $to] $t]; close $fh
    return $d/seed.txt
}

test datasheet-1.1 {examples: a fixture without Example 2 fails} -body {
    brs::datasheet::examples [cut "Example 2" "Exemple deux"] pair $figs {1 2}
} -returnCodes error -match glob -result {*no Example 2*}

test datasheet-1.2 {examples: an example whose gain line is garbled fails} -body {
    brs::datasheet::examples [cut "Differential gain: 8.237" "Differential gain: eight"] pair $figs {1 2}
} -returnCodes error -match glob -result {*Example 1 has no figure for gain*}

test datasheet-1.3 {examples: a missing fixture fails} -body {
    brs::datasheet::examples tests/fixtures/no_such_seed.txt pair $figs {1 2}
} -returnCodes error -match glob -result {*cannot read*}

test datasheet-1.4 {examples: a design on one line comes back one statement a line, a prefixed figure scaled} -body {
    set ex [brs::datasheet::examples tests/cases/seed_flat.txt cell $flat {1 2}]
    list [lindex [dict get $ex 1] 0] [lindex [dict get $ex 1] 1] [lindex [dict get $ex 2] 1]
} -result [list ".subckt cell a b vdd\nXN a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\nXP a b vdd vdd sky130_fd_pr__pfet_01v8 W=2.85 L=0.15\n.ends" \
               {current 155.9 area 0.5775} {current 328.7 area 1.203}]

test datasheet-1.5 {examples: a figure with an unknown prefix fails} -body {
    brs::datasheet::examples tests/cases/seed_flat.txt cell $flat {3}
} -returnCodes error -match glob -result {*Example 3 prints area with the unknown prefix 'x'*}

test datasheet-1.6 {examples: an example with no design fails} -body {
    brs::datasheet::examples tests/cases/seed_flat.txt cell $flat {4}
} -returnCodes error -match glob -result {*Example 4 has no .subckt cell*}

test datasheet-1.7 {examples: an example printed twice fails} -body {
    brs::datasheet::examples tests/cases/seed_flat.txt cell $flat {5}
} -returnCodes error -match glob -result {*has Example 5 2 times*}

test datasheet-2.1 {sign-off values: a garbled line fails} -body {
    brs::datasheet::values tests/cases/values_garbled.csv
} -returnCodes error -match glob -result {*cannot read*}

test datasheet-2.2 {sign-off values: a missing file fails} -body {
    brs::datasheet::values build/no_such/values.csv
} -returnCodes error -match glob -result {*run the sign-off first*}

test datasheet-2.3 {a mean-and-three-sigma pair is judged on its lesser figure, in either order} -body {
    set a [brs::datasheet::signoff_section pair {{steer {--samples 0}}} {{steer90_mismatch w 180.8} {steer90_mismatch w 159.9}} {}]
    set b [brs::datasheet::signoff_section pair {{steer {--samples 0}}} {{steer90_mismatch w 159.9} {steer90_mismatch w 180.8}} {}]
    list [expr {$a eq $b}] [regexp {159.9 to 180.8 \(mean \u2213 3\u03c3\) \| \u2265 160 mV \| missed \(stretch\)} $a]
} -result {1 1}

test datasheet-2.4 {a pair of figures under a lone maximum is judged on its greater, in either order} -body {
    set a [brs::datasheet::signoff_section drv {{gatearea {}}} {{gate_area tt 1.6} {gate_area tt 1.4}} {}]
    set b [brs::datasheet::signoff_section drv {{gatearea {}}} {{gate_area tt 1.4} {gate_area tt 1.6}} {}]
    list [expr {$a eq $b}] [regexp {\| 1\.400 to 1\.600 [^|]+\| \u2264 1\.5 um2 \| missed \|} $a]
} -result {1 1}

test datasheet-2.5 {a figure just inside and just past a binding minimum} -body {
    set t [brs::datasheet::signoff_section pair {{steer {--samples 0}}} {{gain tt 5.2} {steer90 tt 159.99}} {{gain tt 5.2}}]
    list [regexp {\| gain \| tt \| 5\.200 \| 5\.200 \| [^|]+\| met \|} $t] [regexp {\| steer90 \| tt \| \u2014 \| 160\.0 \| [^|]+\| missed \|} $t]
} -result {1 1}

test datasheet-2.6 {a figure at and just past a lone maximum} -body {
    set t [brs::datasheet::signoff_section drv {{gatearea {}}} {{gate_area tt 1.5} {nmos_current tt 315.01}} {}]
    list [regexp {\| gate_area \| tt \| \u2014 \| 1\.500 \| [^|]+\| met \|} $t] [regexp {\| nmos_current \| tt \| \u2014 \| 315\.0 \| [^|]+\| missed \|} $t]
} -result {1 1}

test datasheet-2.7 {a row the schematic prints twice fails} -body {
    brs::datasheet::signoff_section drv {{drive {--samples 0}} {gatearea {}}} {{gate_area tt 1.2}} {{gate_area tt 1.2} {gate_area tt 1.3}}
} -returnCodes error -match glob -result {*prints gate_area at tt twice*}

test datasheet-2.8 {the schematic's line names every run it was read from} -body {
    set t [brs::datasheet::signoff_section drv {{drive {--samples 0}} {gatearea {}}} {} {}]
    regexp {Schematic: `signoff sim signoff/drv.toml drive --corner tt --schematic --samples 0` and `signoff sim signoff/drv.toml gatearea --corner tt --schematic` \(make drv-reference\), build/signoff/drv.sim.drive/spec/values.csv and build/signoff/drv.sim.gatearea/spec/values.csv\.} $t
} -result 1

test datasheet-3.1 {an included note loses its generated-file line} -body {
    brs::datasheet::included Crossings tests/cases/note_generated.md
} -result "## Crossings\n\n### A note\n\nRun: a case.\n\n| a | b |\n|---|---|\n| 1 | 2 |\n\n"

test datasheet-3.2 {a missing note fails} -body {
    brs::datasheet::included Crossings tests/cases/no_such_note.md
} -returnCodes error -match glob -result {*cannot read the note*}

test datasheet-3.3 {a note without its generated-file line fails} -body {
    brs::datasheet::included Crossings tests/cases/note_no_header.md
} -returnCodes error -match glob -result {*does not open with its generated-file line*}

test datasheet-3.4 {a note with nothing under its first line fails} -body {
    brs::datasheet::included Crossings tests/cases/note_empty.md
} -returnCodes error -match glob -result {*has nothing under its first line*}

test datasheet-4.1 {four figures, no point after a whole number, a decimal tie away from zero} -body {
    lmap x {1.1775 -1.1775 20.00302 0.5775 5.2 0 1027.3 999.96} { brs::datasheet::f $x }
} -result {1.178 -1.178 20.00 0.5775 5.200 0.000 1027 1000}

cleanupTests
