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
    set pad [expr {[lindex $argv 0] eq "pad"}]
    set offset [expr {[lindex $argv 0] eq "offset"}]
    set names {i_ec i_es window}
    if {$offset} {
        lappend names i_ppc i_pps i_pmc i_pms i_mpc i_mps i_mmc i_mms
    } else {
        lappend names i_pc i_ps i_mc i_ms
    }
    if {$pad} {
        lappend names i_nc i_ns
    }
    set values [y11::read_log [file join $env(SIGNOFF_DIR) run.log] $names]
    set scale [expr {2.0 / [dict get $values window]}]
    foreach {label cosine sine} {plus i_pc i_ps minus i_mc i_ms exc i_ec i_es null i_nc i_ns
            plus_high i_ppc i_pps minus_high i_pmc i_pms plus_low i_mpc i_mps minus_low i_mmc i_mms} {
        if {[dict exists $values $cosine]} {
            set $label [measures::phasor [expr {$scale * [dict get $values $cosine]}] \
                [expr {$scale * [dict get $values $sine]}]]
        }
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
