package ifneeded dogwood 0.1 [list source [file join $dir dogwood.tcl]]
