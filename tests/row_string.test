package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwood

proc devices {text} {
    lsearch -all -inline -regexp [split $text \n] {^X}
}

# Heads tied to each net of a string, as {row column side}.
proc string_heads {layout} {
    set heads [dict create]
    foreach piece [dict get $layout pieces] {
        lassign $piece row side - - net - columns
        foreach column $columns {
            dict lappend heads $net [list $row $column $side]
        }
    }
    return $heads
}

# Faults of a series chain: each inner node joins exactly the segments before and
# after it, the ports hold the first and the last, and every segment has one head
# on each side.
proc chain_faults {layout ports} {
    set heads [string_heads $layout]
    set segments [dict get $layout segments]
    set faults {}
    set nets [list [dict get $ports start]]
    for {set k 1} {$k < [llength $segments]} {incr k} {
        lappend nets R_$k
    }
    lappend nets [dict get $ports end]
    set index 0
    foreach net $nets {
        set expected [lrange $segments [expr {max(0, $index - 1)}] [expr {min($index, [llength $segments] - 1)}]]
        if {![dict exists $heads $net]} {
            lappend faults "$net ties no head"
            incr index
            continue
        }
        set tied [lsort -unique [lmap head [dict get $heads $net] {lrange $head 0 1}]]
        if {$tied ne [lsort $expected]} {
            lappend faults "$net ties $tied"
        }
        incr index
    }
    foreach segment $segments {
        set sides {}
        dict for {net list} $heads {
            foreach head $list {
                if {[lrange $head 0 1] eq $segment} {
                    lappend sides [lindex $head 2]
                }
            }
        }
        if {[lsort $sides] ne {bottom top}} {
            lappend faults "segment $segment has heads $sides"
        }
    }
    if {[dict size $heads] != [llength $nets]} {
        lappend faults "[dict size $heads] nets for [llength $nets] nodes"
    }
    return $faults
}

# DEVICE ROW
foreach {fingers rows} {1 1 4 1 8 2 6 2 40 4} {
    set tag ${fingers}x$rows
    set slots [dogwood::row_slots $fingers $rows]

    test row-dummies-$tag "a dummy at each row end and nowhere else, $fingers fingers over $rows rows" -body {
        lmap row $slots {lsearch -all $row D}
    } -result [lrepeat $rows [list 0 [expr {$fingers / $rows + 1}]]]

    test row-counts-$tag "$fingers fingers split evenly over $rows rows" -body {
        list [llength $slots] [lsort -unique [lmap row $slots {llength [lsearch -all $row M]}]]
    } -result [list $rows [expr {$fingers / $rows}]]
}

test row-places {fingers abut at the leaf pitch, the right half flipped} -body {
    set p [dogwood::row_check {name r kind n fingers 4 rows 2}]
    lmap device [dogwood::row_devices $p] {
        list [dict get $device x] [dict get $device y] [dict get $device flipped] [dict get $device token]
    }
} -result {{0.000 0.000 0 D} {3.500 0.000 0 M} {7.000 0.000 1 M} {10.500 0.000 1 D} {0.000 6.500 0 D} {3.500 6.500 0 M} {7.000 6.500 1 M} {10.500 6.500 1 D}}

set diode {name mp1 kind p fingers 4 ports {gate PG drain PG source VDD body VDD}}
set well {name mp2 kind p fingers 16 rows 2 ports {gate PG drain NG source S2 body S2}}
set plain {name m kind n fingers 2 ports {gate G drain D source S body VSS}}
set diode_source {name m kind n fingers 2 ports {gate G drain G source S body VSS}}

test row-strapped {a diode's drain and a source on the body net take no strap of their own} -body {
    lmap parameters [list $plain $diode_source $well $diode] {dogwood::row_strapped [dogwood::row_check $parameters]}
} -result {{gate drain source body} {gate source body} {gate drain body} {gate body}}

test row-risers {risers left to right, the gate's in the middle} -body {
    lmap parameters [list $plain $diode_source $well $diode] {dogwood::row_risers [dogwood::row_check $parameters]}
} -result {{drain gate source} {gate source} {drain gate} gate}

