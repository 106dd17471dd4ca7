source [file join [file dirname [info script]] primitives.tcl]
set cells [concat [dict keys $primitives] fe_amp bridge_fe]

# with 'built', every cell that make layouts writes
if {[lindex $argv 0] eq "built"} {
    lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
    package require dogwood
    source [file join [file dirname [info script]] front_end.tcl]
    set design [front_end::load]
    foreach {procname parameters} [concat [front_end::primitives $design] [front_end::bridge_primitives $design]] {
        lappend cells [dict get $parameters name]
    }
}
puts $cells
