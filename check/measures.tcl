# Figures of the front-end benches that ngspice's control language cannot give
# cleanly. Complex numbers are lists {re im}.

namespace eval measures {

    proc number {name value} {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "measures: $name is not a number: '$value'"
        }
        return $value
    }

    # A phasor from its in-phase and quadrature integrals over whole periods,
    # (2/T) times the integrals of v*cos and v*sin: v = A*cos(wt + phi) gives
    # A*exp(j*phi).
    proc phasor {cosine sine} {
        return [list [number cosine $cosine] [expr {-[number sine $sine]}]]
    }

    proc divide {a b} {
        lassign $a ar ai
        lassign $b br bi
        set m [expr {$br * $br + $bi * $bi}]
        if {$m == 0} {
            error "measures: division by a zero phasor"
        }
        return [list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]]
    }

    # The measured phasor projected onto the signed hand phasor, against the hand
    # magnitude, in %: an inverted output reads 200.
    proc projection_error {measured hand} {
        lassign $measured mr mi
        lassign $hand hr hi
        foreach {name value} [list "measured real" $mr "measured imaginary" $mi "hand real" $hr "hand imaginary" $hi] {
            number $name $value
        }
        set power [expr {$hr * $hr + $hi * $hi}]
        if {$power == 0} {
            error "measures: the hand phasor is zero"
        }
        return [expr {100.0 * abs(($mr * $hr + $mi * $hi) / $power - 1)}]
    }

    # arg(plus/minus) in degrees, mapped into [0, 360).
    proc phase_step {plus minus} {
        lassign [divide $plus $minus] re im
        set step [expr {atan2($im, $re) * 180 / acos(-1)}]
        return [expr {fmod($step + 360.0, 360.0)}]
    }

    proc ratio {after before} {
        if {[number before $before] <= 0} {
            error "measures: the operating-point value is not positive: $before"
        }
        return [expr {[number after $after] / $before}]
    }
}
