source [file join [file dirname [file normalize [info script]]] .. check y11.tcl]

proc capacitance {values label frequency} {
    return [y11::capacitance [dict get $values ${label}_re] [dict get $values ${label}_im] $frequency]
}

proc series {values label frequency} {
    return [y11::series [dict get $values ${label}_re] [dict get $values ${label}_im] $frequency]
}

if {[catch {
    set bench [lindex $argv 0]
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    switch $bench {
        mimchar {
            set values [y11::read_log $log {freq ydut_re ydut_im ykit_re ykit_im}]
            set frequency [dict get $values freq]
            set dut [capacitance $values ydut $frequency]
            set kit [capacitance $values ykit $frequency]
            puts "c_pf = [format %.5g [expr {$dut * 1e12}]]"
            puts "c_kit_pf = [format %.5g [expr {$kit * 1e12}]]"
            puts "c_error = [format %.4g [y11::percent_error $dut $kit]]"
        }
        mimq {
            set values [y11::read_log $log {freq ydut_re ydut_im}]
            lassign [series $values ydut [dict get $values freq]] resistance quality
            puts "r_series = [format %.5g $resistance]"
            puts "q = [format %.5g $quality]"
        }
        reschar {
            set values [y11::read_log $log {freq nr ya_re ya_im yb_re yb_im yka_re yka_im ykb_re ykb_im}]
            set frequency [dict get $values freq]
            foreach label {ya yb yka ykb} {
                set $label [lindex [series $values $label $frequency] 0]
            }
            set nr [dict get $values nr]
            puts "r_rb_kohm = [format %.6g [expr {$ya / 1e3}]]"
            puts "r_kit_kohm = [format %.6g [expr {$yka / 1e3}]]"
            puts "r_error = [format %.4g [y11::percent_error $ya $yka]]"
            puts "ratio_error = [format %.4g [y11::percent_error [expr {$yb / $ya}] $nr]]"
        }
        default {
            error "no bench named '$bench'"
        }
    }
} message]} {
    puts stderr "bench/post.tcl: $message"
    exit 1
}
