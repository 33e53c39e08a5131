# Characterisation tables: loading L slices and interpolating a row.
namespace eval brs::table {
    variable root {}
    variable cache {}
    variable checked {}
    variable values {ID_W GM_ID GDS_ID FT CGG_W VTH}
}

proc brs::table::root {} {
    variable root
    if {$root eq ""} { return [file join $::brs::root build charz] }
    return $root
}

proc brs::table::device {dev} {
    regsub {^sky130_fd_pr__} $dev {} d
    if {$d ni $::brs::charz::devices} { error "table: unknown device '$dev' (the tables hold [join $::brs::charz::devices {, }])" }
    return $d
}

proc brs::table::check_corner {corner} {
    set corners $::brs::charz::corners
    if {$corner ni $corners} { error "table: unknown corner '$corner' (the tables hold [join $corners {, }])" }
}

proc brs::table::dir {dev corner temp {wf {}}} {
    set d [file join [root] [device $dev] ${corner}_$temp]
    if {$wf ne ""} { set d [file join $d Wf_$wf] }
    if {![file isdirectory $d]} {
        # Only a missing table of the grid's own corners and temperatures is built by make charz.
        check_corner $corner
        set temps [dict get [brs::charz::default_grid] temps]
        if {$temp ni $temps} { error "table: no table at $temp degC (the tables hold [join $temps {, }] degC)" }
        error "table: no table for [device $dev] at corner '$corner', $temp degC[expr {$wf ne "" ? ", Wf $wf" : ""}] under [root] (make charz)"
    }
    return $d
}

# The L values a table folder holds, sorted.
proc brs::table::lengths {dev corner temp {wf {}}} {
    set d [dir $dev $corner $temp $wf]
    set ls {}
    foreach f [glob -nocomplain -directory $d L_*.tsv] {
        regexp {^L_(.*)\.tsv$} [file tail $f] -> l
        if {![brs::isnum $l]} { error "table: $f is not named L_<number>.tsv" }
        lappend ls $l
    }
    if {$ls eq ""} { error "table: $d holds no L_*.tsv" }
    return [lsort -real $ls]
}

# The shortest L slice of a table folder, for its header and grid.
proc brs::table::first {dev corner temp {wf {}}} {
    return [slice $dev $corner $temp $wf [lindex [lengths $dev $corner $temp $wf] 0]]
}

# The L slice of a table folder, its header checked once against the
# folder and file it was read from and against the kit in use.
proc brs::table::slice {dev corner temp wf l} {
    variable checked
    set path [file join [dir $dev $corner $temp $wf] L_$l.tsv]
    set s [load $path]
    if {[dict exists $checked $path]} { return $s }
    set head [dict get $s head]
    set lib [brs::spice::kitlib]
    set want [list device sky130_fd_pr__[device $dev] corner $corner temperature "$temp degC" L $l \
                  [expr {$wf eq "" ? "W0" : "Wf"}] "[expr {$wf eq "" ? [dict get $head width] : $wf}] um" \
                  model "$lib section $corner"]
    foreach {key v} $want {
        if {![dict exists $head $key]} { error "table: $path has no '# $key' line in its header" }
        set got [join [dict get $head $key]]
        if {$key in {L Wf} ? [lindex $got 0] != [lindex $v 0] : $got ne $v} {
            error "table: $path says '$key $got' in its header, where its place and the kit in use give '$key $v' (make charz)"
        }
    }
    dict set checked $path 1
    return $s
}

