# The prediction check: every device's sizing-time ID and gm, and the
# tables read at its simulated voltages, against the block's own op.
namespace eval brs::predict {
    variable limit 0.10
    variable params {id gm vgs vds vsb}
}

# The bench instance of the block, the X line whose subcircuit is the
# block: {name nodes}, its nodes in port order.
proc brs::predict::instance {circuit name} {
    set hits {}
    foreach line [split $circuit \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]]} {
            set plain [lmap t $w {expr {[string first = $t] < 0 ? $t : [continue]}}]
            if {[lindex $plain end] eq $name} {
                lappend hits [list [string tolower [lindex $w 0]] [string tolower [lrange $plain 1 end-1]]]
            }
        }
    }
    if {[llength $hits] != 1} { error "predict: the bench instantiates $name [llength $hits] times, expected once" }
    return [lindex $hits 0]
}

# A block node as the bench sees it: a port is the bench's net, any other
# node lies inside the instance.
proc brs::predict::node {blk inst nodes n} {
    set k [lsearch -exact [dict get $blk ports] $n]
    if {$k >= 0} {
        if {$k >= [llength $nodes]} { error "predict: the bench's [lindex $inst 0] has [llength $nodes] nodes for [llength [dict get $blk ports]] ports" }
        set n [lindex $nodes $k]
    } else {
        set n $inst.[string tolower $n]
    }
    return [expr {$n in {0 gnd} ? "0" : "v($n)"}]
}

# Every finger of every device: {device instance model}.
proc brs::predict::fingers {blk} {
    set out {}
    dict for {dev d} [dict get $blk devices] {
        set nf [dict get $d nf]
        for {set i 1} {$i <= $nf} {incr i} {
            lappend out [list $dev [string tolower [expr {$nf == 1 ? "x$dev" : "x${dev}_$i"}]] [dict get $d model]]
        }
    }
    return $out
}

proc brs::predict::vector {finger p} { return op_[string range $finger 1 end]_$p }

# The op deck of one sizing condition: the block's netlist in its bench,
# the condition's sources set, one op, every finger's figures printed.
proc brs::predict::deck {dir blk cond} {
    variable params
    foreach k {bench corner temp vdd sources} {
        if {![dict exists $cond $k]} { error "predict: the sizing condition '$cond' has no $k" }
    }
    set bench [file join $dir benches [dict get $cond bench].sp]
    lassign [brs::spice::bench_parts $bench] circuit body
    lassign [instance $circuit [dict get $blk name]] inst nodes
    set d {}
    dict for {src v} [dict get $cond sources] { lappend d "alter $src dc = $v" }
    lappend d op
    # Terminal voltages from the nodes, as the tables were made; the
    # device's own vgs is taken inside its series resistances.
    foreach f [fingers $blk] {
        lassign $f dev finger model
        set t [dict get $blk devices $dev]
        foreach k {d g s b} { set term($k) [node $blk $inst $nodes [dict get $t $k]] }
        set sign [expr {[string match *pfet* $model] ? "-" : ""}]
        lappend d "let [vector $finger id] = abs(@m.$inst.$finger.m$model\[id\])" \
            "let [vector $finger gm] = @m.$inst.$finger.m$model\[gm\]" \
            "let [vector $finger vgs] = ${sign}($term(g) - $term(s))" \
            "let [vector $finger vds] = ${sign}($term(d) - $term(s))" \
            "let [vector $finger vsb] = ${sign}($term(s) - $term(b))" \
            "print [join [lmap p $params {vector $finger $p}]]"
    }
    return [brs::spice::block_deck "brs predict: [dict get $blk name] at $cond" [dict get $cond corner] \
        [dict get $cond temp] [dict get $cond vdd] [brs::netlist::subckt $blk cell] $circuit $d]
}

