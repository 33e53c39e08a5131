# Each row's worst point in two sign-off runs, the extracted beside the schematic.
namespace eval brs::rows {}

# The worst of a row's values {where value ...}: the least where the row has
# a minimum, the greatest where it has a maximum. Returns {value where
# count outside}, or {} for no value.
proc brs::rows::worst {row values} {
    set least [dict exists $row min]
    if {!$least && ![dict exists $row max]} { error "rows: [dict get $row name] has no min or max" }
    set best {}
    set outside 0
    foreach {where v} $values {
        if {[brs::limits::miss $row $v] ne ""} { incr outside }
        if {$best eq "" || ($least ? $v < [lindex $best 0] : $v > [lindex $best 0])} {
            set best [list $v $where]
        }
    }
    if {$best eq ""} { return {} }
    return [list {*}$best [expr {[llength $values] / 2}] $outside]
}

# A run's values by row, from its spec/values.csv; a row the limits do not
# name fails.
proc brs::rows::by_row {limits path} {
    set names [lmap r [brs::limits::specs $limits] { dict get $r name }]
    set out {}
    foreach r [brs::datasheet::values $path] {
        lassign $r name where v
        if {$name ni $names} { error "rows: $path holds the row '$name', which $limits does not name" }
        dict lappend out $name $where $v
    }
    if {![dict size $out]} { error "rows: $path holds no value" }
    return $out
}

proc brs::rows::f {v} { format [expr {abs($v) >= 1e4 ? {%.0f} : {%.4g}}] $v }

# One cell of the table: the worst and where, with the points outside.
proc brs::rows::cell {w} {
    if {$w eq ""} { return "no value" }
    lassign $w v where n outside
    regsub {, sigma of \d+ samples$} $where {} where
    set s "[f $v] at $where"
    if {$outside} { append s ", $outside of $n outside" }
    return $s
}

# The table of every row in the limits' order. A row whose worst moves by
# more than its schematic margin is marked.
proc brs::rows::table {limits extracted schematic} {
    set ext [by_row $limits $extracted]
    set sch [by_row $limits $schematic]
    set L [list "| Row | Limit | Schematic | Extracted | Change |" "|---|---|---|---|---|"]
    foreach row [brs::limits::specs $limits] {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set limit [expr {[dict exists $row min] ? "at least [dict get $row min]" : "at most [dict get $row max]"}]
        append limit " $unit"
        set ws [worst $row [expr {[dict exists $sch $name] ? [dict get $sch $name] : {}}]]
        set we [worst $row [expr {[dict exists $ext $name] ? [dict get $ext $name] : {}}]]
        set change "\u2014"
        if {$ws ne "" && $we ne ""} {
            set d [expr {[lindex $we 0] - [lindex $ws 0]}]
            set change "[expr {$d >= 0 ? "+" : ""}][f $d] $unit"
            set bound [expr {[dict exists $row min] ? [dict get $row min] : [dict get $row max]}]
            if {abs($d) > abs([lindex $ws 0] - $bound)} { append change ", more than its margin" }
        }
        if {[dict exists $row stretch]} { append name " (stretch)" }
        lappend L "| $name | $limit | [cell $ws] | [cell $we] | $change |"
    }
    return [join $L \n]
}
