source [file join [file dirname [info script]] primitives.tcl]
puts [concat [dict keys $primitives] fe_amp bridge_fe]
