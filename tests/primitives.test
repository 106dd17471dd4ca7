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
        if {$role eq "link" && [string match ${arm}_* $net]} {
            lappend edges $columns
        } elseif {$net eq $start && [lindex $chain 0] in $columns} {
            set begin [lindex $chain 0]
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

# Pieces of one track that come closer than the metal2 spacing.
proc crowded {layout} {
    set gap [dogwood::rule track_gap]
    set count 0
    foreach a [dict get $layout pieces] {
        foreach b [dict get $layout pieces] {
            if {$a ne $b && [lindex $a 0] eq [lindex $b 0]
                    && [lindex $a 1] < [lindex $b 2] + $gap && [lindex $b 1] < [lindex $a 2] + $gap} {
                incr count
            }
        }
    }
    return $count
}

# Links of the two arms at one place in their chains whose tracks differ, as
# {net net}, and whether the two ends and the two starts share their tracks.
proc unmatched {layout} {
    set tracks [dict create]
    foreach piece [dict get $layout pieces] {
        lassign $piece track - - net role
        dict set tracks [expr {$role eq "link" ? $net : $role}] $track
    }
    set pairs {}
    dict for {name track} $tracks {
        if {[regexp {^A(.*)$} $name -> rest] && [dict exists $tracks B$rest]
                && [dict get $tracks B$rest] ne $track} {
            lappend pairs [list $name B$rest]
        }
    }
    list $pairs [expr {[dict get $tracks end_a] eq [dict get $tracks end_b]}] \
        [expr {[dict get $tracks start_a] eq [dict get $tracks start_b]}]
}

test res-pieces-apart {pieces on one track keep the metal2 spacing, whichever arm they belong to} -body {
    crowded [dogwood::res_layout [dogwood::res_check {name r ratio {1 1} units 20}]]
} -result 0

test res-arms-one-distance {front-end arms: each join of A on the track of B's join at its place, but the one across the centre} -body {
    unmatched [dogwood::res_layout [dogwood::res_check {name r ratio {1 1} units 20}]]
} -result {{{A_10 B_10}} 1 1}

test res-arms-halves {front-end arms: each arm has half its joins next to the row and half a track out} -body {
    set layout [dogwood::res_layout [dogwood::res_check {name r ratio {1 1} units 20}]]
    set counts [dict create]
    foreach piece [dict get $layout pieces] {
        lassign $piece track - - net role
        if {$role ne "link"} continue
        dict incr counts "[string index $net 0] [lindex $track 1]"
    }
    lsort -stride 2 $counts
} -result {{A 0} 10 {A 1} 9 {B 0} 9 {B 1} 10}

test res-loads-one-distance {preamplifier loads: ports and joins of the two arms on matching tracks} -body {
    unmatched [dogwood::res_layout [dogwood::res_check {name r ratio {1 1} units 10
        ports {start_a PRE_N start_b PRE_P end_a VSS end_b VSS body VSS}}]]
} -result {{{A_5 B_5}} 1 1}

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

# PARALLEL CHAINS
# The arm's chains, each walked from its start head over its links. A chain is
# whole when its path starts on the start piece, takes every segment of its run
# once and stops on the end piece.
proc walk_chains {layout arm start end} {
    set segments [dict get $layout chains $arm]
    set parallel [dict get $layout parallel]
    set length [expr {[llength $segments] / $parallel}]
    set edges {}
    set starts {}
    set ends {}
    foreach piece [dict get $layout pieces] {
        lassign $piece name - - net role columns
        if {$role eq "link" && [regexp "^$arm\[0-9\]*_" $net]} {
            lappend edges $columns
        } elseif {$net eq $start} {
            foreach column $columns {
                if {$column in $segments} {
                    lappend starts $column
                }
            }
        } elseif {$net eq $end && $role eq "end_[string tolower $arm]"} {
            set ends $columns
        }
    }
    set result {}
    for {set chain 0} {$chain < $parallel} {incr chain} {
        set run [lrange $segments [expr {$chain * $length}] [expr {($chain + 1) * $length - 1}]]
        set here [lindex $starts $chain]
        set path [list $here]
        while {1} {
            set next [lsearch -inline -index 0 $edges $here]
            if {$next eq ""} break
            set here [lindex $next 1]
            lappend path $here
        }
        lappend result [expr {$path eq $run && [lindex $run end] eq [lindex $ends $chain]}]
    }
    list $result [expr {[llength $starts] == $parallel}] [expr {[llength $ends] == $parallel}]
}

foreach {ratio units parallel ports} {
    {1 1} 2 2 {start_a OUTP start_b OUTN end_a VSS end_b VSS body VSS}
    {1 1} 1 2 {}
    {1 1} 3 2 {start_a TA start_b TB}
    {2 1} 2 3 {}
} {
    set tag [join $ratio :]x${units}p$parallel
    set p [dogwood::res_check [list name r ratio $ratio units $units parallel $parallel ports $ports]]
    set layout [dogwood::res_layout $p]
    set row [dict get $layout row]
    set nets [dict get $p ports]

    test res-centroid-$tag "both arms centred in the row at $tag" -body {
        set middle [expr {([llength $row] - 1) / 2.0}]
        list [expr {[lindex [dogwood::centroid [list $row] A] 0] == $middle}] \
            [expr {[lindex [dogwood::centroid [list $row] B] 0] == $middle}]
    } -result {1 1}

    test res-counts-$tag "each arm holds parallel chains of the ratio's length at $tag" -body {
        list [llength [lsearch -all $row A]] [llength [lsearch -all $row B]]
    } -result [list [expr {[lindex $ratio 1] * $units * $parallel}] \
        [expr {[lindex $ratio 0] * $units * $parallel}]]

    test res-dummies-$tag "a dummy at both row ends only at $tag" -body {
        lsearch -all $row D
    } -result [list 0 [expr {[llength $row] - 1}]]

    test res-chains-$tag "every chain runs whole from the arm's start piece to its end piece at $tag" -body {
        list [walk_chains $layout A [dict get $nets start_a] [dict get $nets end_a]] \
            [walk_chains $layout B [dict get $nets start_b] [dict get $nets end_b]]
    } -result [list [list [lrepeat $parallel 1] 1 1] [list [lrepeat $parallel 1] 1 1]]

    test res-apart-$tag "pieces on one track keep the metal2 spacing at $tag" -body {
        crowded $layout
    } -result 0

    test res-tracks-$tag "every piece is on a listed track at $tag" -body {
        set missing 0
        foreach piece [dict get $layout pieces] {
            lassign [lindex $piece 0] side track
            if {$track ni [dict get $layout tracks $side]} {
                incr missing
            }
        }
        set missing
    } -result 0
}

test res-parallel-row {1:1, two units, two chains an arm: the row and its tracks, B's chains from the right} -body {
    set layout [dogwood::res_layout [dogwood::res_check {name r ratio {1 1} units 2 parallel 2
        ports {start_a OUTP start_b OUTN end_a VSS end_b VSS body VSS}}]]
    list [dict get $layout row] [dict get $layout chains] [dict get $layout tracks]
} -result {{D A B A B B A B A D} {A {1 3 6 8} B {7 5 4 2}} {top {0 1} bottom {0 1 2 3}}}

test res-parallel-pieces {two chains an arm share a start piece and an end piece below the row} -body {
    set layout [dogwood::res_layout [dogwood::res_check {name r ratio {1 1} units 2 parallel 2
        ports {start_a OUTP start_b OUTN end_a VSS end_b VSS body VSS}}]]
    lmap piece [dict get $layout pieces] {
        lassign $piece track x0 x1 net role columns
        if {$role eq "link"} continue
        list $track $x0 $x1 $net $columns
    }
} -result {{{bottom 1} 8.450 21.550 VSS {3 8}} {{bottom 2} 3.450 16.550 OUTP {1 6}} {{bottom 0} 5.950 14.050 VSS {5 2}} {{bottom 3} 10.950 19.050 OUTN {7 4}}}

test res-parallel-netlist {two chains an arm ending on the body: segments in series, chains in parallel} -body {
    dogwood::res_netlist {name r ratio {1 1} units 2 parallel 2
        ports {start_a OUTP start_b OUTN end_a VSS end_b VSS body VSS}}
} -result [join {
    {.subckt r OUTP OUTN VSS}
    {XRA1 OUTP A1_1 VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRA2 A1_1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRA3 OUTP A2_1 VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRA4 A2_1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRB1 OUTN B1_1 VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRB2 B1_1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRB3 OUTN B2_1 VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRB4 B2_1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {XRD2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.3}
    {.ends r} {}} \n]

test res-parallel-three {three chains of two segments: each chain starts at EXC and ends at SENSE} -body {
    set lines [split [dogwood::res_netlist {name r ratio {2 1} units 1 parallel 3}] \n]
    list [llength [lsearch -all -regexp $lines {^XRB[0-9]+ EXC B[0-9]_1 }]] \
        [llength [lsearch -all -regexp $lines {^XRB[0-9]+ B[0-9]_1 SENSE }]] \
        [llength [lsearch -all -regexp $lines {^XRA[0-9]+ EXC REF }]] [llength [lsearch -all $lines *m=*]]
} -result {3 3 3 0}

test res-parallel-past-limit {1:1 with one unit and three chains cannot share a centroid} -body {
    dogwood::res_check {name r ratio {1 1} units 1 parallel 3}
} -returnCodes error -result {res_ratio: ratio 1:1 with units 1 and parallel 3 gives arms start_a and start_b odd segment counts, 3 (q times units times parallel) and 3 (p times units times parallel), and only one arm can take the centre of the row}

test res-parallel-inside-limit {1:1 with one unit and two chains shares a centroid} -body {
    dict get [dogwood::res_layout [dogwood::res_check {name r ratio {1 1} units 1 parallel 2}]] row
} -result {D A B B A D}

test res-parallel-zero {no chains is refused} -body {
    dogwood::res_check {name r ratio {1 1} units 2 parallel 0}
} -returnCodes error -result {res_ratio: parallel must be a whole number of at least 1, got '0'}

test res-parallel-garbled {a chain count that is not a whole number} -body {
    dogwood::res_check {name r ratio {1 1} units 2 parallel 1.5}
} -returnCodes error -result {res_ratio: parallel must be a whole number of at least 1, got '1.5'}

# The netlists and placements of tests/cases/res/parallel_one.txt were written by
# res_netlist and res_layout at c9503e8, before parallel existed, and written
# again once the B chain ran from the right end, so that the arms' ports are near
# mirror images, and a shared start became one piece an arm joined over the top.
# B's chain, its netlist order, the pieces and the tracks changed; the rows did not.
# The two arms have shared their tracks since, so the file's track names are
# those of the arm tracks before, and only each piece's span, net, role and
# columns are compared with it.
set handle [open [file join [file dirname [file normalize [info script]]] cases res parallel_one.txt]]
set text [read $handle]
close $handle

test res-parallel-one-cases {the reference file holds five cases of six fields} -body {
    llength $text
} -result 30

foreach {parameters netlist row chains pieces tracks} $text {
    set name [dict get $parameters name]
    foreach given {default explicit} {
        set call [expr {$given eq "default" ? $parameters : [concat $parameters parallel 1]}]
        test res-parallel-one-$name-$given "one chain an arm ($given) places and writes $name as before" -body {
            set layout [dogwood::res_layout [dogwood::res_check $call]]
            set spans [lmap piece [dict get $layout pieces] {lrange $piece 1 end}]
            list [expr {[dogwood::res_netlist $call] eq $netlist}] [expr {[dict get $layout row] eq $row}] \
                [expr {[dict get $layout chains] eq $chains}] \
                [expr {$spans eq [lmap piece $pieces {lrange $piece 1 end}]}]
        } -result {1 1 1 1}
    }
}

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
