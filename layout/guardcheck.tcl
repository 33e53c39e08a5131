# The guard-ring check: every input device's fingers in the hole of a closed ring of its type.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require brs

proc usage {} {
    puts stderr "usage: tclsh layout/guardcheck.tcl BLOCK GDS \[BLOCKDIR\]   (BLOCKDIR defaults to blocks/BLOCK)"
    exit 2
}

proc fail {block message} {
    puts stderr "guardcheck $block: $message"
    exit 1
}

# The block's input devices by name, each {model cell nf}.
proc inputs {block dir} {
    if {[catch {brs::block::load $dir} blk]} { fail $block $blk }
    set out {}
    dict for {name d} [dict get $blk devices] {
        if {[dict exists $d role] && [dict get $d role] eq "input"} {
            dict set out $name [list [dict get $d model] ${block}__$name [dict get $d nf]]
        }
    }
    if {![dict size $out]} { fail $block "$dir has no device of role input" }
    return $out
}

# Runs the geometry step; returns {device {ring fingers}}, each finger
# {x y inside|outside} in the order of its number.
proc geometry {block gds devices} {
    global root
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        fail $block "PYTHON_EXE is not set; it names a python3 with the klayout module"
    }
    set cmd [list $::env(PYTHON_EXE) [file join $root layout guardcheck.py] $gds $block]
    dict for {name d} $devices {
        lassign $d model cell
        lappend cmd $name $model $cell
    }
    if {[catch {exec {*}$cmd 2>@1} out]} {
        regsub {\nchild process exited abnormally$} $out {} out
        fail $block "the geometry step failed: $out"
    }

    set found {}
    foreach line [split $out \n] {
        if {[regexp {^device (\S+) (n\+|p\+) (\d+)$} $line -> name ring n]} {
            if {![dict exists $devices $name] || [dict exists $found $name]} {
                fail $block "the geometry step gave device $name unasked or twice"
            }
            dict set found $name [list $ring {}]
            set count($name) $n
        } elseif {[regexp {^finger (\S+) (\d+) (-?\d+\.\d+) (-?\d+\.\d+) (inside|outside)$} $line -> name i x y where]} {
            if {![dict exists $found $name]} { fail $block "the geometry step gave a finger of $name before the device" }
            lassign [dict get $found $name] ring fingers
            if {$i != [llength $fingers] + 1 || $i > $count($name)} {
                fail $block "the geometry step gave $name finger $i out of order"
            }
            dict set found $name [list $ring [linsert $fingers end [list $x $y $where]]]
        } else {
            fail $block "cannot read the geometry step's line '$line'"
        }
    }
    dict for {name d} $devices {
        if {![dict exists $found $name]} { fail $block "the geometry step gave nothing for $name" }
        set n [llength [lindex [dict get $found $name] 1]]
        if {$n != $count($name)} { fail $block "the geometry step gave $n of $name's $count($name) fingers" }
    }
    return $found
}

# Prints a device's line; returns 1 if the device is enclosed.
proc judge {name ring fingers} {
    set n [llength $fingers]
    set a [expr {$ring eq "n+" ? "an" : "a"}]
    set out {}
    set i 0
    foreach f $fingers {
        incr i
        lassign $f x y where
        if {$where eq "outside"} { lappend out "finger $i at ($x, $y) um" }
    }
    if {![llength $out]} {
        puts "$name: enclosed by $a $ring ring ($n finger[expr {$n == 1 ? "" : "s"}])"
        return 1
    }
    set verb [expr {[llength $out] == 1 ? "lies" : "lie"}]
    puts "$name: not enclosed by $a $ring ring: [join $out { and }] $verb in no hole of one"
    return 0
}

if {[llength $argv] < 2 || [llength $argv] > 3} usage
lassign $argv block gds dir
if {$dir eq ""} { set dir [file join $root blocks $block] }

set devices [inputs $block $dir]
if {![file isfile $gds] || ![file readable $gds]} { fail $block "cannot read $gds" }
set found [geometry $block $gds $devices]

# Every finger must be an instance of the device's cell, or it goes unchecked.
dict for {name d} $devices {
    lassign $d model cell nf
    set n [llength [lindex [dict get $found $name] 1]]
    if {$n == 0} { fail $block "$gds has no instance of cell $cell, so $name cannot be judged" }
    if {$n != $nf} { fail $block "$gds has $n instance[expr {$n == 1 ? "" : "s"}] of cell $cell, but $name has nf $nf" }
}

set open 0
dict for {name d} $devices {
    incr open [expr {![judge $name {*}[dict get $found $name]]}]
}
set total [dict size $devices]
if {$open} {
    puts "guardcheck $block: FAIL ($open of $total input devices not enclosed)"
    exit 1
}
puts "guardcheck $block: PASS"
