source [file join [file dirname [info script]] primitives.tcl]
puts [dict keys $primitives]
