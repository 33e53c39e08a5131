# Shared set-up of the test files: the tool's package, tcltest, the root.
package require tcltest
namespace import ::tcltest::*
set ::root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::root tcl]
package require brs
cd $::root
proc readfile {p} { set fh [open $p]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh; return $t }
proc tmpdir {tag} {
    set d [file join $::root build tests $tag]
    file delete -force $d; file mkdir $d
    return $d
}
