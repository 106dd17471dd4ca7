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

    # What is left at that null, the part of the middle output at right angles
    # to the slope, in % of the output at +d.
    proc null_residual {plus minus} {
        foreach {name phasor} [list plus $plus minus $minus] {
            foreach part $phasor {
                numbers::require measures $name $part
            }
        }
        lassign [numbers::scale [numbers::add $plus $minus] 0.5] middle_re middle_im
        lassign [numbers::subtract $plus $minus] slope_re slope_im
        set slope [expr {hypot($slope_re, $slope_im)}]
        if {$slope == 0} {
            error "measures: the outputs at +d and -d are equal, so there is no null"
        }
        set left [expr {abs($middle_re * $slope_im - $middle_im * $slope_re) / $slope}]
        return [expr {100.0 * $left / [numbers::magnitude $plus]}]
    }

    proc ratio {after before} {
        if {[numbers::require measures before $before] <= 0} {
            error "measures: the operating-point value is not positive: $before"
        }
        return [expr {[numbers::require measures after $after] / $before}]
    }

    # The bridge's thermal limit in F/rtHz, 2*sqrt(2)*sqrt(4kT*Cref/w)/Vexc, rms.
    # Vexc is the peak amplitude: with the rms amplitude the same limit reads
    # 2*sqrt(4kT*Cref/w)/Vexc, and 0.1 V peak at tt gives 14.5 aF/rtHz.
    proc thermal_limit {cref celsius frequency exc_peak} {
        foreach {name value} [list Cref $cref frequency $frequency excitation $exc_peak] {
            if {[numbers::require measures $name $value] <= 0} {
                error "measures: $name is not positive: $value"
            }
        }
        set kelvin [expr {[numbers::require measures temperature $celsius] + 273.15}]
        if {$kelvin <= 0} {
            error "measures: temperature is below absolute zero: $celsius C"
        }
        set boltzmann 1.380649e-23
        set omega [expr {2 * acos(-1) * $frequency}]
        return [expr {2 * sqrt(2) * sqrt(4 * $boltzmann * $kelvin * $cref / $omega) / $exc_peak}]
    }

    # Resolution in aF/rtHz from the output noise density (V/rtHz) and the output
    # per aF (V rms), against the thermal limit, with the amplifier's share of
    # the output noise power, 1 - (limit/resolution)^2.
    proc resolution {noise per_af cref celsius frequency exc_peak} {
        foreach {name value} [list "noise density" $noise "output per aF" $per_af] {
            if {[numbers::require measures $name $value] <= 0} {
                error "measures: $name is not positive: $value"
            }
        }
        set resolution [expr {$noise / $per_af}]
        set limit [expr {1e18 * [thermal_limit $cref $celsius $frequency $exc_peak]}]
        return [dict create resolution $resolution limit $limit \
            excess [expr {$resolution / $limit}] \
            share [expr {1 - pow($limit / $resolution, 2)}]]
    }
}
