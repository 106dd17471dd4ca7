package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwood

# SEGMENTS
test ring-count-square {a 5 um box takes ten segments a side plus corners} -body {
    llength [dogwood::ring_segments {0 0 5 5}]
} -result 44

test ring-count-pair {the box of a ten-finger pfet row} -body {
    llength [dogwood::ring_segments {0 0 25 11.5}]
} -result 150

test ring-places-square {corners and side starts of the 5 um ring} -body {
    set places [dogwood::ring_segments {0 0 5 5}]
    list [lindex $places 0] [lindex $places 11] [lindex $places 12] [lindex $places 22] [lindex $places end]
} -result {{-0.500 -0.500} {5.000 -0.500} {5.000 0.000} {5.000 5.000} {-0.500 0.000}}

test ring-places-closed {every segment touches the next one, and the last the first} -body {
    set places [dogwood::ring_segments {0 0 3 2}]
    set gaps {}
    foreach a $places b [concat [lrange $places 1 end] [lrange $places 0 0]] {
        lassign $a ax ay
        lassign $b bx by
        lappend gaps [format %.3f [expr {abs($ax - $bx) + abs($ay - $by)}]]
    }
    lsort -unique $gaps
} -result 0.500

test ring-rounded-up {a box off the segment pitch is rounded up and centred} -body {
    dogwood::ring_frame {0 0 1.2 0.7}
} -result {-0.150 -0.150 3 2}

test ring-outer {outer edge of the rounded ring} -body {
    dogwood::ring_outer {0 0 1.2 0.7}
} -result {-0.650 -0.650 1.850 1.350}

test ring-smallest {the smallest box, one grid step, takes one segment of hole} -body {
    list [dogwood::ring_frame {0 0 0.005 0.005}] [llength [dogwood::ring_segments {0 0 0.005 0.005}]]
} -result {{-0.245 -0.245 1 1} 8}

# LIMITS
test ring-zero-width {a box just below the smallest, of zero width, is refused} -body {
    dogwood::ring_frame {0 0 0 5}
} -returnCodes error -result {guard_ring: box must have x1 > x0 and y1 > y0, got '0 0 0 5'}

test ring-inverted {a box given corner last is refused} -body {
    dogwood::ring_frame {5 5 0 0}
} -returnCodes error -match glob -result {guard_ring: box must have x1 > x0*}

test ring-garbled-box {a box of three numbers names the parameter} -body {
    dogwood::ring_check {name r kind ptap box {0 0 5}}
} -returnCodes error -result {guard_ring: box must be four numbers x0 y0 x1 y1, got '0 0 5'}

test ring-text-box {a box with a word in it names the parameter} -body {
    dogwood::ring_check {name r kind ptap box {0 0 five 5}}
} -returnCodes error -match glob -result {guard_ring: box must be four numbers*}

test ring-missing-box {a ring without a box names the parameter} -body {
    dogwood::ring_check {name r kind nwell}
} -returnCodes error -result {guard_ring: box is required}

test ring-bad-kind {a ring kind other than ptap or nwell is refused} -body {
    dogwood::ring_check {name r kind ntap box {0 0 5 5}}
} -returnCodes error -result {guard_ring: kind must be one of ptap, nwell, got 'ntap'}

test ring-default-net {the net follows the kind} -body {
    list [dict get [dogwood::ring_check {name r kind ptap box {0 0 5 5}}] net] \
        [dict get [dogwood::ring_check {name r kind nwell box {0 0 5 5}}] net]
} -result {VSS VDD}

cleanupTests
