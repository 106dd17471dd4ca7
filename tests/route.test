package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dogwood
set cases [file join $root tests cases route]

# PORTS OF A CELL
test ports-run {a strap split into strips by a via is read as one run from end to end} -body {
    dict get [dogwood::cell_ports [file join $cases strap.mag]] OUT
} -result {{metal2 0.0 1.5 5.0 2.8}}

test ports-piece {a short piece stays its own size} -body {
    dict get [dogwood::cell_ports [file join $cases strap.mag]] PIECE
} -result {{metal2 10.0 1.5 10.6 2.5}}

test ports-box {the bounding box takes in every layer} -body {
    dict get [dogwood::cell_ports [file join $cases strap.mag]] ""
} -result {0.0 0.0 10.6 2.8}

test ports-label-only {a label that is not a port is left out} -body {
    dict exists [dogwood::cell_ports [file join $cases strap.mag]] NOTAPORT
} -result 0

test ports-none {a cell with no port fails} -body {
    dogwood::cell_ports [file join $cases noport.mag]
} -returnCodes error -match glob -result {cell_ports: */noport.mag has no port label}

test ports-layer {a port on a metal routing does not reach fails} -body {
    dogwood::cell_ports [file join $cases highport.mag]
} -returnCodes error -match glob -result {cell_ports: */highport.mag: port TOP is on metal5, which routing does not reach}

test ports-missing {a cell that is not there fails} -body {
    dogwood::cell_ports [file join $cases nokit.mag]
} -returnCodes error -match glob -result {cell_ports: no cell at */nokit.mag}

# PLACING
test move-plain {a rectangle moves with its cell} -body {
    dogwood::move_rect {1 2 3 4} 10 20 0
} -result {11.000 22.000 13.000 24.000}

test move-flipped {a flipped cell mirrors x about its origin} -body {
    dogwood::move_rect {1 2 3 4} 10 20 1
} -result {7.000 22.000 9.000 24.000}

test port-run-layer {a net's run on a layer it lacks fails} -body {
    dogwood::port_run [dogwood::cell_ports [file join $cases strap.mag]] VSS metal2
} -returnCodes error -result {port_run: port VSS has no run on metal2}

# TAPS, LANES AND CROSSINGS
proc both {net} {
    expr {$net in {VSS} ? {left right} : $net eq "OUT" ? "left" : "right"}
}

test taps-long {a long run is tapped near its end on its side; a short piece exits} -body {
    set ports [dogwood::cell_ports [file join $cases strap.mag]]
    lsort -index 0 [dogwood::route_taps [dict remove $ports VSS] both 1.0]
} -result {{OUT left 1.000 2.150 0.800 0.800 metal2 {}} {PIECE right 10.300 2.000 0.600 0.800 metal2 top}}

test taps-short-both {a short run of a net with two spines goes to the nearer side only} -body {
    set ports [dict create "" {0 0 20 10} VSS {{metal2 15 1 15.6 1.5}}]
    dogwood::route_taps $ports both 1.0
} -result {{VSS right 15.300 1.250 0.600 0.800 metal2 bottom}}

test lanes-order {the exit nearest its spine takes the nearest lane, in both orders} -body {
    set taps {{A right 5 0 0.6 0.8 metal2 top} {B right 9 0 0.6 0.8 metal2 top} {C left 2 0 0.6 0.8 metal2 top}}
    list [dogwood::exit_lanes $taps top] [dogwood::exit_lanes [lreverse $taps] top]
} -result {{C {left 1} B {right 1} A {right 2}} {C {left 1} B {right 1} A {right 2}}}

test lanes-depth {the depth is the deepest lane of either side} -body {
    dogwood::lane_depth {C {left 1} B {right 1} A {right 2}}
} -result 2

test crossing-found {a tap that passes over another net's via at its height fails} -body {
    set places {right {A 20 B 20}}
    dogwood::tap_crossings {{A right 5 1.0 0.8 0.8} {B right 10 1.5 0.8 0.8}} $places
} -returnCodes error -result {tap_crossings: the tap of A at y 1.0 passes over the via of B at x 10}

test crossing-clear {the same taps 1 um further apart in height pass} -body {
    set places {right {A 20 B 20}}
    dogwood::tap_crossings {{A right 5 1.0 0.8 0.8} {B right 10 2.0 0.8 0.8}} $places
} -result {}

test wire-bent {a wire piece that is neither horizontal nor vertical fails} -body {
    dogwood::wire metal3 0.5 {{0 0} {1 1}}
} -returnCodes error -result {wire: the piece from 0 0 to 1 1 is not horizontal or vertical}

test stack-down {a stack from a higher metal down fails} -body {
    dogwood::via_stack metal3 metal2 0 0
} -returnCodes error -result {via_stack: no stack from metal3 up to metal2}

cleanupTests
