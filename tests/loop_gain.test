package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check loop_gain.tcl]

namespace eval loop_gain_test {
    variable root $::root
    variable cases [file join $root tests cases loop]

    proc measured {name} {
        variable cases
        loop_gain::measure [loop_gain::read_sweep [file join $cases $name]]
    }

    proc brief {result} {
        list [dict get $result least] [format %.3f [dict get $result gain_least]] [dict get $result stable] \
            [lmap crossing [dict get $result crossings] {
                list [format %.3g [lindex $crossing 0]] [lindex $crossing 1]
            }]
    }

    # OFF STATE
    test off-past-one {T of 1.01 at the least current is an off state that is not stable} -body {
        brief [measured past_one.dat]
    } -result {1e-12 1.010 0 {{4.64e-07 down}}}

    test off-under-one {T of 0.99 at the least current is a stable off state, crossing up above it} -body {
        brief [measured under_one.dat]
    } -result {1e-12 0.990 1 {{1.01e-12 up} {4.64e-07 down}}}

    test off-under-one-falling {the same sweep written from the highest current down gives the same least} -body {
        brief [measured under_one_falling.dat]
    } -result {1e-12 0.990 1 {{1.01e-12 up} {4.64e-07 down}}}

    test off-past-one-falling {a falling sweep just past one is still not stable} -body {
        brief [measured past_one_falling.dat]
    } -result {1e-12 1.010 0 {{4.64e-07 down}}}

    test verdict-words {the report says plainly which way the off state goes} -body {
        list [loop_gain::verdict [measured past_one.dat]] [loop_gain::verdict [measured under_one.dat]]
    } -result {{off state not stable} {off state stable}}

    # INTERPOLATION
    test gain-at-log {T between two points is interpolated in log current} -body {
        format %.6f [loop_gain::gain_at [loop_gain::read_sweep [file join $cases interpolate.dat]] 1e-9]
    } -result 3.000000

    test gain-at-outside {a current outside the sweep has no T} -body {
        loop_gain::gain_at [loop_gain::read_sweep [file join $cases interpolate.dat]] 1e-11
    } -returnCodes error -result {loop_gain: 1e-11 A lies outside the sweep, 1e-10 to 1e-6 A}

    test crossing-log {T from 4 at 10 nA to 0.5 at 1 uA crosses one at 10 nA times 100^(6/7)} -body {
        set crossing [lindex [dict get [measured interpolate.dat] crossings] 0]
        list [format %.4g [lindex $crossing 0]] [lindex $crossing 1]
    } -result [list [format %.4g [expr {1e-8 * 100 ** (6.0 / 7)}]] down]

    test probe-outside {a sweep that misses 10 nA reports no T there rather than a guess} -body {
        dict get [loop_gain::measure [loop_gain::read_sweep [file join $cases interpolate.dat]] 1e-12] gain_probe
    } -result {}

    # GARBLED SWEEPS
    test garbled-word {a value that is not a number fails, naming the line} -body {
        loop_gain::read_sweep [file join $cases garbled_word.dat]
    } -returnCodes error -match glob -result {loop_gain: */garbled_word.dat line 2, returned current is not a number: 'five'}

    test garbled-column {a line with one value fails} -body {
        loop_gain::read_sweep [file join $cases missing_column.dat]
    } -returnCodes error -match glob -result {loop_gain: */missing_column.dat line 2 has 1 values, not 2: '1e-11'}

    test garbled-zero {an injected current of zero fails} -body {
        loop_gain::read_sweep [file join $cases zero_current.dat]
    } -returnCodes error -match glob -result {loop_gain: */zero_current.dat line 1: the injected current is 0.0, not a positive finite current}

    test garbled-negative {a negative returned current fails, so a sign slip never reads as a stable off state} -body {
        loop_gain::read_sweep [file join $cases negative_return.dat]
    } -returnCodes error -match glob -result {loop_gain: */negative_return.dat line 1: the returned current is -1e-12, not a positive finite current}

    test garbled-nan {a returned current of nan fails} -body {
        loop_gain::read_sweep [file join $cases nan_return.dat]
    } -returnCodes error -match glob -result {loop_gain: */nan_return.dat line 1, returned current is not a number: 'nan'}

    test garbled-repeat {one current given twice fails} -body {
        loop_gain::read_sweep [file join $cases repeated_current.dat]
    } -returnCodes error -match glob -result {loop_gain: */repeated_current.dat gives the current 1e-11 A twice}

    test garbled-one-point {a single point is no sweep} -body {
        loop_gain::read_sweep [file join $cases one_point.dat]
    } -returnCodes error -match glob -result {loop_gain: */one_point.dat holds 1 points, too few for a sweep}

    test missing-file {a sweep that is not there fails} -body {
        loop_gain::read_sweep [file join $cases nokit.dat]
    } -returnCodes error -match glob -result {loop_gain: no sweep at */nokit.dat}

    # COMMAND LINE
    test command-fails {the command exits non-zero on a garbled sweep, after a good one} -body {
        set status [catch {exec tclsh [file join $root check loop_gain.tcl] --summary \
            [file join $cases under_one.dat] [file join $cases missing_column.dat]} message]
        list $status [string match {*missing_column.dat line 2 has 1 values*} $message]
    } -result {1 1}

    test command-summary {the summary gives one row a sweep} -body {
        set text [exec tclsh [file join $root check loop_gain.tcl] --summary \
            [file join $cases past_one.dat] [file join $cases under_one.dat]]
        lrange [split $text \n] 2 end
    } -result {{| past_one | 1e-12 | 1.01 | 3.5 | down at 4.64e-07 A | not stable |} {| under_one | 1e-12 | 0.99 | 3.5 | up at 1.01e-12 A, down at 4.64e-07 A | stable |}}
}

cleanupTests
