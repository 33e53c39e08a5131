# Gate area of a cell's FETs, read from a netlist.
namespace eval brs::gatearea {
    variable suffixes {meg 1e6 mil 25.4e-6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}

    # The kit's models set .option scale=1.0u.
    variable kitscale 1e-6
}

# The netlist's statements as {LINE TEXT}: comments dropped, '+' lines joined,
# nothing read after .end.
proc brs::gatearea::statements {path} {
    if {![file isfile $path] || [catch {open $path} fh]} { error "gatearea: cannot read the netlist $path" }
    set text [::read $fh]
    close $fh
    set out {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {;.*$} $line {} line
        regsub {(^|\s)\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} { error "gatearea: $path:$n: a '+' line continues nothing" }
            lset out end 1 "[lindex $out end 1] [string range $line 1 end]"
            continue
        }
        if {[string equal -nocase $line .end]} break
        lappend out [list $n $line]
    }
    return $out
}

# Words of a statement. A {brace} or 'quote' group stays one word, and
# "key = value" becomes key=value.
proc brs::gatearea::words {text where} {
    regsub -all {\s*=\s*} $text = text
    set out [regexp -all -inline {(?:[^\s{}']+|\{[^{}]*\}|'[^']*')+} $text]
    if {[regsub -all {\s} [join $out ""] {}] ne [regsub -all {\s} $text {}]} {
        error "gatearea: $where: cannot read '$text'"
    }
    return $out
}

# A key=value word as {key value}, the key in lower case.
proc brs::gatearea::pair {word where} {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> k v]} {
        error "gatearea: $where: cannot read '$word'"
    }
    return [list [string tolower $k] $v]
}

# A number with an optional SPICE suffix, or "" when it is none.
proc brs::gatearea::number {text} {
    variable suffixes
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt])?$} $t -> v s]} {
        return ""
    }
    # scan reads 010 as ten, where expr would read octal.
    scan $v %g v
    if {$s ne ""} { set v [expr {$v * [dict get $suffixes $s]}] }
    return $v
}

# A value as a number: a number, or a .param name, bare, in braces or in quotes.
proc brs::gatearea::value {text params where {seen {}}} {
    set t [string trim $text]
    if {[regexp {^\{(.*)\}$} $t -> inner] || [regexp {^'(.*)'$} $t -> inner]} { set t [string trim $inner] }
    set v [number $t]
    if {$v ne ""} { return $v }
    set name [string tolower $t]
    if {![regexp {^[a-z_][a-z0-9_]*$} $name]} { error "gatearea: $where: cannot evaluate '$text'" }
    if {![dict exists $params $name]} { error "gatearea: $where: no .param $t" }
    if {$name in $seen} { error "gatearea: $where: .param $t refers to itself" }
    set def [dict get $params $name]
    if {[llength $def] > 1} { error "gatearea: $where: .param $t is set twice, on lines [join [lmap d $def {lindex $d 0}] { and }]" }
    return [value [lindex $def 0 1] $params "$where, .param $t" [linsert $seen end $name]]
}

# A length in um. A value below 1e-3 is in metres, any other in units of the scale.
proc brs::gatearea::um {v scale} {
    if {$v < 1e-3} { return [expr {$v * 1e6}] }
    return [expr {$v * ($scale / 1e-6)}]
}

# Rounds to 12 digits so that binary fractions do not push a sum equal to the
# budget past it.
proc brs::gatearea::rounded {v} {
    return [format %.12g $v]
}

# Adds name=value words to a dict of name -> {{LINE VALUE} ...}.
proc brs::gatearea::add_params {paramsVar words line where} {
    upvar 1 $paramsVar params
    foreach w $words {
        lassign [pair $w $where] k v
        dict lappend params $k [list $line $v]
    }
}

proc brs::gatearea::is_fet {model} {
    return [regexp -nocase {^sky130_fd_pr__[np]fet_} $model]
}

# One FET statement as {NAME MODEL W_UM L_UM M}.
proc brs::gatearea::fet {words params scale cell where} {
    set name [lindex $words 0]
    set positional {}
    set keys {}
    foreach w [lrange $words 1 end] {
        if {[string first = $w] < 0} {
            if {[dict size $keys]} { error "gatearea: $where: $name has '$w' after its parameters" }
            lappend positional $w
            continue
        }
        lassign [pair $w $where] k v
        if {[dict exists $keys $k]} { error "gatearea: $where: $name gives $k= twice" }
        dict set keys $k $v
    }
    set model [lindex $positional end]
    if {![is_fet $model]} {
        if {[string match -nocase x* $name]} {
            error "gatearea: $where: $name instantiates '$model', which is no FET, and $cell must be flat"
        }
        error "gatearea: $where: $name has the model '$model', which is no sky130 FET"
    }
    if {[llength $positional] != 5} {
        error "gatearea: $where: $name has [expr {[llength $positional] - 1}] nodes, a FET has 4"
    }
    if {[dict exists $keys mult]} {
        error "gatearea: $where: $name gives mult=, which the seed's contract refuses (m= gives parallel copies)"
    }
    foreach k {w l} {
        if {![dict exists $keys $k]} { error "gatearea: $where: $name has no [string toupper $k]=" }
    }
    set out [list $name $model]
    foreach k {w l m} {
        set v [expr {[dict exists $keys $k] ? [value [dict get $keys $k] $params $where] : 1.0}]
        if {!($v > 0)} { error "gatearea: $where: $name has $k=[dict get $keys $k], which is not positive" }
        lappend out [rounded [expr {$k eq "m" ? $v : [um $v $scale]}]]
    }
    return $out
}