# Per finger, its figures from an op log; a figure missing, printed twice
# or not a number fails.
proc brs::predict::read_op {text blk where} {
    variable params
    foreach line [split $text \n] {
        if {[regexp {^\s*op_} $line] && ![regexp {^\s*op_[a-z0-9_]+\s*=\s*[-+]?[0-9.]+(e[-+]?[0-9]+)?\s*$} $line]} {
            error "predict: $where: cannot read the line '$line'"
        }
    }
    set figs [brs::spice::figures $text]
    set out {}
    foreach f [fingers $blk] {
        lassign $f dev finger
        set names [lmap p $params {vector $finger $p}]
        set got [brs::spice::pick $figs $names $where]
        dict set out $finger [dict create device $dev {*}[concat {*}[lmap p $params n $names {list $p [dict get $got $n]}]]]
    }
    return $out
}

# Simulated ID and gm of each device, and the table's, read at each
# finger's simulated voltages and times its width; only the devices devs
# that the condition sizes, since another may sit outside the tables there
# (an input pair that is off).
proc brs::predict::device_figures {blk cond op {devs {}}} {
    set out {}
    dict for {finger f} $op {
        set dev [dict get $f device]
        if {$devs ne "" && $dev ni $devs} continue
        set d [dict get $blk devices $dev]
        set wf [dict get $d wf]
        set vgs [dict get $f vgs]; set vds [dict get $f vds]; set vsb [dict get $f vsb]
        set r [brs::table::lookup [dict get $d model] [dict get $cond corner] [dict get $cond temp] \
                   [dict get $d l] $vsb $vds $vgs $wf]
        set tid [expr {[dict get $r ID_W] * $wf}]
        set tgm [expr {[dict get $r GM_ID] * $tid}]
        foreach {k v} [list sim_id [dict get $f id] sim_gm [dict get $f gm] table_id $tid table_gm $tgm] {
            dict set out $dev $k [expr {([dict exists $out $dev $k] ? [dict get $out $dev $k] : 0.0) + $v}]
        }
    }
    return $out
}

# Comparison rows {name kind figure predicted simulated error}.
proc brs::predict::rows {bname blk figs} {
    set out {}
    dict for {dev f} $figs {
        set d [dict get $blk devices $dev]
        foreach k {id gm} {
            set sim [dict get $f sim_$k]
            if {$sim <= 0} { error "predict: $bname.$dev: simulated $k is [dict get $f sim_$k]" }
            lappend out [list $bname.$dev sizing $k [dict get $d $k] $sim [expr {[dict get $d $k] / $sim - 1}]]
            set t [dict get $f table_$k]
            lappend out [list $bname.$dev table $k $t $sim [expr {$t / $sim - 1}]]
        }
    }
    return $out
}

# The row of the largest error; a tie goes to the first in name order.
proc brs::predict::worst {rows} {
    if {$rows eq ""} { error "predict: no comparisons" }
    set best {}
    foreach r [lsort -index 0 [lsort -index 1 [lsort -index 2 $rows]]] {
        if {$best eq "" || abs([lindex $r 5]) > abs([lindex $best 5])} { set best $r }
    }
    return $best
}

