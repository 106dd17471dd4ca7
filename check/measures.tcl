source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval measures {

    # A phasor from its in-phase and quadrature integrals over whole periods,
    # (2/T) times the integrals of v*cos and v*sin: v = A*cos(wt + phi) gives
    # A*exp(j*phi).
    proc phasor {cosine sine} {
        numbers::require measures cosine $cosine
        numbers::require measures sine $sine
        return [list $cosine [expr {-$sine}]]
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
