# Finger orders for matched devices (layout/match.tcl, pure Tcl).
source [file join [file dirname [info script]] common.tcl]
source layout/match.tcl

test match-1.1 {two fingers each: A B B A} -body {
    lay::match::centroid {M1 M2} 2
} -result {{M1 M2 M2 M1}}

test match-1.2 {a quad in two rows mirrors the second row} -body {
    lay::match::centroid {A B} 2 2
} -result {{A B} {B A}}

test match-1.3 {an order off centre is refused, in either device order} -body {
    list [catch {lay::match::check {{A A B B}}}] [catch {lay::match::check {{B B A A}}}] \
         [catch {lay::match::check {{A B B A}}}]
} -result {1 1 0}

test match-1.4 {an odd finger count in one row is refused} -body {
    lay::match::centroid {A B} 3
} -returnCodes error -match glob -result {*even number of rows*}

test match-2.1 {shared contacts of A B B A carry d1 tail d2 tail d1} -body {
    lay::match::contacts {M1 M2 M2 M1} {M1 {d1 tail} M2 {d2 tail}}
} -result {d1 tail d2 tail d1}

test match-2.2 {a row whose neighbours share no net is refused} -body {
    lay::match::contacts {M1 M2} {M1 {d1 s1} M2 {d2 s2}}
} -returnCodes error -match glob -result {*cannot share diffusion*}

cleanupTests
