# Monte Carlo of a matched pair: sigma of its gate-voltage mismatch from the kit's own models.
namespace eval brs::mismatch {
    # Pairs in one netlist. ngspice's parse time grows with the square of
    # the kit's instances, so more samples are drawn again by mc_source.
    variable batch 40
    # The gate follows the drain current's error by loop / ID volts per
    # ampere. The current is then off by |VGS| / loop of itself and dVGS by
    # 1 / (loop gm/ID). A gain of 1e12 V/A let ngspice settle on a pfet
    # gate at 180 kV.
    variable loop 1e4
    # Diodes to these levels (magnitudes, V) keep each gate between about
    # -0.9 and 2.6 V. Without them the p-pair's bench at tt, 125 C settled
    # with every gate at 787 V.
    variable clamp {-0.3 2.0}
    # The devices' rated gate voltage; a pair beyond it did not hold its ID.
    variable vmax 1.8
    # Below this a temperature's sigma is solver noise: no mismatch was drawn.
    variable floor 1e-9
    # The pairs go to a file of their own, since ngspice's messages on
    # stderr can land in the middle of a line of its log.
    variable output mismatch.txt
}

# The corner's mismatch section of the kit's library: process variation off.
proc brs::mismatch::section_lines {corner} {
    if {$corner ni {tt ss ff sf fs}} { error "mismatch: unknown corner '$corner' (tt ss ff sf fs)" }
    set lines [brs::charz::lib_section_lines ${corner}_mm]
    foreach {name value} {MC_MM_SWITCH 1 MC_PR_SWITCH 0} {
        set hits [lsearch -all -regexp $lines "(?i)^\\.param\\s+$name\\s*=\\s*$value\\s*$"]
        if {[llength $hits] != 1} { error "mismatch: section ${corner}_mm of the kit's library does not set $name=$value once" }
    }
    return $lines
}

proc brs::mismatch::check_inputs {device corner temps wf nf l id vds vsb samples seed} {
    set d [brs::table::device $device]
    if {$corner ni {tt ss ff sf fs}} { error "mismatch: unknown corner '$corner' (tt ss ff sf fs)" }
    if {![llength $temps]} { error "mismatch: no temperature" }
    foreach t $temps {
        if {![brs::isnum $t]} { error "mismatch: temperature '$t' is not a number" }
    }
    if {[llength [lsort -unique -real $temps]] != [llength $temps]} { error "mismatch: a temperature is repeated in '$temps'" }
    foreach {name v} [list wf $wf l $l id $id] {
        if {![brs::isnum $v] || $v <= 0} { error "mismatch: $name '$v' is not a positive number" }
    }
    set fault [brs::kit::length_fault $d $l]
    if {$fault ne ""} { error "mismatch: L $l um $fault" }
    if {![string is integer -strict $nf] || $nf < 1} { error "mismatch: nf '$nf' is not a positive integer" }
    if {$vds ne "diode" && (![brs::isnum $vds] || $vds <= 0)} { error "mismatch: VDS '$vds' is neither a positive number nor diode" }
    if {![brs::isnum $vsb] || $vsb < 0} { error "mismatch: VSB '$vsb' is not a number of at least 0" }
    if {![string is integer -strict $samples] || $samples < 2} { error "mismatch: samples '$samples' is not an integer of at least 2" }
    if {![string is integer -strict $seed] || $seed < 1} { error "mismatch: seed '$seed' is not a positive integer" }
    return $d
}