# Returns {area AREA_UM2 fets {{NAME MODEL W_UM L_UM M} ...}} for the FETs of
# the .subckt cell in the netlist at path.
proc brs::gatearea::read {path cell} {
    variable kitscale
    set stmts [statements $path]

    # global params, scale and the cell's span
    set params {}
    set scales {}
    set depth 0
    set span {}
    foreach s $stmts {
        lassign $s n text
        set where $path:$n
        set first [string tolower [lindex [split $text] 0]]
        switch -- $first {
            .subckt {
                set words [words $text $where]
                if {$depth == 0 && [string equal -nocase [lindex $words 1] $cell]} {
                    lappend span $n
                }
                incr depth
            }
            .ends {
                if {$depth == 0} { error "gatearea: $where: .ends with no .subckt" }
                incr depth -1
            }
            .param {
                if {$depth == 0} { add_params params [lrange [words $text $where] 1 end] $n $where }
            }
            .opt - .option - .options {
                foreach w [lrange [words $text $where] 1 end] {
                    if {[string first = $w] < 0} continue
                    lassign [pair $w $where] k v
                    if {$k ne "scale"} continue
                    set v [number $v]
                    if {$v eq "" || !($v > 0)} { error "gatearea: $where: cannot read the scale in '$text'" }
                    lappend scales [list $n $v]
                }
            }
        }
    }
    if {$depth != 0} { error "gatearea: $path: a .subckt has no .ends" }
    if {[llength $span] == 0} { error "gatearea: $path has no .subckt $cell" }
    if {[llength $span] > 1} {
        error "gatearea: $path defines .subckt $cell twice, on lines [join $span { and }]"
    }
    set scale $kitscale
    if {[llength $scales]} {
        set scale [lindex $scales 0 1]
        foreach s $scales {
            if {[lindex $s 1] != $scale} {
                error "gatearea: $path sets two scales, on lines [join [lmap s $scales {lindex $s 0}] { and }]"
            }
        }
    }

    # the cell's own params, then its FETs
    set start [lindex $span 0]
    set body {}
    set inside 0
    foreach s $stmts {
        lassign $s n text
        if {$n == $start} { set inside 1; set head $text; continue }
        if {!$inside} continue
        set first [string tolower [lindex [split $text] 0]]
        if {$first eq ".ends"} break
        lappend body $s
    }
    set local {}
    foreach w [lrange [words $head $path:$start] 2 end] {
        if {[string equal -nocase $w params:] || [string first = $w] < 0} continue
        add_params local [list $w] $start $path:$start
    }
    foreach s $body {
        lassign $s n text
        if {[string equal -nocase [lindex [split $text] 0] .param]} {
            add_params local [lrange [words $text $path:$n] 1 end] $n $path:$n
        }
    }
    dict for {k v} $local { dict set params $k $v }

    set fets {}
    set area 0.0
    foreach s $body {
        lassign $s n text
        set where $path:$n
        set words [words $text $where]
        set kind [string tolower [string index $text 0]]
        switch -- $kind {
            x - m {
                set f [fet $words $params $scale $cell $where]
                lappend fets $f
                lassign $f name model w l m
                set area [expr {$area + $w * $l * $m}]
            }
            c - r {}
            . {
                if {[string match -nocase .subckt* $text]} {
                    error "gatearea: $where: a .subckt inside .subckt $cell, which must be flat"
                }
                if {![string equal -nocase [lindex $words 0] .param]} {
                    error "gatearea: $where: cannot read '[lindex $words 0]' inside .subckt $cell"
                }
            }
            default { error "gatearea: $where: [lindex $words 0] is no FET nor a parasitic C or R, and $cell must hold FETs alone" }
        }
    }
    if {![llength $fets]} {
        error "gatearea: .subckt $cell in $path holds no FET, and a gate area of 0 would pass the lone maximum"
    }
    return [dict create area [rounded $area] fets $fets]
}
