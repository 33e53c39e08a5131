# Wire capacitance and resistance of each net of an extracted netlist.
namespace eval brs::parasitics {
    variable devices {x m d q}
}

# The net of a node. Sign-off names a piece of a split net NET__BASEn7 or
# NET__BASEt0 and reads the net back up to the first "__", as we do here.
# Magic's own ext2spice writes BASE.n7 and BASE.t0.
proc brs::parasitics::net {node} {
    if {[regexp {^(.+?)__\S*[nt][0-9]+$} $node -> net]} { return $net }
    if {[regexp {^(.+)\.[nt][0-9]+$} $node -> net]} { return $net }
    return $node
}

# The netlist's statements as {LINE TEXT}, as the gate-area reader takes
# them, its errors under this reader's name.
proc brs::parasitics::statements {path} {
    if {[catch {brs::gatearea::statements $path} out]} {
        error [regsub {^gatearea:} $out parasitics:]
    }
    return $out
}

# A C or R line as {NAME A B VALUE}.
proc brs::parasitics::element {words line where} {
    if {[llength $words] != 4} { error "parasitics: $where: cannot read '$line'" }
    lassign $words name a b text
    set v [brs::gatearea::number $text]
    if {$v eq ""} { error "parasitics: $where: $name has the value '$text', which is not a number" }
    return [list $name $a $b $v]
}

# Returns {path P cell CELL nodes {NODE ...} caps {{NAME A B F} ...}
# resistors {{NAME A B OHMS} ...}} of the one .subckt in the netlist at path,
# its nodes in the order they first appear.
proc brs::parasitics::read {path} {
    variable devices
    set cell ""
    set state before
    set nodes {}
    set caps {}
    set resistors {}
    set stmts [statements $path]
    if {![llength [lsearch -all -regexp [lmap s $stmts { lindex $s 1 }] {(?i)^\.subckt(\s|$)}]]} {
        error "parasitics: $path has no .subckt"
    }
    foreach s $stmts {
        lassign $s n line
        set where $path:$n
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".end"} break
        if {$state ne "inside"} {
            if {$first ne ".subckt"} { error "parasitics: $where: cannot read '$line' outside the .subckt" }
            if {$state eq "after"} { error "parasitics: $where: a second .subckt, where an extracted netlist holds one" }
            if {[llength $words] < 2} { error "parasitics: $where: cannot read '$line'" }
            set cell [lindex $words 1]
            set state inside
            continue
        }
        set kind [string index $first 0]
        if {$first eq ".ends"} {
            set state after
        } elseif {$kind eq "c" || $kind eq "r"} {
            set e [element $words $line $where]
            lassign $e name a b v
            if {$kind eq "r"} {
                if {!($v > 0)} { error "parasitics: $where: $name has $v ohms, and a wire's resistance is positive" }
                lappend resistors $e
            } else {
                lappend caps $e
            }
            lappend nodes $a $b
        } elseif {$kind in $devices} {
            set plain {}
            set params 0
            foreach w [lrange $words 1 end] {
                if {[string first = $w] < 0} {
                    if {$params} { error "parasitics: $where: cannot read '$line', where '$w' follows the parameters" }
                    lappend plain $w
                } elseif {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $w]} {
                    error "parasitics: $where: cannot read '$w' in '$line'"
                } else {
                    set params 1
                }
            }
            if {[llength $plain] < 3} { error "parasitics: $where: cannot read '$line', where a device has two nodes at least and a model" }
            lappend nodes {*}[lrange $plain 0 end-1]
        } else {
            error "parasitics: $where: cannot read '$line'"
        }
    }
    if {$state eq "inside"} { error "parasitics: $path: .subckt $cell has no .ends" }
    set seen {}
    foreach node $nodes { dict set seen $node {} }
    return [dict create path $path cell $cell nodes [dict keys $seen] caps $caps resistors $resistors]
}

# Removes nodes from a network of node -> {node siemens}, each star of
# resistors becoming the mesh that is its equivalent.
proc brs::parasitics::eliminate {links nodes} {
    foreach x $nodes {
        set around [dict get $links $x]
        set links [dict remove $links $x]
        set total 0.0
        dict for {other g} $around {
            set total [expr {$total + $g}]
            dict unset links $other $x
        }
        set others [dict keys $around]
        set count [llength $others]
        for {set i 0} {$i < $count} {incr i} {
            set p [lindex $others $i]
            set gp [dict get $around $p]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set q [lindex $others $j]
                set g [expr {$gp * [dict get $around $q] / $total}]
                if {[dict exists $links $p $q]} { set g [expr {$g + [dict get $links $p $q]}] }
                dict set links $p $q $g
                dict set links $q $p $g
            }
        }
    }
    return $links
}

# The resistance from ref to each of nodes, as {NODE OHMS ...}: what is left
# between the two once every other node is eliminated. Halving the nodes each
# time keeps the work at n^3, and star to mesh only adds, so 1 mOhm and 1e15
# Ohm in one net lose no digits.
proc brs::parasitics::from {links ref nodes} {
    if {[llength $nodes] == 1} {
        set node [lindex $nodes 0]
        return [list $node [expr {1.0 / [dict get $links $node $ref]}]]
    }
    set half [expr {[llength $nodes] / 2}]
    set first [lrange $nodes 0 $half-1]
    set second [lrange $nodes $half end]
    return [concat [from [eliminate $links $second] $ref $first] [from [eliminate $links $first] $ref $second]]
}

