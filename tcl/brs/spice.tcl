# ngspice in batch: one process per job, in its own run folder, one thread.
namespace eval brs::spice {
    # Words in a log that void a run even when ngspice exits 0 (design review L4).
    variable badwords {Error {not parsed} ignored aborted {could not find a valid modelname}}
}

proc brs::spice::kitlib {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "spice: PDK_ROOT is not set" }
    set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set lib [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "spice: no model library at $lib (kit '$kit')" }
    return $lib
}

proc brs::spice::lib_line {corner} {
    if {$corner ni {tt ss ff sf fs}} { error "spice: unknown corner '$corner'" }
    return ".lib [kitlib] $corner"
}

# Writes deck.sp and a .spiceinit into rundir, runs ngspice, returns the log.
proc brs::spice::run {rundir deck} {
    file mkdir $rundir
    set fh [open [file join $rundir deck.sp] w]; puts $fh $deck; close $fh
    set fh [open [file join $rundir .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
    set ::env(OMP_NUM_THREADS) 1
    if {[auto_execok ngspice] eq ""} { error "spice: ngspice is not on PATH" }
    set log [file join $rundir run.log]
    set rc [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $rundir >& $log} err]
    set fh [open $log]; set text [read $fh]; close $fh
    if {$rc} { error "spice: ngspice failed in $rundir (see $log): [lindex [split $err \n] 0]" }
    check_log $text $log
    return $text
}

proc brs::spice::check_log {text where} {
    variable badwords
    foreach line [split $text \n] {
        foreach w $badwords {
            if {[string first $w $line] >= 0} { error "spice: $where: $line" }
        }
    }
}

# "name = number" lines, in order, as a list of {name value}.
proc brs::spice::figures {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> n v]
            && [brs::isnum $v]} {
            lappend out [list $n $v]
        }
    }
    return $out
}

# The one value printed under each name; a name missing or printed twice fails.
proc brs::spice::pick {figs names where} {
    set out {}
    foreach n $names {
        set hits [lmap f $figs {expr {[lindex $f 0] eq $n ? [lindex $f 1] : [continue]}}]
        if {[llength $hits] != 1} { error "spice: $where: '$n' printed [llength $hits] times, expected once" }
        dict set out $n [lindex $hits 0]
    }
    return $out
}

# A bench deck in signoff's form: a title, the circuit, one .control block.
# Returns {circuit body}: the circuit lines without title and .end, and the
# lines between .control and .endc.
proc brs::spice::bench_parts {path} {
    if {![file readable $path]} { error "spice: cannot read the bench $path" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set circuit {}; set body {}; set where circuit; set seen 0
    foreach line [lrange $lines 1 end] {
        set l [string tolower [string trim $line]]
        switch -- $l {
            .control { if {$seen} { error "spice: $path has two .control blocks" }; set where body; set seen 1; continue }
            .endc    { set where circuit; continue }
            .end     { break }
        }
        lappend $where $line
    }
    if {!$seen || $body eq ""} { error "spice: $path has no .control block" }
    return [list [join $circuit \n] [join $body \n]]
}

# A deck of a block in its bench at one corner: the corner's section of the
# kit's library, the block's subcircuit, the bench's circuit and the given
# control lines.
proc brs::spice::block_deck {title corner temp vdd subckt circuit control} {
    return [join [list "* $title" {*}[brs::charz::lib_section_lines $corner] ".temp $temp" \
        ".param vdd=$vdd" $subckt $circuit .control {*}$control .endc .end] \n]
}

# A deck that runs a bench's control body once for each value of a .param,
# with a marker line "sweep_<param> = value" before each pass.
proc brs::spice::sweep_deck {title header bench param values} {
    lassign [bench_parts $bench] circuit body
    set d [list "* $title" {*}$header $circuit .control]
    lappend d "foreach $param [join $values]" "alterparam $param=\$$param" reset \
        "echo sweep_$param = \$$param" $body end .endc .end
    return [join $d \n]
}

# Splits a sweep's figures at its markers; each pass must print each name once.
proc brs::spice::sweep_figures {text param values names where} {
    set segs {}; set cur -1
    foreach f [figures $text] {
        if {[lindex $f 0] eq "sweep_$param"} {
            incr cur
            if {$cur >= [llength $values]} { error "spice: $where: more passes than values" }
            if {abs([lindex $f 1] - [lindex $values $cur]) > 1e-9} {
                error "spice: $where: pass $cur ran $param=[lindex $f 1], expected [lindex $values $cur]"
            }
            lappend segs {}
            continue
        }
        if {$cur < 0} continue
        lset segs $cur [concat [lindex $segs $cur] [list $f]]
    }
    if {[llength $segs] != [llength $values]} {
        error "spice: $where: [llength $segs] passes for [llength $values] values"
    }
    set out {}
    foreach v $values s $segs {
        lappend out [list $v [pick $s $names "$where, $param=$v"]]
    }
    return $out
}
