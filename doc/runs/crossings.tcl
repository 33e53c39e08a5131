# The blocks at the crossings their sign-off corners leave out, to blocks/BLOCK/crossings.md (make crossings).
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require brs

namespace eval crossings {
    variable corners signoff/corners.crossings.toml
    variable vcms {0.1 0.9 1.7}

    # Each block's view, crossings, and benches with the figures shown
    variable blocks {
        pair {view extracted corners {tt_cold tt_hot ss_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
            benches {steer {itail_ua uA gain V/V v90_mv mV}}}
        drv {view extracted corners {tt_cold tt_hot ss_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
            benches {drive {in_ua uA ip_ua uA}}}
        rr_opamp {view extracted corners {tt_rc_low tt_rc_high ss_rc_low ff_rc_high sf_rc_high fs_rc_low}
            benches {quiescent {iq_ua uA out_mv mV} loop {gain_db dB ugf_mhz MHz pm_deg deg gm_db dB}}}
    }

    # What working means at each point of a bench. steer prints v90_mv only
    # where 90 % of the tail is steered inside its sweep.
    variable alive {
        steer {{$gain > 1} "the pair has a gain above 1 and steers 90 % of its tail inside the bench's sweep"}
        drive {{$in_ua > 30 && $ip_ua > 30} "each half carries more than 30 uA"}
        quiescent {{abs($out_mv) <= 10} "v(out) lies within 10 mV of v(inp) in the quiescent bench"}
        loop {1 "the loop reader reads the loop at every common mode run"}
    }
}

proc crossings::words {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc crossings::minus {x} { return [string map {- \u2212} $x] }

proc crossings::command {block bench} {
    variable blocks
    set b [dict get $blocks $block]
    set cmd [list signoff sim signoff/$block.toml $bench --corner [join [dict get $b corners] ,]]
    if {[dict get $b view] eq "schematic"} { lappend cmd --schematic }
    return [list {*}$cmd --samples 0 -D corners=crossings]
}

# What one signoff sim printed: {points {{corner C where {k v} figures {k v} unread WHY} ...} rows LINES notes LINES}.
# status is its exit code; 1 means a row was missed, anything past 1 that it did not finish.
proc crossings::parse {block bench text status} {
    variable blocks
    set lines [split [string trim $text] \n]
    if {$status ni {0 1}} { error "$bench: signoff sim ended with '$status': [lindex $lines end]" }
    if {![regexp {^Not a sign-off\. } [lindex $lines end]]} { error "$bench: the output does not end with signoff sim's last line" }
    set view [dict get {extracted {Extracted netlists} schematic "Schematic of \\S+"} [dict get $blocks $block view]]
    if {![regexp "^Not a sign-off\\. $view; runs in build/signoff/$block-crossings\\.sim\\.$bench/spec\$" [lindex $lines end]]} {
        error "$bench: the run was not on the [dict get $blocks $block view] netlist of the variant $block-crossings: '[lindex $lines end]'"
    }
    set points {}; set rows {}; set notes {}; set seen {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^row \S+, [a-z ]+: } $line]} { lappend rows $line; continue }
        if {[string match "note: *" $line]} { lappend notes $line; continue }
        if {![regexp {^(\S+) (\S+)((?: [A-Za-z_]\w*=\S+)*): (.+)$} $line -> b corner at body] || $b ne $bench} {
            error "$bench: cannot read the line '$line'"
        }
        if {"$corner$at" in $seen} { error "$bench: $corner$at is printed twice" }
        lappend seen "$corner$at"
        set where {}
        foreach item $at { dict set where {*}[split $item =] }
        set figures {}; set unread {}
        if {![regexp {^the post of bench \S+ exited with \d+: (.+)$} $body -> unread]} {
            foreach item [split $body ,] {
                if {![regexp {^\s*([A-Za-z_]\w*)=(\S+)$} $item -> name value] || ![brs::isnum $value]} {
                    error "$bench: cannot read the figure '[string trim $item]' at $corner$at"
                }
                dict set figures $name $value
            }
        }
        lappend points [dict create corner $corner where $where figures $figures unread $unread]
    }
    if {$rows eq ""} { error "$bench: signoff sim printed no row" }
    return [dict create points $points rows $rows notes $notes]
}

