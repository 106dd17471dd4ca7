# Error and phase step of the imbalance bench from its ngspice log, after each run
# under signoff: the output phasors referred to EXC, against the hand value of
# design/hand.tcl at the run's corner. Usage: tclsh bench/imbalance_post.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. check y11.tcl]
source [file join $here .. check measures.tcl]
source [file join $here .. design hand.tcl]

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set names {i_pc i_ps i_mc i_ms i_ec i_es window}
    set values [y11::read_log [file join $env(SIGNOFF_DIR) run.log] $names]
    set scale [expr {2.0 / [dict get $values window]}]
    foreach {label cosine sine} {plus i_pc i_ps minus i_mc i_ms exc i_ec i_es} {
        set $label [measures::phasor [expr {$scale * [dict get $values $cosine]}] \
            [expr {$scale * [dict get $values $sine]}]]
    }
    set hand [hand::imbalance [hand::design] $env(SIGNOFF_CORNER)]
    set vexc [dict get $hand bridge exc]
    set figures {}
    foreach label {plus minus} {
        set measured [measures::divide [set $label] $exc]
        set expected [hand::scale [dict get $hand $label] [expr {1.0 / $vexc}]]
        lappend figures [measures::projection_error $measured $expected]
        set ratio_$label $measured
    }
    puts "output_plus_mv = [format %.4g [expr {1e3 * $vexc * [hand::magnitude $ratio_plus]}]]"
    puts "output_minus_mv = [format %.4g [expr {1e3 * $vexc * [hand::magnitude $ratio_minus]}]]"
    foreach value $figures {
        puts "error = [format %.4g $value]"
    }
    puts "flip = [format %.5g [measures::phase_step $ratio_plus $ratio_minus]]"
} message]} {
    puts stderr "bench/imbalance_post.tcl: $message"
    exit 1
}
