source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval measures {

    # A phasor from the real and imaginary parts that an ac run prints.
    proc phasor {real imaginary} {
        numbers::require measures real $real
        numbers::require measures imaginary $imaginary
        return [list $real $imaginary]
    }

    # The measured phasor projected onto the signed hand phasor, against the hand
    # magnitude, in %: an inverted output reads 200.
    proc projection_error {measured hand} {
        lassign $measured mr mi
        lassign $hand hr hi
        foreach {name value} [list "measured real" $mr "measured imaginary" $mi "hand real" $hr "hand imaginary" $hi] {
            numbers::require measures $name $value
        }
        set power [expr {$hr * $hr + $hi * $hi}]
        if {$power == 0} {
            error "measures: the hand phasor is zero"
        }
        return [expr {100.0 * abs(($mr * $hr + $mi * $hi) / $power - 1)}]
    }

    # The sensor capacitance at which the output crosses zero, from the outputs
    # with the sensor at cref*(1 + d) and cref*(1 - d), taken as linear in d: the
    # point of least magnitude on the line through both phasors.
    proc null_point {cref plus minus d} {
        foreach {name value} [list cref $cref d $d] {
            if {[numbers::require measures $name $value] <= 0} {
                error "measures: $name is not positive: $value"
            }
        }
        foreach {name phasor} [list plus $plus minus $minus] {
            foreach part $phasor {
                numbers::require measures $name $part
            }
        }
        lassign [numbers::scale [numbers::add $plus $minus] 0.5] middle_re middle_im
        lassign [numbers::scale [numbers::subtract $plus $minus] [expr {0.5 / $d}]] slope_re slope_im
        set power [expr {$slope_re * $slope_re + $slope_im * $slope_im}]
        if {$power == 0} {
            error "measures: the outputs at +d and -d are equal, so there is no null"
        }
        set shift [expr {-($middle_re * $slope_re + $middle_im * $slope_im) / $power}]
        return [expr {$cref * (1 + $shift)}]
    }

    proc ratio {after before} {
        if {[numbers::require measures before $before] <= 0} {
            error "measures: the operating-point value is not positive: $before"
        }
        return [expr {[numbers::require measures after $after] / $before}]
    }
}
