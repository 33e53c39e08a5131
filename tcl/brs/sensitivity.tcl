# The output's shift for a source in series with one device's gate.
namespace eval brs::sensitivity {
    # A run whose clean op, repeated at its end, moved more than this (V)
    # is refused, since the steps are read against it.
    variable repeat_limit 1e-7
    # The step read back across a source must equal the one set within this
    # share of it.
    variable readback_limit 1e-6
}

# Sign convention: S is the output's change per volt of a source that lifts
# the device's gate pins above their gate net, which raises an NMOS's VGS and
# lowers a PMOS's VSG, as a threshold step of -V does for either.

proc brs::sensitivity::read_text {path} {
    if {![file readable $path]} { error "sensitivity: cannot read $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

# The one .subckt of a netlist: {name ports first last}, its line numbers.
proc brs::sensitivity::subckt {lines} {
    set found {}
    set open {}
    set i -1
    foreach line $lines {
        incr i
        set w [regexp -inline -all {\S+} [string tolower $line]]
        switch -- [lindex $w 0] {
            .subckt {
                if {$open ne ""} { error "sensitivity: the netlist nests a .subckt in [lindex $open 0]" }
                set plain [lmap t [lrange $w 2 end] {expr {[string first = $t] < 0 ? $t : [continue]}}]
                set open [list [lindex $w 1] $plain $i]
            }
            .ends {
                if {$open eq ""} { error "sensitivity: the netlist has an .ends with no .subckt" }
                lappend found [list {*}$open $i]
                set open {}
            }
        }
    }
    if {$open ne ""} { error "sensitivity: the .subckt [lindex $open 0] has no .ends" }
    if {[llength $found] != 1} { error "sensitivity: the netlist holds [llength $found] subcircuits, expected one" }
    return [lindex $found 0]
}

# Writes the netlist text with a source of value v in series with the gate
# of device, whose fingers are the instances Xdevice or Xdevice_1 to _N.
# Only each finger's gate pin moves to the new node. A diode's drain, or any
# other terminal on the gate net, stays where it was, so the source carries
# no current and shifts that device's VGS alone, as a threshold step would.
# Returns {text source node gate fingers shared}: the source's and the new
# node's names, the gate net, the fingers, and the terminals that share the
# gate net.
proc brs::sensitivity::insert {text device {v 0}} {
    if {![regexp {^[A-Za-z0-9_]+$} $device]} { error "sensitivity: '$device' is not a device name" }
    set dev [string tolower $device]
    set lines [split $text \n]
    lassign [subckt $lines] cell ports first last

    # Fingers
    set plain_hits {}; set numbered_hits {}
    for {set i $first} {$i <= $last} {incr i} {
        set line [lindex $lines $i]
        set name [string tolower [lindex [regexp -inline -all {\S+} $line] 0]]
        if {$name eq "x$dev"} { lappend plain_hits $i }
        if {[regexp "^x${dev}_\[0-9\]+\$" $name]} { lappend numbered_hits $i }
    }
    if {[llength $plain_hits] && [llength $numbered_hits]} {
        error "sensitivity: the netlist has both X$device and X${device}_N, so its fingers are ambiguous"
    }
    set hits [concat $plain_hits $numbered_hits]
    if {![llength $hits]} { error "sensitivity: the netlist holds no finger of $device (X$device or X${device}_N in $cell)" }

    # Gate net of every finger
    set gate {}; set shared {}; set fingers {}
    foreach i $hits {
        if {[string match +* [string trim [lindex $lines $i+1]]]} {
            error "sensitivity: [lindex $lines $i] continues on the next line, which is not read"
        }
        set w [regexp -inline -all {\S+} [lindex $lines $i]]
        set plain [lmap t $w {expr {[string first = $t] < 0 ? $t : [continue]}}]
        if {[llength $plain] != 6 || [lrange $w 0 5] ne $plain} {
            error "sensitivity: [lindex $w 0] has [expr {[llength $plain] - 2}] nodes, expected drain, gate, source and bulk"
        }
        lassign [string tolower [lrange $plain 1 4]] d g s b
        if {$gate eq ""} {
            set gate $g
        } elseif {$g ne $gate} {
            error "sensitivity: the fingers of $device have the gates $gate and $g"
        }
        foreach k {d s b} { if {[set $k] eq $g && $k ni $shared} { lappend shared $k } }
        lappend fingers [string tolower [lindex $w 0]]
    }

    # New node and source
    set node sens_$dev
    set source vsens_$dev
    foreach line $lines {
        foreach t [regexp -inline -all {[^\s=()]+} [string tolower $line]] {
            if {$t in [list $node $source]} { error "sensitivity: the netlist already holds the name $t" }
        }
    }
    foreach i $hits {
        set w [regexp -inline -all {\S+} [lindex $lines $i]]
        lset lines $i [join [lreplace $w 2 2 $node]]
    }
    set lines [linsert $lines [expr {[lindex $hits end] + 1}] "Vsens_$dev $node $gate dc $v"]
    return [dict create text [join $lines \n] source $source node $node gate $gate fingers $fingers shared $shared]
}

# A block node as the bench sees it: a port is the bench's net, any other
# node lies inside the instance.
proc brs::sensitivity::bench_node {ports inst nodes n} {
    set k [lsearch -exact $ports $n]
    if {$k >= 0} {
        if {[llength $nodes] != [llength $ports]} {
            error "sensitivity: the bench's $inst has [llength $nodes] nodes for [llength $ports] ports"
        }
        set n [lindex $nodes $k]
    } else {
        set n $inst.$n
    }
    return [expr {$n in {0 gnd} ? "0" : "v($n)"}]
}

# One op deck: the block with a source on every device, each at 0, in the
# bench's circuit. The control block runs the clean op, then each source at
# step in turn, then the clean op again, and prints the output and the step
# read back across the source.
proc brs::sensitivity::deck {text bench devices opts} {
    foreach k {corner temp vdd params output step} {
        if {![dict exists $opts $k]} { error "sensitivity: no $k given" }
    }
    if {![llength $devices]} { error "sensitivity: no device given" }
    if {[llength [lsort -unique $devices]] != [llength $devices]} { error "sensitivity: a device is named twice in '$devices'" }
    set step [dict get $opts step]
    if {![brs::isnum $step] || $step == 0} { error "sensitivity: the step '$step' is not a number other than 0" }
    lassign [subckt [split $text \n]] cell ports
    lassign [brs::spice::bench_parts $bench] circuit
    lassign [brs::predict::instance $circuit $cell] inst nodes
    set sources {}
    foreach dev $devices {
        set r [insert $text $dev 0]
        set text [dict get $r text]
        dict set sources [string tolower $dev] $r
    }
    set added {}
    dict for {p v} [dict get $opts params] {
        if {![brs::isnum $v]} { error "sensitivity: the parameter $p is '$v', not a number" }
        lappend added ".param $p=$v"
    }
    set out [dict get $opts output]
    # print gives 6 digits unless told, too few to read a 1 mV step's
    # share of an output near 1 V, so it is set to 12.
    set c [list "set numdgt=12" op "let sens_base = $out" "print sens_base"]
    foreach dev $devices {
        set dev [string tolower $dev]
        set r [dict get $sources $dev]
        set across "[bench_node $ports $inst $nodes [dict get $r node]] - [bench_node $ports $inst $nodes [dict get $r gate]]"
        lappend c "alter v.$inst.[dict get $r source] dc = $step" op \
            "let sens_out_$dev = $out" "let sens_step_$dev = $across" \
            "print sens_out_$dev" "print sens_step_$dev" \
            "alter v.$inst.[dict get $r source] dc = 0"
    }
    lappend c op "let sens_end = $out" "print sens_end"
    set title "brs sensitivity: $cell in [file tail $bench] at [dict get $opts corner], [dict get $opts temp] C, [dict get $opts params]"
    return [brs::spice::block_deck $title [dict get $opts corner] [dict get $opts temp] [dict get $opts vdd] \
        [string trim $text] [join [list $circuit {*}$added] \n] $c]
}

# S per device from a run's log; a figure missing, printed twice or not a
# number fails, and so does a clean op that moved or a step not read back.
# Returns {base end step devices {device S ...}}.
proc brs::sensitivity::read_log {text devices step where} {
    variable repeat_limit
    variable readback_limit
    foreach line [split $text \n] {
        if {[regexp {^\s*sens_} $line] && ![regexp {^\s*sens_[a-z0-9_]+\s*=\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $line]} {
            error "sensitivity: $where: cannot read the line '$line'"
        }
    }
    set devs [string tolower $devices]
    set names {sens_base sens_end}
    foreach dev $devs { lappend names sens_out_$dev sens_step_$dev }
    set f [brs::spice::pick [brs::spice::figures $text] $names $where]
    set base [dict get $f sens_base]
    set end [dict get $f sens_end]
    if {abs($end - $base) > $repeat_limit} {
        error [format "sensitivity: %s: the clean op gave %.9g V first and %.9g V last, %.3g V apart (limit %g V)" \
            $where $base $end [expr {$end - $base}] $repeat_limit]
    }
    set s {}
    foreach dev $devs {
        set got [dict get $f sens_step_$dev]
        if {abs($got - $step) > $readback_limit * abs($step)} {
            error "sensitivity: $where: the source of $dev read back $got V, set $step V"
        }
        dict set s $dev [expr {([dict get $f sens_out_$dev] - $base) / $step}]
    }
    return [dict create base $base end $end step $step devices $s]
}

# Runs the bench with the block of netlist_path at a corner: once clean and
# once per device with its source at step, in one ngspice process. Options
# -corner (tt), -temp (27), -vdd (1.8), -params {name value ...} set after the
# bench's circuit, -output (v(out)), -step (1e-3) and -rundir. Returns the
# dict of read_log with rundir added.
proc brs::sensitivity::run {netlist_path bench devices args} {
    set opts [dict create corner tt temp 27 vdd 1.8 params {} output v(out) step 1e-3 \
        rundir [file join $::brs::root build runs sensitivity]]
    if {[llength $args] % 2} { error "sensitivity: options come in pairs: '$args'" }
    foreach {k v} $args {
        set k [string range $k 1 end]
        if {![dict exists $opts $k]} { error "sensitivity: unknown option -$k" }
        dict set opts $k $v
    }
    set text [read_text $netlist_path]
    set d [deck $text $bench $devices $opts]
    set rundir [dict get $opts rundir]
    set log [brs::spice::run $rundir $d]
    set r [read_log $log $devices [dict get $opts step] $rundir]
    dict set r rundir $rundir
    return $r
}

# The root sum of S times sigma over groups {name {device sigma}}: each
# group's device must have an S, each sigma must be a positive number.
# Returns {total parts {name {device S sigma part}}}, in the sigma's unit.
proc brs::sensitivity::root_sum {s groups} {
    if {![llength $groups]} { error "sensitivity: no group to sum" }
    set sum 0.0; set parts {}
    foreach {name g} $groups {
        if {[llength $g] != 2} { error "sensitivity: the group $name is '$g', expected a device and its sigma" }
        lassign $g dev sigma
        set dev [string tolower $dev]
        if {![dict exists $s $dev]} { error "sensitivity: the group $name names $dev, which has no S" }
        if {![brs::isnum $sigma] || $sigma <= 0} { error "sensitivity: the group $name has the sigma '$sigma', not a positive number" }
        set part [expr {abs([dict get $s $dev]) * $sigma}]
        set sum [expr {$sum + $part ** 2}]
        dict set parts $name [dict create device $dev S [dict get $s $dev] sigma $sigma part $part]
    }
    return [dict create total [expr {sqrt($sum)}] parts $parts]
}

# The root sum against a simulated figure: {ratio within}, within when the
# root sum lies within limit of the figure, as a share of it.
proc brs::sensitivity::compare {sum figure {limit 0.25}} {
    foreach {k v} [list "root sum" $sum figure $figure] {
        if {![brs::isnum $v] || $v < 0} { error "sensitivity: the $k is '$v', not a number of at least 0" }
    }
    if {$figure == 0} { error "sensitivity: the figure is 0, so no share of it can be read" }
    set ratio [expr {double($sum) / $figure - 1}]
    return [list $ratio [expr {abs($ratio) <= $limit}]]
}