test row-ties {a diode ties its gate to its drain, a dummy to its source} -body {
    set p [dogwood::row_check $diode]
    lsort -unique [lmap device [dogwood::row_devices $p] {list [dict get $device token] [dict get $device tie]}]
} -result {{D source} {M drain}}

test row-plain-ties {a finger that is not a diode has no tie} -body {
    set p [dogwood::row_check $plain]
    lsort -unique [lmap device [dogwood::row_devices $p] {list [dict get $device token] [dict get $device tie]}]
} -result {{D source} {M {}}}

test row-straps-apart {straps of a row of three roles stay apart and inside the leaf} -body {
    set faults 0
    foreach kind {p n} {
        set p [dogwood::row_check [list name r kind $kind ports {gate G drain D source S body B}]]
        set straps [lsort -real -index 1 [dogwood::row_straps $p]]
        set height [dogwood::leaf [dict get $p leaf] height]
        for {set k 0} {$k < [llength $straps]} {incr k} {
            lassign [lindex $straps $k] - y0 y1
            if {$y0 < 0 || $y1 > $height} {
                incr faults
            }
            if {$k > 0 && $y0 - [lindex $straps $k-1 2] < 0.14} {
                incr faults
            }
        }
    }
    set faults
} -result 0

test row-netlist-diode {MP1: four diode fingers on PG and two dummies on VDD} -body {
    set text [dogwood::row_netlist $diode]
    list [lindex [split $text \n] 0] [lsort -unique [lmap line [devices $text] {lrange $line 1 4}]] \
        [llength [devices $text]]
} -result {{.subckt mp1 PG VDD} {{PG PG VDD VDD} {VDD VDD VDD VDD}} 6}

test row-netlist-well {MP2: sixteen fingers with the source and the well on S2} -body {
    set text [dogwood::row_netlist $well]
    list [lindex [split $text \n] 0] [llength [lsearch -all -regexp [devices $text] {^XM_\d+ NG PG S2 S2 }]] \
        [llength [lsearch -all -regexp [devices $text] {^XD_\d+ S2 S2 S2 S2 }]]
} -result {{.subckt mp2 PG NG S2} 16 4}

test row-netlist-ports {ports in role order gate, drain, source, body, each net once} -body {
    lindex [split [dogwood::row_netlist $plain] \n] 0
} -result {.subckt m G D S VSS}

test row-netlist-sizes {every finger is the leaf's thick-oxide nfet, with no m=} -body {
    set text [dogwood::row_netlist $plain]
    list [lsort -unique [lmap line [devices $text] {lrange $line 5 end}]] [regexp {\sm=} $text]
} -result {{{sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2}} 0}

test row-dispatch {netlist_of reaches the row's writer} -body {
    expr {[dogwood::netlist_of device_row $diode] eq [dogwood::row_netlist $diode]}
} -result 1

test row-default-body {an n row defaults its body to VSS, a p row to VDD} -body {
    list [dict get [dogwood::row_check {name r kind n}] ports body] \
        [dict get [dogwood::row_check {name r kind p}] ports body]
} -result {VSS VDD}

# Limits and refusals
test row-uneven {five fingers do not split over two rows} -body {
    dogwood::row_check {name r fingers 5 rows 2}
} -returnCodes error -result {device_row: fingers 5 do not split evenly over rows 2}

test row-past-split {six fingers over four rows is just past an even split} -body {
    dogwood::row_check {name r fingers 6 rows 4}
} -returnCodes error -result {device_row: fingers 6 do not split evenly over rows 4}

test row-even-split {eight fingers over four rows is accepted} -body {
    llength [dogwood::row_slots 8 4]
} -result 4

test row-drain-source {drain and source on one net} -body {
    dogwood::row_check {name r ports {drain X source X}}
} -returnCodes error -result {device_row: ports puts drain and source on one net 'X'}

test row-gate-source {gate and source on one net} -body {
    dogwood::row_check {name r ports {gate X source X}}
} -returnCodes error -result {device_row: ports puts gate and source on one net 'X'}

