# Characterisation of nfet_01v8 and pfet_01v8: job list, deck, table writer.
namespace eval brs::charz {
    variable devices {nfet_01v8 pfet_01v8}
    variable corners {tt ss ff sf fs}
    variable columns {L VSB VDS VGS ID_W GM_ID GDS_ID FT CGG_W VTH}
    variable units {L um VSB V VDS V VGS V ID_W A/um GM_ID 1/V GDS_ID 1/V FT Hz CGG_W F/um VTH V}
}

# The grid of the architecture's section "Characterisation", refined in L
# with the geometric midpoint of every step below 0.75 um, where the
# threshold's roll-off with L is too curved for linear interpolation in
# log(L) ("Characterisation tables", section "Grid"). A job may be given a
# finer grid.
proc brs::charz::default_grid {} {
    set vds {0.01 0.05}
    for {set i 1} {$i <= 18} {incr i} { lappend vds [format %g [expr {$i * 0.1}]] }
    return [dict create \
        temps {-40 27 125} \
        L {0.15 0.165 0.18 0.21 0.25 0.3 0.35 0.42 0.5 0.61 0.75 1 1.5 2 3 4 6 8 12 16} \
        vsb {0 0.2 0.4 0.6 0.8 1 1.2 1.4} \
        vds $vds \
        vgs_step 0.02 vgs_max 1.8 \
        w0 5 \
        wf {0.5 1 2 10 20 50} \
        wf_vsb {0 0.4 0.8} \
        wf_vds {0.1 0.9}]
}

proc brs::charz::vgs_list {grid} {
    set step [dict get $grid vgs_step]
    set n [expr {round([dict get $grid vgs_max] / $step)}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} { lappend out [format %g [expr {$i * $step}]] }
    return $out
}

proc brs::charz::model {dev} {
    variable devices
    if {$dev ni $devices} { error "charz: unknown device '$dev' (known: $devices)" }
    return sky130_fd_pr__$dev
}

proc brs::charz::job_name {dev corner} { return ${dev}_$corner }

# Slices in the order the deck runs them: {kind temp L vsb wf}.
proc brs::charz::plan {grid} {
    set out {}
    foreach t [dict get $grid temps] {
        foreach l [dict get $grid L] {
            foreach v [dict get $grid vsb] { lappend out [list main $t $l $v [dict get $grid w0]] }
        }
        foreach w [dict get $grid wf] {
            foreach l [dict get $grid L] {
                foreach v [dict get $grid wf_vsb] { lappend out [list row $t $l $v $w] }
            }
        }
    }
    return $out
}

# Index range of the width rows' VDS in the main VDS list, as a dc sweep;
# none where the job asks for no width rows.
proc brs::charz::row_sweep {grid} {
    if {![llength [dict get $grid wf]]} { return {} }
    set vds [dict get $grid vds]
    set idx {}
    foreach v [dict get $grid wf_vds] {
        set i [lsearch -real $vds $v]
        if {$i < 0} { error "charz: width-row VDS $v is not on the VDS grid" }
        lappend idx $i
    }
    set first [lindex $idx 0]; set n [llength $idx]
    set step [expr {$n > 1 ? [lindex $idx 1] - $first : 1}]
    for {set k 0} {$k < $n} {incr k} {
        if {[lindex $idx $k] != $first + $k * $step} { error "charz: width-row VDS must be evenly spaced on the VDS grid" }
    }
    return [list $first [lindex $idx end] $step]
}

