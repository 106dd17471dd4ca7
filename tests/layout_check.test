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
    mim_wrong_net row_symmetric row_inward row_outward row_no_dummy tap_closed tap_gap tap_apart
    tap_nwell_gap mim_tap_gap mirror_no_dummies res_small res_no_dummy two_rings two_rings_moved
    string_lone string_no_left string_no_right device_lone device_no_left device_no_right
    mim_body_renamed mim_shield_apart mim_dummy_top arms_unlabelled arms_labelled arrayed arrayed_row}
set work [file join $root build cases]
set flat [file join $root build cases_flat]
file delete -force $work $flat
file mkdir $work $flat
set built [list [magic_in $work [file join $cases cases.tcl] {}] \
    [magic_in $work [file join $root check flatten.tcl] $drawn $flat] \
    [magic_in $flat [file join $root check probe.tcl] $drawn]]

# the subcells' ports beside each flattened copy, as check/mag.sh keeps them
lappend built [catch {
    foreach cell $drawn {
        set handle [open [file join $flat ${cell}_flat.ports] w]
        puts -nonewline $handle [join [layout_check::hierarchy_ports $work $cell] \n]
        close $handle
    }
}]

test cases-built {the drawn cases build, flatten and extract, and their subcells' ports are read} -body {
    set built
} -result {0 0 0 0}

