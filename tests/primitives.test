package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwood

# The arm's segments joined by its pieces, walked from its start head to its end head.
proc walk_arm {layout arm start end} {
    set chain [dict get $layout chains $arm]
    set edges {}
    set begin {}
    set finish {}
    foreach piece [dict get $layout pieces] {
        lassign $piece name - - net role columns
        if {$role eq "link" && [lindex $name 1] eq $arm} {
            lappend edges $columns
        } elseif {$net eq $start} {
            set begin [lsearch -inline -all -exact $columns [lindex $chain 0]]
        } elseif {$net eq $end} {
            set finish $columns
        }
    }
    set path $begin
    set here $begin
    while {1} {
        set next [lsearch -inline -index 0 $edges $here]
        if {$next eq ""} break
        set here [lindex $next 1]
        lappend path $here
    }
    list [expr {$path eq $chain}] [expr {[llength $edges] == [llength $chain] - 1}] [expr {$finish eq [lindex $chain end]}]
}

# RATIO ARRAY
foreach {ratio units} {{1 1} 2 {2 1} 1 {3 2} 1 {1 1} 20} {
    set tag [join $ratio :]x$units
    set p [dogwood::res_check [list name r ratio $ratio units $units]]
    set layout [dogwood::res_layout $p]
    set row [dict get $layout row]

    test res-centroid-$tag "both arms centred in the row at $tag" -body {
        set middle [expr {([llength $row] - 1) / 2.0}]
        list [expr {[lindex [dogwood::centroid [list $row] A] 0] == $middle}] \
            [expr {[lindex [dogwood::centroid [list $row] B] 0] == $middle}]
    } -result {1 1}

    test res-counts-$tag "arm sizes follow the ratio at $tag" -body {
        list [llength [lsearch -all $row A]] [llength [lsearch -all $row B]]
    } -result [list [expr {[lindex $ratio 1] * $units}] [expr {[lindex $ratio 0] * $units}]]

    test res-dummies-$tag "a dummy at both row ends only at $tag" -body {
        lsearch -all $row D
    } -result [list 0 [expr {[llength $row] - 1}]]

    test res-chain-$tag "each arm is one chain from its start to its end at $tag" -body {
        list [walk_arm $layout A EXC REF] [walk_arm $layout B EXC SENSE]
    } -result {{1 1 1} {1 1 1}}
}

test res-pieces-apart {pieces on one track never touch} -body {
    set layout [dogwood::res_layout [dogwood::res_check {name r ratio {1 1} units 20}]]
    set touching 0
    foreach a [dict get $layout pieces] {
        foreach b [dict get $layout pieces] {
            if {$a ne $b && [lindex $a 0] eq [lindex $b 0]
                    && [lindex $a 1] < [lindex $b 2] && [lindex $b 1] < [lindex $a 2]} {
                incr touching
            }
        }
    }
    set touching
} -result 0

test res-netlist {front-end size: 20 segments an arm and two dummies} -body {
    set text [dogwood::res_netlist {name res_ratio ratio {1 1} units 20}]
    list [lindex [split $text \n] 0] [llength [lsearch -all -regexp [split $text \n] {^XRA}]] \
        [llength [lsearch -all -regexp [split $text \n] {^XRB}]] [llength [lsearch -all -regexp [split $text \n] {^XRD}]]
} -result {{.subckt res_ratio EXC REF SENSE VSS} 20 20 2}

test res-split-starts {arms with their own starts get a port each} -body {
    lindex [split [dogwood::res_netlist {name r ratio {1 1} units 2 ports {start_a TA start_b TB}}] \n] 0
} -result {.subckt r TA TB REF SENSE VSS}

test res-past-limit {1:1 with one unit cannot share a centroid in a row} -body {
    dogwood::res_check {name r ratio {1 1} units 1}
} -returnCodes error -match glob -result {res_ratio: ratio 1:1 with units 1 gives arms start_a and start_b odd segment counts*}

test res-garbled-ratio {a ratio of one number names the parameter} -body {
    dogwood::res_check {name r ratio 2}
} -returnCodes error -match glob -result {res_ratio: ratio must be two whole numbers p q, * got '2'}

test res-text-ratio {a ratio with a word in it} -body {
    dogwood::res_check {name r ratio {two 1}}
} -returnCodes error -result {res_ratio: each of ratio p q must be a whole number of at least 1, got 'two'}

test res-shared-end {both arms ending on one net is refused} -body {
    dogwood::res_check {name r ratio {1 1} units 2 ports {end_b REF}}
} -returnCodes error -match glob -result {res_ratio: ports puts end_a and end_b on one net, REF*}

# MIRROR
foreach {ratios fingers} {{1 1} 2 {1 2} 1 {1 4} 1 {1 1 2} 2} {
    set tag [join $ratios :]x$fingers
    set rows [dogwood::mirror_rows $ratios $fingers 1]

    test mirror-centroid-$tag "every output shares the reference's centroid at $tag" -body {
        set reference [dogwood::centroid $rows R]
        set same {}
        for {set k 1} {$k < [llength $ratios]} {incr k} {
            lappend same [expr {[dogwood::centroid $rows $k] eq $reference}]
        }
        lsort -unique $same
    } -result 1

    test mirror-counts-$tag "finger counts follow the ratios at $tag" -body {
        set counts [llength [lsearch -all [lindex $rows 0] R]]
        for {set k 1} {$k < [llength $ratios]} {incr k} {
            lappend counts [llength [lsearch -all [lindex $rows 0] $k]]
        }
        set counts
    } -result [lmap r $ratios {expr {$r * $fingers}}]

    test mirror-dummies-$tag "a dummy at each row end at $tag" -body {
        lsearch -all [lindex $rows 0] D
    } -result [list 0 [expr {[llength [lindex $rows 0]] - 1}]]
}

