package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dogwood
source [file join $root check numbers.tcl]
source [file join $root design front_end.tcl]

# NUMBER CHECK
test numbers-require-value {a number passes through as it was given} -body {
    numbers::require y11 real 1.873745e-11
} -result 1.873745e-11

test numbers-require-inf {inf, which Tcl reads as a double, fails in the caller's name} -body {
    numbers::require measures sine -Inf
} -returnCodes error -result {measures: sine is not a number: '-Inf'}

test numbers-require-garbled {a garbled value fails} -body {
    numbers::require y11 frequency 1.0e5x
} -returnCodes error -result {y11: frequency is not a number: '1.0e5x'}

# COMPLEX NUMBERS
test numbers-divide {(1 + 2j) / (3 + 4j) is 0.44 + 0.08j, whole-number parts included} -body {
    lmap part [numbers::divide {1 2} {3 4}] {format %.6f $part}
} -result {0.440000 0.080000}

test numbers-divide-zero {a division by zero fails} -body {
    numbers::divide {1 0} {0 0}
} -returnCodes error -result {numbers: division by a zero complex number}

# LEAF DEVICES
test device-lines {each leaf's model and sizes as they end an instance line} -body {
    lmap cell {pfet5_finger nfet5_finger rhpo_segment mim_unit} {dogwood::device $cell}
} -result {{sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1} {sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2} {sky130_fd_pr__res_high_po_1p41 l=33.3} {sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03}}

# DESIGN FILE
test design-file-alone {the design file sourced on its own gives what front_end::load reads} -body {
    set plain [interp create]
    $plain eval [list source [file join $root design bridge_fe.tcl]]
    set design [$plain eval {set design}]
    interp delete $plain
    expr {$design eq [front_end::load]}
} -result 1

cleanupTests
