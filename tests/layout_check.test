package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check layout.tcl]
set cases [file join $root tests cases layout]
set rcfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech magic sky130A.magicrc]

# Runs a Magic script in a folder; returns its exit status.
proc magic_in {folder script cells {flat ""}} {
    global rcfile env
    set env(CELLS) $cells
    set env(FLAT_DIR) $flat
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null >/dev/null 2>@1}]
    cd $here
    unset env(CELLS) env(FLAT_DIR)
    return $status
}

proc verdicts {dir cell} {
    lmap result [layout_check::check_cell $dir $cell] {lrange $result 0 1}
}

# DRAWN CASES
set drawn {ring_closed ring_none ring_outside ring_wrong_kind ring_gap mim_shielded mim_bare
    mim_wrong_net row_symmetric row_inward row_outward row_no_dummy}
set work [file join $root build cases]
set flat [file join $root build cases_flat]
file delete -force $work $flat
file mkdir $work $flat
set built [list [magic_in $work [file join $cases cases.tcl] {}] \
    [magic_in $work [file join $root check flatten.tcl] $drawn $flat] \
    [magic_in $flat [file join $root check probe.tcl] $drawn]]

test cases-built {the drawn cases build, flatten and extract} -body {
    set built
} -result {0 0 0}

foreach {cell expected} {
    ring_closed {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    ring_none {{rings FAIL} {shields PASS} {rows PASS} {centroids PASS}}
    ring_outside {{rings FAIL} {shields PASS} {rows PASS} {centroids PASS}}
    ring_wrong_kind {{rings FAIL} {shields PASS} {rows PASS} {centroids PASS}}
    ring_gap {{rings FAIL} {shields PASS} {rows PASS} {centroids PASS}}
    mim_shielded {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    mim_bare {{rings PASS} {shields FAIL} {rows PASS} {centroids PASS}}
    mim_wrong_net {{rings PASS} {shields FAIL} {rows PASS} {centroids PASS}}
    row_symmetric {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    row_no_dummy {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
} {
    test case-$cell "verdicts on $cell" -body {
        verdicts $flat $cell
    } -result $expected
}

test case-row_inward {a dummy moved inward breaks the row's symmetry} -body {
    lindex [verdicts $flat row_inward] 2
} -result {rows FAIL}

test case-row_outward {a dummy moved out by a pitch breaks the row and leaves its ring} -body {
    list [lindex [verdicts $flat row_outward] 0] [lindex [verdicts $flat row_outward] 2]
} -result {{rings FAIL} {rows FAIL}}

test case-row_outward-says {the row line names the lonely device} -body {
    lindex [layout_check::check_cell $flat row_outward] 2 2
} -match glob -result {*has no mirror image of the device at x -1.75*}

# GARBLED AND MISSING INPUT
foreach {cell pattern} {
    garbled {*bad rect line*}
    unknown {*unknown layer 'metal9'*}
    empty {*empty cell*}
    hier {*cell is not flat*}
    badext {*line not understood*}
    nodevice {*mvnmos shape at 0.75 0.75 has no extracted device*}
    nomim {*mimcap shape at 0.485 0.485 has no extracted device*}
    missing {*no layout file*}
} {
    test case-$cell "input $cell fails the read" -body {
        lindex [layout_check::check_cell $cases $cell] 0
    } -match glob -result [list read FAIL $pattern]
}

# GEOMETRY ON NUMBERS
set ring {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
set box {-10 -10 110 110}

test fill-closed {a point inside a closed ring is enclosed} -body {
    layout_check::enclosed $ring $box 50 50
} -result 1

test fill-gap {a gap of one unit in the ring lets the fill out} -body {
    layout_check::enclosed {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 49} {90 50 100 90}} $box 50 50
} -result 0

test fill-no-gap {the same pieces abutting leave no gap} -body {
    layout_check::enclosed {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 50} {90 50 100 90}} $box 50 50
} -result 1

test fill-outside {a point outside the ring is not enclosed} -body {
    layout_check::enclosed $ring $box 105 50
} -result 0

test fill-on-barrier {a point on the ring itself is not enclosed} -body {
    layout_check::enclosed $ring $box 5 50
} -result 0

test fill-regions {two rings give two regions, and points in one share it} -body {
    set two [concat $ring [lmap r $ring {lassign $r a b c d; list [expr {$a + 200}] $b [expr {$c + 200}] $d}]]
    lassign [layout_check::regions $two {-10 -10 310 110} {{50 50} {60 40} {250 50} {150 50}}] a b c d
    list [expr {$a eq $b}] [expr {$a ne $c}] [expr {$d eq ""}]
} -result {1 1 1}

test covered-full {two halves cover the box} -body {
    layout_check::covered {{0 0 50 100} {50 0 100 100}} {10 10 90 90}
} -result 1

test covered-gap {a gap of one unit between halves is found} -body {
    layout_check::covered {{0 0 50 100} {51 0 100 100}} {10 10 90 90}
} -result 0

test centroid-orders {the centroid does not depend on the order of the points} -body {
    list [layout_check::centroid {{0 0} {30 0} {30 90}}] [layout_check::centroid {{30 90} {30 0} {0 0}}]
} -result {{20.0 30.0} {20.0 30.0}}

test mirror-within {a partner one unit off is within tolerance} -body {
    layout_check::unmirrored {0 10 21} 10.0
} -result {}

test mirror-past {a partner two units off is not} -body {
    layout_check::unmirrored {0 10 22} 10.0
} -result {0 22}

test widest-orders {the widest gap is found whichever group comes first} -body {
    list [lindex [layout_check::widest {a {0 0} b {0 2} c {3 0}}] 0] \
        [lindex [layout_check::widest {c {3 0} b {0 2} a {0 0}}] 0]
} -result {3 3}

test components-corner {rectangles meeting at a corner only are separate pieces} -body {
    layout_check::components {{0 0 10 10} {10 10 20 20} {10 0 20 10}}
} -result {2 2 2}

test components-apart {rectangles one unit apart are separate} -body {
    set pieces [layout_check::components {{0 0 10 10} {11 0 20 10}}]
    expr {[lindex $pieces 0] != [lindex $pieces 1]}
} -result 1

# BUILT PRIMITIVES
test built-primitives {make check-layout passes on every primitive} -body {
    set status [catch {exec make -s -C $root check-layout 2>@1} output]
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 PASS}

test centroid-by-hand {the checker's centroid of pair_p4's A fingers against a hand value} -body {
    # A fingers sit in columns 1, 4, 5 and 8 of a 2.5 um pitch with the gate centre
    # 1.25 um into each finger, flipped or not; the gate runs from y 0.75 to 10.75 um.
    # x = (3.75 + 11.25 + 13.75 + 21.25) / 4 = 12.5 um, y = 5.75 um, at 200 units an um.
    set base [file join $root build check pair_p4_flat]
    set mos [layout_check::mos_devices [layout_check::read_mag $base.mag] [layout_check::read_ext $base.ext]]
    set points {}
    foreach device $mos {
        if {[lindex $device 3] eq "INP"} {
            lappend points [lrange $device 1 2]
        }
    }
    list [llength $points] [layout_check::centroid $points]
} -result {4 {2500.0 1150.0}}

cleanupTests
