# Placement arithmetic of the tiling procs. Nothing here calls Magic, so tclsh
# tests and the netlist writer use the same numbers as the layout.

namespace eval dogwood {

    # GRID UNITS
    proc units {value} {
        variable grid
        return [expr {int(round($value / $grid))}]
    }

    proc microns {count} {
        variable grid
        return [format %.3f [expr {$count * $grid}]]
    }

    # ABBA PAIR
    proc diffpair_defaults {} {
        return {
            name {} kind p fingers 4 rows 1 sources common
            ports {} outdir .
        }
    }

    proc diffpair_check {parameters} {
        set p [merge diffpair_abba [diffpair_defaults] $parameters]
        require_name diffpair_abba [dict get $p name]
        require_choice diffpair_abba kind [dict get $p kind] {p n}
        require_count diffpair_abba fingers [dict get $p fingers]
        require_count diffpair_abba rows [dict get $p rows]
        require_choice diffpair_abba sources [dict get $p sources] {common split}
        if {[dict get $p fingers] % 2 && [dict get $p rows] % 2} {
            error "diffpair_abba: [dict get $p fingers] fingers a side in a row need an even number of rows for a common centroid, got rows [dict get $p rows]"
        }
        if {[llength [dict get $p ports]] % 2} {
            error "diffpair_abba: ports must be role name pairs, got '[dict get $p ports]'"
        }

        set body [expr {[dict get $p kind] eq "p" ? "VDD" : "VSS"}]
        set names [dict create gate_a INP gate_b INN drain_a OUTN drain_b OUTP \
            source TAIL source_a TAILA source_b TAILB body $body]
        dict for {role net} [dict get $p ports] {
            if {![dict exists $names $role]} {
                error "diffpair_abba: ports has an unknown role '$role'"
            }
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "diffpair_abba: ports gives role $role the bad net name '$net'"
            }
            dict set names $role $net
        }
        dict set p ports $names
        dict set p leaf [expr {[dict get $p kind] eq "p" ? "pfet5_finger" : "nfet5_finger"}]
        return $p
    }

    # One row per list: a dummy at each end around the ABBA run. Odd rows swap A and B,
    # so an odd run per row still shares one centroid over an even number of rows.
    proc abba_rows {fingers rows} {
        require_count abba_rows fingers $fingers
        require_count abba_rows rows $rows
        if {$fingers % 2 && $rows % 2} {
            error "abba_rows: $fingers fingers a side in a row need an even number of rows, got $rows"
        }
        set result {}
        for {set row 0} {$row < $rows} {incr row} {
            set run {}
            for {set k 0} {$k < $fingers / 2} {incr k} {
                lappend run A B B A
            }
            if {$fingers % 2} {
                lappend run A B
            }
            if {$row % 2} {
                set run [string map {A B B A} $run]
            }
            lappend result [list D {*}$run D]
        }
        return $result
    }

    # Mean slot of a token, as {column row}.
    proc centroid {rows token} {
        set count 0
        set columns 0.0
        set rowsum 0.0
        set row 0
        foreach slots $rows {
            set column 0
            foreach slot $slots {
                if {$slot eq $token} {
                    incr count
                    set columns [expr {$columns + $column}]
                    set rowsum [expr {$rowsum + $row}]
                }
                incr column
            }
            incr row
        }
        if {$count == 0} {
            error "centroid: no slot holds '$token'"
        }
        return [list [expr {$columns / $count}] [expr {$rowsum / $count}]]
    }

    # Every finger with its place and nets. The right half of each row is flipped,
    # so the row is a mirror image about its centre.
    proc diffpair_devices {p} {
        set leaf [dict get $p leaf]
        set width [leaf $leaf width]
        set height [leaf $leaf height]
        set ports [dict get $p ports]
        set split [expr {[dict get $p sources] eq "split"}]
        set devices {}
        set row 0
        foreach slots [abba_rows [dict get $p fingers] [dict get $p rows]] {
            set columns [llength $slots]
            set column 0
            foreach slot $slots {
                set flipped [expr {2 * $column >= $columns}]
                switch $slot {
                    A {
                        set nets [list [dict get $ports drain_a] [dict get $ports gate_a] \
                            [dict get $ports [expr {$split ? "source_a" : "source"}]]]
                    }
                    B {
                        set nets [list [dict get $ports drain_b] [dict get $ports gate_b] \
                            [dict get $ports [expr {$split ? "source_b" : "source"}]]]
                    }
                    D {
                        set body [dict get $ports body]
                        set nets [list $body $body $body]
                    }
                }
                lappend devices [dict create token $slot column $column row $row \
                    flipped $flipped \
                    x [snap [expr {$column * $width}]] y [snap [expr {$row * $height}]] \
                    drain [lindex $nets 0] gate [lindex $nets 1] source [lindex $nets 2] \
                    body [dict get $ports body]]
                incr column
            }
            incr row
        }
        return $devices
    }

    # Metal2 straps of one row, as {role y0 y1} from the row's lower edge. Gate A is
    # taken at the top pads and gate B at the bottom pads.
    proc diffpair_straps {p} {
        set leaf [dict get $p leaf]
        set roles [list drain_a drain_b]
        if {[dict get $p sources] eq "split"} {
            lappend roles source_a source_b
        } else {
            lappend roles source
        }
        lappend roles body

        set bottom [leaf $leaf diff_bottom]
        set slot [expr {([leaf $leaf diff_top] - $bottom) / [llength $roles]}]
        set height [expr {min([rule strap_max], [rule strap_share] * $slot)}]
        set straps {}
        set index 0
        foreach role $roles {
            set middle [expr {$bottom + ($index + 0.5) * $slot}]
            lappend straps [list $role [snap [expr {$middle - $height / 2}]] \
                [snap [expr {$middle + $height / 2}]]]
            incr index
        }

        set half [expr {[rule gate_strap] / 2}]
        foreach {role pad} {gate_a pad_top gate_b pad_bottom} {
            set middle [leaf $leaf $pad]
            lappend straps [list $role [snap [expr {$middle - $half}]] [snap [expr {$middle + $half}]]]
        }
        return $straps
    }

    # GUARD RING
    proc ring_defaults {} {
        return {name {} kind ptap box {} net {} outdir .}
    }

    proc ring_check {parameters} {
        set p [merge guard_ring [ring_defaults] $parameters]
        require_name guard_ring [dict get $p name]
        require_choice guard_ring kind [dict get $p kind] {ptap nwell}
        require_box guard_ring box [dict get $p box]
        if {[dict get $p net] eq ""} {
            dict set p net [expr {[dict get $p kind] eq "ptap" ? "VSS" : "VDD"}]
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $p net]]} {
            error "guard_ring: net must be a plain net name, got '[dict get $p net]'"
        }
        return $p
    }

    # Inner edge of the ring: the box grown to whole segments and centred on the box,
    # as {x0 y0 columns rows} with x0 y0 in um.
    proc ring_frame {box} {
        require_box guard_ring box $box
        lassign $box x0 y0 x1 y1
        set segment [units [rule segment]]
        set origins {}
        set counts {}
        foreach low [list $x0 $y0] high [list $x1 $y1] {
            set span [expr {[units $high] - [units $low]}]
            set count [expr {($span + $segment - 1) / $segment}]
            set spare [expr {$count * $segment - $span}]
            lappend origins [microns [expr {[units $low] - $spare / 2}]]
            lappend counts $count
        }
        return [list {*}$origins {*}$counts]
    }

    # Lower-left corners of the segments, corners included, counter-clockwise from
    # the lower-left corner.
    proc ring_segments {box} {
        lassign [ring_frame $box] x0 y0 columns rows
        set segment [rule segment]
        set places {}
        for {set i -1} {$i <= $columns} {incr i} {
            lappend places [list [snap [expr {$x0 + $i * $segment}]] [snap [expr {$y0 - $segment}]]]
        }
        for {set j 0} {$j < $rows} {incr j} {
            lappend places [list [snap [expr {$x0 + $columns * $segment}]] [snap [expr {$y0 + $j * $segment}]]]
        }
        for {set i $columns} {$i >= -1} {incr i -1} {
            lappend places [list [snap [expr {$x0 + $i * $segment}]] [snap [expr {$y0 + $rows * $segment}]]]
        }
        for {set j [expr {$rows - 1}]} {$j >= 0} {incr j -1} {
            lappend places [list [snap [expr {$x0 - $segment}]] [snap [expr {$y0 + $j * $segment}]]]
        }
        return $places
    }

    # Outer edge of the ring, as a box.
    proc ring_outer {box} {
        lassign [ring_frame $box] x0 y0 columns rows
        set segment [rule segment]
        return [list [snap [expr {$x0 - $segment}]] [snap [expr {$y0 - $segment}]] \
            [snap [expr {$x0 + ($columns + 1) * $segment}]] [snap [expr {$y0 + ($rows + 1) * $segment}]]]
    }
}
