# The parts of a block's datasheet that every block writes alike.
namespace eval brs::datasheet {
    variable prefixes [list {} 1 k 1e3 m 1e-3 u 1e-6 \u00b5 1e-6 n 1e-9]
}

# Four figures, with no point after a whole number. A tie rounds away
# from zero as the decimal reads: 1.1775 is 1.17749... in binary, which %g
# alone prints as 1.177.
proc brs::datasheet::f {x} { return [regsub {\.$} [format %#.4g [expr {$x * (1 + 1e-13)}]] {}] }

# A limits row's rule in words: "\u2265 min and \u2264 max unit".
proc brs::datasheet::rule {row} {
    set rule {}
    if {[dict exists $row min]} { lappend rule "\u2265 [dict get $row min]" }
    if {[dict exists $row max]} { lappend rule "\u2264 [dict get $row max]" }
    return "[join $rule { and }] [dict get $row unit]"
}

# A design the seed prints on one line, instances and all, as one line a
# statement: each X instance and the .ends start a line.
proc brs::datasheet::unflatten {design} {
    if {[string first \n $design] >= 0} { return $design }
    set lines {}
    foreach w [regexp -all -inline {\S+} $design] {
        if {$lines eq "" || [string match -nocase x* $w] || [string equal -nocase $w .ends]} {
            lappend lines $w
        } else {
            lset lines end "[lindex $lines end] $w"
        }
    }
    return [join $lines \n]
}

# The examples of a seed's section "Examples": a dict N -> {design figs}.
# figs is a list of key and pattern; a pattern's first group is the figure,
# a second group its SI prefix, returned scaled (577.5 with the prefix m
# gives 0.5775). A missing example, design or figure is an error.
proc brs::datasheet::examples {path cell figs want} {
    variable prefixes
    if {![file readable $path]} { error "datasheet: cannot read $path" }
    set fh [open $path]; fconfigure $fh -encoding utf-8; set text [read $fh]; close $fh
    set parts [regexp -all -indices -inline {(?n)^Example (\d+)$} $text]
    set out {}
    foreach n $want {
        set starts [lmap {all num} $parts {
            expr {[string range $text {*}$num] eq $n ? [lindex $all 1] : [continue]}}]
        if {$starts eq ""} { error "datasheet: $path has no Example $n" }
        if {[llength $starts] > 1} { error "datasheet: $path has Example $n [llength $starts] times" }
        set rest [string range $text [lindex $starts 0] end]
        set next [regexp -indices -inline {(?n)^Example \d+$} [string range $rest 1 end]]
        if {$next ne ""} { set rest [string range $rest 0 [lindex $next 0 0]] }
        if {![regexp "(?w)(^\\.subckt $cell\\s.*?(?:^|\\s)\\.ends)\$" $rest -> design]} {
            error "datasheet: Example $n has no .subckt $cell ... .ends"
        }
        set figs_n {}
        foreach {key re} $figs {
            if {![regexp $re $rest -> v prefix] || ![string is double -strict $v]} {
                error "datasheet: Example $n has no figure for $key"
            }
            if {![dict exists $prefixes $prefix]} {
                error "datasheet: Example $n prints $key with the unknown prefix '$prefix'"
            }
            if {$prefix ne ""} { set v [format %.6g [expr {$v * [dict get $prefixes $prefix]}]] }
            dict set figs_n $key $v
        }
        dict set out $n [list [unflatten $design] $figs_n]
    }
    return $out
}

# One design in the seed's contract (the grader's ports, ground on node 0),
# wrapped into the cell's ports and run in one of the block's benches at
# tt; returns the figures named.
proc brs::datasheet::run_seed {dir bench tag design names run {vdd 1.8}} {
    set blk [brs::block::load $dir]
    set cell [dict get $blk name]
    set head ".subckt $cell [join [dict get $blk grader_ports]]"
    if {![regexp "(?n)^[string map {. \\.} $head]\\s*\$" $design]} {
        error "datasheet: $tag is not in the seed's contract ($head)"
    }
    regsub "(?n)^\\.subckt $cell " $design ".subckt ${cell}_seed " design
    set wrap ".subckt $cell [join [dict get $blk ports]]\nX1 [join [dict get $blk grader_ports]] ${cell}_seed\n.ends"
    lassign [brs::spice::bench_parts $bench] circuit body
    set deck [join [list "* $cell reference: $tag" [brs::spice::lib_line tt] ".param vdd=$vdd" \
                        $design $wrap $circuit .control $body .endc .end] \n]
    set log [brs::spice::run $run $deck]
    return [brs::spice::pick [brs::spice::figures $log] $names $run]
}

# The block's subcircuit in the seed's contract, from NAME_grader.spice.
proc brs::datasheet::grader_design {dir} {
    set name [file tail [file normalize $dir]]
    set path [file join $dir ${name}_grader.spice]
    if {![file readable $path]} { error "datasheet: cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    if {![regexp "(?w)(^\\.subckt $name .*?^\\.ends\$)" $t -> d]} { error "datasheet: $path has no subcircuit $name" }
    return $d
}

# Table cells "45 / 42" for each key: this run's figure beside the seed's,
# a dash where the seed has none.
proc brs::datasheet::beside {got seed keys} {
    set cells {}
    foreach k $keys {
        set s [expr {[dict exists $seed $k] ? [dict get $seed $k] : "\u2014"}]
        append cells " [f [dict get $got $k]] / $s |"
    }
    return $cells
}

# The devices of a block with the engine's figures at the sizing condition.
proc brs::datasheet::devices_table {blk} {
    set L {}
    lappend L "| Device | Model | Wf (\u00b5m) | nf | L (\u00b5m) | Role | ID at sizing (\u00b5A) | gm at sizing (\u00b5S) |" "|---|---|---|---|---|---|---|---|"
    dict for {dev d} [dict get $blk devices] {
        lappend L "| $dev | [dict get $d model] | [dict get $d wf] | [dict get $d nf] | [dict get $d l] | [dict get $d role] | [f [expr {[dict get $d id] * 1e6}]] | [f [expr {[dict get $d gm] * 1e6}]] |"
    }
    return [join $L \n]
}

proc brs::datasheet::spec_section {lim} {
    set L {}
    lappend L "## Specification" "" "| Check | Rule | How measured |" "|---|---|---|"
    foreach r [brs::limits::specs $lim] {
        set how [dict get $r about]
        if {[dict exists $r samples]} {
            append how " ([dict get $r samples] mismatch samples at tt)"
        } elseif {[dict exists $r corners]} {
            append how " (at [join [dict get $r corners] {, }])"
        } else { append how " (at every corner)" }
        if {[dict exists $r stretch]} { append how "; stretch, gates nothing" }
        lappend L "| [dict get $r name] | [rule $r] | $how |"
    }
    lappend L ""
    return [join $L \n]
}

# The prediction check's rows for the block, as a table; how says where
# its op runs.
proc brs::datasheet::prediction_section {dir how} {
    set rows [brs::predict::block $dir]
    set L {}
    lappend L "## Predicted against simulated" ""
    lappend L "Run: \`make check-prediction\` (tclsh bin/brs predict blocks/[file tail [file normalize $dir]]), $how. The sizing-time figures are the engine's, stored in sizes.tcl. The table figures are the tables read at each device's simulated terminal voltages, times its W." ""
    lappend L "| Device | Comparison | Figure | Predicted | Simulated | Error |" "|---|---|---|---|---|---|"
    foreach r $rows {
        lassign $r name kind k p sim e
        set unit [expr {$k eq "id" ? "\u00b5A" : "\u00b5S"}]
        lappend L [format "| %s | %s | %s | %s %s | %s %s | %+.2f %% |" $name \
            [expr {$kind eq "sizing" ? "sizing-time" : "table"}] [expr {$k eq "id" ? "ID" : "gm"}] \
            [f [expr {$p * 1e6}]] $unit [f [expr {$sim * 1e6}]] $unit [expr {$e * 100}]]
    }
    lappend L ""
    return [join $L \n]
}

# A generated note of another script's, under a heading of its own: its
# body without the first line.
proc brs::datasheet::included {heading path} {
    if {![file readable $path]} { error "datasheet: cannot read the note $path" }
    set fh [open $path]; fconfigure $fh -encoding utf-8; set lines [split [read $fh] \n]; close $fh
    if {![regexp -nocase {^\W*generated\M} [lindex $lines 0]]} {
        error "datasheet: $path does not open with its generated-file line"
    }
    set body [string trim [join [lrange $lines 1 end] \n]]
    if {$body eq ""} { error "datasheet: $path has nothing under its first line" }
    return "## $heading\n\n$body\n\n"
}

# The spec values signoff wrote (spec/values.csv): a list of {row where value}.
proc brs::datasheet::values {path} {
    package require csv
    if {![file readable $path]} { error "datasheet: no $path; run the sign-off first" }
    set fh [open $path]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "datasheet: $path: unknown header" }
    set out {}
    foreach line [lrange $lines 1 end] {
        set r [csv::split $line]
        if {[llength $r] != 5 || ![brs::isnum [lindex $r 2]]} { error "datasheet: $path: cannot read '$line'" }
        lappend out [lrange $r 0 2]
    }
    return $out
}

# The sign-off figures of the layout beside the schematic's. sims lists
# the benches the schematic was run in, each {bench extra-arguments}.
proc brs::datasheet::signoff_section {block sims layout schematic} {
    set lim [file join $::brs::root signoff $block.limits.toml]
    set sch {}
    foreach r $schematic {
        set key [lindex $r 0]|[lindex $r 1]
        if {[dict exists $sch $key]} { error "datasheet: the schematic prints [lindex $r 0] at [lindex $r 1] twice" }
        dict set sch $key [lindex $r 2]
    }
    set cmds [lmap s $sims {
        string trimright "`signoff sim signoff/$block.toml [lindex $s 0] --corner tt --schematic [lindex $s 1]"
    }]
    set paths [lmap s $sims { format build/signoff/%s.sim.%s/spec/values.csv $block [lindex $s 0] }]
    set L {}
    lappend L "## Sign-off figures" ""
    lappend L "Extracted: \`signoff run signoff/$block.toml\` (make signoff-$block), build/signoff/$block/spec/values.csv."
    lappend L "Schematic: [join [lmap c $cmds {string cat $c `}] { and }] (make $block-reference), [join $paths { and }]." ""
    lappend L "| Row | Where | Schematic | Extracted | Rule | Status |" "|---|---|---|---|---|---|"
    # A statistic row prints two figures, mean less and plus three sigma:
    # shown as one line, judged on the side its rule binds.
    set seen {}
    foreach r $layout { dict lappend seen [lindex $r 0]|[lindex $r 1] [lindex $r 2] }
    dict for {key vs} $seen {
        lassign [split $key |] name where
        set row [brs::limits::row $lim $name]
        # Set with if, not expr, which would print 20.00 as 20.0.
        if {[dict exists $sch $key]} { set s [f [dict get $sch $key]] } else { set s "\u2014" }
        if {[llength $vs] == 1} {
            set v [lindex $vs 0]; set shown [f $v]
        } elseif {[llength $vs] == 2} {
            lassign [lsort -real $vs] lo hi
            set v [expr {[dict exists $row min] ? $lo : $hi}]
            set shown "[f $lo] to [f $hi] (mean \u2213 3\u03c3)"
        } else { error "datasheet: $key has [llength $vs] values" }
        set st [expr {[brs::limits::miss $row $v] eq "" ? "met" : "missed"}]
        if {[dict exists $row stretch]} { append st " (stretch)" }
        lappend L "| $name | $where | $s | $shown | [rule $row] | $st |"
    }
    lappend L ""
    return [join $L \n]
}

# The section from the files signoff left: build/signoff/BLOCK/ for the
# layout and BLOCK.sim.BENCH/ for each schematic run.
proc brs::datasheet::signoff_figures {block sims} {
    set dir [file join $::brs::root build signoff]
    set sch {}
    foreach s $sims { lappend sch {*}[values [file join $dir $block.sim.[lindex $s 0] spec values.csv]] }
    return [signoff_section $block $sims [values [file join $dir $block spec values.csv]] $sch]
}

proc brs::datasheet::write {path text} {
    set fh [open $path w]
    fconfigure $fh -encoding utf-8
    puts -nonewline $fh $text
    close $fh
}
