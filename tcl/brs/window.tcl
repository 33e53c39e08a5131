# The window of a swept size where every row of the specification holds,
# and its middle. Used where no sizing engine chooses yet (block pair), and
# later as the second simulation that checks the engine's choice.
namespace eval brs::window {}

# cands: list of {x figs}, figs a dict figure -> value; rows: list of
# {figure row} (a limits row). Returns a dict: lo hi choice pass fails,
# where fails maps each rejected x to its reasons. Order of cands does not
# matter; a duplicate x, a window touching the sweep's edge or one in two
# pieces is an error, since then its middle is not known.
proc brs::window::choose {cands rows} {
    if {[llength $cands] < 3} { error "window: [llength $cands] candidates; need at least 3" }
    set sorted [lsort -real -index 0 $cands]
    set xs [lmap c $sorted {lindex $c 0}]
    if {[llength [lsort -unique -real $xs]] != [llength $xs]} { error "window: a size was swept twice" }
    set ok {}; set fails {}
    foreach c $sorted {
        lassign $c x figs
        set why {}
        foreach r $rows {
            lassign $r fig row
            if {![dict exists $figs $fig]} { error "window: no figure '$fig' at $x" }
            if {![brs::isnum [dict get $figs $fig]]} { error "window: $fig at $x is '[dict get $figs $fig]', not a number" }
            set m [brs::limits::miss $row [dict get $figs $fig]]
            if {$m ne ""} { lappend why $m }
        }
        lappend ok [expr {$why eq ""}]
        if {$why ne ""} { dict set fails $x $why }
    }
    set first [lsearch $ok 1]
    set last [lsearch -all $ok 1]; set last [lindex $last end]
    if {$first < 0} { error "window: no swept size meets every row" }
    if {$first == 0 || $last == [llength $ok] - 1} {
        error "window: the window reaches the edge of the sweep ([lindex $xs 0] to [lindex $xs end]); widen it"
    }
    if {[lsearch [lrange $ok $first $last] 0] >= 0} { error "window: the passing sizes are not one interval" }
    set mid [expr {($first + $last) / 2}]
    return [dict create lo [lindex $xs $first] hi [lindex $xs $last] \
                choice [lindex $xs $mid] pass [lrange $xs $first $last] fails $fails]
}

# The window as choose gives it, with the choice moved to the passing size
# whose lesser relative margin over rows is greatest (a tie goes to the
# smaller size). Returns choose's dict with choice and margin.
proc brs::window::best {cands rows} {
    set w [choose $cands $rows]
    set inside [lmap c $cands {
        set x [lindex $c 0]
        if {$x < [dict get $w lo] || $x > [dict get $w hi]} continue
        set c
    }]
    lassign [brs::sizer::maxmin $inside $rows] x margin
    dict set w choice $x
    dict set w margin $margin
    return $w
}
