source [file join [file dirname [file normalize [info script]]] sizing.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] check loop_gain.tcl]

namespace eval loop_hand {

    # Loop gain T = I2/I of the reference in weak inversion, the nfet mirror
    # taken as 1:1. MP1 carries I, MP2 (K times MP1, DIBL gain g) carries
    #     I2 = K*g*I*exp(-I2*RB/(n*UT)),
    # whose one root lies between 0 and K*g*I; it is found by bisection.
    proc gain {ratio dibl current resistance slope thermal} {
        foreach {name value} [list K $ratio g $dibl I $current RB $resistance n $slope UT $thermal] {
            numbers::require loop_hand $name $value
            if {$value <= 0} {
                error "loop_hand: $name must be positive, got $value"
            }
        }
        set low 0.0
        set high [expr {$ratio * $dibl * $current}]
        set scale [expr {$resistance / ($slope * $thermal)}]
        for {set k 0} {$k < 200} {incr k} {
            set middle [expr {($low + $high) / 2}]
            if {$middle - $ratio * $dibl * $current * exp(-$middle * $scale) > 0} {
                set high $middle
            } else {
                set low $middle
            }
        }
        return [expr {($low + $high) / 2 / $current}]
    }

    # The hand gain at a corner and branch current, with n and g from the kit as
    # design/sizing.tcl takes them; drain is MP2's drain level (NG, or P2 under
    # its cascode) in V.
    proc at {corner current drain} {
        set design [front_end::load]
        set kit [sizing::bias $corner [dict create iref [expr {$current * 1e6}] mp2_drain $drain]]
        set temperature [expr {[corners::get $corner temp] + 273.15}]
        set thermal [expr {$sizing::boltzmann * $temperature / $sizing::charge}]
        set resistance [expr {[front_end::value $design bias rb] * [dict get [hand::leaf_values $corner] segment]}]
        set ratio [expr {double([front_end::value $design bias mp2]) / [front_end::value $design bias mp1]}]
        set slope [dict get $kit reference_slope]
        set dibl [dict get $kit dibl]
        return [dict create slope $slope dibl $dibl resistance $resistance ratio $ratio thermal $thermal \
            gain [gain $ratio $dibl $current $resistance $slope $thermal]]
    }

    # MP2's drain level at a current of the sweep, from its node file.
    proc drain_level {path current} {
        if {![file readable $path]} {
            error "loop_hand: no node file at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach line [split [string trim $text] \n] {
            if {[llength $line] != 4} {
                error "loop_hand: $path: cannot read '$line'"
            }
            lassign $line injected pg drain s2
            numbers::require loop_hand "$path, MP2's drain" $drain
            if {abs($injected / $current - 1) < 1e-4} {
                return $drain
            }
        }
        error "loop_hand: $path has no point at $current A"
    }

    # Hand against sweep at each corner and current, as a table.
    proc table {folder tag currents} {
        set lines [list "| corner | current (nA) | MP2 drain (V) | n | g | RB (kOhm) | T, hand | T, ngspice | ngspice over hand |" \
            "|---|---|---|---|---|---|---|---|---|"]
        foreach corner [corners::names] {
            set points [loop_gain::read_sweep [file join $folder ${tag}_$corner.dat]]
            foreach current $currents {
                set drain [drain_level [file join $folder ${tag}_$corner.nodes] $current]
                set hand [at $corner $current $drain]
                set simulated [loop_gain::gain_at $points $current]
                lappend lines [format "| %s | %g | %.3f | %.3f | %.3f | %.1f | %.3f | %.3f | %.3f |" $corner \
                    [expr {$current * 1e9}] $drain [dict get $hand slope] [dict get $hand dibl] \
                    [expr {[dict get $hand resistance] / 1e3}] [dict get $hand gain] $simulated \
                    [expr {$simulated / [dict get $hand gain]}]]
            }
        }
        return [join $lines \n]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "loop_hand.tcl"} {
    if {[catch {
        lassign $argv folder tag
        if {$tag eq ""} {
            error "usage: tclsh design/loop_hand.tcl FOLDER TAG"
        }
        puts [loop_hand::table $folder $tag {10e-9 100e-9}]
    } message]} {
        puts stderr "design/loop_hand.tcl: $message"
        exit 1
    }
}
