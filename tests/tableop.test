# The characterisation tables against direct ngspice ops of the same device.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] tableop.tcl]

set k_over_q [expr {1.380649e-23 / 1.602176634e-19}]

proc slice {dev corner temp l {wf {}}} {
    brs::table::load [file join [brs::table::dir $dev $corner $temp $wf] L_$l.tsv]
}

# Value of one column along the VGS grid of a slice at grid VSB and VDS.
proc vgs_column {s vsb vds col} {
    set iv [lsearch -real [dict get $s vsb] $vsb]
    set id [lsearch -real [dict get $s vds] $vds]
    set out {}
    for {set ig 0} {$ig < [llength [dict get $s vgs]]} {incr ig} {
        set x [brs::table::column $s $iv $id $ig $col]
        lappend out [expr {$col eq "ID_W" ? exp($x) : $x}]
    }
    return $out
}

proc pct {x} { format %.2f [expr {100 * $x}] }

# Temperature points, at the grid VGS where gm/ID at 27 degC is nearest 15 /V
proc moderate_vgs {dev corner} {
    set s [slice $dev $corner 27 1]
    set best {}
    foreach g [dict get $s vgs] x [vgs_column $s 0 0.9 GM_ID] {
        if {$best eq "" || abs($x - 15) < $far} { set best $g; set far [expr {abs($x - 15)}] }
    }
    return $best
}
set temperature [list \
    [tableop::point nfet_01v8 tt -40 1 0 0.9 [moderate_vgs nfet_01v8 tt]] \
    [tableop::point pfet_01v8 ss 125 1 0 0.9 [moderate_vgs pfet_01v8 ss]]]

# fT point
set ftpoint [tableop::point nfet_01v8 tt 27 0.5 0 0.9 0.7]

# Twenty points drawn across the whole table box. The first draw showed
# the L steps below 0.75 um too coarse and the grid was refined after it;
# the second draw was made after that change and chose nothing. The third
# draws L between 8 and 16 um only, the slices added for the summing
# stage's long sinks and sources (fourth review round, R4.3).
proc draw {seed {lmin 0.15} {lmax 8} {count 20}} {
    expr {srand($seed)}
    set drawn {}
    for {set i 0} {$i < $count} {incr i} {
        set dev [lindex {nfet_01v8 pfet_01v8} [expr {int(rand() * 2)}]]
        set corner [lindex {tt ss ff sf fs} [expr {int(rand() * 5)}]]
        set temp [lindex {-40 27 125} [expr {int(rand() * 3)}]]
        set l [format %.6g [expr {$lmin * exp(rand() * log(double($lmax) / $lmin))}]]
        set vsb [format %.6g [expr {rand() * 1.4}]]
        set vds [format %.6g [expr {0.01 + rand() * 1.79}]]
        set vgs [format %.6g [expr {rand() * 1.8}]]
        lappend drawn [tableop::point $dev $corner $temp $l $vsb $vds $vgs]
    }
    return $drawn
}
set drawn [draw 20261225]
set second [draw 20261226]
set long [draw 20261227 8 16 6]

# The n-pair's source at VCM 1.7 V in the first review's finding O4
set review {}
foreach vsb {0.96 1.05 1.11} { lappend review [tableop::point nfet_01v8 tt 27 1 $vsb 0.6 0.45] }

# Width points
set widths [list \
    [tableop::point nfet_01v8 tt 27 0.5 0.3 0.9 0.55 1] \
    [tableop::point pfet_01v8 tt 27 1 0.2 0.9 0.95 50] \
    [tableop::point pfet_01v8 tt 27 1 0.2 0.9 0.95 30]]
set issue [dict create 5 3.86e-9 20 2.94e-9 50 2.84e-9]
foreach wf {5 20 50} { lappend widths [tableop::point pfet_01v8 tt 27 1 0 0.9 0.81 $wf] }

# All ops, one ngspice process for each corner and temperature
set points [concat $temperature [list $ftpoint] $drawn $second $review $widths $long]
set ops [tableop::ops all $points]
set first 0
foreach {name count} {temperatureop 2 ftop 1 drawnop 20 secondop 20 reviewop 3 widthop 6 longop 6} {
    set $name [lrange $ops $first [expr {$first + $count - 1}]]
    incr first $count
}
set ftop [lindex $ftop 0]

