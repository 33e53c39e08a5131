# betweenrails-sizer: the tool's Tcl package.
namespace eval brs {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
foreach f {limits.tcl kit.tcl block.tcl spice.tcl netlist.tcl window.tcl charz.tcl table.tcl sizer.tcl predict.tcl datasheet.tcl gatearea.tcl parasitics.tcl rows.tcl
        sensitivity.tcl mismatch.tcl} {
    source [file join [file dirname [info script]] $f]
}
package provide brs 0.1
