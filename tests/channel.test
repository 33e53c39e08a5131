# Placing the verticals and packing the tracks of the channel router (layout/channel.tcl, pure Tcl here).
source [file join [file dirname [info script]] common.tcl]
source layout/route.tcl
source layout/channel.tcl

# A vertical of net n, free from lo to hi or fixed at lo, in zones z
proc v {n lo hi z {fixed 0}} {
    set d [dict create net $n cell c_$n band P target track zones $z taps {} layer m3 lo $lo hi $hi]
    if {$fixed} { dict set d fixed 1 }
    return $d
}
proc xs {vs} { lmap v $vs { list [dict get $v net] [dict get $v x] } }

test channel-1.1 {verticals of two nets closer than the pitch clash where they share a zone, not otherwise} -body {
    set a [v a 0 0 {P C}]
    set b [dict replace [v b 0 0 {N C}] x 0.5]
    set c [dict replace [v c 0 0 {N S}] x 0.5]
    set d [dict replace [v a 0 0 {N C}] x 0.5]
    list [lay::ch::clash $a $b 0] [lay::ch::clash $a $c 0] [lay::ch::clash $a $d 0] [lay::ch::clash $a $b -0.2]
} -result {1 0 0 0}

test channel-1.2 {a free vertical steps a pitch past a fixed one, whichever is listed first} -body {
    list [xs [lay::ch::assign [list [v f 1 1 {C} 1] [v g 0.8 3 {C}]]]] \
         [xs [lay::ch::assign [list [v g 0.8 3 {C}] [v f 1 1 {C} 1]]]]
} -result {{{f 1} {g 1.700}} {{f 1} {g 1.700}}}

test channel-1.3 {the narrower span is served first, so both fit} -body {
    xs [lay::ch::assign [list [v wide 0 2 {C}] [v narrow 0 0.3 {C}]]]
} -result {{narrow 0.000} {wide 0.700}}

test channel-1.4 {two fixed verticals that clash fail, and a span with no room fails} -body {
    list [catch {lay::ch::assign [list [v a 0 0 {C} 1] [v b 0.5 0.5 {C} 1]]} e1] $e1 \
         [catch {lay::ch::assign [list [v a 0 0 {C} 1] [v b 0 0.6 {C}]]} e2] $e2
} -match glob -result {1 {*fixed b of c_b at 0.5 meets a*} 1 {*no room for b of c_b within 0 to 0.6}}

test channel-2.1 {spans on one row keep a track apart (b, 0.8 past a, takes the next row), a port runs out west and comes first, and an unknown port fails} -body {
    set vs [lmap {n x} {a 0 a 5 b 5.8 b 9 c 6.5 c 8 d 1 d 2} { dict replace [v $n 0 0 {C}] x $x }]
    list [lay::ch::tracks $vs {}] [dict get [lay::ch::tracks $vs {c -3}] c] \
         [catch {lay::ch::tracks $vs {e -3}} e] $e
} -result {{a {0 0 5} d {1 1 2} b {1 5.8 9} c {0 6.5 8}} {0 -3 8} 1 {channel: port e reaches no track}}

cleanupTests
