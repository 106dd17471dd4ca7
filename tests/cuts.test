package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check layout.tcl]
lappend auto_path [file join $root lib]
package require dogwood
source [file join $root design primitives.tcl]
set cases [file join $root tests cases cuts]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set tech [file join $pdk sky130A libs.tech magic sky130A.tech]
set unit 5   ;# nm in a database unit of a .mag file at magscale 1 2

# CUT RULES
# Border, size and separation in nm of the cuts that the first cifoutput style,
# the one written to GDS, puts into a contact layer.
proc cut_rule {path layer} {
    if {![file readable $path]} {
        error "$path: no technology file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\ncifoutput\n(.*?)\nend\n} $text -> section]} {
        error "$path: no cifoutput section"
    }

    set style {}
    set started 0
    foreach line [split $section \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "style"} {
            if {$started} break
            set started 1
            continue
        }
        if {$started} {
            lappend style $words
        }
    }
    set scale [lsearch -inline -exact -index 0 $style scalefactor]
    if {[lindex $scale end] ne "nanometers"} {
        error "$path: the GDS style does not give its distances in nanometers"
    }

    set found 0
    foreach words $style {
        set keyword [lindex $words 0]
        if {$keyword in {layer templayer}} {
            set found [expr {$keyword eq "layer" && $layer in [split [lindex $words 2] ,]}]
            continue
        }
        if {$found && $keyword in {squares squares-grid}} {
            set values [lrange $words 1 end]
            if {[llength $values] != 3 || [lsearch -not -regexp $values {^\d+$}] >= 0} {
                error "$path: bad $keyword line for $layer '[join $words]'"
            }
            return $values
        }
    }
    error "$path: no cuts for $layer in the GDS style"
}

# Cuts in a box of database units. Along each side Magic fits
# (extent - 2 border + separation) / (size + separation) cuts.
proc cut_count {box rule} {
    global unit
    lassign $rule border size separation
    lassign $box x0 y0 x1 y1
    set count 1
    foreach extent [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] {
        set across [expr {($extent * $unit - 2 * $border + $separation) / ($size + $separation)}]
        set count [expr {$count * max(0, $across)}]
    }
    return $count
}

# CONTACT BOXES
# Touching rectangles of a contact layer are one box. A piece that is not a
# rectangle stops the check, since the count above holds for rectangles only.
proc contact_boxes {rects layer} {
    if {![dict exists $rects $layer]} {
        error "no $layer in the layout"
    }
    set list [dict get $rects $layer]
    set groups [dict create]
    foreach rect $list piece [layout_check::components $list] {
        dict lappend groups $piece $rect
    }
    set boxes {}
    dict for {piece members} $groups {
        lassign [lindex $members 0] x0 y0 x1 y1
        foreach rect $members {
            lassign $rect a b c d
            set x0 [expr {min($x0, $a)}]
            set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]
            set y1 [expr {max($y1, $d)}]
        }
        if {![layout_check::covered $members [list $x0 $y0 $x1 $y1]]} {
            error "$layer piece in [list $x0 $y0 $x1 $y1] is not a rectangle"
        }
        lappend boxes [list $x0 $y0 $x1 $y1]
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $boxes]]
}

# Boxes of a layer, in um, that hold fewer than two cuts.
proc single_cuts {rects layer rule} {
    global unit
    set result {}
    foreach box [contact_boxes $rects $layer] {
        if {[cut_count $box $rule] < 2} {
            lappend result [lmap value $box {expr {$value * $unit / 1000.0}}]
        }
    }
    return $result
}

# RISERS
# Role pairs whose via2 landings are not mirror images about the axis of the
# gates, by more than the layout checker's tolerance. A landing takes the role
# of the strap it sits on; straps are {role y0 y1} in um within a row.
proc unmirrored_risers {rects straps height pairs} {
    set gates {}
    foreach layer {mvnmos mvpmos nmos pmos} {
        if {[dict exists $rects $layer]} {
            lappend gates {*}[dict get $rects $layer]
        }
    }
    if {[llength $gates] == 0} {
        error "no gates to find the axis by"
    }
    set left [tcl::mathfunc::min {*}[lmap gate $gates {lindex $gate 0}]]
    set right [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 2}]]
    set axis [expr {$left + $right}]

    set pitch [dogwood::units $height]
    set spans [dict create]
    foreach box [contact_boxes $rects via2] {
        lassign $box x0 y0 x1 y1
        set row [expr {$y0 / $pitch}]
        set low [expr {$y0 - $row * $pitch}]
        set high [expr {$y1 - $row * $pitch}]
        set role ""
        foreach strap $straps {
            lassign $strap name a b
            if {[dogwood::units $a] == $low && [dogwood::units $b] == $high} {
                set role $name
            }
        }
        if {$role eq ""} {
            error "via2 in $box lands on no strap"
        }
        if {[dict exists $spans $role] && [dict get $spans $role] ne [list $x0 $x1]} {
            error "the riser of $role is at [dict get $spans $role] and at $x0 $x1"
        }
        dict set spans $role [list $x0 $x1]
    }

    set result {}
    foreach {a b} $pairs {
        foreach role [list $a $b] {
            if {![dict exists $spans $role]} {
                error "no riser for $role"
            }
        }
        lassign [dict get $spans $a] a0 a1
        lassign [dict get $spans $b] b0 b1
        set offset [expr {max(abs($a0 + $b1 - $axis), abs($a1 + $b0 - $axis))}]
        if {$offset > $layout_check::tolerance} {
            lappend result [list $a $b]
        }
    }
    return $result
}

