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
}