# Each crossing has a result of every bench, and the loop one at each of vcms.
proc crossings::check {block results} {
    variable blocks
    variable vcms
    foreach corner [dict get $blocks $block corners] {
        dict for {bench run} $results {
            set here [lmap p [dict get $run points] {expr {[dict get $p corner] eq $corner ? $p : [continue]}}]
            if {$here eq ""} { error "$bench: no result at the crossing $corner" }
            if {$bench ne "loop"} continue
            foreach v $vcms {
                if {![llength [lmap p $here {expr {[dict get $p where vcm] == $v ? 1 : [continue]}}]]} {
                    error "loop: no result at $corner, VCM $v V"
                }
            }
        }
    }
}

# The sentence on whether the block still works at every crossing.
proc crossings::works {block results} {
    variable alive
    set fails {}
    dict for {bench run} $results {
        lassign [dict get $alive $bench] test
        foreach p [dict get $run points] {
            set at [join [list [dict get $p corner] {*}[lmap {k v} [dict get $p where] {string cat $k = $v}]]]
            if {[dict get $p unread] ne ""} { lappend fails "$bench gave no figures at $at"; continue }
            if {![apply [list figures "dict with figures { expr {$test} }"] [dict get $p figures]]} {
                lappend fails "$bench fails '$test' at $at"
            }
        }
    }
    set meaning [words [lmap bench [dict keys $results] {lindex [dict get $alive $bench] 1}]]
    if {$fails eq ""} { return "The block still works at every crossing, in that $meaning." }
    return "The block does not work at every crossing, where [words $fails]."
}

# The specification's rows that signoff printed no verdict for, or judged away from their own corners.
proc crossings::row_notes {block results} {
    set printed {}
    dict for {bench run} $results {
        foreach line [dict get $run rows] { regexp {^row (\S+),} $line -> name; lappend printed $name }
    }
    set benches [dict keys $results]
    set L {}
    foreach r [brs::limits::specs signoff/$block.limits.toml] {
        set name [dict get $r name]
        set bench [lindex [split [dict get $r figure] .] 0]
        set only [expr {[dict exists $r corners] ? [words [dict get $r corners]] : ""}]
        if {$name in $printed} {
            if {$only ne ""} {
                dict lappend L [list "binds at $only alone in the specification, and --corner judges it at each crossing for information" \
                    "bind at $only alone in the specification, and --corner judges them at each crossing for information"] $name
            }
        } elseif {$only ne "" && [dict exists $r samples]} {
            set n [dict get $r samples]
            dict lappend L [list "names the corners $only and needs $n mismatch samples, so it is not run at a crossing" \
                "name the corners $only and need $n mismatch samples, so they are not run at a crossing"] $name
        } elseif {[dict exists $r samples]} {
            set n [dict get $r samples]
            dict lappend L [list "needs $n mismatch samples, which --samples 0 leaves out" "need $n mismatch samples, which --samples 0 leaves out"] $name
        } elseif {$bench ni $benches} {
            dict lappend L [list "comes from a bench or view not run here" "come from benches or views not run here"] $name
        } else {
            error "row $name: signoff printed no verdict"
        }
    }
    set S {}
    dict for {why names} $L {
        lassign $why one many
        lappend S [expr {[llength $names] > 1 ? "The rows [words $names] $many." : "The row [lindex $names 0] $one."}]
    }
    return $S
}

