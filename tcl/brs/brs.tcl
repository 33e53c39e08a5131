# betweenrails-sizer: the tool's Tcl package.
namespace eval brs {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
foreach f {limits.tcl kit.tcl block.tcl spice.tcl netlist.tcl window.tcl charz.tcl table.tcl sizer.tcl predict.tcl datasheet.tcl gatearea.tcl} {
    source [file join [file dirname [info script]] $f]
}
source [file join [file dirname [info script]] sensitivity.tcl]
source [file join [file dirname [info script]] mismatch.tcl]
package provide brs 0.1
