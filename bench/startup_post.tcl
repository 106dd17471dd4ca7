set here [file dirname [file normalize [info script]]]
source [file join $here .. check y11.tcl]
source [file join $here .. check measures.tcl]

if {[catch {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set values [y11::read_log [file join $env(SIGNOFF_DIR) run.log] {fast_op slow_op fast_end slow_end}]
    foreach ramp {fast slow} {
        puts "tail_ratio = [format %.5g [measures::ratio [dict get $values ${ramp}_end] [dict get $values ${ramp}_op]]]"
    }
} message]} {
    puts stderr "bench/startup_post.tcl: $message"
    exit 1
}
