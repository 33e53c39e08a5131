# The gate-area measurement of drv, and brs gatearea.
source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/gatearea
set seed tests/fixtures/push-pull-driver-sizing-exercise.txt

proc area {file {cell drv}} { dict get [brs::gatearea::read $::cases/$file $cell] area }
proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

# The design of the seed's Example N, one statement a line.
proc seed_netlist {n dir} {
    set lines [split [readfile $::seed] \n]
    set at [lsearch -exact $lines "Example $n"]
    if {$at < 0} { error "no Example $n in $::seed" }
    set design [lsearch -inline -glob [lrange $lines $at end] {.subckt drv *}]
    set path [file join $dir example$n.spice]
    set fh [open $path w]
    puts $fh "* The design of Example $n of the push-pull stage sizing exercise"
    puts $fh [regsub -all { (X|\.ends)} $design "\n\\1"]
    close $fh
    return $path
}

# Runs bin/brs under env's arguments; returns {exit stdout stderr}.
proc brs {envargs args} {
    set d [tmpdir gatearea_command]
    set rc [catch {exec env {*}$envargs [info nameofexecutable] bin/brs {*}$args 2> $d/stderr} out opts]
    set code 0
    if {$rc} {
        set e [dict get $opts -errorcode]
        if {[lindex $e 0] ne "CHILDSTATUS"} { error $out }
        set code [lindex $e 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out [string trim [readfile $d/stderr]]]
}

# The seed's examples

test gatearea-1.1 {Example 2 of the seed reads 1.92 * 0.15 + 6.1 * 0.15 = 1.203 um2} -body {
    set r [brs::gatearea::read [seed_netlist 2 [tmpdir gatearea_seed]] drv]
    list [near [dict get $r area] 1.203] [lmap f [dict get $r fets] {lrange $f 0 0}]
} -result {1 {XN XP}}

test gatearea-1.2 {the starter, Example 1, reads 1 * 0.15 + 2.85 * 0.15 = 0.5775 um2} -body {
    near [dict get [brs::gatearea::read [seed_netlist 1 [tmpdir gatearea_seed]] drv] area] 0.5775
} -result 1

test gatearea-1.3 {Example 3 reads 6.67 * 1 + 6.1 * 0.15 = 7.585 um2} -body {
    near [dict get [brs::gatearea::read [seed_netlist 3 [tmpdir gatearea_seed]] drv] area] 7.585
} -result 1

test gatearea-1.4 {the FETs as {name model W L m}} -body {
    dict get [brs::gatearea::read [seed_netlist 2 [tmpdir gatearea_seed]] drv] fets
} -result {{XN sky130_fd_pr__nfet_01v8 1.92 0.15 1} {XP sky130_fd_pr__pfet_01v8 6.1 0.15 1}}

# Copies and fingers

test gatearea-2.1 {m=2 doubles the NMOS of Example 1} -body {
    list [near [area m2.spice] [expr {2 * 1 * 0.15 + 2.85 * 0.15}]] \
         [lindex [dict get [brs::gatearea::read $cases/m2.spice drv] fets] 0 4]
} -result {1 2}

test gatearea-2.2 {m= as a .param} -body {
    near [area m_param.spice] [expr {2 * 1 * 0.15 + 2.85 * 0.15}]
} -result 1

test gatearea-2.3 {mult= is refused} -body {
    area mult.spice
} -returnCodes error -match glob -result {*mult.spice:3: XN gives mult=, which the seed's contract refuses*}

test gatearea-2.4 {nf=2 leaves W * L as it is} -body {
    near [area nf2.spice] 0.5775
} -result 1

# Number forms

test gatearea-3.1 {1.92, 1.92u, 1.92e-06 and the two scales read as 1.92 um} -body {
    lmap f {form_plain form_micro form_metres form_scale form_scale_small} {
        set r [brs::gatearea::read $cases/$f.spice drv]
        list [lindex [dict get $r fets] 0 2] [lindex [dict get $r fets] 0 3] [near [dict get $r area] 1.203]
    }
} -result {{1.92 0.15 1} {1.92 0.15 1} {1.92 0.15 1} {1.92 0.15 1} {1.92 0.15 1}}

test gatearea-3.2 {.param values, bare, braced, quoted, nested and on the .subckt line} -body {
    near [area params.spice] 1.203
} -result 1

test gatearea-3.3 {continuation lines, comments, upper case and .end} -body {
    near [area syntax.spice] 1.203
} -result 1

test gatearea-3.4 {other flavours of FET, and an M line, count} -body {
    near [area flavours.spice] [expr {1 * 0.5 + 2 * 0.5}]
} -result 1

test gatearea-3.5 {sizes whose area is the budget read as exactly 1.5, in um and in metres} -body {
    list [area exact.spice] [expr {[area exact.spice] == 1.5}] [expr {[area exact_metres.spice] == 1.5}]
} -result {1.5 1 1}

# The netlists under test

test gatearea-4.1 {the committed drv.spice reads as (W_N + W_P) * 0.15 from sizes.tcl} -body {
    set devices [dict get [brs::block::load blocks/drv] devices]
    set want [expr {([dict get $devices N wf] + [dict get $devices P wf]) * 0.15}]
    list [near [dict get [brs::gatearea::read blocks/drv/drv.spice drv] area] $want] [format %.6g $want]
} -result {1 1.1775}

test gatearea-4.2 {Magic's extracted pair sums its seven X lines, dummies included} -body {
    set r [brs::gatearea::read tests/fixtures/pair-extracted-by-magic.spice pair]
    list [llength [dict get $r fets]] [near [dict get $r area] [expr {6 * 1.65 * 1 + 8.25 * 1}]]
} -result {7 1}

test gatearea-4.3 {the cell is found by its name} -body {
    brs::gatearea::read tests/fixtures/pair-extracted-by-magic.spice drv
} -returnCodes error -match glob -result {*has no .subckt drv}

# Inputs that fail

test gatearea-5.1 {a missing netlist fails} -body {
    area no_such_netlist.spice
} -returnCodes error -match glob -result {gatearea: cannot read the netlist *no_such_netlist.spice}

test gatearea-5.2 {a netlist without the cell fails} -body {
    area other_cell.spice
} -returnCodes error -match glob -result {*other_cell.spice has no .subckt drv}

test gatearea-5.3 {a cell defined twice fails} -body {
    area two_cells.spice
} -returnCodes error -match glob -result {*defines .subckt drv twice, on lines 2 and 6}

test gatearea-5.4 {a cell without FETs fails} -body {
    area no_fet.spice
} -returnCodes error -match glob -result {*holds no FET*}

test gatearea-5.5 {a garbled width fails} -body {
    area garbled_w.spice
} -returnCodes error -match glob -result {*garbled_w.spice:3: cannot evaluate '1.9.2'}

test gatearea-5.6 {a width with a unit after its suffix fails} -body {
    area unit_w.spice
} -returnCodes error -match glob -result {*cannot evaluate '1.92um'}

test gatearea-5.7 {a FET without L fails, and one without W} -body {
    list [catch {area no_l.spice} a] $a [catch {area no_w.spice} b] $b
} -match glob -result {1 {*:3: XN has no L=} 1 {*:4: XP has no W=}}

test gatearea-5.8 {a zero width, a negative length and a zero m fail} -body {
    lmap f {w_zero l_negative m_zero} { list [catch {area $f.spice} msg] $msg }
} -match glob -result {{1 {*XN has w=0, which is not positive}} {1 {*XP has l=-0.15, which is not positive}} {1 {*XN has m=0, which is not positive}}}

test gatearea-5.9 {a width given twice fails} -body {
    area w_twice.spice
} -returnCodes error -match glob -result {*XN gives w= twice}

test gatearea-5.10 {an X line of another subcircuit fails, as drv is flat} -body {
    area hierarchy.spice
} -returnCodes error -match glob -result {*hierarchy.spice:6: XN instantiates 'half', which is no FET, and drv must be flat}

test gatearea-5.11 {an element other than a FET, C or R fails} -body {
    area diode.spice
} -returnCodes error -match glob -result {*D1 is no FET*}

test gatearea-5.12 {an expression, a missing .param and one set twice fail} -body {
    lmap f {expression param_missing param_twice} { list [catch {area $f.spice} msg] $msg }
} -match glob -result {{1 {*cannot evaluate '{2\*wn}'}} {1 {*no .param wn}} {1 {*.param wn is set twice, on lines 2 and 3}}}

test gatearea-5.13 {a .subckt without .ends fails} -body {
    area no_ends.spice
} -returnCodes error -match glob -result {*a .subckt has no .ends}

test gatearea-5.14 {a garbled scale and two scales fail} -body {
    lmap f {scale_garbled scale_twice} { list [catch {area $f.spice} msg] $msg }
} -match glob -result {{1 {*cannot read the scale*}} {1 {*sets two scales, on lines 2 and 7}}}

test gatearea-5.15 {a .subckt inside drv fails} -body {
    area nested.spice
} -returnCodes error -match glob -result {*nested.spice:3: a .subckt inside .subckt drv, which must be flat}

test gatearea-5.16 {a garbled m fails} -body {
    area m_garbled.spice
} -returnCodes error -match glob -result {*m_garbled.spice:3: cannot evaluate '2x'}

# brs gatearea, as signoff calls it

test gatearea-6.1 {with SIGNOFF_NETLIST set, area_um2 is the one figure printed} -body {
    lassign [brs [list SIGNOFF_NETLIST=blocks/drv/drv.spice] gatearea drv] code out err
    list $code [brs::spice::figures $out] [brs::spice::figures $err]
} -result {0 {{area_um2 1.1775}} {}}

test gatearea-6.2 {with SIGNOFF_NETLIST unset, the netlist given reads alike} -body {
    lassign [brs {-u SIGNOFF_NETLIST} gatearea drv blocks/drv/drv.spice] code out err
    list $code [brs::spice::figures $out]
} -result {0 {{area_um2 1.1775}}}

test gatearea-6.3 {with SIGNOFF_NETLIST unset and no netlist given, it fails} -body {
    lassign [brs {-u SIGNOFF_NETLIST} gatearea drv] code out err
    list $code [brs::spice::figures $out] $err
} -result {1 {} {brs: gatearea: no netlist given, and SIGNOFF_NETLIST is not set}}

test gatearea-6.4 {a netlist that fails prints no figure and exits 1} -body {
    lassign [brs [list SIGNOFF_NETLIST=$cases/garbled_w.spice] gatearea drv] code out err
    list $code [brs::spice::figures $out] [string match {brs: gatearea: *cannot evaluate*} $err]
} -result {1 {} 1}

test gatearea-6.5 {the budget prints as 1.5} -body {
    lassign [brs [list SIGNOFF_NETLIST=$cases/exact_metres.spice] gatearea drv] code out err
    list $code [lsearch -inline -glob [split $out \n] area_um2*]
} -result {0 {area_um2 = 1.5}}

test gatearea-6.6 {a missing cell name is a usage error} -body {
    lindex [brs [list SIGNOFF_NETLIST=blocks/drv/drv.spice] gatearea] 0
} -result 2

cleanupTests
