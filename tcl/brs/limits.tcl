# Reads the specification's rows from a limits file (the locked
# signoff/B.limits.toml), so a script that chooses a size judges by the
# specification's own numbers. Only the one-line TOML the limits files use
# is read; any other line is an error, never skipped.
namespace eval brs::limits {}

# A finite decimal number; Tcl's own test takes "nan" and "inf" too.
proc brs::isnum {v} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]
}

proc brs::limits::value {text where} {
    set t [string trim $text]
    if {[brs::isnum $t]} { return $t }
    if {$t in {true false}} { return $t }
    if {[regexp {^"([^"\\]*)"$} $t -> s]} { return $s }
    if {[regexp {^\[(.*)\]$} $t -> body]} {
        set out {}
        foreach item [split $body ,] {
            if {[string trim $item] eq ""} continue
            lappend out [value $item $where]
        }
        return $out
    }
    if {[regexp {^\{.*\}$} $t]} { return $t }
    error "limits: $where: cannot read the value '$t'"
}

# Returns a list of spec rows, each a dict of its keys.
proc brs::limits::specs {path} { return [tables $path spec] }

# Every [[kind]] table of the file, each a dict of its keys.
proc brs::limits::tables {path kind} {
    if {![file readable $path]} { error "limits: cannot read $path" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set rows {}; set cur {}; set table {}
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $line -> tbl]} {
            if {$table eq $kind} { lappend rows $cur }
            set table $tbl; set cur {}
            continue
        }
        if {[regexp {^\[([A-Za-z_.]+)\]$} $line -> tbl]} {
            if {$table eq $kind} { lappend rows $cur }
            set table $tbl; set cur {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> k v]} {
            error "limits: $path:$n: cannot read '$line'"
        }
        # a trailing comment after a value
        regsub {\s+#[^"]*$} $v {} v
        dict set cur $k [value $v "$path:$n"]
    }
    if {$table eq $kind} { lappend rows $cur }
    return $rows
}

# The row of that name; it must exist once.
proc brs::limits::row {path name} {
    set hits [lmap r [specs $path] {expr {[dict get $r name] eq $name ? $r : [continue]}}]
    if {[llength $hits] != 1} { error "limits: $path has [llength $hits] rows named '$name'" }
    return [lindex $hits 0]
}

# Does value v meet the row? Returns "" or the reason it fails.
proc brs::limits::miss {row v} {
    if {![brs::isnum $v]} { return "[dict get $row name]: '$v' is not a number" }
    if {[dict exists $row min] && $v < [dict get $row min]} {
        return "[dict get $row name] [format %.4g $v] < min [dict get $row min]"
    }
    if {[dict exists $row max] && $v > [dict get $row max]} {
        return "[dict get $row name] [format %.4g $v] > max [dict get $row max]"
    }
    return ""
}