test mirror-two-rows {a 1:4 mirror of two fingers a unit over two rows} -body {
    set rows [dogwood::mirror_rows {1 4} 2 2]
    list [llength $rows] [expr {[dogwood::centroid $rows R] eq [dogwood::centroid $rows 1]}]
} -result {2 1}

test mirror-netlist {1:4 pfet mirror: diode-connected reference and four outputs} -body {
    set lines [split [dogwood::mirror_netlist {name m kind p ratios {1 4} fingers 1}] \n]
    list [lindex $lines 0] [lsearch -inline -regexp $lines {^XR_1 }] [llength [lsearch -all -regexp $lines {^X1_}]]
} -result {{.subckt m IREF OUT1 VDD} {XR_1 IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1} 4}

test mirror-past-limit {1:1 with one finger a unit cannot share a centroid} -body {
    dogwood::mirror_check {name m ratios {1 1} fingers 1}
} -returnCodes error -match glob -result {mirror_interdigitated: ratios 1:1 with fingers 1 over rows 1 give the reference and output 1 (out1) odd finger counts*}

test mirror-uneven-rows {fingers that do not split over the rows} -body {
    dogwood::mirror_check {name m ratios {1 4} fingers 1 rows 2}
} -returnCodes error -result {mirror_interdigitated: the finger count of the reference, 1 (ratio 1 times fingers 1), does not split evenly over rows 2}

test mirror-garbled-ratios {a ratio that is not a number names the parameter} -body {
    dogwood::mirror_check {name m ratios {1 x}}
} -returnCodes error -result {mirror_interdigitated: each of ratios must be a whole number of at least 1, got 'x'}

test mirror-no-output {a reference alone is refused} -body {
    dogwood::mirror_check {name m ratios 1}
} -returnCodes error -match glob -result {mirror_interdigitated: ratios must list the reference and at least one output*}

# MIM ARRAY
test mim-grid {5 by 8 units and a ring of 30 dummies} -body {
    set units [dogwood::mim_units [dogwood::mim_check {name c rows 5 columns 8}]]
    set dummies [llength [lsearch -all -index 2 $units 1]]
    list [llength $units] $dummies [expr {[llength $units] - $dummies}]
} -result {70 30 40}

test mim-dummy-sides {every dummy faces out of the array} -body {
    set wrong 0
    foreach unit [dogwood::mim_units [dogwood::mim_check {name c rows 2 columns 3}]] {
        lassign $unit column row dummy outer
        set edge [expr {$column == 0 || $column == 4 || $row == 0 || $row == 3}]
        if {$dummy != $edge || ($dummy && $outer eq "")} {
            incr wrong
        }
    }
    set wrong
} -result 0

test mim-shield {the shield reaches past every bottom plate by more than the capm.3 enclosure} -body {
    set p [dogwood::mim_check {name c rows 5 columns 8}]
    lassign [dogwood::mim_shield $p] x0 y0 x1 y1
    set pitch [dogwood::leaf mim_unit width]
    set short 0
    foreach unit [dogwood::mim_units $p] {
        lassign $unit column row
        set ux0 [expr {$column * $pitch}]
        set uy0 [expr {$row * $pitch}]
        # metal3 must surround a MiM by 0.14 um (capm.3), and the shield goes past that
        if {$ux0 - $x0 < 0.14 || $uy0 - $y0 < 0.14 || $x1 - ($ux0 + $pitch) < 0.14 || $y1 - ($uy0 + $pitch) < 0.14} {
            incr short
        }
    }
    list $short $x0 $y0 $x1 $y1
} -result {0 -0.500 -0.500 120.500 84.500}

test mim-netlist {40 units on TOP and 30 dummies shorted to VSS} -body {
    set lines [split [dogwood::mim_netlist {name mim_array rows 5 columns 8}] \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^XC[0-9]+ TOP VSS }]] \
        [llength [lsearch -all -regexp $lines {^XCD[0-9]+ VSS VSS }]]
} -result {{.subckt mim_array TOP VSS} 40 30}

test mim-past-limit {an array of no rows has nothing inside its dummy ring} -body {
    dogwood::mim_check {name c rows 0 columns 8}
} -returnCodes error -result {mim_array: rows must be a whole number of at least 1, got '0'}

test mim-garbled {a column count that is not a number} -body {
    dogwood::mim_check {name c rows 5 columns eight}
} -returnCodes error -result {mim_array: columns must be a whole number of at least 1, got 'eight'}

test mim-top-on-body {the top plate on the body net is refused} -body {
    dogwood::mim_check {name c ports {top VSS}}
} -returnCodes error -match glob -result {mim_array: ports puts top and body on one net, VSS*}

test netlist-dispatch-unknown {a proc with no writer} -body {
    dogwood::netlist_of spiral_inductor {}
} -returnCodes error -result {netlist: no writer for proc 'spiral_inductor'}

cleanupTests
