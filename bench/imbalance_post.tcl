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
    set mode [lindex $argv 0]
    set outputs [dict create "" {plus minus} pad {plus minus null} \
        offset {plus_high minus_high plus_low minus_low}]
    if {![dict exists $outputs $mode]} {
        error "no mode '$mode' (pad, offset or none)"
    }
    set pad [expr {$mode eq "pad"}]
    set offset [expr {$mode eq "offset"}]
    set labels [concat exc [dict get $outputs $mode]]
    set names {}
    if {$mode eq ""} {
        lappend names cref_pf
    }
    foreach label $labels {
        lappend names ${label}_re ${label}_im
    }
    set values [y11::read_log [file join $env(SIGNOFF_DIR) run.log] $names]
    foreach label $labels {
        set $label [measures::phasor [dict get $values ${label}_re] [dict get $values ${label}_im]]
    }
    # A study corner that the limits file does not hold is taken from
    # signoff's description of the run, which names the kit's res and cap corner.
    if {$env(SIGNOFF_CORNER) ni [corners::names]} {
        set entry {}
        foreach key {process vdd temp res cap} {
            set name SIGNOFF_[string toupper $key]
            if {![info exists env($name)]} {
                error "corner '$env(SIGNOFF_CORNER)' is not in the limits file and $name is not set"
            }
            dict set entry $key [string map {typical nom} $env($name)]
        }
        corners::add $env(SIGNOFF_CORNER) $entry "signoff's environment"
    }
    set design [hand::design]
    set hand [hand::imbalance $design $env(SIGNOFF_CORNER)]
    if {$pad} {
        # the null: d that the nominal bridge needs for the same output, per pF
        set per_d [numbers::scale [dict get $hand plus] [expr {1.0 / ([dict get $hand bridge exc] * [dict get $hand d])}]]
        set shift [numbers::divide [numbers::divide $null $exc] $per_d]
        puts "null_shift_per_pf = [format %.4g [expr {100 * [lindex $shift 0]}]]"
        # the pad's bridge: Cref raised by whole units, the sensor still at the
        # design's Cref with d, plus the 1 pF pad
        set units [expr {[front_end::value $design bridge cref_rows] * [front_end::value $design bridge cref_columns]}]
        set raised [expr {$units + int(round(1e-12 / [dogwood::leaf mim_unit c]))}]
        set bridge [dict get $hand bridge]
        set sensor [dict get $bridge cref]
        dict set bridge cref [expr {$sensor * $raised / $units}]
        set factor [expr {[dict get $bridge exc] * [hand::chain_gain]}]
        set d [dict get $hand d]
        foreach {label sign} {plus 1 minus -1} {
            set cs [expr {$sensor * (1 + $sign * $d) + 1e-12}]
            dict set hand $label [numbers::scale [hand::solve $bridge [dict get $bridge nr] $cs] $factor]
        }
    }
    if {$mode eq ""} {
        set null_pf [measures::null_point [dict get $values cref_pf] $plus $minus [dict get $hand d]]
        puts "null_pf = [format %.6g $null_pf]"
        puts "null_residual = [format %.4g [measures::null_residual $plus $minus]]"
    }
    set vexc [dict get $hand bridge exc]
    set pairs [expr {$offset ? {{plus_high minus_high} {plus_low minus_low}} : {{plus minus}}}]
    foreach pair $pairs {
        lassign $pair first second
        foreach label $pair sign {plus minus} {
            set measured [numbers::divide [set $label] $exc]
            set expected [numbers::scale [dict get $hand $sign] [expr {1.0 / $vexc}]]
            puts "output_${label}_mv = [format %.4g [expr {1e3 * $vexc * [numbers::magnitude $measured]}]]"
            puts "error = [format %.4g [measures::projection_error $measured $expected]]"
            set ratio_$label $measured
        }
        puts "flip = [format %.5g [numbers::phase_step [set ratio_$first] [set ratio_$second]]]"
    }
} message]} {
    puts stderr "bench/imbalance_post.tcl: $message"
    exit 1
}
