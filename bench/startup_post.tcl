set here [file dirname [file normalize [info script]]]
source [file join $here .. check y11.tcl]
source [file join $here .. check measures.tcl]

# The ramps are the end_NAME measures that the deck printed, in their order;
# end_off is the instance let go from the off state. Each is read against its
# own instance's operating point, op_NAME.
if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    if {![file readable $log]} {
        error "no simulation log at $log"
    }
    set handle [open $log]
    set names [lmap {- name} [regexp -all -inline -line {^\s*end_(\S+)\s*=} [read $handle]] {set name}]
    close $handle
    set ramps [lsearch -all -inline -not -exact $names off]
    if {![llength $ramps]} {
        error "$log has no ramp's end value (end_NAME)"
    }
    set values [y11::read_log $log [concat op_off end_off {*}[lmap ramp $ramps {list op_$ramp end_$ramp}]]]
    set lines {}
    foreach ramp $ramps {
        set ratio [format %.5g [measures::ratio [dict get $values end_$ramp] [dict get $values op_$ramp]]]
        lappend lines "ramp_$ramp = $ratio" "tail_ratio = $ratio"
    }
    set ratio [format %.5g [measures::ratio [dict get $values end_off] [dict get $values op_off]]]
    lappend lines "from_off = $ratio" "tail_ratio = $ratio"
    puts [join $lines \n]
} message]} {
    puts stderr "bench/startup_post.tcl: $message"
    exit 1
}
