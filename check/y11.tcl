source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval y11 {

    proc require_numbers {args} {
        foreach {name value} $args {
            numbers::require y11 $name $value
        }
    }

    proc omega {frequency} {
        if {$frequency <= 0} {
            error "y11: frequency must be positive, got $frequency"
        }
        return [expr {2 * acos(-1) * $frequency}]
    }

    # C in F from the imaginary part alone. An admittance whose imaginary part is
    # not positive is no capacitance, and says what it is instead.
    proc capacitance {real imag frequency} {
        require_numbers real $real imag $imag frequency $frequency
        set omega [omega $frequency]
        if {$imag < 0} {
            set inductance [expr {-1.0 / ($omega * $imag)}]
            error "y11: the admittance is inductive (L = [format %.4g $inductance] H), not a capacitance"
        }
        if {$imag == 0} {
            error "y11: the admittance has no imaginary part, so there is no capacitance"
        }
        return [expr {$imag / $omega}]
    }

    # Series R in Ohm and Q of the one-port, as {r q}. A series R that is not
    # positive is a failed measure.
    proc series {real imag frequency} {
        require_numbers real $real imag $imag frequency $frequency
        omega $frequency
        set magnitude [expr {$real * $real + $imag * $imag}]
        if {$magnitude == 0} {
            error "y11: the admittance is zero, an open port"
        }
        set resistance [expr {$real / $magnitude}]
        set reactance [expr {-$imag / $magnitude}]
        if {$resistance <= 0} {
            error "y11: series R is [format %.4g $resistance] Ohm, not positive: a failed measure"
        }
        return [list $resistance [expr {-$reactance / $resistance}]]
    }

    # All three, as a dict with c, r and q; fails where either part fails. This is
    # the one-port reduction with which the thesis on high-Q passives and an
    # integrated bridge resonator characterises its capacitors (section 3.2.2).
    proc reduce {real imag frequency} {
        set c [capacitance $real $imag $frequency]
        lassign [series $real $imag $frequency] r q
        return [dict create c $c r $r q $q]
    }

    # Values printed by ngspice as 'name = number' in a log, for the names asked.
    proc read_log {path names} {
        if {![file readable $path]} {
            error "y11: no simulation log at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set values [dict create]
        foreach name $names {
            set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text]
            if {[llength $found] == 0} {
                error "y11: $path has no value of $name"
            }
            if {[llength $found] > 2} {
                error "y11: $path prints $name more than once"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value]} {
                error "y11: $path gives $name as '$value', not a number"
            }
            dict set values $name $value
        }
        return $values
    }

    proc percent_error {value reference} {
        if {$reference == 0} {
            error "y11: reference value is zero"
        }
        return [expr {100.0 * abs($value - $reference) / abs($reference)}]
    }
}
