# The guard-ring check on small layouts drawn here by Magic.
source [file join [file dirname [info script]] common.tcl]

if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
if {![info exists ::env(PDK)]} { set ::env(PDK) sky130A }
set cases tests/cases/guardcheck
tmpdir guardcheck
set drawn build/tests/guardcheck

# The check's exit code and output on a drawn case (or any file) against a
# case block.
proc guard {block gds} {
    set dir [file join $::cases $block]
    if {[file extension $gds] eq ""} { set gds [file join $::drawn $gds.gds] }
    set rc [catch {exec [info nameofexecutable] layout/guardcheck.tcl $block $gds $dir 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { return [list error $out] }
        set rc [lindex $code 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $rc $out
}

proc bytes {path} { set fh [open $path rb]; set b [read $fh]; close $fh; return $b }

# A stand-in for PYTHON_EXE, a shell script of the given body.
proc standin {name body} {
    set path [file join $::drawn $name]
    set fh [open $path w]; puts $fh "#!/bin/sh\n$body"; close $fh
    file attributes $path -permissions 0755
    return $path
}

proc with_python {path script} {
    set saved [array get ::env PYTHON_EXE]
    unset -nocomplain ::env(PYTHON_EXE)
    if {$path ne ""} { set ::env(PYTHON_EXE) $path }
    try { uplevel 1 $script } finally {
        unset -nocomplain ::env(PYTHON_EXE)
        array set ::env $saved
    }
}

set pfet_enclosed {pin_plus: enclosed by an n+ ring (2 fingers)
pin_minus: enclosed by an n+ ring (2 fingers)}
set nfet_open {nin_plus: not enclosed by a p+ ring: finger 1 at (-1.185, -8.000) um and finger 2 at (1.185, -8.000) um lie in no hole of one
nin_minus: not enclosed by a p+ ring: finger 1 at (-0.395, -8.000) um and finger 2 at (0.395, -8.000) um lie in no hole of one}

test guardcheck-1.1 {every case is drawn, the two orders of both pairs into different files} -body {
    set rc [catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).magicrc \
        $cases/draw.tcl </dev/null >& [file join $drawn draw.log]}]
    set names [lsort [lmap f [glob -nocomplain -directory $drawn *.gds] { file rootname [file tail $f] }]]
    list $rc $names [expr {[bytes $drawn/ring_both_enclosed_first.gds] ne [bytes $drawn/ring_both_open_first.gds]}]
} -result {0 {ring_both_enclosed_first ring_both_open_first ring_both_pfet_only ring_nfet_closed ring_nfet_wrong ring_pfet_closed ring_pfet_gap ring_pfet_inside ring_pfet_onto ring_pfet_outside ring_pfet_short ring_pfet_wrong} 1}

test guardcheck-2.1 {a closed n+ ring round a PMOS pair passes} -body {
    guard ring_pfet ring_pfet_closed
} -result [list 0 "$pfet_enclosed\nguardcheck ring_pfet: PASS"]

test guardcheck-2.2 {a closed p+ ring round an NMOS pair passes} -body {
    guard ring_nfet ring_nfet_closed
} -result {0 {nin_plus: enclosed by a p+ ring (2 fingers)
nin_minus: enclosed by a p+ ring (2 fingers)
guardcheck ring_nfet: PASS}}

test guardcheck-2.3 {the same ring with a piece of its tap taken out fails} -body {
    guard ring_pfet ring_pfet_gap
} -result {1 {pin_plus: not enclosed by an n+ ring: finger 1 at (-1.185, 0.000) um and finger 2 at (1.185, 0.000) um lie in no hole of one
pin_minus: not enclosed by an n+ ring: finger 1 at (-0.395, 0.000) um and finger 2 at (0.395, 0.000) um lie in no hole of one
guardcheck ring_pfet: FAIL (2 of 2 input devices not enclosed)}}

test guardcheck-2.4 {a device 50 nm outside its ring's tap fails, and 50 nm inside passes} -body {
    list [guard ring_pfet ring_pfet_outside] [guard ring_pfet ring_pfet_inside]
} -result [list {1 {pin_plus: not enclosed by an n+ ring: finger 1 at (4.015, 0.000) um and finger 2 at (4.805, 0.000) um lie in no hole of one
pin_minus: enclosed by an n+ ring (2 fingers)
guardcheck ring_pfet: FAIL (1 of 2 input devices not enclosed)}} \
    [list 0 "$pfet_enclosed\nguardcheck ring_pfet: PASS"]]

test guardcheck-2.5 {a device reaching onto its ring's tap fails, though it lies inside the ring's outline} -body {
    guard ring_pfet ring_pfet_onto
} -result {1 {pin_plus: not enclosed by an n+ ring: finger 2 at (2.800, 0.000) um lies in no hole of one
pin_minus: enclosed by an n+ ring (2 fingers)
guardcheck ring_pfet: FAIL (1 of 2 input devices not enclosed)}}

test guardcheck-2.6 {a p+ ring round a PMOS pair fails} -body {
    guard ring_pfet ring_pfet_wrong
} -result {1 {pin_plus: not enclosed by an n+ ring: finger 1 at (-1.185, 0.000) um and finger 2 at (1.185, 0.000) um lie in no hole of one
pin_minus: not enclosed by an n+ ring: finger 1 at (-0.395, 0.000) um and finger 2 at (0.395, 0.000) um lie in no hole of one
guardcheck ring_pfet: FAIL (2 of 2 input devices not enclosed)}}

test guardcheck-2.7 {an n+ ring round an NMOS pair fails} -body {
    guard ring_nfet ring_nfet_wrong
} -result {1 {nin_plus: not enclosed by a p+ ring: finger 1 at (-1.185, 0.000) um and finger 2 at (1.185, 0.000) um lie in no hole of one
nin_minus: not enclosed by a p+ ring: finger 1 at (-0.395, 0.000) um and finger 2 at (0.395, 0.000) um lie in no hole of one
guardcheck ring_nfet: FAIL (2 of 2 input devices not enclosed)}}

test guardcheck-2.8 {of two pairs the enclosed one passes and the other fails, whichever is drawn first} -body {
    list [guard ring_both ring_both_enclosed_first] [guard ring_both ring_both_open_first]
} -result [lrepeat 2 [list 1 "$pfet_enclosed\n$nfet_open\nguardcheck ring_both: FAIL (2 of 4 input devices not enclosed)"]]

test guardcheck-3.1 {a missing GDS fails} -body {
    guard ring_pfet ring_pfet_missing
} -result {1 {guardcheck ring_pfet: cannot read build/tests/guardcheck/ring_pfet_missing.gds}}

test guardcheck-3.2 {a text file and a CIF layout, each named .gds, fail} -body {
    set fh [open $drawn/text.gds w]; puts $fh "ring_pfet closed"; close $fh
    set fh [open $drawn/cif.gds w]; puts $fh "DS 1 1 1;\n9 ring_pfet;\nL NWELL;\nB 10 10 0 0;\nDF;\nC 1;\nE"; close $fh
    list [guard ring_pfet $drawn/text.gds] [guard ring_pfet $drawn/cif.gds]
} -result [lmap f {text cif} {
    list 1 "guardcheck ring_pfet: the geometry step failed: guardcheck.py: build/tests/guardcheck/$f.gds is not a GDS file"
}]

test guardcheck-3.3 {a GDS cut short fails} -body {
    set fh [open $drawn/cut.gds wb]; puts -nonewline $fh [string range [bytes $drawn/ring_pfet_closed.gds] 0 399]; close $fh
    guard ring_pfet $drawn/cut.gds
} -match glob -result {1 {guardcheck ring_pfet: the geometry step failed: guardcheck.py: cannot read build/tests/guardcheck/cut.gds: *}}

test guardcheck-3.4 {a GDS without the block's top cell fails} -body {
    guard ring_nfet ring_pfet_closed
} -result {1 {guardcheck ring_nfet: the geometry step failed: guardcheck.py: build/tests/guardcheck/ring_pfet_closed.gds has no top cell ring_nfet (top cells: ring_pfet)}}

test guardcheck-3.5 {an input device whose cell is absent fails} -body {
    guard ring_both ring_both_pfet_only
} -result {1 {guardcheck ring_both: build/tests/guardcheck/ring_both_pfet_only.gds has no instance of cell ring_both__nin_plus, so nin_plus cannot be judged}}

test guardcheck-3.6 {an input device with fewer instances than fingers fails, since the others go unchecked} -body {
    guard ring_pfet ring_pfet_short
} -result {1 {guardcheck ring_pfet: build/tests/guardcheck/ring_pfet_short.gds has 1 instance of cell ring_pfet__pin_plus, but pin_plus has nf 2}}

test guardcheck-3.7 {a block without an input device fails} -body {
    guard ring_none ring_pfet_closed
} -result {1 {guardcheck ring_none: tests/cases/guardcheck/ring_none has no device of role input}}

test guardcheck-3.8 {without a block folder the check reads blocks/BLOCK} -body {
    set rc [catch {exec [info nameofexecutable] layout/guardcheck.tcl nokit $drawn/ring_pfet_closed.gds 2>@1} out]
    list $rc [string match "guardcheck nokit: block: cannot read */blocks/nokit/topology.tcl*" $out]
} -result {1 1}

test guardcheck-4.1 {without PYTHON_EXE the check fails} -body {
    with_python "" { guard ring_pfet ring_pfet_closed }
} -result {1 {guardcheck ring_pfet: PYTHON_EXE is not set; it names a python3 with the klayout module}}

test guardcheck-4.2 {a python without the klayout module fails} -body {
    set real $::env(PYTHON_EXE)
    with_python [standin nosite "exec $real -S \"\$@\""] { guard ring_pfet ring_pfet_closed }
} -match glob -result {1 {guardcheck ring_pfet: the geometry step failed: guardcheck.py: * has no klayout module}}

test guardcheck-4.3 {a stray line from the geometry step fails} -body {
    set real $::env(PYTHON_EXE)
    with_python [standin stray "$real \"\$@\"; echo 'Warning: stray'"] { guard ring_pfet ring_pfet_closed }
} -result {1 {guardcheck ring_pfet: cannot read the geometry step's line 'Warning: stray'}}

test guardcheck-4.4 {a geometry step that says nothing fails} -body {
    with_python [standin silent "exit 0"] { guard ring_pfet ring_pfet_closed }
} -result {1 {guardcheck ring_pfet: the geometry step gave nothing for pin_plus}}

test guardcheck-4.5 {a geometry step that stops after a device's first finger fails} -body {
    set real $::env(PYTHON_EXE)
    with_python [standin short "$real \"\$@\" | sed -n 1,2p"] { guard ring_pfet ring_pfet_closed }
} -result {1 {guardcheck ring_pfet: the geometry step gave 1 of pin_plus's 2 fingers}}

cleanupTests