test row-gate-body {gate on the body net} -body {
    dogwood::row_check {name r kind n ports {gate VSS}}
} -returnCodes error -result {device_row: ports puts gate and body on one net 'VSS'}

test row-drain-body {drain on the body net} -body {
    dogwood::row_check {name r kind p ports {drain VDD}}
} -returnCodes error -result {device_row: ports puts drain and body on one net 'VDD'}

test row-unknown-role {a port role the row does not have} -body {
    dogwood::row_check {name r ports {collector C}}
} -returnCodes error -result {device_row: ports has an unknown role 'collector' (roles: gate, drain, source, body)}

test row-garbled-fingers {a finger count that is not a number names the parameter} -body {
    dogwood::row_check {name r fingers four}
} -returnCodes error -result {device_row: fingers must be a whole number of at least 1, got 'four'}

test row-zero-rows {no rows} -body {
    dogwood::row_check {name r rows 0}
} -returnCodes error -result {device_row: rows must be a whole number of at least 1, got '0'}

test row-bad-kind {a kind other than p or n} -body {
    dogwood::row_check {name r kind q}
} -returnCodes error -result {device_row: kind must be one of p, n, got 'q'}

test row-missing-name {a row without a name} -body {
    dogwood::row_check {kind p}
} -returnCodes error -result {device_row: name is required}

test row-odd-ports {a ports list of odd length} -body {
    dogwood::row_check {name r ports {gate}}
} -returnCodes error -match glob -result {device_row: ports must be role name pairs*}

test row-wrong-kit {a kit the leaves are not drawn for} -body {
    dogwood::row_netlist $diode nokit
} -returnCodes error -match glob -result {netlist: kit 'nokit'*}

# RESISTOR STRING
foreach {segments rows} {1 1 18 1 8 2 6 2 9 3 12 3 80 4} {
    set tag ${segments}x$rows
    set p [dogwood::string_check [list name s segments $segments rows $rows ports {start VDD end X}]]
    set layout [dogwood::string_layout $p]

    test string-chain-$tag "one series chain from VDD to X, $segments segments over $rows rows" -body {
        chain_faults $layout [dict get $p ports]
    } -result {}

    test string-columns-$tag "live segments between the dummy columns, $segments over $rows rows" -body {
        set columns [lsort -integer -unique [lmap segment [dict get $layout segments] {lindex $segment 1}]]
        list [dict get $layout columns] [lindex $columns 0] [lindex $columns end] [llength [dict get $layout segments]]
    } -result [list [expr {$segments / $rows + 2}] 1 [expr {$segments / $rows}] $segments]
}

test string-chain-broken {a link moved one segment over is found} -body {
    set p [dogwood::string_check {name s segments 8 rows 2 ports {start VDD end X}}]
    set layout [dogwood::string_layout $p]
    set pieces [dict get $layout pieces]
    set index [lsearch -index 4 $pieces R_2]
    dict set layout pieces [lreplace $pieces $index $index [lreplace [lindex $pieces $index] 6 6 {3 4}]]
    chain_faults $layout [dict get $p ports]
} -result {{R_2 ties {0 3} {0 4}} {segment 0 2 has heads top} {segment 0 4 has heads bottom top bottom}}

test string-order {the chain runs right in the first row and back in the second} -body {
    dict get [dogwood::string_layout [dogwood::string_check {name s segments 8 rows 2}]] segments
} -result {{0 1} {0 2} {0 3} {0 4} {1 4} {1 3} {1 2} {1 1}}

test string-riser {an even count a row leaves by a bottom head, so a riser joins the rows} -body {
    set layout [dogwood::string_layout [dogwood::string_check {name s segments 8 rows 2}]]
    list [llength [dict get $layout bridges]] [dict get $layout risers]
} -result {0 {{10.850 11.650 {{0 bottom} {1 bottom}}}}}

