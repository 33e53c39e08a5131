# Reading a block's sources: topology.tcl (connections) and sizes.tcl
# (generated sizes). Both are plain Tcl; they are read in a safe interpreter
# so a stray command in them fails instead of acting.
namespace eval brs::block {}

proc brs::block::read_vars {path names} {
    if {![file readable $path]} { error "block: cannot read $path" }
    set i [interp create -safe]
    try {
        set fh [open $path]; set text [read $fh]; close $fh
        if {[catch {$i eval $text} msg]} { error "block: $path: $msg" }
        set out {}
        foreach n $names {
            if {![$i eval [list info exists $n]]} { error "block: $path sets no '$n'" }
            dict set out $n [$i eval [list set $n]]
        }
        return $out
    } finally { interp delete $i }
}

# Returns a dict: name ports grader_ports devices (each device: the union of
# its connections and its sizes).
proc brs::block::load {dir} {
    set name [file tail [file normalize $dir]]
    set t [read_vars [file join $dir topology.tcl] {ports grader_ports devices}]
    set s [read_vars [file join $dir sizes.tcl] {sizes}]
    set sizes [dict get $s sizes]
    set devs {}
    dict for {dev conn} [dict get $t devices] {
        foreach k {d g s b} {
            if {![dict exists $conn $k]} { error "block $name: $dev has no terminal $k" }
        }
        if {![dict exists $sizes $dev]} { error "block $name: $dev has no size in sizes.tcl" }
        set sz [dict get $sizes $dev]
        foreach k {model wf nf l} {
            if {![dict exists $sz $k]} { error "block $name: $dev has no $k in sizes.tcl" }
        }
        foreach k {wf l} {
            set v [dict get $sz $k]
            if {![brs::isnum $v] || $v <= 0} { error "block $name: $dev $k '$v' is not a positive number" }
        }
        set nf [dict get $sz nf]
        if {![string is integer -strict $nf] || $nf < 1} { error "block $name: $dev nf '$nf' is not a positive integer" }
        dict set devs $dev [dict merge $conn $sz]
    }
    dict for {dev sz} $sizes {
        if {![dict exists $devs $dev]} { error "block $name: sizes.tcl sizes $dev, which topology.tcl does not have" }
    }
    return [dict create name $name ports [dict get $t ports] \
                grader_ports [dict get $t grader_ports] devices $devs]
}
