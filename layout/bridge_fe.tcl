namespace eval bridge_fe {
    variable gap 4.0            ;# between the arms, Cref and the amplifier
    variable lane_pitch 1.2     ;# metal3 lanes under the arms
    variable wire 0.5           ;# metal3 width
    variable spine 1.0          ;# metal4 width of REF and SENSE
    variable margin 2.0         ;# from the top primitive to the top edge
    variable pin_depth 1.0      ;# of a signal pin, in from its edge
    # LEF direction and use of each pin
    variable kinds {
        EXC {input signal} SENSE {inout signal} OUTP {output signal} OUTN {output signal}
        VDD {inout power} VSS {inout ground}
    }

    proc centre_x {ports} {
        lassign [dict get $ports ""] x0 y0 x1 y1
        return [dogwood::snap [expr {-($x0 + $x1) / 2.0}]]
    }

    proc middle {run} {
        lassign $run x0 y0 x1 y1
        return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }

    # A port label with its LEF direction and use, in the subcircuit's order.
    proc pin {net layer x0 y0 x1 y1} {
        variable kinds
        lassign [dict get $kinds $net] class use
        dogwood::port_label $net $layer [dogwood::snap $x0] [dogwood::snap $y0] [dogwood::snap $x1] [dogwood::snap $y1]
        port class $class
        port use $use
    }

    # A signal pin across the end of a wire on the top edge.
    proc edge_pin {net layer x width top} {
        variable pin_depth
        pin $net $layer [expr {$x - $width / 2}] [expr {$top - $pin_depth}] [expr {$x + $width / 2}] $top
    }

    proc build {design} {
        variable gap
        variable lane_pitch
        variable wire
        variable spine
        variable margin

        # primitives of the bridge
        set paths [dict create]
        foreach {procname parameters} [front_end::bridge_primitives $design] {
            dict set paths [dict get $parameters name] [dogwood::$procname $parameters]
        }

        # the amplifier at the bottom, Cref over it and the arms on top, all on
        # the amplifier's axis
        dogwood::start_cell bridge_fe
        set amp [dogwood::place_cell fe_amp.mag 0 0]
        lassign [dict get $amp ""] - amp_bottom - amp_top
        set cref_path [dict get $paths fe_cref]
        set cref_ports [dogwood::cell_ports $cref_path]
        set y [dogwood::snap [expr {$amp_top + $gap - [lindex [dict get $cref_ports ""] 1]}]]
        set cref [dogwood::place_cell $cref_path [centre_x $cref_ports] $y]
        lassign [dict get $cref ""] - - - cref_top
        set arms_path [dict get $paths fe_bridge_arms]
        set arms_ports [dogwood::cell_ports $arms_path]
        set y [dogwood::snap [expr {$cref_top + $gap + 2 * $lane_pitch - [lindex [dict get $arms_ports ""] 1]}]]
        set arms [dogwood::place_cell $arms_path [centre_x $arms_ports] $y]
        lassign [dict get $arms ""] arms_left arms_bottom arms_right arms_top
        set top [dogwood::snap [expr {$arms_top + $margin}]]

        # the amplifier's inputs and rails, where REF, SENSE and VSS come down
        lassign [middle [dogwood::port_run $amp INP metal4]] inp_x
        lassign [middle [dogwood::port_run $amp INN metal4]] inn_x
        set vss_runs [dict get $amp VSS]
        lassign [middle [lrange [lindex $vss_runs 0] 1 4]] vss_x
        set vss_x [expr {abs($vss_x)}]

        # REF and SENSE: each leaves its piece straight down to the second lane,
        # runs out to its input's line and comes down it in metal4 from the top
        # edge, so the two are mirror images but for the piece's column. The
        # SENSE pin sits on the top edge; REF runs to the edge too, to match it.
        set lane [expr {$arms_bottom - 1.5 * $lane_pitch}]
        foreach {net x_input} [list REF $inn_x SENSE $inp_x] {
            lassign [middle [dogwood::port_run $arms $net metal2]] x y
            dogwood::via metal2 $x $y 0.55 0.8
            dogwood::wire metal3 [expr {max($wire, 0.6)}] [list [list $x $y] [list $x $lane]]
            dogwood::wire metal3 $wire [list [list $x $lane] [list $x_input $lane]]
            dogwood::via metal3 $x_input $lane 0.8 0.8
            dogwood::wire metal4 $spine [list [list $x_input [expr {$top - $spine / 2}]] [list $x_input $amp_top]]
        }

        # Cref's top plates join REF in metal5 at the right end of their lowest
        # row. The row runs through each unit's via4, so the stub steps up
        # halfway to the next row before it crosses the dummy units. SENSE gets
        # the mirror image of the stub, which stops short of Cref's rows.
        set run [dogwood::port_run $cref REF metal5]
        lassign $run top_left top_low top_right top_high
        set top_y [expr {($top_low + $top_high) / 2.0}]
        set width [expr {$top_high - $top_low}]
        set unit [dogwood::leaf mim_unit height]
        set step_y [expr {$top_y + $unit / 2 - 1.5}]
        set end [expr {$top_right - $width / 2}]
        lassign [dict get $cref ""] cref_left - cref_right
        dogwood::wire metal5 $width [list [list $end $top_y] [list $end $step_y] [list $inn_x $step_y]]
        # the mirror image ends 0.7 um further out, to keep the metal5 spacing
        # from the left end of Cref's rows
        set mirror [expr {-$end - 0.7}]
        dogwood::wire metal5 $width [list [list $mirror $top_y] [list $mirror $step_y] [list $inp_x $step_y]]
        foreach x [list $inn_x $inp_x] {
            dogwood::paint_box metal4 [dogwood::snap [expr {$x - 0.8}]] [dogwood::snap [expr {$step_y - 0.8}]] \
                [dogwood::snap [expr {$x + 0.8}]] [dogwood::snap [expr {$step_y + 0.8}]]
            dogwood::paint_box via4 [dogwood::snap [expr {$x - 0.59}]] [dogwood::snap [expr {$step_y - 0.59}]] \
                [dogwood::snap [expr {$x + 0.59}]] [dogwood::snap [expr {$step_y + 0.59}]]
        }

        # EXC: straight up from where the arms' starts meet, on the axis
        lassign [middle [dogwood::port_run $arms EXC metal3]] exc_x exc_y
        dogwood::wire metal3 $wire [list [list $exc_x $exc_y] [list $exc_x [expr {$top - $wire / 2}]]]

        # VSS: the rings of the arms and of Cref tap out to the amplifier's VSS
        # rails, which the VSS pins below take on up to the top edge; a ground
        # wire may cross REF and SENSE
        foreach ports [list $arms] {
            lassign [dict get $ports ""] x0 y0 x1 y1
            set y [expr {$y0 + 0.25}]
            foreach side {-1 1} {
                # a whole ring segment of metal1 at each lower corner takes the vias
                set x [expr {$side < 0 ? $x0 + 0.25 : $x1 - 0.25}]
                dogwood::paint_box metal1 [dogwood::snap [expr {$x - 0.25}]] [dogwood::snap $y0] \
                    [dogwood::snap [expr {$x + 0.25}]] [dogwood::snap [expr {$y0 + 0.5}]]
                dogwood::via metal1 $x $y 0.26 0.26
                dogwood::paint_box metal2 [dogwood::snap [expr {$x - 0.25}]] [dogwood::snap [expr {$y - 0.25}]] \
                    [dogwood::snap [expr {$x + 0.25}]] [dogwood::snap [expr {$y + 0.25}]]
                dogwood::via metal2 $x $y 0.28 0.28
                dogwood::wire metal3 $wire [list [list $x $y] [list [expr {$side * $vss_x}] $y]]
                dogwood::via metal3 [expr {$side * $vss_x}] $y 0.8 0.8
            }
        }

        # Cref's bottom plates are on VSS, so its taps start on the plate of
        # the dummy unit at each lower corner, clear of the MiM
        lassign [dict get $cref ""] x0 y0 x1 y1
        set y [expr {$y0 + 0.5 + [dogwood::leaf mim_unit height] / 2}]
        foreach side {-1 1} {
            set x [expr {$side < 0 ? $x0 + 1.0 : $x1 - 1.0}]
            dogwood::wire metal3 $wire [list [list $x $y] [list [expr {$side * $vss_x}] $y]]
            dogwood::via metal3 [expr {$side * $vss_x}] $y 0.8 0.8
        }

        # pins in the subcircuit's order: the bridge's on the top edge, the
        # outputs on fe_amp's at the bottom edge, and the rails along their
        # whole length, VSS's on up to the top edge
        edge_pin EXC metal3 $exc_x $wire $top
        edge_pin SENSE metal4 $inp_x $spine $top
        foreach net {OUTP OUTN} {
            pin $net metal4 {*}[dogwood::port_run $amp $net metal4]
        }
        foreach run [dict get $amp VDD] {
            pin VDD metal4 {*}[lrange $run 1 4]
        }
        foreach run [dict get $amp VSS] {
            lassign $run - x0 y0 x1
            pin VSS metal4 $x0 $y0 $x1 $top
        }
        return [dogwood::finish_cell bridge_fe .]
    }
}

if {[catch {
    lappend auto_path [file join [pwd] lib]
    package require dogwood
    source design/front_end.tcl
    set design [front_end::load]
    cd build/mag
    addpath ../../leaf
    units internal
    snap internal
    puts "built build/mag/[file tail [bridge_fe::build $design]]"
} message]} {
    puts stderr "layout/bridge_fe.tcl: $message"
    exit 1
}
quit -noprompt
