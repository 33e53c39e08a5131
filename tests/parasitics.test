# The wire capacitance and resistance of each net, and brs parasitics.
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/parasitics

proc measure {file} { brs::parasitics::measure [brs::parasitics::read $::cases/$file] }
proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

# Rows {NET FIGURE ...} with their figures rounded to 1e-9 of a fF or ohm.
proc rows {m key} {
    lmap row [dict get $m $key] {
        set scale [expr {$key eq "c" ? 1e15 : 1}]
        lreplace $row 1 1 [format %.9g [expr {[lindex $row 1] * $scale}]]
    }
}

# Runs bin/brs; returns {exit stdout stderr}.
proc brs {args} {
    set d [tmpdir parasitics_command]
    set rc [catch {exec [info nameofexecutable] bin/brs {*}$args 2> $d/stderr} out opts]
    set code 0
    if {$rc} {
        set e [dict get $opts -errorcode]
        if {[lindex $e 0] ne "CHILDSTATUS"} { error $out }
        set code [lindex $e 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out [string trim [readfile $d/stderr]]]
}

# By hand

# sums.spice, in fF:
#   out  = Cw0 2 + Cw1 1.5 + Cw2 0.5 = 4.0, and not Cw3's 9 between two of its pieces
#   vss  = Cw0 2 + Cw1 1.5 + Cw6 0.25 = 3.75
#   bias = Cw2 0.5 + Cw4 0.3 = 0.8
#   in   = Cw4 0.3 + Cw5 0.1 = 0.4, node 0 being no net
#   tail = Cw6 0.25
# and in ohms:
#   bias = Rw3 1k = 1000, from bias to its one piece
#   out  = Rw0 100 + Rw1 200 + Rw2 200 = 500, and 100 + 200 || 200 = 200 from out to out__label1xt0
#   tail = Rw4 30 + Rw5 20 = 50 from tail__a_5_5t0, its first node, to tail__a_5_5t1
test parasitics-1.1 {the capacitance of each net, pieces counted to their net} -body {
    rows [measure sums.spice] c
} -result {{out 4} {vss 3.75} {bias 0.8} {in 0.4} {tail 0.25}}

test parasitics-1.2 {the wire resistance of each net, its sum and its farthest piece} -body {
    lmap row [rows [measure sums.spice] r] { lreplace $row 4 4 [format %.9g [lindex $row 4]] }
} -result {{bias 1000 bias bias__label2xt0 1000} {out 500 out out__label1xt0 200} {tail 50 tail__a_5_5t0 tail__a_5_5t1 50}}

test parasitics-1.3 {the cell is named} -body {
    dict get [measure sums.spice] cell
} -result amp

test parasitics-1.4 {Magic's own names of pieces, BASE.n0 and BASE.t0} -body {
    set m [measure magic.spice]
    list [rows $m c] [lmap row [rows $m r] { lreplace $row 4 4 [format %.9g [lindex $row 4]] }]
} -result {{{label0x 0.5} {label1x 0.5}} {{label0x 100 label0x label0x.t0 100} {label1x 10 label1x label1x.t0 10}}}

test parasitics-1.5 {a piece that no resistor joins to its net is open} -body {
    lrange [lindex [dict get [measure open.spice] r] 0] 2 4
} -result {d d__label0xt1 open}

# The greatest, in either order

test parasitics-2.1 {the net of more capacitance comes first, written first or last} -body {
    list [rows [measure order_first.spice] c] [rows [measure order_last.spice] c]
} -result {{{a 2} {b 1}} {{b 2} {a 1}}}

test parasitics-2.2 {the net of more resistance comes first, written first or last} -body {
    lmap f {order_first order_last} { lmap row [rows [measure $f.spice] r] { lrange $row 0 1 } }
} -result {{{a 20} {b 10}} {{b 20} {a 10}}}

test parasitics-2.4 {the net farther to its far piece comes first, though the other's resistors sum to more, written first or last} -body {
    lmap f {far_first far_last} { lmap row [rows [measure $f.spice] r] { list [lindex $row 0] [lindex $row 1] [format %.0f [lindex $row 4]] } }
} -result {{{b 800 800} {a 2000 500}} {{b 800 800} {a 2000 500}}}

test parasitics-2.3 {--top 1 keeps the greatest of each} -body {
    lmap f {order_first order_last} {
        lassign [brs parasitics $cases/$f.spice --top 1] code out err
        list $code [lmap line [split $out \n] { expr {[regexp {^[ab] } $line] ? [lindex $line 0] : [continue]} }]
    }
} -result {{0 {a a}} {0 {b b}}}

# The extraction of drv with resistance

# Sign-off spreads each coupling over pieces and writes them to 6 digits, so
# the sums agree to 1e-5.
test parasitics-3.1 {vdd's 6.861 fF is its five couplings in the extraction without resistance, spread over its pieces} -body {
    set m [measure drv_rc.spice]
    set want [expr {0.0473 + 2.337 + 0.01126 + 0.38533 + 4.07963}]
    list [llength [dict get $m c]] [expr {abs([lindex [dict get $m c] 0 1] * 1e15 - $want) <= 1e-5 * $want}] \
        [lindex [dict get $m c] 0 0]
} -result {6 1 vdd}

test parasitics-3.2 {every capacitor lies between two nets and counts to both} -body {
    set m [measure drv_rc.spice]
    set all 0.0
    foreach line [split [readfile $cases/drv_rc.spice] \n] {
        if {[string match Cw* $line]} { set all [expr {$all + [lindex $line 3]}] }
    }
    near [tcl::mathop::+ {*}[lmap row [dict get $m c] { lindex $row 1 }]] [expr {2 * $all}]
} -result 1

test parasitics-3.3 {gn and gp are one resistor each, from the port to the gate} -body {
    lmap row [dict get [measure drv_rc.spice] r] {
        expr {[lindex $row 0] in {gn gp} ? [list [lindex $row 0] [lindex $row 1] [lindex $row 4]] : [continue]}
    }
} -result {{gp 1216.84 1216.84} {gn 509.887 509.887}}

test parasitics-3.4 {the mesh of vdd reads 195 ohms to its far piece, far below the 3.7 Mohm of its resistors' sum} -body {
    set row [lsearch -inline -index 0 [dict get [measure drv_rc.spice] r] vdd]
    list [lindex $row 0] [format %.1f [lindex $row 1]] [lindex $row 2] [lindex $row 3] [format %.2f [lindex $row 4]]
} -result {vdd 3716692.3 vdd vdd__label4xt1 194.99}

# Inputs that fail

test parasitics-4.1 {a missing netlist fails} -body {
    measure no_such_netlist.spice
} -returnCodes error -match glob -result {parasitics: cannot read the netlist *no_such_netlist.spice}

test parasitics-4.2 {a netlist without .subckt fails} -body {
    measure no_subckt.spice
} -returnCodes error -match glob -result {*no_subckt.spice has no .subckt}

test parasitics-4.3 {a garbled capacitance and a garbled resistance fail} -body {
    lmap f {garbled_c garbled_r} { list [catch {measure $f.spice} msg] $msg }
} -match glob -result {{1 {*garbled_c.spice:4: Cw0 has the value '1.2e-1.6', which is not a number}} {1 {*garbled_r.spice:3: Rw0 has the value '10kohm', which is not a number}}}

test parasitics-4.4 {a capacitor without its value fails} -body {
    measure short_c.spice
} -returnCodes error -match glob -result {*short_c.spice:4: cannot read 'Cw0 a b'}

test parasitics-4.5 {an inductor fails} -body {
    measure inductor.spice
} -returnCodes error -match glob -result {*inductor.spice:5: cannot read 'L0 a b 1n'}

test parasitics-4.6 {a node after a device's parameters fails} -body {
    measure device_order.spice
} -returnCodes error -match glob -result {*device_order.spice:3: cannot read *, where 'a' follows the parameters}

test parasitics-4.7 {a .subckt without .ends fails, and a second .subckt} -body {
    lmap f {no_ends two_subckts} { list [catch {measure $f.spice} msg] $msg }
} -match glob -result {{1 {*no_ends.spice: .subckt two has no .ends}} {1 {*two_subckts.spice:6: a second .subckt*}}}

test parasitics-4.8 {a resistance of 0 fails} -body {
    measure zero_r.spice
} -returnCodes error -match glob -result {*zero_r.spice:3: Rw0 has 0.0 ohms*}

test parasitics-4.9 {no resistor within a net fails rather than print an empty table, and no capacitor between two} -body {
    lmap f {no_resistor no_capacitor} { list [catch {brs::parasitics::report [measure $f.spice] 5} msg] $msg }
} -match glob -result {{1 {*no_resistor.spice has no resistor within a net*}} {1 {*no_capacitor.spice has no capacitor between two nets}}}

# brs parasitics

test parasitics-5.1 {the path comes first, then five of the nets in fF and five in ohms} -body {
    lassign [brs parasitics $cases/drv_rc.spice] code out err
    set lines [split $out \n]
    list $code $err [lindex $lines 0] [lindex $lines 2] [lindex $lines 4] [lindex $lines 10] [lindex $lines 11] [lindex $lines 12] [llength $lines]
} -result [list 0 {} "parasitics of drv in $cases/drv_rc.spice" {capacitance, 5 of 6 nets} {vdd        6.861} \
               {wire resistance, 5 of 6 nets} {net    R_far_ohm    R_sum_ohm  from to} \
               {gp       1216.84      1216.84  gp gp__label3xt0} 17]

test parasitics-5.2 {--top 10 gives every net} -body {
    lassign [brs parasitics $cases/sums.spice --top 10] code out err
    list $code [lsearch -all -inline -glob [split $out \n] *nets]
} -result {0 {{capacitance, 5 of 5 nets} {wire resistance, 3 of 3 nets}}}

test parasitics-5.3 {a netlist that fails prints nothing and exits 1} -body {
    lmap f {no_such_netlist no_subckt garbled_c short_c no_resistor} {
        lassign [brs parasitics $cases/$f.spice] code out err
        list $code $out [string match {brs: parasitics: *} $err]
    }
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test parasitics-5.4 {no netlist, --top 0 and --top x are usage errors} -body {
    lmap a [list {} "$cases/sums.spice --top 0" "$cases/sums.spice --top x"] {
        lassign [brs parasitics {*}$a] code out err
        list $code [lindex [split $err \n] 0]
    }
} -result {{2 {brs: parasitics needs a netlist}} {2 {brs: option --top takes a whole number of nets, 1 or more, not '0'}} {2 {brs: option --top takes a whole number of nets, 1 or more, not 'x'}}}

cleanupTests
