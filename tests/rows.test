# Each row's worst point in two runs, the extracted beside the schematic (brs rows).
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/rows
set lim $cases/two.limits.toml
proc row {name} { brs::limits::row $::lim $name }

test rows-1.1 {a minimum row's worst is its least value, listed first or last} -body {
    list [brs::rows::worst [row ugf] {a 1.2 b 0.98 c 1.1}] [brs::rows::worst [row ugf] {c 1.1 a 1.2 b 0.98}]
} -result {{0.98 b 3 1} {0.98 b 3 1}}

test rows-1.2 {a maximum row's worst is its greatest value, listed first or last} -body {
    list [brs::rows::worst [row iq] {a 14.2 b 12}] [brs::rows::worst [row iq] {b 12 a 14.2}]
} -result {{14.2 a 2 0} {14.2 a 2 0}}

test rows-1.3 {a value just past the limit is outside, one on it is not} -body {
    list [lindex [brs::rows::worst [row iq] {a 15.0001 b 15}] 3] [lindex [brs::rows::worst [row ugf] {a 0.9999 b 1}] 3]
} -result {1 1}

test rows-2.1 {the table: each row's worst in both runs, the change by hand (0.98 - 1.05 = -0.07, 14.25 - 14.2 = +0.05), a change past the margin marked, a row not run said plainly} -body {
    brs::rows::table $lim $cases/extracted.csv $cases/schematic.csv
} -result [join {
    {| Row | Limit | Schematic | Extracted | Change |}
    {|---|---|---|---|---|}
    {| ugf | at least 1 MHz | 1.05 at fs temp=125 vcm=0.1 | 0.98 at fs temp=125 vcm=0.1, 1 of 2 outside | -0.07 MHz, more than its margin |}
    {| iq | at most 15 uA | 14.2 at ff temp=125 | 14.25 at ff temp=125 | +0.05 uA |}
    {| slew (stretch) | at least 0.5 V/us | 0.8 at tt temp=27 | no value | — |}
} \n]

test rows-3.1 {a missing file, a garbled value and a row the limits do not name fail} -body {
    lmap f {no_such garbled stranger} { list [catch {brs::rows::by_row $lim $cases/$f.csv} e] $e }
} -match glob -result {{1 {datasheet: no *no_such.csv; run the sign-off first}} {1 {datasheet: *garbled.csv: cannot read *}} {1 {rows: *stranger.csv holds the row 'gain', which *two.limits.toml does not name}}}

cleanupTests