# RULES FROM THE KIT
set via1 [cut_rule $tech via1]
set via2 [cut_rule $tech via2]

test cuts-rule-via1 {via1 cuts from the kit's GDS style} -body {
    set via1
} -result {55 150 170}

test cuts-rule-via2 {via2 cuts from the kit's GDS style} -body {
    set via2
} -result {40 200 200}

test cuts-rule-none {a contact layer with no squares line fails} -body {
    cut_rule [file join $cases nokit.tech] via1
} -returnCodes error -match glob -result {*no cuts for via1 in the GDS style}

test cuts-rule-garbled {a squares line with a word for a number fails} -body {
    cut_rule [file join $cases nokit.tech] via2
} -returnCodes error -match glob -result {*bad squares-grid line for via2*}

test cuts-rule-missing {a missing technology file fails} -body {
    cut_rule [file join $cases none.tech] via1
} -returnCodes error -match glob -result {*no technology file}

# COUNTS ON NUMBERS
test cuts-via1-two {a via1 box of 0.58 um holds two cuts across} -body {
    cut_count {0 0 116 52} $via1
} -result 2

test cuts-via1-one {a via1 box of 0.575 um holds one} -body {
    cut_count {0 0 115 52} $via1
} -result 1

test cuts-via2-two {a via2 box of 0.68 um holds two cuts up} -body {
    cut_count {0 0 56 136} $via2
} -result 2

test cuts-via2-one {a via2 box of 0.675 um holds one} -body {
    cut_count {0 0 56 135} $via2
} -result 1

test cuts-too-small {a box below one cut holds none} -body {
    cut_count {0 0 20 20} $via1
} -result 0

test cuts-single-orders {the single-cut box is found whichever comes first} -body {
    list [single_cuts {via1 {{0 0 52 52} {200 0 316 52}}} via1 $via1] \
        [single_cuts {via1 {{200 0 316 52} {0 0 52 52}}} via1 $via1]
} -result {{{0.0 0.0 0.26 0.26}} {{0.0 0.0 0.26 0.26}}}

test cuts-touching {two touching single-cut rectangles are one box of two cuts} -body {
    single_cuts {via1 {{0 0 58 52} {58 0 116 52}}} via1 $via1
} -result {}

test cuts-not-rectangle {an L-shaped piece fails} -body {
    single_cuts {via1 {{0 0 116 52} {0 52 52 116}}} via1 $via1
} -returnCodes error -match glob -result {*is not a rectangle}

test cuts-no-layer {a layout without the layer fails} -body {
    single_cuts [layout_check::read_mag [file join $cases novia_flat.mag]] via1 $via1
} -returnCodes error -result {no via1 in the layout}

test cuts-garbled {a garbled layout fails} -body {
    single_cuts [layout_check::read_mag [file join $cases garbled_flat.mag]] via1 $via1
} -returnCodes error -match glob -result {*bad rect line*}

test cuts-missing {a missing layout fails} -body {
    layout_check::read_mag [file join $cases none_flat.mag]
} -returnCodes error -match glob -result {*no layout file}

# RISERS ON NUMBERS
# Gates from 0 to 1000 put the axis at 500, and drain_a lands at 100 to 190 in
# both rows.
set straps {{drain_a 0.1 0.2} {drain_b 0.3 0.4}}
proc landings {b0 b1} {
    dict create mvnmos {{0 0 1000 10}} via2 [list {100 20 190 40} {100 220 190 240} \
        [list $b0 60 $b1 80] [list $b0 260 $b1 280]]
}

test risers-mirrored {landings at 100..190 and 810..900 mirror about 500} -body {
    unmirrored_risers [landings 810 900] $straps 1.0 {drain_a drain_b}
} -result {}

test risers-within {one unit off is within tolerance} -body {
    unmirrored_risers [landings 811 901] $straps 1.0 {drain_a drain_b}
} -result {}

test risers-past {two units off is not} -body {
    unmirrored_risers [landings 812 902] $straps 1.0 {drain_a drain_b}
} -result {{drain_a drain_b}}