proc brs::charz::deck {dev corner grid} {
    set model [model $dev]
    set m "@m.xm1.m$model"
    set pwl {}
    set i 0
    foreach v [dict get $grid vds] { lappend pwl "$i,$v"; incr i }
    set nx [expr {$i - 1}]
    set vmax [dict get $grid vgs_max]; set vstep [dict get $grid vgs_step]
    lassign [row_sweep $grid] r0 r1 rstep

    # Gate, drain and bulk are driven by magnitudes, so the pfet's sources
    # are turned round. VSB and VDS are read back with their signs, so that
    # a source the wrong way round shows as a slice off its label.
    if {$dev eq "nfet_01v8"} {
        set src [list "Vg g 0 0" "Bd d 0 V=pwl(v(x), [join $pwl {, }])" "Vb 0 b 0"]
        set back [list "let vsb=-v(b)" "let vds=v(d)"]
    } else {
        set src [list "Vg 0 g 0" "Bd 0 d V=pwl(v(x), [join $pwl {, }])" "Vb b 0 0"]
        set back [list "let vsb=v(b)" "let vds=-v(d)"]
    }
    set vecs [list v(t) v(lr) v(wr) v(b) v(d) $m\[id\] $m\[gm\] $m\[gds\] $m\[cgg\] $m\[vth\]]
    set d [list "* brs charz [job_name $dev $corner]" \
        {*}[lib_section_lines $corner] \
        ".param lch=1 wf=[dict get $grid w0]" \
        "XM1 d g 0 b $model W={wf} L={lch}" \
        {*}$src \
        "Vx x 0 0" \
        "Bt t 0 V=temper" "Bl lr 0 V={lch}" "Bw wr 0 V={wf}" \
        .control \
        "set wr_singlescale" "set wr_vecnames" "set appendwrite" "option numdgt=5" \
        "setplot new" "set prevplot = \$curplot"]
    foreach t [dict get $grid temps] {
        lappend d "* temperature $t"
        foreach {kind wlist vsbs sweep} [list \
                main [dict get $grid w0] [dict get $grid vsb] "Vx 0 $nx 1" \
                row [dict get $grid wf] [dict get $grid wf_vsb] "Vx $r0 $r1 $rstep"] {
            foreach w $wlist {
                lappend d "foreach lv [dict get $grid L]" \
                    "alterparam lch=\$lv" "alterparam wf=$w" reset \
                    "foreach vs [join $vsbs]" \
                    "alter Vb dc=\$vs"
                # reset drops the temperature and the save list (design review
                # O2), so both are set before every dc. A dc that cannot run
                # leaves the current plot as it was, so const is made current
                # first and a slice still on it is refused. Old plots are
                # destroyed, because ngspice slows down as they pile up.
                lappend d "option temp=$t" "save [join $vecs]" \
                    "setplot const" "dc Vg 0 $vmax $vstep $sweep" \
                    "let id=abs($m\[id\])" "let idw=id/v(wr)" "let gmid=$m\[gm\]/id" \
                    "let gdsid=$m\[gds\]/id" "let ft=$m\[gm\]/(2*pi*$m\[cgg\])" \
                    "let cggw=$m\[cgg\]/v(wr)" "let vth=abs($m\[vth\])" \
                    {*}$back \
                    "let tb=v(t)\[0\]" "let lb=v(lr)\[0\]" "let wb=v(wr)\[0\]" "let vb=vsb\[0\]" \
                    "echo brs_slice $kind $t \$lv \$vs $w \$curplot \$&tb \$&lb \$&wb \$&vb" \
                    "wrdata data_$t.txt vds idw gmid gdsid ft cggw vth" \
                    "destroy \$prevplot" "set prevplot = \$curplot" \
                    end end
            }
        }
    }
    lappend d .endc .end
    return [join $d \n]
}

