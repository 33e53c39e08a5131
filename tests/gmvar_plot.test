# rr_opamp's plot of the ugf over the common mode.
source [file join [file dirname [info script]] common.tcl]
source blocks/rr_opamp/gmvar_plot.tcl

test gmvar_plot-1.1 {VCM 0.1 and 1.7 V fall on the panel's frame, 1.0 MHz between the axis's ends} -body {
    list [plot::x 0 0.1] [plot::x 1 0.1] [format %.1f [plot::x 0 1.7]] [format %.1f [plot::y 2.6]] [format %.1f [plot::y 0.8]] [format %.1f [plot::y 1.0]]
} -result {60.0 420.0 340.0 40.0 250.0 226.7}

test gmvar_plot-1.2 {a ugf outside the axis fails, either end} -body {
    list [catch {plot::curve 0 {0.1 1.2 0.2 2.61} #000000 0} a] $a [catch {plot::curve 0 {0.1 0.79 0.2 1.2} #000000 1} b] $b
} -result {1 {the ugf 2.61 MHz at VCM 0.2 V lies outside the plot's axis, 0.8 to 2.6 MHz} 1 {the ugf 0.79 MHz at VCM 0.1 V lies outside the plot's axis, 0.8 to 2.6 MHz}}

test gmvar_plot-1.3 {a dashed curve and a solid one} -body {
    list [lindex [plot::curve 0 {0.1 1.0 1.7 2.0} #1f77b4 1] 3] [lindex [plot::curve 0 {0.1 1.0 1.7 2.0} #1f77b4 0] 3] [lindex [plot::curve 0 {0.1 1.0 1.7 2.0} #1f77b4 0] 4]
} -result {{stroke-dasharray 6 4} {stroke-dasharray none} {polyline 60.0,226.7 340.0,110.0}}

test gmvar_plot-1.4 {a point whose gmvar run is missing fails} -body {
    set plot::runs [file join $::root build tests gmvar_plot_none]
    plot::bench tt 27
} -returnCodes error -match glob -result {gmvar: */gmvar_plot_none/tt_temp_27 is not a folder}

cleanupTests