# Exact rows sizer:prediction:B.DEVICE of a pending file, as a dict of
# device -> reason; other sizer:prediction rows are named as not honoured.
proc brs::predict::listed {path} {
    set rows {}; set ignored {}
    if {![file readable $path]} { error "predict: cannot read the pending list $path" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    foreach line $lines {
        set key [lindex [regexp -inline -all {\S+} $line] 0]
        if {$key eq "" || [string index $key 0] eq "#"} continue
        if {![string match sizer:* $key] && ![string match {*\**} $key]} continue
        if {[regexp {^sizer:prediction:([A-Za-z0-9_]+\.[A-Za-z0-9_]+)$} $key -> dev]} {
            dict set rows $dev [string trim [string range [string trim $line] [string length $key] end]]
        } elseif {[string match $key sizer:prediction:x.y]} {
            lappend ignored $key
        }
    }
    return [list $rows $ignored]
}

proc brs::predict::unit {k v} {
    return [expr {$k eq "id" ? [format "%.4f uA" [expr {$v * 1e6}]] : [format "%.3f uS" [expr {$v * 1e6}]]}]
}

# Judges the rows against the limit and the listed misses. Returns
# {lines failed}.
proc brs::predict::judge {rows listed {ignored {}}} {
    variable limit
    set lines {}; set failed 0; set missed {}
    foreach r $rows {
        lassign $r name kind k p s e
        set what [expr {$kind eq "sizing" ? "sizing-time" : "table at the simulated voltages"}]
        set text [format "%s (%s) %s predicted %s, simulated %s, %+.2f %%" $name $what $k [unit $k $p] [unit $k $s] [expr {$e * 100}]]
        if {abs($e) <= $limit} {
            lappend lines "prediction ok: $text"
        } elseif {[dict exists $listed $name]} {
            lappend lines "prediction listed: $text (signoff/pending: [dict get $listed $name])"
            lappend missed $name
        } else {
            lappend lines [format "prediction miss: %s (%s) %s off by %.1f %% (predicted %s, simulated %s)" \
                $name $what $k [expr {abs($e) * 100}] [unit $k $p] [unit $k $s]]
            incr failed
        }
    }
    set names [lsort -unique [lmap r $rows {lindex $r 0}]]
    dict for {name why} $listed {
        if {$name ni $names} {
            lappend lines "prediction error: signoff/pending lists sizer:prediction:$name, which is no device checked here"
            incr failed
        } elseif {$name ni $missed} {
            lappend lines "prediction error: signoff/pending lists sizer:prediction:$name, but nothing fails under it; take the row off"
            incr failed
        }
    }
    foreach key $ignored {
        lappend lines "prediction note: the pending row $key is not an exact device row and excuses nothing"
    }
    lassign [worst $rows] name kind k p s e
    lappend lines [format "prediction worst: %s (%s) %s %+.2f %%" $name $kind $k [expr {$e * 100}]]
    return [list $lines $failed]
}

# All comparison rows of one block, one op per recorded sizing condition.
proc brs::predict::block {dir} {
    set blk [brs::block::load $dir]
    set name [dict get $blk name]
    set committed [file join $dir $name.spice]
    if {![file readable $committed]} { error "predict: cannot read $committed (make schematics)" }
    set fh [open $committed]; set text [read $fh]; close $fh
    if {[string first [brs::netlist::subckt $blk cell] $text] < 0} {
        error "predict: $committed is not the netlist of its sizes.tcl (make schematics)"
    }
    set conds {}
    dict for {dev d} [dict get $blk devices] {
        foreach k {id gm at} {
            if {![dict exists $d $k]} { error "predict: $name.$dev has no sizing-time '$k' in sizes.tcl" }
        }
        foreach k {id gm} {
            if {![brs::isnum [dict get $d $k]] || [dict get $d $k] <= 0} {
                error "predict: $name.$dev sizing-time $k '[dict get $d $k]' is not a positive number"
            }
        }
        dict lappend conds [dict get $d at] $dev
    }
    set rows {}
    set i 0
    dict for {cond devs} $conds {
        set run [file join $::brs::root build runs predict_${name}_[incr i]]
        set log [brs::spice::run $run [deck $dir $blk $cond]]
        set op [read_op $log $blk $run]
        lappend rows {*}[rows $name $blk [device_figures $blk $cond $op $devs]]
    }
    return $rows
}

# brs predict BLOCKDIR... [--pending FILE]: prints every comparison, exit 1
# on any miss not listed exactly.
proc brs::predict::main {argl} {
    set pending [file join $::brs::root signoff pending]
    if {[set k [lsearch -exact $argl --pending]] >= 0} {
        set pending [lindex $argl $k+1]
        set argl [lreplace $argl $k $k+1]
    }
    lassign [listed $pending] listed ignored
    set rows {}
    foreach dir $argl { lappend rows {*}[block $dir] }
    lassign [judge $rows $listed $ignored] lines failed
    puts [join $lines \n]
    if {$failed} {
        puts "prediction: $failed comparisons fail"
        return 1
    }
    puts "prediction: every comparison within [expr {$::brs::predict::limit * 100}] % or listed"
    return 0
}