# One L slice as a dict: header fields, vsb, vds, vgs lists and the rows as
# one flat list of ten columns.
proc brs::table::load {path} {
    variable cache
    if {[dict exists $cache $path]} { return [dict get $cache $path] }
    if {![file readable $path]} { error "table: cannot read $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set head {}
    set n 0
    set start 0
    while {[string index $text $start] eq "#"} {
        set e [string first \n $text $start]
        if {$e < 0} { set e [string length $text] }
        set line [string range $text [expr {$start + 2}] [expr {$e - 1}]]
        incr n
        dict set head [lindex $line 0] [lrange $line 1 end]
        set start [expr {$e + 1}]
    }
    foreach key {device corner temperature L vsb vds vgs columns} {
        if {![dict exists $head $key]} { error "table: $path has no '# $key' line in its header" }
    }
    foreach key {W0 Wf} {
        if {[dict exists $head $key]} { dict set head width [lindex [dict get $head $key] 0] }
    }
    if {![dict exists $head width]} { error "table: $path has no '# W0' or '# Wf' line in its header" }
    if {[dict get $head columns] ne $::brs::charz::columns} {
        error "table: $path has columns '[dict get $head columns]', expected '$::brs::charz::columns'"
    }
    set rows [string range $text $start end]
    if {[catch {llength $rows} count]} { error "table: $path: cannot read its rows" }
    set vsb [dict get $head vsb]; set vds [dict get $head vds]; set vgs [dict get $head vgs]
    set nrow [expr {[llength $vsb] * [llength $vds] * [llength $vgs]}]
    if {$count != 10 * $nrow} {
        set lines [llength [split [string trim $rows] \n]]
        error "table: $path holds $count fields in $lines rows, its grid needs $nrow rows of 10 (truncated or a column missing)"
    }
    set l [dict get $head L]
    set i 0
    foreach v $vsb {
        foreach d $vds {
            foreach g $vgs {
                set r [lrange $rows [expr {10 * $i}] [expr {10 * $i + 9}]]
                set line [expr {$n + $i + 1}]
                if {[catch {
                    lassign $r rl rv rd rg idw gmid gdsid ft cggw vth
                    set ok [expr {$rl == $l && $rv == $v && $rd == $d && $rg == $g}]
                    set fin [expr {$idw + 0.0 > 0 && $idw < 1e300 && $cggw + 0.0 > 0 && $cggw < 1e300
                        && abs($gmid) < 1e300 && abs($gdsid) < 1e300 && abs($ft) < 1e300 && abs($vth) < 1e300}]
                } err]} { error "table: $path line $line: a field is not a number: $r" }
                if {!$ok} { error "table: $path line $line is off the grid of its header: $r" }
                if {!$fin} { error "table: $path line $line holds a value out of range: $r" }
                incr i
            }
        }
    }
    set s [dict create path $path head $head L $l vsb $vsb vds $vds vgs $vgs rows $rows]
    dict set cache $path $s
    return $s
}

# Bracketing grid points of x: {i0 i1 fraction}; outside the grid is an error.
proc brs::table::bracket {grid x what} {
    set n [llength $grid]
    set lo [lindex $grid 0]; set hi [lindex $grid end]
    if {$x < $lo - 1e-12 || $x > $hi + 1e-12} { error "table: $what $x is outside the grid ($lo to $hi)" }
    if {$n == 1} { return {0 0 0.0} }
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $grid $i]; set b [lindex $grid [expr {$i + 1}]]
        if {$x <= $b + 1e-12} {
            set f [expr {($x - $a) / double($b - $a)}]
            if {$f < 0} { set f 0.0 }
            if {$f > 1} { set f 1.0 }
            return [list $i [expr {$i + 1}] $f]
        }
    }
}

# One column of one grid row of a slice; ID_W comes back as its logarithm.
proc brs::table::column {s iv id ig col} {
    set nd [llength [dict get $s vds]]; set ng [llength [dict get $s vgs]]
    set k [lsearch -exact $::brs::charz::columns $col]
    if {$k < 4} { error "table: no value column '$col'" }
    set x [lindex [dict get $s rows] [expr {10 * (($iv * $nd + $id) * $ng + $ig) + $k}]]
    if {$col eq "ID_W"} { return [expr {log($x)}] }
    return $x
}

# Trilinear interpolation in VSB, VDS and VGS within one slice.
proc brs::table::in_slice {s vsb vds vgs} {
    variable values
    lassign [bracket [dict get $s vsb] $vsb VSB] v0 v1 fv
    lassign [bracket [dict get $s vds] $vds VDS] d0 d1 fd
    lassign [bracket [dict get $s vgs] $vgs VGS] g0 g1 fg
    set out {}
    foreach col $values {
        set acc 0.0
        foreach iv [list $v0 $v1] wv [list [expr {1 - $fv}] $fv] {
            if {$wv == 0} continue
            foreach id [list $d0 $d1] wd [list [expr {1 - $fd}] $fd] {
                if {$wd == 0} continue
                foreach ig [list $g0 $g1] wg [list [expr {1 - $fg}] $fg] {
                    if {$wg == 0} continue
                    set acc [expr {$acc + $wv * $wd * $wg * [column $s $iv $id $ig $col]}]
                }
            }
        }
        dict set out $col $acc
    }
    return $out
}

# Interpolated row at (L, VSB, VDS, VGS) from the W0 tables, or from one
# width row's tables when wf names one; log(ID/W) inside, ID/W outside.
proc brs::table::at {dev corner temp l vsb vds vgs {wf {}}} {
    variable values
    set ls [lengths $dev $corner $temp $wf]
    set lg [lmap x $ls {expr {log($x)}}]
    if {$l < [lindex $ls 0] - 1e-12 || $l > [lindex $ls end] + 1e-12} {
        error "table: L $l is outside the grid ([lindex $ls 0] to [lindex $ls end])"
    }
    lassign [bracket $lg [expr {log($l)}] L] i0 i1 f
    set r0 [in_slice [slice $dev $corner $temp $wf [lindex $ls $i0]] $vsb $vds $vgs]
    if {$f == 0 || $i0 == $i1} {
        set r $r0
    } else {
        set r1 [in_slice [slice $dev $corner $temp $wf [lindex $ls $i1]] $vsb $vds $vgs]
        set r {}
        foreach col $values {
            dict set r $col [expr {(1 - $f) * [dict get $r0 $col] + $f * [dict get $r1 $col]}]
        }
    }
    dict set r ID_W [expr {exp([dict get $r ID_W])}]
    return $r
}