# Temperature
foreach p $temperature o $temperatureop case {1.1 1.3} other {1.2 1.4} {
    dict with p {}
    set t [tableop::lookup $p]
    test tableop-$case "$dev $corner $temp degC table entry against a fresh op at $temp degC, ID_W and GM_ID within 1 %" -body {
        set ei [tableop::err [dict get $t ID_W] [dict get $o ID_W]]
        set eg [tableop::err [dict get $t GM_ID] [dict get $o GM_ID]]
        puts [format "tableop: %s %s %s degC L %s VSB %s VDS %s VGS %s: ID_W table %.4g op %.4g A/um (%s %%), gm/ID table %.3f op %.3f /V (%s %%)" \
            $dev $corner $temp $L $VSB $VDS $VGS [dict get $t ID_W] [dict get $o ID_W] [pct $ei] \
            [dict get $t GM_ID] [dict get $o GM_ID] [pct $eg]]
        expr {$ei < 0.01 && $eg < 0.01}
    } -result 1
    test tableop-$other "$dev $corner $temp degC table entry differs from the 27 degC one by more than 1 %" -body {
        set r [tableop::lookup [dict replace $p temp 27]]
        set ei [tableop::err [dict get $t ID_W] [dict get $r ID_W]]
        set eg [tableop::err [dict get $t GM_ID] [dict get $r GM_ID]]
        puts [format "tableop: %s %s VGS %s: ID_W %.4g at %s degC, %.4g at 27 degC (%s %%), gm/ID %.3f and %.3f /V (%s %%)" \
            $dev $corner $VGS [dict get $t ID_W] $temp [dict get $r ID_W] [pct $ei] \
            [dict get $t GM_ID] [dict get $r GM_ID] [pct $eg]]
        expr {$ei > 0.01 && $eg > 0.01}
    } -result 1
}

# Weak inversion
set s [slice nfet_01v8 tt 27 1]
set vgs [dict get $s vgs]
set ig [lsearch -real $vgs 0.2]
set idw [lrange [vgs_column $s 0 0.9 ID_W] [expr {$ig - 1}] [expr {$ig + 1}]]
set gmid [lindex [vgs_column $s 0 0.9 GM_ID] $ig]
set ut [expr {$k_over_q * ([lindex [dict get $s head temperature] 0] + 273.15)}]
set slope [expr {log([lindex $idw 2] / [lindex $idw 0]) / ([lindex $vgs [expr {$ig + 1}]] - [lindex $vgs [expr {$ig - 1}]])}]
set n [expr {1 / ($slope * $ut)}]

test tableop-2.1 {nfet tt 27 degC, VGS 0.2 V: gm/ID against 1/(n UT), n from the table's own ID_W, within 5 %} -body {
    set hand [expr {1 / ($n * $ut)}]
    set e [tableop::err $gmid $hand]
    puts [format "tableop: nfet tt 27 degC L 1 VDS 0.9 VGS 0.2: ID_W %.3g A/um, UT %.3f mV, n %.3f, 1/(n UT) %.3f /V, table gm/ID %.3f /V (%s %%)" \
        [lindex $idw 1] [expr {1e3 * $ut}] $n $hand $gmid [pct $e]]
    expr {$e < 0.05 && [lindex $idw 1] > 1e-12 && [lindex $idw 1] < 1e-8}
} -result 1

test tableop-2.2 {the subthreshold slope factor n of that point lies between 1 and 2} -body {
    puts [format "tableop: n %.3f" $n]
    expr {$n > 1 && $n < 2}
} -result 1

# fT
test tableop-3.1 {nfet tt 27 degC fT against gm/(2 pi Cgg) of an op at a grid point, within 2 %} -body {
    set t [tableop::lookup $ftpoint]
    set ft [expr {[dict get $ftop GM] / (2 * acos(-1) * [dict get $ftop CGG])}]
    set e [tableop::err [dict get $t FT] $ft]
    puts [format "tableop: nfet tt 27 degC L 0.5 VDS 0.9 VGS 0.7: fT table %.4g Hz, op gm %.4g S Cgg %.4g F gives %.4g Hz (%s %%)" \
        [dict get $t FT] [dict get $ftop GM] [dict get $ftop CGG] $ft [pct $e]]
    expr {$e < 0.02}
} -result 1