test string-bridge {an odd count a row leaves by a top head, so a metal2 bridge joins the rows} -body {
    set layout [dogwood::string_layout [dogwood::string_check {name s segments 6 rows 2}]]
    list [dict get $layout bridges] [llength [dict get $layout risers]]
} -result {{{8.450 9.050 0}} 0}

test string-risers-alternate {risers of a snake alternate ends} -body {
    set layout [dogwood::string_layout [dogwood::string_check {name s segments 80 rows 4}]]
    lmap riser [dict get $layout risers] {lrange $riser 0 1}
} -result {{50.850 51.650} {3.350 4.150} {50.850 51.650}}

# Every landing must sit on metal2 of its track, with via2.4a surround along it.
proc landing_faults {layout} {
    set faults {}
    set surround [expr {([dogwood::rule landing] - [dogwood::rule riser]) / 2}]
    foreach riser [dict get $layout risers] {
        lassign $riser x0 x1 landings
        foreach landing $landings {
            lassign $landing row side
            set found 0
            foreach piece [dict get $layout pieces] {
                lassign $piece prow pside px0 px1
                if {$prow == $row && $pside eq $side && $px0 <= $x0 - $surround + 1e-9
                        && $px1 >= $x1 + $surround - 1e-9} {
                    set found 1
                }
            }
            if {!$found} {
                lappend faults $landing
            }
        }
    }
    return $faults
}

test string-landings-series {riser landings of a snake lie on their pieces} -body {
    landing_faults [dogwood::string_layout [dogwood::string_check {name s segments 80 rows 4}]]
} -result {}

test string-landings-parallel {riser landings of a parallel string lie on their pieces} -body {
    set layout [dogwood::string_layout [dogwood::string_check {name s segments 3 mode parallel rows 3}]]
    list [llength [dict get $layout risers]] [landing_faults $layout]
} -result {2 {}}

test string-landing-off {a landing moved off its piece is found} -body {
    set layout [dogwood::string_layout [dogwood::string_check {name s segments 8 rows 2}]]
    dict set layout risers {{5.000 5.800 {{0 bottom} {1 bottom}}}}
    landing_faults $layout
} -result {{0 bottom} {1 bottom}}

test string-pieces-apart {pieces of two nets on one track never come within 1 um} -body {
    set touching 0
    foreach parameters {{segments 80 rows 4} {segments 9 rows 3} {segments 18}} {
        set layout [dogwood::string_layout [dogwood::string_check [concat name s $parameters]]]
        foreach a [dict get $layout pieces] {
            foreach b [dict get $layout pieces] {
                if {[lindex $a 4] ne [lindex $b 4] && [lrange $a 0 1] eq [lrange $b 0 1]
                        && [lindex $a 2] < [lindex $b 3] + 1 && [lindex $b 2] < [lindex $a 3] + 1} {
                    incr touching
                }
            }
        }
    }
    set touching
} -result 0

test string-parallel-heads {in parallel every bottom head is on start and every top head on end} -body {
    set p [dogwood::string_check {name s segments 6 mode parallel rows 2 ports {start T2A end T2B}}]
    set heads [string_heads [dogwood::string_layout $p]]
    list [lsort -unique [lmap head [dict get $heads T2A] {lindex $head 2}]] [llength [dict get $heads T2A]] \
        [lsort -unique [lmap head [dict get $heads T2B] {lindex $head 2}]] [llength [dict get $heads T2B]] \
        [dict size $heads]
} -result {bottom 6 top 6 2}

test string-netlist-series {RB: 18 segments in series from VDD to S2 and two dummies} -body {
    set text [dogwood::string_netlist {name rb segments 18 ports {start VDD end S2 body VSS}}]
    set lines [devices $text]
    list [lindex [split $text \n] 0] [lindex $lines 0] [lindex $lines 17] \
        [llength [lsearch -all -regexp $lines {^XR\d+ }]] [llength [lsearch -all -regexp $lines {^XRD\d+ VSS VSS VSS }]]
} -result {{.subckt rb VDD S2 VSS} {XR1 VDD R_1 VSS sky130_fd_pr__res_high_po_1p41 l=33.3} {XR18 R_17 S2 VSS sky130_fd_pr__res_high_po_1p41 l=33.3} 18 2}