# Points by crossing, then temperature and common mode.
proc crossings::in_order {block points} {
    variable blocks
    set corners [dict get $blocks $block corners]
    set keyed [lmap p $points {
        list [lsearch -exact $corners [dict get $p corner]] \
            [expr {[dict exists $p where temp] ? [dict get $p where temp] : 0}] \
            [expr {[dict exists $p where vcm] ? [dict get $p where vcm] : 0}] $p
    }]
    foreach k {2 1 0} { set keyed [lsort -real -index $k $keyed] }
    return [lmap k $keyed {lindex $k 3}]
}

proc crossings::page {block results date} {
    variable blocks
    variable corners
    variable vcms
    set temps {}; set ends {}
    foreach c [brs::limits::tables $corners corner] {
        dict set temps [dict get $c name] [dict get $c temp]
        dict set ends [dict get $c name] "[dict get $c process][expr {[dict exists $c res] ? ", res and cap [dict get $c res]" : ""}]"
    }
    set L [list "<!-- generated by doc/runs/crossings.tcl (make crossings); do not edit -->" ""]
    lappend L "We ran `make crossings` on $date, which ran [words [lmap bench [dict keys $results] {string cat `[join [command $block $bench]]`}]]\
        on the [dict get $blocks $block view] netlist. The variant $block-crossings of the block's sign-off configuration adds the corners of\
        $corners, each at 1.8 V, since the specification fixes the supply. signoff judged every row below, and we print its lines as it\
        printed them."
    if {[dict exists $results loop]} {
        lappend L "Each row runs at its own temperatures and common modes, and the loop table shows [words $vcms] V of them."
    }
    lappend L {*}[row_notes $block $results] ""
    dict for {bench run} $results {
        set figs [dict get $blocks $block benches $bench]
        set keys [lsort -unique [concat {*}[lmap p [dict get $run points] {dict keys [dict get $p where]}]]]
        set keys [lsearch -all -inline -not -exact $keys temp]
        set head [list Crossing Process "Temperature (\u00b0C)" {*}[lmap k $keys {string cat [string toupper $k] " (V)"}]]
        dict for {fig unit} $figs { lappend head "$fig ($unit)" }
        lappend L "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"
        foreach p [in_order $block [dict get $run points]] {
            if {[dict exists $p where vcm] && [dict get $p where vcm] ni $vcms} continue
            set c [dict get $p corner]
            set t [expr {[dict exists $p where temp] ? [dict get $p where temp] : [dict get $temps $c]}]
            set cells [list $c [dict get $ends $c] [minus $t] {*}[lmap k $keys {dict get $p where $k}]]
            dict for {fig unit} $figs {
                if {[dict get $p unread] ne ""} { lappend cells "not read"; continue }
                if {![dict exists $p figures $fig]} { error "$bench: no figure $fig at $c [dict get $p where]" }
                lappend cells [minus [brs::datasheet::f [dict get $p figures $fig]]]
            }
            lappend L "| [join $cells { | }] |"
        }
        lappend L "" "```" {*}[dict get $run notes] {*}[dict get $run rows] "```" ""
    }
    lappend L [works $block $results]
    return [join $L \n]
}

proc crossings::block {block date} {
    global root
    set results {}
    file mkdir [file join $root build crossings]
    foreach bench [dict keys [dict get $crossings::blocks $block benches]] {
        set status 0
        if {[catch {exec {*}[command $block $bench] 2>@1} text opts]} {
            set code [dict get $opts -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} { error "$block: $text" }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $text {} text
        }
        set fh [open [file join $root build crossings $block.$bench.txt] w]; puts $fh $text; close $fh
        dict set results $bench [parse $block $bench $text $status]
    }
    check $block $results
    set path [file join $root blocks $block crossings.md]
    set fh [open $path w]; fconfigure $fh -encoding utf-8; puts $fh [page $block $results $date]; close $fh
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq ""} { puts stderr "usage: tclsh doc/runs/crossings.tcl BLOCK..."; exit 2 }
    cd $root
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set failed 0
    foreach block $argv {
        if {[catch {crossings::block $block $date} out]} { puts stderr "crossings: $out"; set failed 1 } else { puts "wrote $out" }
    }
    exit $failed
}
