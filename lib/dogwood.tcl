package provide dogwood 0.1

namespace eval dogwood {
    variable dir [file dirname [file normalize [info script]]]
    variable grid 0.005

    # RULES
    # Values in um. Each is what the tiling procs rely on beyond the leaves' own margins.
    variable rules [dict create]
    dict set rules segment        0.5    ;# ring segment pitch, both ways
    dict set rules nwell_over_tap 0.33   ;# n-well beyond an MV n-tap (diff/tap.19)
    dict set rules via1           0.26   ;# drawn via1, metal surround included (via.1a)
    dict set rules via2           0.28   ;# drawn via2, metal2 surround included (via2.1a)
    dict set rules via2_m3        0.025  ;# metal3 beyond a drawn via2 (met3.4)
    dict set rules gate_strap     0.36   ;# metal2 strap over a gate pad
    dict set rules strap_max      1.0    ;# tallest source or drain strap
    dict set rules strap_share    0.6    ;# part of a strap slot filled with metal2
    dict set rules riser          0.8    ;# metal3 riser that joins rows, two via2 cuts across
    dict set rules riser_pitch    1.1    ;# riser width plus met3.2 spacing
    dict set rules landing        1.0    ;# metal2 under a riser's via2 on a track, via2.4a surround along it
    dict set rules label          0.3    ;# length of a port label along its strap
    dict set rules track          0.5    ;# metal2 link track over or under a resistor row
    dict set rules track_pitch    0.9    ;# track plus met2.2 spacing, rounded up
    dict set rules track_gap      0.14   ;# metal2 between pieces on one track (met2.2)
    dict set rules stub           0.6    ;# metal1 from a resistor head to its track
    dict set rules stub_via       0.4    ;# via1 across a stub, met1 directional surround
    dict set rules stub_via_high  0.6    ;# via1 along a stub, two cuts (via.1a, via.2, via.4a)
    dict set rules via4           1.18   ;# drawn via4 (via4.1)
    dict set rules top_strap      1.6    ;# metal5 joining MiM top plates (met5.1)
    dict set rules met5_area      4.0    ;# least metal5 area (met5.4)
    dict set rules via3           0.32   ;# drawn via3 (via3.1)
    dict set rules via3_m4        0.03   ;# metal4 beyond a drawn via3 (met4.3)
    dict set rules rim_via        0.05   ;# inset of rim via2 and dummy via3 from a unit's edge

    # LEAVES
    # Pitches and terminal places of the hand-drawn cells in leaf/, in um from each
    # cell's lower-left corner. Columns are metal1 strips over the source and drain
    # contacts; pads are metal1 over the gate contacts at each end of the finger.
    # The MiM unit's c is its capacitance at tt in F, for counting whole units.
    variable leaves [dict create]
    dict set leaves pfet5_finger {
        kind p model sky130_fd_pr__pfet_g5v0d10v5 w 10 l 1
        width 2.5 height 11.5 diff_bottom 0.75 diff_top 10.75
        source_x 0.605 drain_x 1.895 column 0.3
        gate_left 0.75 gate_right 1.75 pad_top 11.095 pad_bottom 0.405 pad 0.26
    }
    dict set leaves nfet5_finger {
        kind n model sky130_fd_pr__nfet_g5v0d10v5 w 5 l 2
        width 3.5 height 6.5 diff_bottom 0.75 diff_top 5.75
        source_x 0.605 drain_x 2.895 column 0.3
        gate_left 0.75 gate_right 2.75 pad_top 6.095 pad_bottom 0.405 pad 0.26
    }
    dict set leaves ptap_ring_segment {width 0.5 height 0.5}
    dict set leaves nwell_ring_segment {width 0.5 height 0.5}
    dict set leaves rhpo_segment {
        model sky130_fd_pr__res_high_po_1p41 w 1.41 l 33.3
        width 2.5 height 38.5 head_x 1.25 pad_left 0.565 pad_right 1.935
        head_bottom {0.575 2.625} head_top {35.875 37.925}
    }
    dict set leaves mim_unit {
        model sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 c 250e-15
        width 12 height 12 capm {0.485 11.515} pad {5.35 5.35 8.0 6.65} via4 {7.29 6.0}
    }

    proc rule {name} {
        variable rules
        return [dict get $rules $name]
    }

    proc leaf {cell key} {
        variable leaves
        return [dict get $leaves $cell $key]
    }

    # Round a length in um to the manufacturing grid.
    proc snap {value} {
        variable grid
        return [format %.3f [expr {round($value / $grid) * $grid}]]
    }

    # PARAMETERS
    # Merge caller values over a proc's defaults. An unknown key or a value that is
    # not of its kind stops the build with the parameter's name in the message.
    proc merge {procname defaults parameters} {
        if {[llength $parameters] % 2} {
            error "$procname: parameters must be name value pairs, got '$parameters'"
        }
        foreach key [dict keys $parameters] {
            if {![dict exists $defaults $key]} {
                error "$procname: unknown parameter '$key' (parameters: [join [dict keys $defaults] {, }])"
            }
        }
        return [dict merge $defaults $parameters]
    }

    proc require_count {procname name value {least 1}} {
        if {![string is integer -strict $value] || $value < $least} {
            error "$procname: $name must be a whole number of at least $least, got '$value'"
        }
    }

    proc require_choice {procname name value choices} {
        if {$value ni $choices} {
            error "$procname: $name must be one of [join $choices {, }], got '$value'"
        }
    }

    proc require_name {procname value} {
        if {$value eq ""} {
            error "$procname: name is required"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            error "$procname: name must be a plain cell name, got '$value'"
        }
    }

    proc require_box {procname name value} {
        if {$value eq ""} {
            error "$procname: $name is required"
        }
        if {[llength $value] != 4} {
            error "$procname: $name must be four numbers x0 y0 x1 y1, got '$value'"
        }
        foreach number $value {
            if {![string is double -strict $number]} {
                error "$procname: $name must be four numbers x0 y0 x1 y1, got '$value'"
            }
        }
        lassign $value x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "$procname: $name must have x1 > x0 and y1 > y0, got '$value'"
        }
    }
}

source [file join $dogwood::dir geometry.tcl]
source [file join $dogwood::dir netlist.tcl]
source [file join $dogwood::dir draw.tcl]
source [file join $dogwood::dir route.tcl]