test string-netlist-chain {each node of the series netlist joins two segments} -body {
    set uses [dict create]
    foreach line [devices [dogwood::string_netlist {name rs segments 80 rows 4 ports {start VDD end X}}]] {
        if {[string match XRD* $line]} continue
        dict incr uses [lindex $line 1]
        dict incr uses [lindex $line 2]
    }
    list [dict get $uses VDD] [dict get $uses X] [lsort -unique [dict values [dict remove $uses VDD X]]] [dict size $uses]
} -result {1 1 2 81}

test string-netlist-parallel {RDEG: five segments between T2A and T2B and two dummies} -body {
    set text [dogwood::string_netlist {name rdeg segments 5 mode parallel ports {start T2A end T2B}}]
    list [lindex [split $text \n] 0] [lsort -unique [lmap line [devices $text] {lrange $line 1 3}]] \
        [llength [devices $text]] [regexp {\sm=} $text]
} -result {{.subckt rdeg T2A T2B VSS} {{T2A T2B VSS} {VSS VSS VSS}} 7 0}

test string-netlist-dummies {two dummies a row} -body {
    llength [lsearch -all -regexp [devices [dogwood::string_netlist {name s segments 80 rows 4}]] {^XRD}]
} -result 8

test string-dispatch {netlist_of reaches the string's writer} -body {
    set parameters {name s segments 4 mode parallel}
    expr {[dogwood::netlist_of res_string $parameters] eq [dogwood::string_netlist $parameters]}
} -result 1

# Limits and refusals
test string-uneven {five segments do not split over two rows} -body {
    dogwood::string_check {name s segments 5 rows 2}
} -returnCodes error -result {res_string: segments 5 do not split evenly over rows 2}

test string-past-split {six segments over four rows is just past an even split} -body {
    dogwood::string_check {name s segments 6 rows 4}
} -returnCodes error -result {res_string: segments 6 do not split evenly over rows 4}

test string-even-split {eight segments over four rows is accepted} -body {
    dict get [dogwood::string_check {name s segments 8 rows 4}] rows
} -result 4

test string-start-end {start and end on one net} -body {
    dogwood::string_check {name s ports {start X end X}}
} -returnCodes error -result {res_string: ports puts start and end on one net 'X'}

test string-start-body {start on the body net} -body {
    dogwood::string_check {name s ports {start VSS}}
} -returnCodes error -result {res_string: ports puts start on the body net 'VSS'}

test string-end-body {end on the body net} -body {
    dogwood::string_check {name s ports {end G body G}}
} -returnCodes error -result {res_string: ports puts end on the body net 'G'}

test string-bad-mode {a mode other than series or parallel} -body {
    dogwood::string_check {name s mode serial}
} -returnCodes error -result {res_string: mode must be one of series, parallel, got 'serial'}

test string-garbled-segments {a segment count that is not a number names the parameter} -body {
    dogwood::string_check {name s segments eight}
} -returnCodes error -result {res_string: segments must be a whole number of at least 1, got 'eight'}

test string-zero-segments {no segments} -body {
    dogwood::string_check {name s segments 0}
} -returnCodes error -result {res_string: segments must be a whole number of at least 1, got '0'}

test string-unknown-parameter {an unknown parameter is named} -body {
    dogwood::string_check {name s segment 4}
} -returnCodes error -result {res_string: unknown parameter 'segment' (parameters: name, segments, mode, rows, ports, outdir)}

test string-bad-net {a net name that is not plain} -body {
    dogwood::string_check {name s ports {start {V DD}}}
} -returnCodes error -result {res_string: ports gives role start the bad net name 'V DD'}

test string-missing-name {a string without a name} -body {
    dogwood::string_check {segments 4}
} -returnCodes error -result {res_string: name is required}

test string-wrong-kit {a kit the leaves are not drawn for} -body {
    dogwood::string_netlist {name s segments 4} nokit
} -returnCodes error -match glob -result {netlist: kit 'nokit'*}

cleanupTests
