# The job list runs unchanged under GNU parallel and gives the tables make -j gave.
source [file join [file dirname [info script]] common.tcl]

test parallel-1.1 {two jobs of the list under GNU parallel write the same tables as make -j in build/charz} -body {
    set out [tmpdir parallel]
    set picked {}
    foreach line [split [exec tclsh bin/brs charz --list --out $out] \n] {
        if {[lrange $line end-3 end-2] in {{nfet_01v8 tt} {pfet_01v8 fs}}} { lappend picked $line }
    }
    set list [file join $out jobs.txt]
    set fh [open $list w]; puts $fh [join $picked \n]; close $fh
    exec parallel --will-cite --halt now,fail=1 -j 2 < $list >@ stdout 2>@ stderr

    set files 0; set differ {}
    foreach job {{nfet_01v8 tt} {pfet_01v8 fs}} {
        lassign $job dev corner
        foreach t {-40 27 125} {
            set here [file join $out $dev ${corner}_$t]
            foreach f [concat [glob -directory $here -tails L_*.tsv] [glob -directory $here -tails Wf_*/L_*.tsv]] {
                incr files
                if {[readfile [file join $here $f]] ne [readfile [file join build charz $dev ${corner}_$t $f]]} {
                    lappend differ $dev/${corner}_$t/$f
                }
            }
        }
    }
    # 2 jobs x 3 temperatures x 20 L x (W0 and 6 width rows)
    list [llength $picked] $files $differ
} -result {2 840 {}}

cleanupTests
