set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design hand.tcl]
cd $root

namespace eval bridge_report {
    variable folder build/hand
    variable corners [corners::names]

    proc write_file {path text} {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }

    # Phase of G in degrees, in [-90, 270) so that neither side of the null
    # wraps at any corner. A zero G has no phase.
    proc phase {value} {
        if {[numbers::magnitude $value] == 0} {
            return NaN
        }
        set angle [numbers::degrees $value]
        if {$angle < -90} {
            set angle [expr {$angle + 360}]
        }
        return [format %.6f $angle]
    }

    proc point {value} {
        return [list [format %.6e [numbers::magnitude $value]] [phase $value]]
    }

    # TABLE
    proc table {design} {
        variable corners
        set lines [list \
            "| Corner | Segment (Ohm) | Unit (fF) | Rb (kOhm) | Cref (pF) | x | +1 % (mV) | +1 % (deg) | -1 % (mV) | -1 % (deg) | Phase step (deg) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"]
        foreach corner $corners {
            set value [hand::imbalance $design $corner]
            set bridge [dict get $value bridge]
            lappend lines [format "| %s | %.1f | %.2f | %.2f | %.3f | %.4f | %.3f | %.2f | %.3f | %.2f | %.2f |" \
                $corner [dict get $bridge segment] [expr {[dict get $bridge unit] * 1e15}] \
                [expr {[dict get $bridge rb] / 1e3}] [expr {[dict get $bridge cref] * 1e12}] \
                [dict get $value x] \
                [expr {[dict get $value magnitude_plus] * 1e3}] [dict get $value phase_plus] \
                [expr {[dict get $value magnitude_minus] * 1e3}] [dict get $value phase_minus] \
                [dict get $value step]]
        }
        return "[join $lines \n]\n"
    }

    # GNUPLOT DATA
    # |G| and phase against d from -10 % to +10 % at nr = 1, one pair of columns a corner.
    proc sweep_d {design} {
        variable corners
        set bridges [lmap corner $corners {hand::bridge $design $corner}]
        set lines [list "# d (%), then |G| and phase (deg) at [join $corners {, }]"]
        for {set step -100} {$step <= 100} {incr step} {
            set d [expr {$step / 1000.0}]
            set row [list [format %.1f [expr {$d * 100}]]]
            foreach bridge $bridges {
                lappend row {*}[point [hand::response $bridge $d 1.0]]
            }
            lappend lines [join $row]
        }
        return "[join $lines \n]\n"
    }

    # |G| and phase against nr from 0.5 to 2 at d = 0 and d = +1 %, each corner in turn.
    proc sweep_nr {design} {
        variable corners
        set bridges [lmap corner $corners {hand::bridge $design $corner}]
        set lines [list "# nr, then |G| and phase (deg) at d = 0 and at d = 1 % for [join $corners {, }]"]
        for {set step 50} {$step <= 200} {incr step} {
            set nr [expr {$step / 100.0}]
            set row [list [format %.2f $nr]]
            foreach bridge $bridges {
                lappend row {*}[point [hand::response $bridge 0 $nr]] {*}[point [hand::response $bridge 0.01 $nr]]
            }
            lappend lines [join $row]
        }
        return "[join $lines \n]\n"
    }

    proc run {} {
        variable folder
        set design [hand::design]
        file mkdir $folder

        set text [table $design]
        puts -nonewline $text
        write_file [file join $folder table.md] $text
        write_file [file join $folder bridge_d.dat] [sweep_d $design]
        write_file [file join $folder bridge_nr.dat] [sweep_nr $design]

        if {[catch {exec gnuplot doc/bridge.gp 2>@1} message]} {
            error "bridge_report: gnuplot failed on doc/bridge.gp: $message"
        }
        puts "wrote $folder/table.md, $folder/bridge_d.dat, $folder/bridge_nr.dat, doc/bridge_d.png, doc/bridge_nr.png"
    }
}

bridge_report::run