# The corner's section of the kit's combined library, its includes made
# absolute. Writing these lines loads the same models as `.lib FILE corner`
# in a small part of the time ("Benchmarks").
proc brs::charz::lib_section_lines {corner} {
    set lib [brs::spice::kitlib]
    set dir [file dirname $lib]
    set fh [open $lib]; set lines [split [read $fh] \n]; close $fh
    set out {}; set in 0; set found 0
    foreach line $lines {
        set w [string tolower [lindex [regexp -inline -all {\S+} $line] 0]]
        set arg [lindex [regexp -inline -all {\S+} $line] 1]
        if {!$in} {
            if {$w eq ".lib" && $arg eq $corner} { set in 1; set found 1 }
            continue
        }
        if {$w eq ".endl"} { set in 0; break }
        if {$w eq ".include" || $w eq ".inc"} {
            set path [string trim $arg {"'}]
            if {[file pathtype $path] ne "absolute"} { set path [file join $dir $path] }
            if {![file readable $path]} { error "charz: corner $corner includes $path, which is not readable" }
            lappend out ".include $path"
        } elseif {$w eq ".lib"} {
            error "charz: corner $corner of $lib nests a .lib line, which the loader does not follow"
        } else {
            lappend out $line
        }
    }
    if {!$found} { error "charz: the kit's library $lib has no corner '$corner'" }
    if {$in} { error "charz: corner $corner of $lib has no .endl" }
    return $out
}

proc brs::charz::ngspice_version {} {
    if {[auto_execok ngspice] eq ""} { error "charz: ngspice is not on PATH" }
    catch {exec ngspice -v 2>@1} out
    if {![regexp {ngspice-(\d+)} $out -> v]} { error "charz: cannot read the ngspice version from 'ngspice -v'" }
    return ngspice-$v
}

# One job: deck, ngspice, acceptance, tables, and the record of the
# tables in the run folder. The job's old tables go first, and the new
# ones appear only when every slice is accepted.
proc brs::charz::job {dev corner out {grid {}}} {
    if {$grid eq ""} { set grid [default_grid] }
    set name [job_name $dev $corner]
    if {[catch {
        set run [file join $out run $name]
        file delete -force $run
        file mkdir $run
        foreach t [dict get $grid temps] { file delete -force [file join $out $dev ${corner}_$t] }
        set deck [deck $dev $corner $grid]
        set fh [open [file join $run deck.sp] w]; puts $fh $deck; close $fh
        set fh [open [file join $run .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
        set ::env(OMP_NUM_THREADS) 1
        set version [ngspice_version]
        # stderr goes to a file of its own: written between two parts of a
        # buffered stdout line, it would split a slice's line in the log.
        set rc [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp 2> run.err} sh $run > [file join $run run.log]} err]
        if {$rc} { error "ngspice failed: [lindex [split $err \n] 0]" }
        set tables [accept $run $dev $corner $out $grid $version]
        write_record [file join $run tables.txt] $name $out $tables
        foreach t [dict get $grid temps] { file delete [file join $run data_$t.txt] }
    } msg]} {
        error "charz: job $name failed: $msg"
    }
    return $name
}

# Checks a job's run folder and writes its tables; returns their paths.
# Anything short of a full, fresh, correctly labelled slice fails, and
# then no table is left.
proc brs::charz::accept {run dev corner out grid version} {
    set parts {}
    if {[catch {
        check_marks $run $grid
        foreach t [dict get $grid temps] {
            set data [file join $run data_$t.txt]
            if {![file readable $data]} { error "no [file tail $data] in $run" }
            set fh [open $data]; set text [read $fh]; close $fh
            set plan [lmap p [plan $grid] {expr {[lindex $p 1] eq $t ? $p : [continue]}}]
            lappend parts {*}[convert $text $plan $grid $data $dev $corner $out $version]
        }
    } msg]} {
        foreach p $parts { file delete $p }
        error $msg
    }
    foreach p $parts { file rename -force $p [file rootname $p] }
    return [lmap p $parts {file rootname $p}]
}

# The tables a job wrote and their sizes, paths relative to OUT. make
# copies it to the job's stamp, and check_stamps holds the tables to it.
proc brs::charz::write_record {path name out tables} {
    set n [llength [file split $out]]
    set lines [list "# brs charz tables of $name"]
    foreach t $tables {
        lappend lines "[file join {*}[lrange [file split $t] $n end]]\t[file size $t]"
    }
    lappend lines "# end of [llength $tables] tables"
    set fh [open $path.part w]; puts $fh [join $lines \n]; close $fh
    file rename -force $path.part $path
}

# Why a job's stamp no longer stands for its tables, or nothing when every
# table it records is there at its size. Only sizes are compared, so the
# check costs one stat a table; a stray file beside the tables is ignored.
proc brs::charz::stamp_fault {stamp name out} {
    if {[catch {
        set fh [open $stamp]
        try { set text [read $fh] } finally { close $fh }
    } err]} {
        error "charz: cannot read the stamp $stamp: $err"
    }
    if {$text eq ""} { return "its stamp $stamp holds no record of the tables (a stamp from before the record)" }
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "# brs charz tables of $name"} {
        return "its stamp $stamp does not start with the record of $name"
    }
    set end [lindex $lines end]
    if {![regexp {^# end of ([0-9]+) tables$} $end -> count]} {
        return "its stamp $stamp has no end line (cut short)"
    }
    set body [lrange $lines 1 end-1]
    if {$count != [llength $body]} {
        return "its stamp $stamp records [llength $body] tables where its end line says $count"
    }
    if {$count == 0} { return "its stamp $stamp records no table" }
    set i 1
    foreach line $body {
        incr i
        if {![regexp {^([^\t/][^\t]*)\t([0-9]+)$} $line -> rel size]} {
            return "its stamp $stamp line $i is not a table and its size"
        }
        set path [file join $out $rel]
        if {![file isfile $path]} { return "$path is missing" }
        if {[file size $path] != $size} { return "$path is [file size $path] bytes, the job wrote $size" }
    }
    return {}
}

# Removes the stamp of every job whose tables no longer match its record,
# so that make remakes the job; returns one line per job removed.
proc brs::charz::check_stamps {out} {
    set said {}
    foreach job [jobs_named] {
        set name [job_name {*}$job]
        set stamp [file join $out run $name.done]
        if {![file exists $stamp]} continue
        set fault [stamp_fault $stamp $name $out]
        if {$fault eq ""} continue
        file delete $stamp
        lappend said "charz: remaking $name: $fault"
    }
    return $said
}

# The log: clean, and one line per planned slice, each from a new plot.
proc brs::charz::check_marks {run grid} {
    set log [file join $run run.log]
    if {![file readable $log]} { error "no run.log in $run" }
    set fh [open $log]; set logtext [read $fh]; close $fh
    brs::spice::check_log $logtext $log
    set err [file join $run run.err]
    if {![file readable $err]} { error "no run.err in $run" }
    set fh [open $err]; set errtext [read $fh]; close $fh
    brs::spice::check_log $errtext $err
    set marks {}
    foreach line [split $logtext \n] {
        if {[string match "brs_slice *" $line]} { lappend marks [regexp -all -inline {\S+} $line] }
    }
    set plan [plan $grid]
    if {[llength $marks] != [llength $plan]} {
        error "$log reports [llength $marks] slices, the grid has [llength $plan]"
    }
    set plots {}
    foreach mk $marks want $plan {
        if {[llength $mk] != 11} { error "$log: cannot read the slice line '[join $mk]'" }
        set got [lrange $mk 1 5]
        foreach g $got w $want {
            if {$g ne $w && !([brs::isnum $g] && [brs::isnum $w] && $g == $w)} {
                error "$log: slice '$got' where '$want' was planned"
            }
        }
        lassign $want kind t l v w
        lassign [lrange $mk 7 10] tb lb wb vb
        foreach x [list $tb $lb $wb $vb] {
            if {![brs::isnum $x]} { error "$log: slice '$got' read back '$x', not a number" }
        }
        if {abs($tb - $t) > 1e-6} { error "$log: slice '$got' ran at $tb degC" }
        if {abs($lb - $l) > 1e-6 * $l} { error "$log: slice '$got' ran at L $lb" }
        if {abs($wb - $w) > 1e-6 * $w} { error "$log: slice '$got' ran at W $wb" }
        if {abs($vb - $v) > 1e-6} { error "$log: slice '$got' ran at VSB $vb" }
        set plot [lindex $mk 6]
        if {![regexp {^dc[0-9]+$} $plot]} { error "$log: slice '$got' ran on no dc plot (plot $plot)" }
        if {[dict exists $plots $plot]} { error "$log: slice '$got' is plot $plot again, not a new plot" }
        dict set plots $plot 1
    }
}

# One temperature's data file into .part tables; returns their paths.
proc brs::charz::convert {text plan grid where dev corner out version} {
    set vgs [vgs_list $grid]
    set heads [regexp -all -indices -inline {(?n)^ v-sweep[^\n]*\n} $text]
    if {[llength $heads] != [llength $plan]} {
        error "$where holds [llength $heads] slices, the grid has [llength $plan]"
    }
    if {[string trim [string range $text 0 [expr {[lindex $heads 0 0] - 1}]]] ne ""} {
        error "$where does not start with a header line"
    }
    set parts {}
    set path {}; set fh {}
    foreach h $heads next [lrange $heads 1 end] label $plan {
        set a [expr {[lindex $h 1] + 1}]
        set b [expr {$next eq "" ? [string length $text] : [lindex $next 0] - 1}]
        if {[catch {
            set rows [slice_rows [string range $text $a $b] $label $grid $vgs $where]
        } msg]} {
            if {$fh ne ""} { close $fh }
            foreach p $parts { file delete $p }
            error $msg
        }
        lassign $label kind t l v w
        set dir [file join $out $dev ${corner}_$t]
        if {$kind eq "row"} { set dir [file join $dir Wf_$w] }
        set p [file join $dir L_$l.tsv.part]
        if {$p ne $path} {
            if {$fh ne ""} { close $fh }
            if {$p in $parts} { error "$where: slices of [file rootname $p] are not together" }
            file mkdir $dir
            set fh [open $p w]
            lappend parts $p
            set path $p
            set vds [dict get $grid [expr {$kind eq "main" ? "vds" : "wf_vds"}]]
            puts $fh [header $dev $corner $t $w $grid $version $l $vds]
        }
        puts $fh [join $rows \n]
    }
    close $fh
    return $parts
}

# One slice's block of the data file, checked row by row against its grid.
proc brs::charz::slice_rows {block label grid vgs where} {
    lassign $label kind lt ll lv lw
    set nvgs [llength $vgs]
    set vds [dict get $grid [expr {$kind eq "main" ? "vds" : "wf_vds"}]]
    set nrow [expr {$nvgs * [llength $vds]}]
    if {[catch {llength $block} n] || $n % 8} { error "$where: slice '$label' has a row that is not 8 fields" }
    if {$n != 8 * $nrow} { error "$where: slice '$label' has [expr {$n / 8}] rows, the grid has $nrow" }
    set rows {}
    set i 0
    foreach {vg d idw gmid gdsid ft cggw vth} $block {
        set g [lindex $vgs [expr {$i % $nvgs}]]
        set dd [lindex $vds [expr {$i / $nvgs}]]
        if {[catch {
            set ok [expr {abs($vg - $g) < 1e-6 && abs($d - $dd) < 1e-6
                && $idw + 0.0 > 0 && $cggw + 0.0 > 0 && $idw < 1e300 && $cggw < 1e300
                && abs($gmid) < 1e300 && abs($gdsid) < 1e300 && abs($ft) < 1e300 && abs($vth) < 1e300}]
        } err]} { error "$where: slice '$label' row $i: a field is not a finite number ($err)" }
        if {!$ok} { error "$where: slice '$label' row $i is off its grid or out of range: $vg $d $idw $gmid $gdsid $ft $cggw $vth" }
        lappend rows "$ll\t$lv\t$dd\t$g\t$idw\t$gmid\t$gdsid\t$ft\t$cggw\t$vth"
        incr i
    }
    return $rows
}

proc brs::charz::header {dev corner t w grid version l vdslist} {
    variable columns; variable units
    set h [list "# brs charz table" \
        "# device sky130_fd_pr__$dev" "# corner $corner" "# temperature $t degC" \
        "# [expr {$w == [dict get $grid w0] ? "W0" : "Wf"}] [format %g $w] um" \
        "# L $l" \
        "# vsb [join [expr {$w == [dict get $grid w0] ? [dict get $grid vsb] : [dict get $grid wf_vsb]}]]" \
        "# vds [join $vdslist]" "# vgs [join [vgs_list $grid]]" \
        "# units [join $units]" "# ngspice $version" \
        "# model [brs::spice::kitlib] section $corner" \
        "# pmos [expr {$dev eq "pfet_01v8" ? "voltages and VTH stored as magnitudes" : "no"}]" \
        "# columns [join $columns]"]
    return [join $h \n]
}

# The job list: one shell command a line, each self-contained. Options
# are charz-job's, given to every job.
proc brs::charz::jobs {out {options {}}} {
    variable devices; variable corners
    set brs [file join $::brs::root bin brs]
    set kit [file dirname [file dirname [file dirname [file dirname [brs::spice::kitlib]]]]]
    set pdk [file tail [file dirname [file dirname [file dirname [brs::spice::kitlib]]]]]
    set lines {}
    foreach job [jobs_named] {
        lassign $job dev c
        lappend lines "env PDK_ROOT=$kit PDK=$pdk OMP_NUM_THREADS=1 tclsh $brs charz-job $dev $c --out [file normalize $out][shell_words $options]"
    }
    return $lines
}

# Words for sh, quoted where they need it
proc brs::charz::shell_words {words} {
    set out {}
    foreach w $words {
        if {![regexp {^[-A-Za-z0-9_.,/=+]+$} $w]} { set w '[string map {' '\\''} $w]' }
        append out " $w"
    }
    return $out
}

# Runs the list with make -j, one target a job. A job is remade when the
# tool or the kit's library is newer than its stamp, and when a table its
# stamp records is missing or has another size.
proc brs::charz::run_all {out cores {options {}}} {
    set out [file normalize $out]
    file mkdir [file join $out run]
    foreach line [check_stamps $out] { puts $line }
    set lines [jobs $out $options]
    set fh [open [file join $out jobs.txt] w]; puts $fh [join $lines \n]; close $fh
    set deps [list [file join $::brs::root tcl brs charz.tcl] [file join $::brs::root tcl brs spice.tcl] [brs::spice::kitlib]]
    set mk {}
    set stamps {}
    foreach line $lines dev [lmap x [jobs_named] {lindex $x 0}] corner [lmap x [jobs_named] {lindex $x 1}] {
        set stamp [file join $out run [job_name $dev $corner].done]
        lappend stamps $stamp
        lappend mk "$stamp: [join $deps]" "\t@rm -f \$@ && $line && cp [file join $out run [job_name $dev $corner] tables.txt] \$@"
    }
    set mk [linsert $mk 0 ".PHONY: all" "all: [join $stamps]"]
    set fh [open [file join $out jobs.mk] w]; puts $fh [join $mk \n]; close $fh
    # A make above us would hand its job slots down and run the list one by one.
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($v) }
    exec make --no-print-directory -k -j $cores -f [file join $out jobs.mk] all >@ stdout 2>@ stderr
}

proc brs::charz::jobs_named {} {
    variable devices; variable corners
    set out {}
    foreach dev $devices { foreach c $corners { lappend out [list $dev $c] } }
    return $out
}
