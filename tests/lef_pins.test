package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check lef_pins.tcl]
set cases [file join $root tests cases lef]
set ports {A B C Y VDD VSS}

proc case {name} {
    file join $::cases $name.lef
}

# Lines of the named rule, and the verdict, for the macro cell of a case.
proc judged {name {rule edge} {expected ""}} {
    if {$expected eq ""} {
        set expected $::ports
    }
    lassign [lef_pins::run [case $name] cell $expected] lines passed
    list [lsearch -all -inline $lines "* $rule *"] $passed
}

# The command line as a user runs it: exit status and output.
proc run {args} {
    set status [catch {exec tclsh [file join $::root check lef_pins.tcl] {*}$args 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

# KNOWN ANSWER
test lef_pins-known {every signal pin of the case touches its own edge, with ORIGIN 2 3 and SIZE 10 by 8} -body {
    judged cell
} -result {{{PASS edge cell A: met4 on the top edge} {PASS edge cell B: met3 on the left edge} {PASS edge cell C: met2 on the bottom edge} {PASS edge cell Y: met4 on the right edge}} 1}

test lef_pins-read {origin, size, pins in file order, and each pin's direction, use and rects in nm} -body {
    set macro [dict get [lef_pins::read_lef [case cell]] cell]
    list [dict get $macro origin] [dict get $macro size] [dict keys [dict get $macro pins]] \
        [dict get $macro pins Y direction] [dict get $macro pins VSS use] [dict get $macro pins B rects]
} -result {{2.000 3.000} {10.000 8.000} {A B C Y VDD VSS} OUTPUT GROUND {{met3 -2000 0 -1000 500}}}

test lef_pins-power-inside {a power pin inside the box is not held to an edge} -body {
    lassign [lef_pins::run [case cell] cell $ports] lines passed
    list [lsearch -all -inline $lines "* edge cell VDD*"] $passed
} -result {{} 1}

# ONE GRID STEP INSIDE, EACH EDGE
test lef_pins-inside-top {a pin 5 nm under the top edge fails} -body {
    judged inside_top
} -result {{{FAIL edge cell A: its met4 RECT lies 0.005 um inside the top edge} {PASS edge cell B: met3 on the left edge} {PASS edge cell C: met2 on the bottom edge} {PASS edge cell Y: met4 on the right edge}} 0}

test lef_pins-inside-left {a pin 5 nm in from the left edge fails} -body {
    lindex [judged inside_left] 0 1
} -result {FAIL edge cell B: its met3 RECT lies 0.005 um inside the left edge}

test lef_pins-inside-bottom {a pin 5 nm over the bottom edge fails} -body {
    lindex [judged inside_bottom] 0 2
} -result {FAIL edge cell C: its met2 RECT lies 0.005 um inside the bottom edge}

test lef_pins-inside-right {a pin 5 nm in from the right edge fails} -body {
    lindex [judged inside_right] 0 3
} -result {FAIL edge cell Y: its met4 RECT lies 0.005 um inside the right edge}

test lef_pins-outside {a pin 5 nm past the right edge lies outside the SIZE box and fails} -body {
    lindex [judged outside] 0 3
} -result {FAIL edge cell Y: met4 RECT 7.000 1.000 8.005 2.000 lies outside the SIZE box}

# BOTH ORDERS
test lef_pins-touching-first {of two rects the one on the edge counts, given first} -body {
    lindex [judged touching_first] 0 0
} -result {PASS edge cell A: met4 on the top edge}

test lef_pins-touching-last {of two rects the one on the edge counts, given last} -body {
    lindex [judged touching_last] 0 0
} -result {PASS edge cell A: met4 on the top edge}

test lef_pins-nearer-first {with no rect on the edge the nearer is named, given first} -body {
    lindex [judged nearer_first] 0 0
} -result {FAIL edge cell A: none of its 2 RECTs reaches the SIZE box, the nearest (met4) lies 0.010 um inside the top edge}

test lef_pins-nearer-last {with no rect on the edge the nearer is named, given last} -body {
    lindex [judged nearer_last] 0 0
} -result {FAIL edge cell A: none of its 2 RECTs reaches the SIZE box, the nearest (met4) lies 0.010 um inside the top edge}

test lef_pins-two-ports {a pin's rects in two PORTs are read together} -body {
    lindex [judged two_ports] 0 0
} -result {PASS edge cell A: met4 on the top edge}

test lef_pins-macro-first {the macro is picked by name, the one wanted coming first} -body {
    list [lindex [lef_pins::run [case macros_first] cell $ports] 1] [lindex [lef_pins::run [case macros_first] other $ports] 1]
} -result {1 0}

test lef_pins-macro-last {the macro is picked by name, the one wanted coming last} -body {
    list [lindex [lef_pins::run [case macros_last] cell $ports] 1] [lindex [lef_pins::run [case macros_last] other $ports] 1]
} -result {1 0}

# PORTS AND KINDS
test lef_pins-missing-pin {a port of the schematic with no PIN fails} -body {
    judged cell ports {A B C D Y VDD VSS}
} -result {{{FAIL ports cell: no PIN for D}} 0}

test lef_pins-extra-pin {a PIN that is no port fails} -body {
    judged cell ports {A B Y VDD VSS}
} -result {{{FAIL ports cell: PIN C is no port}} 0}

test lef_pins-case {SPICE names match the PINs in any case} -body {
    lindex [judged cell ports {a b c y vdd vss}] 1
} -result 1

test lef_pins-no-use {a pin without USE fails the kinds rule, and is still held to its edge} -body {
    list [lindex [judged no_use kinds] 0] [lindex [judged no_use] 0 0]
} -result {{{FAIL kinds cell: A without DIRECTION or USE}} {PASS edge cell A: met4 on the top edge}}

test lef_pins-no-direction {a pin without DIRECTION fails} -body {
    judged no_direction kinds
} -result {{{FAIL kinds cell: Y without DIRECTION or USE}} 0}

test lef_pins-polygon {a signal pin drawn only as a POLYGON cannot be judged, which fails} -body {
    lindex [judged polygon] 0 0
} -result {FAIL edge cell A: no RECT, only POLYGON, which is not read}

test lef_pins-power-only {a macro with no signal pin gives the edge rule nothing to judge, which fails} -body {
    judged power_only edge {VDD VSS}
} -result {{{FAIL edge cell: no signal pin to judge}} 0}

# SCHEMATIC PORTS
test lef_pins-subckt {the ports of the named subcircuit, continuation lines joined and parameters left out} -body {
    list [lef_pins::subckt_ports [file join $cases cell.spice] cell] [lef_pins::subckt_ports [file join $cases cell.spice] OTHER]
} -result {{A B C Y VDD VSS} {A B}}

test lef_pins-subckt-absent {a netlist without the subcircuit fails} -body {
    lef_pins::subckt_ports [file join $cases cell.spice] amp
} -returnCodes error -match glob -result {*cell.spice has no .subckt amp}

test lef_pins-subckt-missing {a missing netlist fails} -body {
    lef_pins::subckt_ports [file join $cases absent.spice] cell
} -returnCodes error -match glob -result {no netlist at *absent.spice}

# MISSING AND GARBLED INPUTS
test lef_pins-missing {a missing LEF fails} -body {
    lef_pins::run [case absent] cell $ports
} -returnCodes error -match glob -result {no LEF at *absent.lef}

test lef_pins-empty {an empty file holds no MACRO, which fails} -body {
    lef_pins::run [case empty] cell $ports
} -returnCodes error -match glob -result {*empty.lef: no MACRO}

test lef_pins-not-lef {a file that is not LEF fails on its first word} -body {
    lef_pins::run [case not_lef] cell $ports
} -returnCodes error -match glob -result {*not_lef.lef: 'magic' is not a LEF statement read here}

test lef_pins-cut {a file cut off inside a PIN fails} -body {
    lef_pins::run [case cut] cell $ports
} -returnCodes error -match glob -result {*cut.lef: the statement 'USE SIG' has no ';'}

test lef_pins-no-end {a file cut off after its last MACRO, before END LIBRARY, fails} -body {
    lef_pins::run [case no_end] cell $ports
} -returnCodes error -match glob -result {*no_end.lef: no END LIBRARY, the file is cut off}

test lef_pins-no-size {a macro without SIZE fails} -body {
    lef_pins::run [case no_size] cell $ports
} -returnCodes error -result {MACRO cell has no SIZE}

test lef_pins-size-word {a SIZE that is not a number fails} -body {
    lef_pins::run [case size_word] cell $ports
} -returnCodes error -match glob -result {*size_word.lef: MACRO cell: SIZE: 'eight' is not a number}

test lef_pins-rect-three {a RECT of three numbers fails} -body {
    lef_pins::run [case rect_three] cell $ports
} -returnCodes error -match glob -result {*rect_three.lef: PIN A: RECT '0.000 4.000 1.000' is not two corners}

test lef_pins-no-semicolon {a RECT without its semicolon runs into the next statements and fails} -body {
    lef_pins::run [case no_semicolon] cell $ports
} -returnCodes error -match glob -result {*no_semicolon.lef: PIN A: RECT * is not two corners}

test lef_pins-flat-rect {a RECT of no area fails} -body {
    lef_pins::run [case flat_rect] cell $ports
} -returnCodes error -match glob -result {*flat_rect.lef: PIN A: RECT '0.000 5.000 1.000 5.000' has no area}

test lef_pins-wrong-end {a PIN closed under another name fails} -body {
    lef_pins::run [case wrong_end] cell $ports
} -returnCodes error -match glob -result {*wrong_end.lef: PIN A is closed by END B}

test lef_pins-twice {a PIN given twice fails} -body {
    lef_pins::run [case twice] cell $ports
} -returnCodes error -match glob -result {*twice.lef: MACRO cell: PIN A is given twice}

test lef_pins-no-macro {a file without the macro wanted fails} -body {
    lef_pins::run [case cell] amp $ports
} -returnCodes error -match glob -result {*cell.lef has no MACRO amp, only cell}

# COMMAND LINE
test lef_pins-cli-pass {the macro named as the file, against the netlist's ports: a line a rule and pin, then PASS} -body {
    run -spice [file join $cases cell.spice] [case cell]
} -result {0 {PASS ports cell: 6 PINs, the ports A B C Y VDD VSS
PASS kinds cell: A input signal, B input signal, C inout signal, Y output signal, VDD inout power, VSS inout ground
PASS edge cell A: met4 on the top edge
PASS edge cell B: met3 on the left edge
PASS edge cell C: met2 on the bottom edge
PASS edge cell Y: met4 on the right edge
PASS}}

test lef_pins-cli-fail {a pin inside the box exits 1 on FAIL} -body {
    lassign [run -cell cell -pins $ports [case inside_top]] status output
    list $status [lsearch -inline [split $output \n] "FAIL edge*"] [lindex [split $output \n] end]
} -result {1 {FAIL edge cell A: its met4 RECT lies 0.005 um inside the top edge} FAIL}

test lef_pins-cli-garbled {a garbled LEF exits 1 on FAIL with no figures} -body {
    run -cell cell -pins $ports [case rect_three]
} -match glob -result {1 {FAIL lef_pins: *rect_three.lef: PIN A: RECT '0.000 4.000 1.000' is not two corners
FAIL}}

test lef_pins-cli-both {-spice and -pins together fail with the usage} -body {
    run -spice [file join $cases cell.spice] -pins $ports [case cell]
} -match glob -result {1 {FAIL lef_pins: one LEF and one of -spice and -pins*usage:*}}

test lef_pins-cli-neither {no expected ports fails with the usage} -body {
    lindex [run [case cell]] 0
} -result 1

test lef_pins-cli-option {an unknown option fails} -body {
    lindex [run -ports $ports [case cell]] 0
} -result 1

# COMMITTED VIEWS
# The views against the schematics that make test builds.
foreach cell {fe_amp bridge_fe} {
    test lef_pins-view-$cell "views/$cell.lef: every signal pin on the boundary, every port pinned" -body {
        lindex [lef_pins::run [file join $root views $cell.lef] $cell \
            [lef_pins::subckt_ports [file join $root build spice $cell.spice] $cell]] 1
    } -result 1
}

cleanupTests