# Off-grid points
foreach {group points ops} [list 4 $drawn $drawnop 7 $second $secondop 8 $review $reviewop 9 $long $longop] {
    set i 0
    foreach p $points o $ops {
        incr i
        dict with p {}
        test tableop-$group.$i "$dev $corner $temp degC at L $L VSB $VSB VDS $VDS VGS $VGS: ID_W and gm/ID against an op within 3 %" -body {
            set t [tableop::lookup $p]
            set ei [tableop::err [dict get $t ID_W] [dict get $o ID_W]]
            set eg [tableop::err [dict get $t GM_ID] [dict get $o GM_ID]]
            puts [format "tableop-%d.%d: %s %s %s degC L %s VSB %s VDS %s VGS %s: ID_W table %.4g op %.4g A/um (%s %%), gm/ID table %.3f op %.3f /V (%s %%)" \
                $group $i $dev $corner $temp $L $VSB $VDS $VGS [dict get $t ID_W] [dict get $o ID_W] [pct $ei] \
                [dict get $t GM_ID] [dict get $o GM_ID] [pct $eg]]
            expr {$ei < 0.03 && $eg < 0.03}
        } -result 1
    }
}

# Width rows
set i 0
foreach p $widths o $widthop {
    incr i
    dict with p {}
    set what [expr {$i == 3 ? "between the rows" : ($WF == 5 ? "at W0" : "on a row")}]
    set note [expr {$i > 3 ? [format ", the issue quotes %.2f nA/um" [expr {1e9 * [dict get $issue $WF]}]] : ""}]
    test tableop-5.$i "$dev Wf $WF um $what, VGS $VGS VSB $VSB: ID_W and gm/ID against an op of that finger within 2 %" -body {
        set t [tableop::lookup $p]
        set ei [tableop::err [dict get $t ID_W] [dict get $o ID_W]]
        set eg [tableop::err [dict get $t GM_ID] [dict get $o GM_ID]]
        puts [format "tableop: %s tt 27 degC Wf %s L %s VSB %s VDS %s VGS %s: ID_W table %.4g op %.4g nA/um (%s %%)%s, gm/ID table %.3f op %.3f /V (%s %%)" \
            $dev $WF $L $VSB $VDS $VGS [expr {1e9 * [dict get $t ID_W]}] [expr {1e9 * [dict get $o ID_W]}] [pct $ei] $note \
            [dict get $t GM_ID] [dict get $o GM_ID] [pct $eg]]
        expr {$ei < 0.02 && $eg < 0.02}
    } -result 1
}

# pfet current
test tableop-6.1 {pfet: ID_W is positive in every table and width row} -body {
    set rows 0; set bad 0
    foreach f [glob [file join [brs::table::root] pfet_01v8 * L_*.tsv] [file join [brs::table::root] pfet_01v8 * Wf_* L_*.tsv]] {
        set fh [open $f]; set text [read $fh]; close $fh
        incr rows [regexp -all -line {^[^#]} $text]
        # A fifth field that is negative, zero, nan or inf.
        incr bad [regexp -all -line {^(?:[^\t]*\t){4}(?:-|[0.]+(?:\t|e)|[nNiI])} $text]
    }
    puts "tableop: pfet tables hold $rows rows, $bad with ID_W not positive"
    expr {$rows > 0 && $bad == 0}
} -result 1

test tableop-6.2 {pfet tt 27 degC L 1 VSD 0.9 VSB 0: ID_W rises strictly with VSG along the whole column} -body {
    set s [slice pfet_01v8 tt 27 1]
    set col [vgs_column $s 0 0.9 ID_W]
    set falls {}
    set least {}
    foreach g [lrange [dict get $s vgs] 1 end] a [lrange $col 0 end-1] b [lrange $col 1 end] {
        if {$b <= $a} { lappend falls $g }
        if {$least eq "" || $b / $a < $least} { set least [expr {$b / $a}]; set where $g }
    }
    puts [format "tableop: pfet ID_W %.3g A/um at VSG 0, %.3g at 1.8 V, least step ratio %.4f at VSG %s, falls at {%s}" \
        [lindex $col 0] [lindex $col end] $least $where [join $falls]]
    expr {[llength $falls] == 0}
} -result 1

cleanupTests
