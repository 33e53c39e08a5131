# Finger orders for matched devices, and what each shared diffusion contact
# then carries. Pure Tcl: rows are lists of device keys, left to right.
namespace eval lay::match {}

# A B A B ...: nf fingers of each device in turn.
proc lay::match::interdigit {devs nf} {
    set row {}
    for {set i 0} {$i < $nf} {incr i} { lappend row {*}$devs }
    return $row
}

# Common centroid. One row: A B B A, repeated for more fingers. Several
# rows (a quad is two): odd rows mirror even ones, so each device's centre
# is the array's in both x and y. Returns a list of rows.
proc lay::match::centroid {devs nf {rows 1}} {
    if {$nf % $rows} { error "centroid: $nf fingers do not split into $rows rows" }
    set k [expr {$nf / $rows}]
    if {$k % 2 && $rows % 2} {
        error "centroid: $k fingers a row needs an even number of rows"
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set d [expr {$r % 2 ? [lreverse $devs] : $devs}]
        if {$k % 2} {
            lappend out [interdigit $d $k]
        } else {
            set unit [concat $d [lreverse $d]]
            set row {}
            for {set i 0} {$i < $k / 2} {incr i} { lappend row {*}$unit }
            lappend out $row
        }
    }
    check $out
    return $out
}

# Fails unless every device in `rows` has its mean finger position at the
# array's centre.
proc lay::match::check {rows} {
    set sum {}
    set cnt {}
    set y 0
    foreach row $rows {
        set x 0
        foreach k $row {
            dict lappend sum $k [list $x $y]
            incr x
        }
        incr y
    }
    set cx [expr {([llength [lindex $rows 0]] - 1) / 2.0}]
    set cy [expr {([llength $rows] - 1) / 2.0}]
    dict for {k pts} $sum {
        set mx 0.0; set my 0.0
        foreach p $pts { set mx [expr {$mx + [lindex $p 0]}]; set my [expr {$my + [lindex $p 1]}] }
        set n [llength $pts]
        if {abs($mx / $n - $cx) > 1e-9 || abs($my / $n - $cy) > 1e-9} {
            error "match: $k is not centred in $rows"
        }
    }
}

# The net on each of the n+1 contacts of a row whose neighbours share
# diffusion. `terms` maps a device key to its two diffusion nets {d s}.
# Each finger is turned so that the contact it shares with the last one
# carries the same net; an order that cannot be turned so needs a break in
# the diffusion, and is refused.
proc lay::match::contacts {row terms} {
    foreach first [list [dict get $terms [lindex $row 0]] \
                       [lreverse [dict get $terms [lindex $row 0]]]] {
        set nets [list [lindex $first 0] [lindex $first 1]]
        set ok 1
        foreach k [lrange $row 1 end] {
            lassign [dict get $terms $k] a b
            set left [lindex $nets end]
            if {$left eq $a} { lappend nets $b } elseif {$left eq $b} { lappend nets $a } else { set ok 0; break }
        }
        if {$ok} { return $nets }
    }
    error "match: $row cannot share diffusion with terminals $terms"
}
