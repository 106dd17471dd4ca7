# Prints the names of the primitives' test instances, for make.
source [file join [file dirname [info script]] primitives.tcl]
puts [dict keys $primitives]