# The width rows' Wf values, W0 among them.
proc brs::table::widths {dev corner temp} {
    set d [dir $dev $corner $temp]
    set ws {}
    foreach f [glob -nocomplain -directory $d -type d Wf_*] {
        regexp {^Wf_(.*)$} [file tail $f] -> w
        lappend ws $w
    }
    lappend ws [dict get [first $dev $corner $temp] head width]
    return [lsort -real $ws]
}

# A row at finger width wf: the W0 row times the width correction. The
# correction is the ratio of a width row to W0 (a difference for VTH),
# taken at the rows' own VSB and VDS points, where neither is interpolated,
# then interpolated in VSB and VDS and in 1/Wf between the two rows that
# bracket wf. The rows span VSB 0 to 0.8 V and VDS 0.1 to 0.9 V; outside
# that box the correction is held at its edge, and the row says so under
# "held".
proc brs::table::lookup {dev corner temp l vsb vds vgs {wf {}}} {
    variable values
    set base [at $dev $corner $temp $l $vsb $vds $vgs]
    if {$wf eq ""} { return $base }
    set ws [widths $dev $corner $temp]
    set w0 [dict get [first $dev $corner $temp] head width]
    if {$wf < [lindex $ws 0] || $wf > [lindex $ws end]} {
        error "table: finger width $wf is outside the width rows ([lindex $ws 0] to [lindex $ws end] um)"
    }
    if {$wf == $w0} { return $base }
    set inv [lmap x [lreverse $ws] {expr {1.0 / $x}}]
    lassign [bracket $inv [expr {1.0 / $wf}] Wf] i0 i1 f
    set pair [list [lindex [lreverse $ws] $i0] [lindex [lreverse $ws] $i1]]

    set any [lindex $pair [expr {[lindex $pair 0] == $w0 ? 1 : 0}]]
    set s [first $dev $corner $temp $any]
    set held {}
    set qv $vsb; set qd $vds
    set rv [dict get $s vsb]; set rd [dict get $s vds]
    if {$vsb < [lindex $rv 0]} { set qv [lindex $rv 0]; lappend held VSB }
    if {$vsb > [lindex $rv end]} { set qv [lindex $rv end]; lappend held VSB }
    if {$vds < [lindex $rd 0]} { set qd [lindex $rd 0]; lappend held VDS }
    if {$vds > [lindex $rd end]} { set qd [lindex $rd end]; lappend held VDS }
    lassign [bracket $rv $qv VSB] v0 v1 fv
    lassign [bracket $rd $qd VDS] d0 d1 fd

    set corr [dict create]
    foreach col $values { dict set corr $col 0.0 }
    foreach w $pair ww [list [expr {1 - $f}] $f] {
        if {$w == $w0 || $ww == 0} continue
        foreach iv [list $v0 $v1] wv [list [expr {1 - $fv}] $fv] {
            if {$wv == 0} continue
            foreach id [list $d0 $d1] wd [list [expr {1 - $fd}] $fd] {
                if {$wd == 0} continue
                set pv [lindex $rv $iv]; set pd [lindex $rd $id]
                set row [at $dev $corner $temp $l $pv $pd $vgs $w]
                set ref [at $dev $corner $temp $l $pv $pd $vgs]
                set k [expr {$ww * $wv * $wd}]
                foreach col $values {
                    if {$col eq "VTH"} {
                        set c [expr {[dict get $row $col] - [dict get $ref $col]}]
                    } else {
                        set c [expr {log([dict get $row $col] / [dict get $ref $col])}]
                    }
                    dict set corr $col [expr {[dict get $corr $col] + $k * $c}]
                }
            }
        }
    }
    set out {}
    foreach col $values {
        if {$col eq "VTH"} {
            dict set out $col [expr {[dict get $base $col] + [dict get $corr $col]}]
        } else {
            dict set out $col [expr {[dict get $base $col] * exp([dict get $corr $col])}]
        }
    }
    if {$held ne ""} { dict set out held [lsort -unique $held] }
    return $out
}

proc brs::table::forget {} {
    variable cache
    variable checked
    set cache {}
    set checked {}
}
