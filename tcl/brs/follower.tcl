# The follower bench's figure: the largest |v(out) - v(in)| over the input sweep.
namespace eval brs::follower {
    # A dc sweep, or a slow ramp in time
    variable headers {{v-sweep v(in) v(out)} {time v(in) v(out)}}
    variable from 0.1
    variable to 1.7
    variable step 0.010

    # Ends and steps may be this far out, as ngspice rounds its sweep.
    variable rounding 1e-6
}

# Reads the follower bench's follower.dat. Returns {err_mv ERR at_v VIN points N}.
proc brs::follower::read {path} {
    variable headers
    variable from
    variable to
    variable step
    variable rounding
    set first ""
    if {![catch {open $path} fh]} { set first [gets $fh]; close $fh }
    set header [lindex $headers [expr {[lindex $first 0] eq "time"}]]
    set rows [brs::wrdata $path $header follower]

    set worst -1
    set n 1
    foreach r $rows {
        incr n
        lassign $r sweep vin vout
        if {[info exists last]} {
            set d [expr {$vin - $last}]
            if {$d <= 0} { error "follower: $path:$n: v(in) [format %.10g $vin] V does not rise above [format %.10g $last] V, the one before" }
            if {$d > $step + $rounding} {
                error "follower: $path:$n: v(in) steps [format %.6g [expr {$d * 1e3}]] mV from [format %.10g $last] V, more than [format %g [expr {$step * 1e3}]] mV"
            }
        }
        set last $vin
        set e [expr {abs($vout - $vin)}]
        if {$e > $worst} { set worst $e; set at $vin }
    }
    set start [lindex $rows 0 1]
    if {$start > $from + $rounding} {
        error "follower: $path: the sweep starts at [format %.10g $start] V, above [format %g $from] V"
    }
    if {$last < $to - $rounding} {
        error "follower: $path: the sweep stops at [format %.10g $last] V, below [format %g $to] V"
    }
    return [dict create err_mv [expr {$worst * 1e3}] at_v $at points [llength $rows]]
}

proc brs::follower::report {r} {
    return [join [list [format "# largest error at v(in) %.6g V" [dict get $r at_v]] \
                      "err_mv = [format %.8g [dict get $r err_mv]]"] \n]
}
