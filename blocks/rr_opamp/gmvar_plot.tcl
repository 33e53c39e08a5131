# rr_opamp: the ugf over the common mode from the gmvar bench, beside the macromodel's, to gmvar.png (make rr_opamp-gmvar-plot).
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root blocks rr_opamp budget.tcl]

namespace eval plot {
    variable root $::root
    variable runs [file join $::root build signoff rr_opamp.sim.gmvar spec gmvar]
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable caps {tt nom ss high ff low sf low fs high}
    variable colours {tt #000000 ss #1f77b4 ff #d62728 sf #2ca02c fs #9467bd}
    variable vcms {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7}

    # Panel geometry in pixels, and the ugf axis in MHz
    variable width 360
    variable height 300
    variable left 60
    variable top 40
    variable bottom 50
    variable ymin 0.8
    variable ymax 2.6
}

# The bench's ugf at each common mode of one point: {vcm mhz ...}.
proc plot::bench {corner temp} {
    variable runs
    set dir [file join $runs ${corner}_temp_$temp]
    dict get [brs::loop::variation $dir] ugf
}

# The macromodel's ugf at each common mode of one point, at the corner's cap end.
proc plot::macromodel {corner temp} {
    variable caps
    variable vcms
    set out {}
    foreach v $vcms {
        set p [budget::params $corner $temp [dict get $caps $corner] $v]
        set r [budget::run $p [file join $budget::out gmvar_${corner}_${temp}_vcm_$v]]
        dict set out $v [dict get $r ugf_mhz]
    }
    return $out
}

proc plot::x {panel vcm} {
    variable width
    variable left
    expr {$panel * $width + $left + ($vcm - 0.1) / 1.6 * ($width - $left - 20)}
}

proc plot::y {mhz} {
    variable height
    variable top
    variable bottom
    variable ymin
    variable ymax
    expr {$top + ($ymax - $mhz) / ($ymax - $ymin) * ($height - $top - $bottom)}
}

proc plot::curve {panel ugf colour dashed} {
    variable ymin
    variable ymax
    set pts {}
    dict for {v f} $ugf {
        if {$f < $ymin || $f > $ymax} { error "the ugf $f MHz at VCM $v V lies outside the plot's axis, $ymin to $ymax MHz" }
        lappend pts [format %.1f,%.1f [x $panel $v] [y $f]]
    }
    set dash [expr {$dashed ? "stroke-dasharray 6 4" : "stroke-dasharray none"}]
    list "fill none" "stroke '$colour'" "stroke-width 1.5" $dash "polyline [join $pts]"
}

proc plot::text {x y s {anchor start}} {
    list "stroke none" "fill black" "text-anchor $anchor" [format "text %.1f,%.1f '%s'" $x $y $s]
}

# The frame, ticks and labels of one panel.
proc plot::frame {panel temp} {
    variable ymin
    variable ymax
    set x0 [x $panel 0.1]; set x1 [x $panel 1.7]
    set y0 [y $ymin]; set y1 [y $ymax]
    set m [list "stroke-dasharray none" "fill none" "stroke black" "stroke-width 1" [format "rectangle %.1f,%.1f %.1f,%.1f" $x0 $y1 $x1 $y0]]
    foreach v {0.1 0.5 0.9 1.3 1.7} {
        lappend m "stroke black" [format "line %.1f,%.1f %.1f,%.1f" [x $panel $v] $y0 [x $panel $v] [expr {$y0 + 4}]]
        lappend m {*}[text [x $panel $v] [expr {$y0 + 18}] $v middle]
    }
    for {set f $ymin} {$f <= $ymax + 1e-9} {set f [expr {$f + 0.2}]} {
        lappend m "stroke black" [format "line %.1f,%.1f %.1f,%.1f" [expr {$x0 - 4}] [y $f] $x0 [y $f]]
        lappend m {*}[text [expr {$x0 - 7}] [expr {[y $f] + 4}] [format %.1f $f] end]
    }
    lappend m "stroke '#999999'" "stroke-dasharray 2 3" [format "line %.1f,%.1f %.1f,%.1f" $x0 [y 1] $x1 [y 1]] "stroke-dasharray none"
    lappend m {*}[text [expr {($x0 + $x1) / 2}] [expr {$y1 - 10}] "$temp C" middle]
    lappend m {*}[text [expr {($x0 + $x1) / 2}] [expr {$y0 + 36}] "input common mode (V)" middle]
    return $m
}

proc plot::main {} {
    variable root
    variable corners
    variable temps
    variable colours
    variable width
    variable height
    headroom::load
    set w [expr {3 * $width}]
    set h [expr {$height + 30}]
    set m [list "viewbox 0 0 $w $h" "fill white" "rectangle 0,0 $w,$h" "font 'DejaVu-Sans'" "font-size 12"]
    foreach temp $temps panel {0 1 2} {
        lappend m {*}[frame $panel $temp]
        foreach c $corners {
            lappend m {*}[curve $panel [bench $c $temp] [dict get $colours $c] 0]
            lappend m {*}[curve $panel [macromodel $c $temp] [dict get $colours $c] 1]
        }
    }
    lappend m "push graphic-context" "translate 16,[expr {$height / 2}]" "rotate -90" {*}[text 0 0 "ugf (MHz)" middle] "pop graphic-context"
    set x 60
    foreach c $corners {
        lappend m "stroke '[dict get $colours $c]'" "stroke-width 2" "stroke-dasharray none" [format "line %d,%d %d,%d" $x [expr {$h - 12}] [expr {$x + 20}] [expr {$h - 12}]]
        lappend m {*}[text [expr {$x + 25}] [expr {$h - 8}] $c]
        incr x 70
    }
    lappend m {*}[text [expr {$x + 20}] [expr {$h - 8}] "solid: the gmvar bench on the schematic; dashed: the macromodel from the tables"]
    file mkdir $budget::out
    set mvg [file join $budget::out gmvar.mvg]
    set fh [open $mvg w]
    puts $fh "# Generated by blocks/rr_opamp/gmvar_plot.tcl; do not edit."
    puts $fh [join $m \n]
    close $fh
    set png [file join $root blocks rr_opamp gmvar.png]
    exec magick mvg:$mvg -strip $png
    puts "wrote $png"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch plot::main msg]} { puts stderr "rr_opamp gmvar plot: $msg"; exit 1 }
}
