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
} -returnCodes error -match glob -result {cell_ports: */highport.mag: port GATE is on poly, which routing does not reach}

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

test taps-long {a long run is tapped near its end on its side; beside a short piece both exit} -body {
    set ports [dogwood::cell_ports [file join $cases strap.mag]]
    lsort -index 0 [dogwood::route_taps [dict remove $ports VSS] both 1.0]
} -result {{OUT left 1.000 2.150 0.800 0.800 metal2 top} {PIECE right 10.300 2.000 0.600 0.800 metal2 top}}

test taps-long-alone {a cell of long runs only keeps its taps inside, with no exit} -body {
    set ports [dict create "" {0 0 20 10} OUT {{metal2 0 1 20 2}}]
    dogwood::route_taps $ports both 1.0
} -result {{OUT left 1.000 1.500 0.800 0.800 metal2 {}}}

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

set box {0 0 30 10}
set places {left {A -20 B -20} right {A 40 B 40}}

test crossing-found {a tap that passes over another net's via fails} -body {
    dogwood::tap_crossings {{A right 5 1.0 0.8 0.8 metal2 {}} {B right 10 1.5 0.8 0.8 metal2 {}}} $places $box
} -returnCodes error -result {tap_crossings: the taps of A at 5 1.0 and B at 10 1.5 come closer than 0.3 um}

test crossing-past {a via 0.275 um from a tap fails, in either order} -body {
    set taps {{A right 5 1.0 0.8 0.8 metal2 {}} {B right 10 1.95 0.8 0.8 metal2 {}}}
    list [catch {dogwood::tap_crossings $taps $places $box}] [catch {dogwood::tap_crossings [lreverse $taps] $places $box}]
} -result {1 1}

test crossing-clear {a via 0.325 um from a tap passes, in either order} -body {
    set taps {{A right 5 1.0 0.8 0.8 metal2 {}} {B right 10 2.05 0.8 0.8 metal2 {}}}
    list [catch {dogwood::tap_crossings $taps $places $box}] [catch {dogwood::tap_crossings [lreverse $taps] $places $box}]
} -result {0 0}

test crossing-behind {a tap that leaves away from a via does not meet it} -body {
    dogwood::tap_crossings {{A left 5 1.0 0.8 0.8 metal2 {}} {B right 10 1.5 0.8 0.8 metal2 {}}} $places $box
} -result {}

test crossing-exit {an exit down past another net's via fails} -body {
    dogwood::tap_crossings {{A left 5 8.0 0.6 0.8 metal2 bottom} {B right 5.2 3.0 0.8 0.8 metal2 top}} $places $box
} -returnCodes error -match glob -result {tap_crossings: the taps of A at 5 8.0 and B at 5.2 3.0 come closer than 0.3 um}

test crossing-exit-unknown {an exit that is neither top nor bottom fails} -body {
    dogwood::tap_boxes {A left 5 8.0 0.6 0.8 metal2 sideways} $places $box
} -returnCodes error -result {tap_boxes: unknown exit 'sideways'}

# SPINES
proc same {net} {
    return $net
}

test spines-share {nets whose spines do not overlap in height share a track} -body {
    set reach {{left A} {0 10} {left B} {20 30} {left C} {5 25}}
    dogwood::spine_places 10 $reach {A B C} {} 3 2 2 same
} -result {left {A -13.000 B -13.000 C -15.000} right {A 13.000 B 13.000 C 15.000}}

test spines-apart {nets whose spines overlap take a track each, in the order given} -body {
    set reach {{left A} {0 10} {left B} {9 30}}
    list [dogwood::spine_places 10 $reach {A B} {} 3 2 2 same] [dogwood::spine_places 10 $reach {B A} {} 3 2 2 same]
} -result {{left {A -13.000 B -15.000} right {A 13.000 B 15.000}} {left {B -13.000 A -15.000} right {B 13.000 A 15.000}}}

test spines-rails {the rails take the places beyond the last track} -body {
    set reach {{left A} {0 10} {left VSS} {0 40} {right VSS} {0 40}}
    dogwood::spine_places 10 $reach {A} {VSS} 3 2 2 same
} -result {left {A -13.000 VSS -15.000} right {A 13.000 VSS 15.000}}

test spines-unknown {a net that the order does not name fails} -body {
    dogwood::spine_places 10 {{left D} {0 10}} {A} {} 3 2 2 same
} -returnCodes error -result {spine_places: net D has no place in the spine order}

test joined-found {a net reached on both sides by one cell is joined} -body {
    dogwood::sides_joined {{{A left} {A right}} {{A left}}}
} -result {}

test joined-apart {a net reached on the left by one cell and the right by another fails} -body {
    dogwood::sides_joined {{{A left}} {{A right}}}
} -returnCodes error -result {sides_joined: the spines of A on the two sides are not joined by any cell}

test wire-bent {a wire piece that is neither horizontal nor vertical fails} -body {
    dogwood::wire metal3 0.5 {{0 0} {1 1}}
} -returnCodes error -result {wire: the piece from 0 0 to 1 1 is not horizontal or vertical}

test stack-down {a stack from a higher metal down fails} -body {
    dogwood::via_stack metal3 metal2 0 0
} -returnCodes error -result {via_stack: no stack from metal3 up to metal2}

cleanupTests