test risers-past-left {two units off to the left is not either} -body {
    unmirrored_risers [landings 808 898] $straps 1.0 {drain_a drain_b}
} -result {{drain_a drain_b}}

test risers-bent {a riser at two places fails} -body {
    set rects [landings 810 900]
    dict set rects via2 [lreplace [dict get $rects via2] 3 3 {700 260 790 280}]
    unmirrored_risers $rects $straps 1.0 {drain_a drain_b}
} -returnCodes error -match glob -result {the riser of drain_b is at*}

test risers-off-strap {a landing on no strap fails} -body {
    set rects [landings 810 900]
    dict lappend rects via2 {400 140 490 160}
    unmirrored_risers $rects $straps 1.0 {drain_a drain_b}
} -returnCodes error -match glob -result {*lands on no strap}

test risers-missing {a role with no riser fails} -body {
    unmirrored_risers [landings 810 900] $straps 1.0 {drain_a source_b}
} -returnCodes error -result {no riser for source_b}

test risers-no-gates {a layout without gates fails} -body {
    unmirrored_risers [dict remove [landings 810 900] mvnmos] $straps 1.0 {drain_a drain_b}
} -returnCodes error -result {no gates to find the axis by}

# PLACEMENT
test risers-placed {riser places mirror exactly, with an odd count on the axis} -body {
    set result {}
    foreach {right count} {10.5 6 13.3 5} {
        set places [dogwood::riser_places $right $count]
        foreach low $places high [lreverse $places] {
            lappend result [expr {$low + $high == $right}]
        }
    }
    lsort -unique $result
} -result 1

test risers-roles {each B role takes the mirror place of its A role} -body {
    set result {}
    foreach sources {split common} {
        set p [dogwood::diffpair_check [list name r kind n fingers 1 rows 2 sources $sources]]
        set roles [dogwood::diffpair_risers $p]
        foreach {a b} {drain_a drain_b source_a source_b gate_a gate_b} {
            if {$a ni $roles} continue
            lappend result [expr {[lsearch $roles $a] + [lsearch $roles $b] == [llength $roles] - 1}]
        }
    }
    set result
} -result {1 1 1 1 1}

# BUILT PRIMITIVES
# Cells of the pairs, mirrors, ratio arrays, rows and strings, flattened from build/mag.
set checked [dict create]
dict for {name instance} $primitives {
    set parameters [dict get $instance parameters]
    switch [dict get $instance proc] {
        diffpair_abba {
            set rows [dict get [dogwood::diffpair_check $parameters] rows]
        }
        mirror_interdigitated {
            set rows [dict get [dogwood::mirror_check $parameters] rows]
        }
        res_ratio {
            set rows 1
        }
        device_row {
            set rows [dict get [dogwood::row_check $parameters] rows]
        }
        res_string {
            # via2 only where a riser joins the rows
            set layout [dogwood::string_layout [dogwood::string_check $parameters]]
            set rows [expr {[llength [dict get $layout risers]] ? 2 : 1}]
        }
        default continue
    }
    dict set checked $name [expr {$rows > 1 ? {via1 via2} : {via1}}]
}
set flat [file join $root build tests cuts]
file delete -force $flat
file mkdir $flat
set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set env(CELLS) [dict keys $checked]
set env(FLAT_DIR) $flat
set flattened [catch {
    exec sh -c "cd [file join $root build mag] && magic -dnull -noconsole -rcfile $rcfile \
        [file join $root check flatten.tcl] </dev/null >/dev/null 2>&1"
} message]
unset env(CELLS) env(FLAT_DIR)

test cuts-flattened {the cells flatten} -body {
    list $flattened [lsort [dict keys $checked]]
} -result {0 {mirror_p14 pair_n1x2 pair_n4 pair_p4 res_ratio res_ratio_21 res_ratio_par row_n row_n_source row_p_diode row_p_well string_bridged string_parallel string_parallel_rows string_series}}

dict for {cell layers} $checked {
    foreach layer $layers {
        test cuts-$layer-$cell "every $layer box of $cell holds two cuts or more" -body {
            single_cuts [layout_check::read_mag [file join $flat ${cell}_flat.mag]] $layer \
                [set $layer]
        } -result {}
    }
}

test risers-pair_n1x2 {A and B risers of pair_n1x2 mirror about the pair's axis} -body {
    set p [dogwood::diffpair_check [dict get $primitives pair_n1x2 parameters]]
    unmirrored_risers [layout_check::read_mag [file join $flat pair_n1x2_flat.mag]] \
        [dogwood::diffpair_straps $p] [dogwood::leaf [dict get $p leaf] height] \
        {drain_a drain_b source_a source_b gate_a gate_b}
} -result {}

cleanupTests