# The deck: samples pairs, each side nf fingers of wf/l at id, vds and vsb,
# source at 0 and PMOS voltages as magnitudes. The pairs are drawn in
# batches, each at every temperature, and each pair writes
# "mismatch_pair K dVGS VGS_a VGS_b" under a line "mismatch_temp T T_read".
proc brs::mismatch::deck {device corner temps wf nf l id vds vsb samples seed} {
    variable batch
    variable loop
    variable clamp
    variable output
    set d [check_inputs $device $corner $temps $wf $nf $l $id $vds $vsb $samples $seed]
    set model sky130_fd_pr__$d
    set s [expr {$d eq "pfet_01v8" ? -1 : 1}]
    set pairs [expr {min($samples, $batch)}]
    set batches [expr {($samples + $pairs - 1) / $pairs}]

    set lines [list "* brs mismatch: $samples pairs of $model, $nf x $wf/$l at $id A, VDS $vds, VSB $vsb, $corner, seed $seed" \
        {*}[section_lines $corner] \
        "Vbulk bulk 0 [expr {-$s * $vsb}]" "Bt t 0 V=temper"]
    if {$vds ne "diode"} { lappend lines "Vrail rail 0 [expr {$s * $vds}]" }
    lassign $clamp low high
    lappend lines "Vlow low 0 [expr {$s * $low}]" "Vhigh high 0 [expr {$s * $high}]" ".model clamp d is=1e-14"

    # Pairs
    for {set k 1} {$k <= $pairs} {incr k} {
        foreach side {a b} {
            set n ${k}_$side
            set drain [expr {$vds eq "diode" ? "g$n" : "d$n"}]
            for {set f 1} {$f <= $nf} {incr f} {
                lappend lines "X${n}_$f $drain g$n 0 bulk $model W=$wf L=$l"
            }
            if {$vds eq "diode"} {
                lappend lines [expr {$s > 0 ? "I$n 0 g$n $id" : "I$n g$n 0 $id"}]
                continue
            }
            lappend lines [expr {$s > 0 ? "I$n rail d$n $id" : "I$n d$n rail $id"}] \
                "V$n d$n rail 0" "H$n h$n 0 V$n [format %.6g [expr {$loop / $id}]]" "R$n h$n g$n 1k" \
                [expr {$s > 0 ? "Dl$n low g$n clamp" : "Dl$n g$n low clamp"}] \
                [expr {$s > 0 ? "Dh$n g$n high clamp" : "Dh$n high g$n clamp"}]
        }
    }

    # Batches at each temperature. pre_setseed seeds the generator before
    # the netlist is first read. mc_source reads it again and draws on from
    # there, whereas a .option seed in the netlist would repeat the draw.
    lappend lines .control "pre_setseed $seed"
    set start [llength $lines]
    for {set b 0} {$b < $batches} {incr b} {
        if {$b > 0} { lappend lines "destroy all" mc_source }
        set count [expr {min($pairs, $samples - $b * $pairs)}]
        foreach t $temps {
            set to [expr {[llength $lines] == $start ? ">" : ">>"}]
            lappend lines "option temp=$t" op "let t_read = v(t)" "echo mismatch_temp $t \$&t_read $to $output"
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines "let dvgs = $s * (v(g${k}_a) - v(g${k}_b))" \
                    "let vgs_a = $s * v(g${k}_a)" "let vgs_b = $s * v(g${k}_b)" \
                    "echo mismatch_pair [expr {$b * $pairs + $k}] \$&dvgs \$&vgs_a \$&vgs_b >> $output"
            }
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Sample standard deviation and mean of a list: {sigma mean}.
proc brs::mismatch::stats {values} {
    set n [llength $values]
    if {$n < 2} { error "mismatch: a sigma needs at least 2 samples, not $n" }
    set sum 0.0
    foreach v $values {
        if {![brs::isnum $v]} { error "mismatch: '$v' is not a number" }
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values { set squares [expr {$squares + ($v - $mean) ** 2}] }
    return [list [expr {sqrt($squares / ($n - 1))}] $mean]
}

# Of items {value label}, the least and the greatest: {least greatest}.
proc brs::mismatch::extremes {items} {
    if {![llength $items]} { error "mismatch: nothing to pick the least and greatest of" }
    foreach item $items {
        if {![brs::isnum [lindex $item 0]]} { error "mismatch: '[lindex $item 0]' is not a number" }
    }
    set sorted [lsort -real -index 0 $items]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Reads a run's output: for each temperature, pairs 1 to samples in order,
# each under a mismatch_temp line whose read-back temperature is its label.
# Returns {T {dvgs LIST sigma S mean M} ...} in the order of temps.
proc brs::mismatch::read {path temps samples} {
    variable vmax
    variable floor
    if {![file readable $path]} { error "mismatch: no output at $path" }
    if {![string is integer -strict $samples] || $samples < 2} { error "mismatch: samples '$samples' is not an integer of at least 2" }
    if {![llength $temps]} { error "mismatch: no temperature" }
    foreach t $temps {
        if {![brs::isnum $t]} { error "mismatch: temperature '$t' is not a number" }
    }
    if {[llength [lsort -unique -real $temps]] != [llength $temps]} { error "mismatch: a temperature is repeated in '$temps'" }
    set fh [open $path]; set text [::read $fh]; close $fh
    set values {}
    foreach t $temps { dict set values $t {} }
    set at ""
    set number 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match mismatch_* $line]} continue
        incr number
        set words [regexp -inline -all {\S+} $line]
        set where "$path, mismatch line $number"
        switch -- [lindex $words 0] {
            mismatch_temp {
                if {[llength $words] != 3} { error "mismatch: $where: cannot read '$line'" }
                lassign $words - label read_back
                if {![brs::isnum $label] || ![brs::isnum $read_back]} { error "mismatch: $where: '$line' holds no number" }
                set at [lsearch -exact -real $temps $label]
                if {$at < 0} { error "mismatch: $where: temperature $label was not asked for ([join $temps {, }])" }
                if {abs($read_back - $label) > 1e-6} { error "mismatch: $where: ran at $read_back C, labelled $label C" }
                set at [lindex $temps $at]
            }
            mismatch_pair {
                if {[llength $words] != 5} { error "mismatch: $where: cannot read '$line'" }
                if {$at eq ""} { error "mismatch: $where: a pair before any temperature" }
                lassign $words - k dvgs vgs_a vgs_b
                foreach v [list $k $dvgs $vgs_a $vgs_b] {
                    if {![brs::isnum $v]} { error "mismatch: $where: '$v' is not a number in '$line'" }
                }
                set have [llength [dict get $values $at]]
                if {$k != $have + 1} { error "mismatch: $where: pair $k at $at C follows pair $have" }
                if {$k > $samples} { error "mismatch: $where: pair $k at $at C, more than the $samples asked" }
                foreach v [list $vgs_a $vgs_b] {
                    if {$v <= 0 || $v > $vmax} { error "mismatch: $where: pair $k at $at C has a VGS of $v V, outside 0 to $vmax V: the bench did not hold its current" }
                }
                dict lappend values $at $dvgs
            }
            default { error "mismatch: $where: cannot read '$line'" }
        }
    }
    set out {}
    foreach t $temps {
        set list [dict get $values $t]
        if {[llength $list] != $samples} { error "mismatch: $path holds [llength $list] pairs at $t C, not $samples" }
        lassign [stats $list] sigma mean
        if {$sigma < $floor} { error "mismatch: $path: at $t C the pairs come out equal (sigma [format %.3g $sigma] V): no mismatch was drawn" }
        dict set out $t [dict create dvgs $list sigma $sigma mean $mean]
    }
    return $out
}

# Writes and runs the deck in rundir (emptied first) and reads its output.
proc brs::mismatch::run {rundir device corner temps wf nf l id vds vsb samples seed} {
    variable output
    set deck [deck $device $corner $temps $wf $nf $l $id $vds $vsb $samples $seed]
    file delete -force $rundir
    brs::spice::run $rundir $deck
    return [read [file join $rundir $output] $temps $samples]
}