# The ring cases hold a lone finger with no dummy beside it, so their rows fail,
# as do the lone MiM units with no unit beside them.
foreach {cell expected} {
    ring_closed {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
    ring_none {{rings FAIL} {shields PASS} {rows FAIL} {centroids PASS}}
    ring_outside {{rings FAIL} {shields PASS} {rows FAIL} {centroids PASS}}
    ring_wrong_kind {{rings FAIL} {shields PASS} {rows FAIL} {centroids PASS}}
    ring_gap {{rings FAIL} {shields PASS} {rows FAIL} {centroids PASS}}
    mim_shielded {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    mim_bare {{rings FAIL} {shields FAIL} {rows FAIL} {centroids PASS}}
    mim_wrong_net {{rings FAIL} {shields FAIL} {rows FAIL} {centroids PASS}}
    mim_body_renamed {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    mim_shield_apart {{rings PASS} {shields FAIL} {rows PASS} {centroids PASS}}
    mim_dummy_top {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
    arms_unlabelled {{rings PASS} {shields PASS} {rows FAIL} {centroids FAIL}}
    arms_labelled {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    row_symmetric {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    row_no_dummy {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
    tap_closed {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    tap_gap {{rings FAIL} {shields PASS} {rows PASS} {centroids PASS}}
    tap_apart {{rings FAIL} {shields PASS} {rows PASS} {centroids PASS}}
    tap_nwell_gap {{rings FAIL} {shields PASS} {rows PASS} {centroids PASS}}
    mim_tap_gap {{rings FAIL} {shields PASS} {rows PASS} {centroids PASS}}
    mirror_no_dummies {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
    res_small {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    res_no_dummy {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
    two_rings {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    string_lone {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    string_no_left {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
    string_no_right {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
    device_lone {{rings PASS} {shields PASS} {rows PASS} {centroids PASS}}
    device_no_left {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
    device_no_right {{rings PASS} {shields PASS} {rows FAIL} {centroids PASS}}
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

test case-row_outward-says {the row in the ring now ends in a live device, and its far dummy is alone} -body {
    lindex [layout_check::check_cell $flat row_outward] 2 2
} -match glob -result {*ends in a live device at x 5.25*has no mirror image of the device at x 19.25*}

test case-two_rings_moved {beside a correct pair in its own ring, a dummy moved inward still breaks its row} -body {
    lrange [verdicts $flat two_rings_moved] 0 2
} -result {{rings PASS} {shields PASS} {rows FAIL}}

test case-two_rings_moved-says {only the moved pair's row is named, left of the correct pair at x 30} -body {
    set message [lindex [layout_check::check_cell $flat two_rings_moved] 2 2]
    set places [regexp -all -inline {at x ([0-9.]+)} $message]
    list [expr {[llength $places] > 0}] [lsort -unique [lmap {- x} $places {expr {$x < 30}}]]
} -result {1 1}

# The first row's segments sit at 3.75 and 6.25 um, the fingers' gates at 5.25 and 8.75 um.
foreach {cell pattern} {
    string_lone {2 rows with a dummy at each end, 0 of them matched*}
    string_no_left {resistor row at y 19.25 ends in a live device at x 3.75}
    string_no_right {resistor row at y 19.25 ends in a live device at x 6.25}
    device_lone {1 rows with a dummy at each end, 0 of them matched*}
    device_no_left {nfet row at y 3.25 ends in a live device at x 5.25}
    device_no_right {nfet row at y 3.25 ends in a live device at x 8.75}
} {
    test case-$cell-says "the rows rule on $cell judges the lone rows and names the live end" -body {
        lindex [layout_check::check_cell $flat $cell] 2 2
    } -match glob -result $pattern
}

test case-mim_bare-says {a MiM unit with no ring round it is named} -body {
    lindex [layout_check::check_cell $flat mim_bare] 0 2
} -match glob -result {*1 of 1 devices not inside a closed ring of their kind: MiM unit at*}

test case-tap_apart-says {the segment standing apart and the open ring are both named} -body {
    lindex [layout_check::check_cell $flat tap_apart] 0 2
} -match glob -result {p+ tap from * is not a closed ring; p+ tap from * is not a closed ring}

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

# RULES ON NUMBERS
# Units are {kind x y signature dummy} in database units of 5 nm.
proc unit_row {tokens {kind n} {pitch 500}} {
    set units {}
    set x 0
    foreach token $tokens {
        if {$token eq "D"} {
            lappend units [list $kind $x 0 "VSS VSS VSS" 1]
        } else {
            lappend units [list $kind $x 0 "$token OUT$token VSS" 0]
        }
        incr x $pitch
    }
    return $units
}

proc same_ring {units} {
    lmap unit $units {list ring}
}

test centroid-at-limit {groups 5 nm apart pass, in either order} -body {
    set a {n 0 0 {A X VSS} 0}
    set b {n 1 0 {B Y VSS} 0}
    list [lindex [layout_check::rule_centroids [list $a $b] {r r}] 0] \
        [lindex [layout_check::rule_centroids [list $b $a] {r r}] 0]
} -result {PASS PASS}

test centroid-past-limit {groups 7.5 nm apart fail, in either order} -body {
    set a {n 0 0 {A X VSS} 0}
    set b {n 1.5 0 {B Y VSS} 0}
    list [lindex [layout_check::rule_centroids [list $a $b] {r r}] 0] \
        [lindex [layout_check::rule_centroids [list $b $a] {r r}] 0]
} -result {FAIL FAIL}

test centroid-past-limit-y {the same just past the limit across the row} -body {
    set a {n 0 0 {A X VSS} 0}
    set b {n 0 -1.5 {B Y VSS} 0}
    list [lindex [layout_check::rule_centroids [list $a $b] {r r}] 0] \
        [lindex [layout_check::rule_centroids [list $b $a] {r r}] 0]
} -result {FAIL FAIL}

test swap-rows-pass {an A/B finger swap keeps every place mirrored, so the rows rule passes} -body {
    set units [unit_row {D B A B A D}]
    lindex [layout_check::rule_rows $units [same_ring $units]] 0
} -result PASS

test swap-centroid-fails {the centroid rule alone catches the A/B swap} -body {
    set units [unit_row {D B A B A D}]
    layout_check::rule_centroids $units [same_ring $units]
} -match glob -result {FAIL {groups * are 2.5 um apart}}

test abba-both-pass {the ABBA row passes both rules} -body {
    set units [unit_row {D A B B A D}]
    list [lindex [layout_check::rule_rows $units [same_ring $units]] 0] \
        [lindex [layout_check::rule_centroids $units [same_ring $units]] 0]
} -result {PASS PASS}

test rows-other-ring {two rows at one height in separate rings are judged apart} -body {
    set left [unit_row {D A B B A D}]
    set right [lmap unit [unit_row {D A B B A B A A B D}] {lset unit 1 [expr {[lindex $unit 1] + 10000}]}]
    set units [concat $left $right]
    set rings [concat [lmap unit $left {list one}] [lmap unit $right {list two}]]
    list [lindex [layout_check::rule_rows $units $rings] 0] \
        [lindex [layout_check::rule_rows $units [same_ring $units]] 0]
} -result {PASS FAIL}

test rows-no-row {matched devices with no row to judge fail the rows rule} -body {
    set units [concat [unit_row {D A D}] [lmap unit [unit_row {D B D}] {lset unit 2 2000}]]
    layout_check::rule_rows $units [same_ring $units]
} -result {FAIL {the cell holds matched devices but no row of them to judge}}

test lone-row-ends {a lone row passes with a dummy at each end and fails without either, in either order} -body {
    set results {}
    foreach tokens {{D A A D} {A A D} {D A A}} {
        set units [unit_row $tokens]
        lappend results [lindex [layout_check::rule_rows $units [same_ring $units]] 0] \
            [lindex [layout_check::rule_rows [lreverse $units] [same_ring $units]] 0]
    }
    set results
} -result {PASS PASS FAIL FAIL FAIL FAIL}

test lone-row-single {a row of one live device is named once} -body {
    set units [unit_row {A}]
    layout_check::rule_rows $units [same_ring $units]
} -result {FAIL {nfet row at y 0.0 ends in a live device at x 0.0}}

test lone-row-dummies {a row of dummies alone is not judged} -body {
    set units [unit_row {D D D}]
    layout_check::rule_rows $units [same_ring $units]
} -result {PASS {0 rows with a dummy at each end, 0 of them matched and mirror-symmetric}}

test mirror-row-end {a mirror row, every gate on one net, that ends in a live device fails} -body {
    set units {}
    foreach x {0 500 1000 1500} drain {OUT IREF IREF OUT} {
        lappend units [list p $x 0 "IREF [lsort [list $drain VDD]]" 0]
    }
    lappend units {p 2000 0 {VDD VDD VDD} 1}
    layout_check::rule_rows $units [same_ring $units]
} -result {FAIL {pfet row at y 0.0 ends in a live device at x 0.0; pfet row at y 0.0 has no mirror image of the device at x 10.0 about 3.75}}

test rows-counted {the pass names every row judged and the matched ones among them} -body {
    set pair [unit_row {D A B B A D}]
    set lone [lmap unit [unit_row {D C C D}] {lset unit 2 5000}]
    set units [concat $pair $lone]
    layout_check::rule_rows $units [same_ring $units]
} -result {PASS {2 rows with a dummy at each end, 1 of them matched and mirror-symmetric}}

# Resistor segments are {x y a b}; two arms of two segments share EXC.
set segments {
    {0 0 VSS VSS} {500 0 EXC inner_a} {1000 0 EXC inner_b} {1500 0 inner_b SENSE}
    {2000 0 inner_a REF} {2500 0 VSS VSS}
}

test arms-named {series segments form arms named by their ends, dummies apart} -body {
    lmap unit [layout_check::resistor_arms $segments {} {EXC REF SENSE VSS}] {lrange $unit 3 4}
} -result {{VSS 1} {{arm EXC REF} 0} {{arm EXC SENSE} 0} {{arm EXC SENSE} 0} {{arm EXC REF} 0} {VSS 1}}

test arms-port-splits {a port on the inner net splits the arm} -body {
    lsort -unique [lmap unit [layout_check::resistor_arms $segments {} {EXC REF SENSE VSS inner_a}] {lindex $unit 3}]
} -result {VSS {arm EXC SENSE} {arm EXC inner_a} {arm REF inner_a}}

test arms-centroid {arms ABBA in a row share a centroid; AABB do not} -body {
    set good [layout_check::resistor_arms $segments {} {EXC REF SENSE VSS}]
    set bad [layout_check::resistor_arms {
        {0 0 VSS VSS} {500 0 EXC inner_a} {1000 0 inner_a REF} {1500 0 EXC inner_b}
        {2000 0 inner_b SENSE} {2500 0 VSS VSS}} {} {EXC REF SENSE VSS}]
    list [lindex [layout_check::rule_centroids $good [same_ring $good]] 0] \
        [lindex [layout_check::rule_centroids $bad [same_ring $bad]] 0] \
        [lindex [layout_check::rule_rows $bad [same_ring $bad]] 0]
} -result {PASS FAIL PASS}

test arms-no-dummy {an arm segment at the end of the row fails the rows rule} -body {
    set units [layout_check::resistor_arms [lrange $segments 1 end] {} {EXC REF SENSE VSS}]
    lindex [layout_check::rule_rows $units [same_ring $units]] 0
} -result FAIL

test arms-lone-string {a lone series string is one arm, and fails the rows rule without either end dummy} -body {
    set string {{0 0 VSS VSS} {500 0 A inner_1} {1000 0 inner_1 inner_2} {1500 0 inner_2 B} {2000 0 VSS VSS}}
    set results {}
    foreach list [list $string [lrange $string 1 end] [lrange $string 0 end-1]] {
        set units [layout_check::resistor_arms $list {} {A B VSS}]
        lappend results [lindex [layout_check::rule_rows $units [same_ring $units]] 0]
    }
    list [lsort -unique [lmap unit [layout_check::resistor_arms $string {} {A B VSS}] {lindex $unit 3}]] $results
} -result {{VSS {arm A B}} {PASS FAIL FAIL}}

# SHIELD NET BY THE BOTTOM PLATES
# A unit plate at 0..100 with a metal2 shield probed inside it; a MiM device's
# terminals are {top bottom}.
set plates [dict create mimcap {{0 0 100 100}} metal2 {{-50 -50 150 150}}]

test shield-bottom {a shield on the unit's bottom plate node passes} -body {
    layout_check::rule_shields $plates {{cap_mim 0 0 {TOP VSS}}} {{10 10 metal2 VSS}} {}
} -result {PASS {1 MiM units over a shield on their bottom plate's net}}

test shield-renamed {a body renamed NODE_1 passes with its shield on NODE_1, with no VSS anywhere} -body {
    lindex [layout_check::rule_shields $plates {{cap_mim 0 0 {TOP NODE_1}}} {{10 10 metal2 NODE_1}} {}] 0
} -result PASS

test shield-other-net {a shield off the bottom plates' node fails, either net on either side} -body {
    list [lindex [layout_check::rule_shields $plates {{cap_mim 0 0 {TOP NODE_1}}} {{10 10 metal2 VSS}} {}] 0] \
        [lindex [layout_check::rule_shields $plates {{cap_mim 0 0 {TOP VSS}}} {{10 10 metal2 NODE_1}} {}] 0]
} -result {FAIL FAIL}

test shield-port-ignored {a VSS port probe does not set the shield's net} -body {
    layout_check::rule_shields $plates {{cap_mim 0 0 {TOP NODE_1}}} {{10 10 metal2 VSS} {0 0 port VSS}} {}
} -result {FAIL {1 of 1 MiM units not over a shield on their bottom plate's net: 0.0 0.0}}

test shield-alias {probe and extraction naming one node by two labels pass; unrelated names do not} -body {
    set aliases [layout_check::read_aliases [file join $cases aliases.ext]]
    list [lindex [layout_check::rule_shields $plates {{cap_mim 0 0 {TOP VSS}}} {{10 10 metal2 fe_cref_0/VSS}} $aliases] 0] \
        [lindex [layout_check::rule_shields $plates {{cap_mim 0 0 {TOP VSS}}} {{10 10 metal2 fe_cref_0/VSS}} {}] 0] \
        [lindex [layout_check::rule_shields $plates {{cap_mim 0 0 {TOP VSS}}} {{10 10 metal2 res_0.EXC}} $aliases] 0]
} -result {PASS FAIL FAIL}

test shield-empty {a shield probe that found no node fails, even on a bottom plate with no name} -body {
    lindex [layout_check::rule_shields $plates {{cap_mim 0 0 {TOP {}}}} {{10 10 metal2 {}}} {}] 0
} -result FAIL

test shield-no-plates {a MiM device without its two plates is an error, not a pass} -body {
    layout_check::rule_shields $plates {{cap_mim 0 0 {TOP}}} {{10 10 metal2 VSS}} {}
} -returnCodes error -result {no plates for the cap_mim at 0 0}

test shield-no-probe {a covering shield with no probe inside the plate is an error} -body {
    layout_check::rule_shields $plates {{cap_mim 0 0 {TOP VSS}}} {{200 200 metal2 VSS}} {}
} -returnCodes error -match glob -result {no probe of metal2 inside the MiM at 0 0}

# NODE NAMES
test aliases-read {every label of a node leads to the extraction's name, with "/" read as "."} -body {
    set aliases [layout_check::read_aliases [file join $cases aliases.ext]]
    lmap name {VSS fe_cref_0/VSS fe_cref_0.VSS fe_cref_0/mim_unit_3/B res_0/EXC TOP other} {
        layout_check::node_of $aliases $name
    }
} -result {VSS VSS VSS VSS a_10_20# TOP other}

test aliases-missing {a missing extraction fails} -body {
    layout_check::read_aliases [file join $cases none.ext]
} -returnCodes error -match glob -result {*no extraction file}

# SUBCELL PORTS
# top holds mid from sub/, once alone and once as a locked array of two, and a
# leaf; mid holds the leaf and has ports A and "B C" and a plain label INNER.
set hier [file join $cases hier]

test hier-ports {ports of every subcell that holds cells, leaves and the top cell left out} -body {
    layout_check::hierarchy_ports $hier top
} -result {mid_0.A {mid_0.B C} {mid_1[0].A} {mid_1[0].B C} {mid_1[1].A} {mid_1[1].B C}}

foreach {cell pattern} {
    orphan {no file no_such_cell.mag in *}
    badlabel {*badlabel.mag:9: label line not understood*}
    badport {*badport.mag:10: port line with no label before it}
} {
    test hier-$cell "a hierarchy with $cell is an error, not a pass" -body {
        layout_check::hierarchy_ports $hier $cell
    } -returnCodes error -match glob -result $pattern
}

test hier-variable {a folder written with an environment variable is read through it} -setup {
    set env(HIER_FOLDER) [file join $hier sub]
} -body {
    layout_check::hierarchy_ports $hier envpath
} -cleanup {
    unset -nocomplain env(HIER_FOLDER)
} -result {mid_0.A {mid_0.B C}}

test hier-variable-unset {a folder written with a variable that is not set is an error} -body {
    unset -nocomplain env(HIER_FOLDER)
    layout_check::hierarchy_ports $hier envpath
} -returnCodes error -match glob -result {*envpath.mag:4: folder $HIER_FOLDER names HIER_FOLDER, which is not set}

test hier-command {the -ports command prints one name a line, and exits 1 on a fault or a wrong call} -body {
    set script [file join $root check layout.tcl]
    list [exec tclsh $script -ports $hier top] \
        [catch {exec tclsh $script -ports $hier orphan 2>@1}] [catch {exec tclsh $script -ports $hier 2>@1}]
} -result [list [join {mid_0.A {mid_0.B C} {mid_1[0].A} {mid_1[0].B C} {mid_1[1].A} {mid_1[1].B C}} \n] 1 1]

test hier-arrays {an array's elements are named as Magic names them, over both axes and one} -body {
    list [layout_check::array_elements u 0 2 0 1] [layout_check::array_elements u 0 2 0 0] \
        [layout_check::array_elements u 0 0 1 0]
} -result {{{u[0,0]} {u[0,1]} {u[0,2]} {u[1,0]} {u[1,1]} {u[1,2]}} {{u[0]} {u[1]} {u[2]}} {{u[0]} {u[1]}}}

foreach cell {two_rings arrayed arrayed_row} {
    test hier-flat-$cell "every subcell port of $cell is a label of its flattened copy" -body {
        set handle [open [file join $flat ${cell}_flat.mag]]
        set text [read $handle]
        close $handle
        set labels [lmap line [regexp -all -line -inline {^rlabel .*$} $text] {string map {/ .} [lindex $line end]}]
        set names [layout_check::hierarchy_ports $work $cell]
        list [expr {[llength $names] > 0}] [lmap name $names {if {$name in $labels} continue; set name}]
    } -result {1 {}}
}

test hier-read-missing {a flattened copy without its subcell ports file fails the read} -setup {
    set alone [file join $root build cases_alone]
    file delete -force $alone
    file mkdir $alone
    foreach suffix {mag ext nodes} {
        file copy [file join $flat device_lone_flat.$suffix] $alone
    }
} -body {
    lindex [layout_check::check_cell $alone device_lone] 0
} -cleanup {
    file delete -force $alone
} -match glob -result {read FAIL {*device_lone_flat.ports: no subcell ports file}}

# MIM UNITS ON NUMBERS
# Units are {c x y top dummy} on a pitch of 2400, live where the token is L and
# dummies where it is D; rows are listed from the bottom, a dot leaves a gap.
proc mim_grid {rows {pitch 2400}} {
    set units {}
    set y 0
    foreach row $rows {
        set x 0
        foreach token [split $row ""] {
            switch $token {
                L { lappend units [list c $x $y TOP 0] }
                D { lappend units [list c $x $y VSS 1] }
            }
            incr x $pitch
        }
        incr y $pitch
    }
    return $units
}

test mim-units-live {a unit is live where its top plate is off the bottom plate's node} -body {
    layout_check::mim_units {{10 20 TOP VSS} {30 40 VSS VSS}}
} -result {{c 10 20 TOP 0} {c 30 40 VSS 1}}

test mim-ringed {a live unit with a unit on every side passes, and corners are not needed} -body {
    set units [mim_grid {.D. DLD .D.}]
    layout_check::rule_rows $units [same_ring $units]
} -result {PASS {1 rows with a dummy at each end, 0 of them matched and mirror-symmetric, 1 live MiM units with a unit on each side}}

foreach {side rows} {left {DDD .LD DDD} right {DDD DL. DDD} bottom {D.D DLD DDD} top {DDD DLD D.D}} {
    test mim-no-$side "a live unit with no unit at its $side fails, in either order" -body {
        set units [mim_grid $rows]
        list [layout_check::rule_rows $units [same_ring $units]] \
            [lindex [layout_check::rule_rows [lreverse $units] [same_ring $units]] 0]
    } -result [list [list FAIL "MiM unit at 12.0 12.0 has no unit at its $side"] FAIL]
}

test mim-alone {a live unit alone has no pitch and no unit on any side} -body {
    set units {{c 0 0 TOP 0}}
    layout_check::rule_rows $units [same_ring $units]
} -result {FAIL {MiM unit at 0.0 0.0 has no unit at its left; MiM unit at 0.0 0.0 has no unit at its right; MiM unit at 0.0 0.0 has no unit at its bottom}}

test mim-dummies-alone {dummies alone are not judged} -body {
    set units [mim_grid {DDD DDD}]
    layout_check::rule_rows $units [same_ring $units]
} -result {PASS {0 rows with a dummy at each end, 0 of them matched and mirror-symmetric}}

test mim-hole {a live unit taken out of a row leaves its neighbours without a unit beside the hole} -body {
    set units [mim_grid {DDDDDD DLL.LD DDDDDD}]
    layout_check::rule_rows $units [same_ring $units]
} -result {FAIL {MiM unit at 24.0 12.0 has no unit at its right; MiM unit at 48.0 12.0 has no unit at its left}}

test mim-at-limit {a neighbour 5 nm off its place passes and one 10 nm off fails, either way} -body {
    set results {}
    foreach offset {1 -1 2 -2} {
        set units [mim_grid {DDD DL. DDD}]
        lappend units [list c [expr {4800 + $offset}] 2400 VSS 1]
        lappend results [lindex [layout_check::rule_rows $units [same_ring $units]] 0]
    }
    set results
} -result {PASS PASS FAIL FAIL}

test mim-other-ring {a unit in another ring region is no neighbour} -body {
    set units [mim_grid {DDD DLD DDD}]
    set rings [lmap unit $units {expr {[lindex $unit 1] == 4800 && [lindex $unit 2] == 2400 ? "two" : "one"}}]
    layout_check::rule_rows $units $rings
} -result {FAIL {MiM unit at 12.0 12.0 has no unit at its right}}

test mim-not-matched {MiM units take no part in the centroids rule} -body {
    set units [concat [mim_grid {DDD DLD DDD}] {{c 2400 2400 OTHER 0}}]
    layout_check::rule_centroids $units [same_ring $units]
} -result {PASS {0 matched groups on common centroids}}

# ARMS SPLIT BY THE PORTS OF SUBCELLS
# Arms of two segments, ABBA in a row, meet on X; held is the units with X taken
# as a port.
set arms {{0 0 VSS VSS} {500 0 X a} {1000 0 X b} {1500 0 b SENSE} {2000 0 a REF} {2500 0 VSS VSS}}

test inner-joins {a net of two segments is an inner join unless a port or a device is on it} -body {
    list [dict keys [layout_check::inner_joins $arms {} {REF SENSE VSS}]] \
        [dict keys [layout_check::inner_joins $arms {} {REF SENSE VSS X}]] \
        [dict keys [layout_check::inner_joins $arms {X} {REF SENSE VSS}]]
} -result {{X a b} {a b} {a b}}

set merged [layout_check::resistor_arms $arms {} {REF SENSE VSS}]
set split [layout_check::resistor_arms $arms {} {REF SENSE VSS X}]

test held-rows {fewer matched rows than the held units give fail, and as many pass} -body {
    list [layout_check::rule_rows $merged [same_ring $merged] [list $split {sub_0.EXC}]] \
        [lindex [layout_check::rule_rows $split [same_ring $split] [list $split {sub_0.EXC}]] 0] \
        [lindex [layout_check::rule_rows $merged [same_ring $merged]] 0]
} -result {{FAIL {judges 0 of 1 matched rows: the arms that meet at sub_0.EXC, a port of a subcell, are taken as one because no port of the cell or other device is there}} PASS PASS}

test held-centroids {fewer matched groups than the held units give fail, and as many pass} -body {
    list [lindex [layout_check::rule_centroids $merged [same_ring $merged] [list $split {sub_0.EXC}]] 1] \
        [lindex [layout_check::rule_centroids $split [same_ring $split] [list $split {sub_0.EXC}]] 0]
} -match glob -result {{judges 0 of 2 matched groups: the arms that meet at sub_0.EXC*} PASS}

# TAP RINGS ON NUMBERS
test tap-closed {a closed ring of four bars is one closed piece} -body {
    layout_check::closed_piece $ring
} -result 1

test tap-gap {a gap of one unit opens it} -body {
    layout_check::closed_piece {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 49} {90 50 100 90}}
} -result 0

test tap-bar {a bar alone encloses nothing} -body {
    layout_check::closed_piece {{0 0 100 10}}
} -result 0

test tap-stray {a stray segment beside a closed ring fails the ring rule} -body {
    set rects [dict create mvpsubdiff [concat $ring {{200 0 210 10}}]]
    lindex [layout_check::rule_rings $rects {} {}] 0
} -result FAIL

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
