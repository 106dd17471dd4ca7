package ifneeded dogwood 0.1 [list source [file join $dir dogwood.tcl]]
package ifneeded flatten 0.1 [list source [file join $dir flatten.tcl]]
