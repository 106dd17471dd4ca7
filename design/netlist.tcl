lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require dogwood

set kit [expr {[llength $argv] ? [lindex $argv 0] : "sky130A"}]
source [file join [file dirname [info script]] primitives.tcl]

if {[catch {
    file mkdir build/spice
    dict for {name instance} $primitives {
        set text [dogwood::netlist_of [dict get $instance proc] [dict get $instance parameters] $kit]
        set handle [open build/spice/$name.spice w]
        puts -nonewline $handle $text
        close $handle
    }
    source [file join [file dirname [info script]] front_end.tcl]
    set design [front_end::load]
    foreach {name writer} {fe_amp fe_amp_netlist bridge_fe bridge_fe_netlist} {
        set handle [open build/spice/$name.spice w]
        puts -nonewline $handle [front_end::$writer $design $kit]
        close $handle
    }
    # Cref alone, for the benches that probe it
    foreach {procname parameters} [front_end::bridge_primitives $design] {
        if {$procname eq "mim_array"} {
            set handle [open build/spice/[dict get $parameters name].spice w]
            puts -nonewline $handle [dogwood::netlist_of $procname $parameters $kit]
            close $handle
        }
    }
    foreach leaf {rhpo_segment mim_unit} {
        set handle [open build/spice/$leaf.spice w]
        puts -nonewline $handle [dogwood::leaf_netlist $leaf $kit]
        close $handle
    }
} message]} {
    puts stderr "design/netlist.tcl: $message"
    exit 1
}
