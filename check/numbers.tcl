namespace eval numbers {

    # A value read from a run or a model file. Tcl takes nan and inf as doubles, so
    # both are refused by name. The error is in the caller's name (owner).
    proc require {owner name value} {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$owner: $name is not a number: '$value'"
        }
        return $value
    }

    # COMPLEX NUMBERS
    # Each is a list {re im}.
    proc complex {re {im 0}} {
        return [list [expr {double($re)}] [expr {double($im)}]]
    }

    proc add {a b} {
        lassign $a ar ai
        lassign $b br bi
        return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
    }

    proc subtract {a b} {
        lassign $a ar ai
        lassign $b br bi
        return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
    }

    proc multiply {a b} {
        lassign $a ar ai
        lassign $b br bi
        return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
    }

    # m is a double, or whole-number parts would divide as integers.
    proc divide {a b} {
        lassign $a ar ai
        lassign $b br bi
        set m [expr {double($br * $br + $bi * $bi)}]
        if {$m == 0} {
            error "numbers: division by a zero complex number"
        }
        return [list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]]
    }

    proc scale {a factor} {
        lassign $a ar ai
        return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
    }

    proc magnitude {a} {
        lassign $a ar ai
        return [expr {hypot($ar, $ai)}]
    }

    # Argument in degrees, in (-180, 180].
    proc degrees {a} {
        lassign $a ar ai
        return [expr {atan2($ai, $ar) * 180 / acos(-1)}]
    }

    # arg(plus/minus) in degrees, mapped into [0, 360) so a step near 180 never wraps.
    proc phase_step {plus minus} {
        set step [degrees [divide $plus $minus]]
        return [expr {fmod($step + 360.0, 360.0)}]
    }
}