# The farthest node of a net's wire from ref, as {NODE OHMS}, or {NODE open}
# for a node that no resistor joins to ref.
proc brs::parasitics::farthest {links ref nodes} {
    set reached [dict create $ref {}]
    set queue [list $ref]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach other [dict keys [dict get $links $node]] {
            if {![dict exists $reached $other]} {
                dict set reached $other {}
                lappend queue $other
            }
        }
    }
    foreach node $nodes {
        if {![dict exists $reached $node]} { return [list $node open] }
    }
    set best [list $ref 0.0]
    set others [lsearch -all -inline -not -exact [dict keys $reached] $ref]
    if {![llength $others]} { return $best }
    foreach {node ohms} [from $links $ref $others] {
        if {$ohms > [lindex $best 1]} { set best [list $node $ohms] }
    }
    return $best
}

# Returns {path P cell CELL c {{NET FARADS} ...} r {{NET OHMS FROM TO FAR} ...}},
# the first by capacitance and the second by FAR, both greatest first. Node 0 is ground, not a wire, and is left out.
proc brs::parasitics::measure {r} {
    set c {}
    foreach e [dict get $r caps] {
        lassign $e name a b farads
        set pair [list [net $a] [net $b]]
        if {[lindex $pair 0] eq [lindex $pair 1]} continue
        foreach x $pair {
            if {$x eq "0"} continue
            dict set c $x [expr {([dict exists $c $x] ? [dict get $c $x] : 0.0) + $farads}]
        }
    }

    # each net's resistors and wire
    set sums {}
    set links {}
    foreach e [dict get $r resistors] {
        lassign $e name a b ohms
        set x [net $a]
        if {$x ne [net $b] || $x eq "0"} continue
        dict set sums $x [expr {([dict exists $sums $x] ? [dict get $sums $x] : 0.0) + $ohms}]
        if {$a eq $b} continue
        set g [expr {1.0 / $ohms}]
        if {[dict exists $links $x $a $b]} { set g [expr {$g + [dict get $links $x $a $b]}] }
        dict set links $x $a $b $g
        dict set links $x $b $a $g
    }

    # the port, or else the first node, as the reference
    set members {}
    foreach node [dict get $r nodes] { dict lappend members [net $node] $node }
    set rows {}
    dict for {x ohms} $sums {
        if {![dict exists $links $x]} {
            lappend rows [list $x $ohms $x $x 0.0]
            continue
        }
        set wire [dict get $links $x]
        set ref $x
        if {![dict exists $wire $x]} {
            set ref [lindex [lmap node [dict get $members $x] { expr {[dict exists $wire $node] ? $node : [continue]} }] 0]
        }
        lassign [farthest $wire $ref [dict get $members $x]] to far
        lappend rows [list $x $ohms $ref $to $far]
    }

    set c [lsort -real -decreasing -index 1 [lsort -index 0 [lmap {x f} $c { list $x $f }]]]
    set rows [lsort -command brs::parasitics::farther [lsort -index 0 $rows]]
    return [dict create path [dict get $r path] cell [dict get $r cell] c $c r $rows]
}

# Rows by the resistance to their farthest piece, an open piece first. The
# sum of a net's resistors ranks nothing, as the extraction's mesh adds
# resistors of megohms beside each wire.
proc brs::parasitics::farther {a b} {
    set fa [lindex $a 4]
    set fb [lindex $b 4]
    if {$fa eq "open" || $fb eq "open"} { return [expr {($fb eq "open") - ($fa eq "open")}] }
    return [expr {$fa < $fb ? 1 : $fa > $fb ? -1 : 0}]
}

# The two tables of the top nets, in fF and ohms. A table with no net fails.
proc brs::parasitics::report {m top} {
    set path [dict get $m path]
    if {![llength [dict get $m c]]} { error "parasitics: $path has no capacitor between two nets" }
    if {![llength [dict get $m r]]} {
        error "parasitics: $path has no resistor within a net. Extract it with parasitics = \"rc\" for its wire resistance."
    }
    set c [lrange [dict get $m c] 0 $top-1]
    set r [lrange [dict get $m r] 0 $top-1]
    set width [tcl::mathfunc::max 3 {*}[lmap row [concat $c $r] { string length [lindex $row 0] }]]
    set lines [list "parasitics of [dict get $m cell] in $path"]

    # capacitance
    lappend lines "" "capacitance, [llength $c] of [llength [dict get $m c]] nets"
    lappend lines [format "%-*s %12s" $width net C_fF]
    foreach row $c {
        lassign $row x farads
        lappend lines [format "%-*s %12.3f" $width $x [expr {$farads * 1e15}]]
    }

    # wire resistance
    lappend lines "" "wire resistance, [llength $r] of [llength [dict get $m r]] nets"
    lappend lines [format "%-*s %12s %12s  %s" $width net R_far_ohm R_sum_ohm "from to"]
    foreach row $r {
        lassign $row x ohms ref to far
        set far [expr {$far eq "open" ? "open" : [format %.2f $far]}]
        lappend lines [format "%-*s %12s %12.2f  %s %s" $width $x $far $ohms $ref $to]
    }
    return [join $lines \n]
}
