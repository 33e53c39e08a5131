# The kit's transistors: the models the tables hold, their L range and grid.
namespace eval brs::kit {
    # The least lmin and greatest lmax of each device's bins in the kit's
    # libs.tech/combined/continuous/models_fet.spice, in um. ngspice finds no
    # model for an L outside them.
    variable lengths {nfet_01v8 {0.15 20.2} pfet_01v8 {0.15 20.2}}
    # Every drawn dimension lies on the kit's 5 nm grid.
    variable grid 0.005
}

# The full model names of the transistors the tables hold.
proc brs::kit::models {} {
    return [lmap d $::brs::charz::devices { string cat sky130_fd_pr__ $d }]
}

# What is wrong with a transistor's L in um, or nothing: outside the kit's
# bins or off its grid. An L that is no number cannot be judged and fails.
proc brs::kit::length_fault {dev l} {
    variable lengths; variable grid
    set d [brs::table::device $dev]
    if {![brs::isnum $l]} { error "kit: L '$l' is not a number" }
    lassign [dict get $lengths $d] lo hi
    if {$l < $lo - 1e-9 || $l > $hi + 1e-9} { return "is outside the kit's range for $d ($lo to $hi um)" }
    set steps [expr {$l / $grid}]
    if {abs($steps - round($steps)) > 1e-6} { return "is off the kit's 5 nm grid" }
    return ""
}
