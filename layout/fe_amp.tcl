namespace eval fe_amp {
    variable gap 3.0            ;# between primitives, n-well to n-well of another net
    variable margin 3.0         ;# from the widest tier to the first spine
    variable pitch 1.8          ;# spine pitch
    variable spine 1.0          ;# metal4 spine width
    variable rail 2.0           ;# metal4 width of the VDD and VSS rails
    variable tap_width 0.5      ;# metal3 tap width
    variable access 1.5         ;# from a run's end to its via's centre, clear of a head's via1
    variable lane_pitch 1.2     ;# metal3 lanes beyond a primitive for the exits of short pieces
    variable pin_depth 1.0      ;# of a signal pin, in from its edge

    # Tiers from the supply end down. A tier of one is centred on the axis; in a
    # tier of two, each primitive reaches only the spines on its own side.
    # A net with spines on both sides needs one primitive in a tier of its own to
    # join them, as MP2 joins S2 and P2. NB, B3 and X are reached from one side
    # only, so their primitives sit on that side of their tiers.
    variable tiers {
        fe_tail_mirror fe_mct fe_pre_pair fe_pre_loads fe_second_pair fe_second_loads fe_rdeg
        fe_nmos_mirror fe_mc3 {fe_mc1 fe_mbp} {fe_mb2 fe_ms1} {fe_bias_mirror fe_mp1} fe_mp2
        {fe_mb4 fe_mc2} {fe_mb3 fe_ms2} {fe_rb fe_rs}
    }

    # Nets on one side of the axis only; every other net has a spine on each side.
    # Spines are given tracks in this order from the axis out, and nets whose
    # spines do not overlap in height share a track. The rails take the outermost.
    variable left {INP PRE_N T2A OUTP}
    variable right {INN PRE_P T2B OUTN}
    variable order {TAIL INP PRE_N T2A OUTP TM PT VCP PG NG N1 N3 VCN NB P2 S2 B3 X}
    variable rails {VSS VDD}
    variable pins {INP INN OUTP OUTN VDD VSS}
    # LEF direction and use of each pin
    variable kinds {
        INP {input signal} INN {input signal} OUTP {output signal} OUTN {output signal}
        VDD {inout power} VSS {inout ground}
    }
    # The inputs reach the top edge, towards the bridge, and the outputs the
    # bottom edge, so the level above meets them there.
    variable edges {INP top INN top OUTP bottom OUTN bottom}
    variable probes {PRE_P PRE_N PG NG}   ;# inner nets that benches reach, labelled in the top cell

    proc mirror_net {net} {
        variable left
        variable right
        set index [lsearch $left $net]
        if {$index >= 0} {
            return [lindex $right $index]
        }
        set index [lsearch $right $net]
        if {$index >= 0} {
            return [lindex $left $index]
        }
        return $net
    }

    proc sides {net} {
        variable left
        variable right
        if {$net in $left} {
            return left
        }
        if {$net in $right} {
            return right
        }
        return {left right}
    }

    proc left_only {net} {
        if {"left" ni [sides $net]} {
            error "fe_amp: $net has no spine on the left, where its primitive sits"
        }
        return left
    }

    proc right_only {net} {
        if {"right" ni [sides $net]} {
            error "fe_amp: $net has no spine on the right, where its primitive sits"
        }
        return right
    }

    # A port label with its LEF direction and use.
    proc pin {net layer x0 y0 x1 y1} {
        variable kinds
        lassign [dict get $kinds $net] class use
        dogwood::port_label $net $layer $x0 $y0 $x1 $y1
        port class $class
        port use $use
    }

    proc build {design} {
        variable gap
        variable spine
        variable rail
        variable tap_width
        variable lane_pitch
        variable pins
        variable probes
        variable access
        variable tiers
        variable order
        variable rails
        variable margin
        variable pitch
        variable edges
        variable pin_depth

        # primitives by name
        set paths [dict create]
        foreach {procname parameters} [front_end::primitives $design] {
            dict set paths [dict get $parameters name] [dogwood::$procname $parameters]
        }
        set named [concat {*}$tiers]
        foreach name [dict keys $paths] {
            if {$name ni $named} {
                error "fe_amp: primitive $name is in no tier"
            }
        }

        # tiers, each centred on the axis at x 0, with room for the lanes of the
        # exits on each edge
        dogwood::start_cell fe_amp
        set top 0.0
        set widest 0.0
        set placed {}
        foreach tier $tiers {
            set members {}
            set width [expr {-$gap}]
            set height 0.0
            set depth_top 0
            set depth_bottom 0
            foreach name $tier {
                if {![dict exists $paths $name]} {
                    error "fe_amp: tier names $name, which is no primitive of the design"
                }
                set path [dict get $paths $name]
                set ports [dogwood::cell_ports $path]
                set sides fe_amp::sides
                if {[llength $tier] == 2} {
                    set sides [expr {$name eq [lindex $tier 0] ? "fe_amp::left_only" : "fe_amp::right_only"}]
                } elseif {[llength $tier] > 2} {
                    error "fe_amp: a tier holds one or two primitives, got '$tier'"
                }
                set taps [dogwood::route_taps $ports $sides $access]
                set lanes_top [dogwood::exit_lanes $taps top]
                set lanes_bottom [dogwood::exit_lanes $taps bottom]
                lassign [dict get $ports ""] x0 y0 x1 y1
                lappend members [list $path $x0 $y0 $x1 $y1 $taps $lanes_top $lanes_bottom]
                set width [expr {$width + $gap + $x1 - $x0}]
                set height [expr {max($height, $y1 - $y0)}]
                set depth_top [expr {max($depth_top, [dogwood::lane_depth $lanes_top])}]
                set depth_bottom [expr {max($depth_bottom, [dogwood::lane_depth $lanes_bottom])}]
            }
            set top [expr {$top - $depth_top * $lane_pitch}]
            set left [expr {-$width / 2.0}]
            foreach member $members {
                lassign $member path x0 y0 x1 y1 taps lanes_top lanes_bottom
                set x [dogwood::snap [expr {$left - $x0}]]
                set y [dogwood::snap [expr {$top - $y1}]]
                dogwood::place_cell $path $x $y
                lappend placed [list $x $y $taps $lanes_top $lanes_bottom [expr {$y + $y1}] [expr {$y + $y0}] \
                    [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]]
                set left [expr {$left + $x1 - $x0 + $gap}]
            }
            set top [expr {$top - $height - $depth_bottom * $lane_pitch - $gap}]
            set widest [expr {max($widest, $width)}]
        }

        # every tap where it lies, with the height it reaches its spine at
        set routes {}
        set boxes {}
        set reach [dict create]
        foreach cell $placed {
            lassign $cell dx dy taps lanes_top lanes_bottom upper lower box
            set moved {}
            foreach tap $taps {
                lassign $tap net side x middle width height from exit
                set x [expr {$x + $dx}]
                set middle [expr {$middle + $dy}]
                set level $middle
                if {$exit eq "top"} {
                    set level [expr {$upper + [dict get $lanes_top $net $side] * $lane_pitch - $lane_pitch / 2}]
                } elseif {$exit eq "bottom"} {
                    set level [expr {$lower - [dict get $lanes_bottom $net $side] * $lane_pitch + $lane_pitch / 2}]
                }
                lappend moved [list $net $side $x $middle $width $height $from $exit $level]
                dict lappend reach "$side $net" $level
            }
            lappend routes $moved
            lappend boxes $box
        }
        # the edge pins' spines run on to their edge, and the rails run the
        # whole height on both sides, so the level above can join them anywhere
        set ceiling 0.0
        set floor [expr {$top + $gap}]
        set top_edge [expr {$ceiling + 0.5 + $rail / 2}]
        set bottom_edge [expr {$floor - 0.5 - $rail / 2}]
        dict for {net edge} $edges {
            set side [lindex [sides $net] 0]
            dict lappend reach "$side $net" [expr {$edge eq "top" ? $ceiling : $floor}]
        }
        foreach net $rails {
            foreach side {left right} {
                dict lappend reach "$side $net" $ceiling $floor
            }
        }
        set places [dogwood::spine_places [expr {$widest / 2.0}] $reach $order $rails $margin $pitch $rail fe_amp::mirror_net]
        dogwood::sides_joined $routes

        # taps out to the spines
        foreach moved $routes box $boxes {
            dogwood::tap_crossings $moved $places $box
            foreach tap $moved {
                lassign $tap net side x middle width height from exit level
                set target [dict get $places $side $net]
                if {$from eq "metal1"} {
                    dogwood::via metal1 $x $middle $width $height
                }
                dogwood::via metal2 $x $middle $width $height
                # an exit runs as wide as its via's landing, so the landing leaves
                # no step that faces the lane
                if {$exit ne ""} {
                    dogwood::wire metal3 [expr {max($tap_width, $width + 0.05)}] [list [list $x $middle] [list $x $level]]
                }
                dogwood::wire metal3 $tap_width [list [list $x $level] [list $target $level]]
                # the landing is no taller than the tap, so that a tap from the
                # next track of a resistor array passes it at the metal3 spacing
                dogwood::via metal3 $target $level 0.8 [expr {$tap_width - 0.06}]
            }
        }

        # spines and rails; a spine spans the heights of its mirror image too,
        # so the two inputs (and each pair of mirror nets) carry equal metal4.
        # An edge pin's spine runs on to the cell's edge, where the rails end.
        dict for {key heights} $reach {
            lassign $key side net
            set x [dict get $places $side $net]
            set image "[expr {$side eq "left" ? "right" : "left"}] [mirror_net $net]"
            if {[dict exists $reach $image]} {
                lappend heights {*}[dict get $reach $image]
            }
            set width [expr {$net in {VDD VSS} ? $rail : $spine}]
            set low [expr {[tcl::mathfunc::min {*}$heights] - 0.5}]
            set high [expr {[tcl::mathfunc::max {*}$heights] + 0.5}]
            if {[dict exists $edges $net]} {
                if {[dict get $edges $net] eq "top"} {
                    set high [expr {$top_edge - $width / 2}]
                } else {
                    set low [expr {$bottom_edge + $width / 2}]
                }
            }
            dogwood::wire metal4 $width [list [list $x $low] [list $x $high]]
        }

        # pins in the subcircuit's order: a signal pin on its spine's end at
        # its edge, and each rail pinned along its whole length on both sides
        foreach net $pins {
            if {$net in $rails} {
                foreach side {left right} {
                    set x [dict get $places $side $net]
                    pin $net metal4 [dogwood::snap [expr {$x - $rail / 2}]] [dogwood::snap $bottom_edge] \
                        [dogwood::snap [expr {$x + $rail / 2}]] [dogwood::snap $top_edge]
                }
                continue
            }
            if {![dict exists $edges $net]} {
                error "fe_amp: pin $net is given no edge"
            }
            set x [dict get $places [lindex [sides $net] 0] $net]
            if {[dict get $edges $net] eq "top"} {
                set y0 [expr {$top_edge - $pin_depth}]
                set y1 $top_edge
            } else {
                set y0 $bottom_edge
                set y1 [expr {$bottom_edge + $pin_depth}]
            }
            pin $net metal4 [dogwood::snap [expr {$x - $spine / 2}]] [dogwood::snap $y0] \
                [dogwood::snap [expr {$x + $spine / 2}]] [dogwood::snap $y1]
        }

        # probed nets, labelled where their spines are first reached
        foreach net $probes {
            set side [lindex [sides $net] 0]
            set x [dict get $places $side $net]
            set low [tcl::mathfunc::min {*}[dict get $reach "$side $net"]]
            dogwood::paint_box metal4 [dogwood::snap [expr {$x - 0.4}]] [dogwood::snap [expr {$low - 0.4}]] \
                [dogwood::snap [expr {$x + 0.4}]] [dogwood::snap [expr {$low + 0.4}]]
            label $net c metal4
        }
        return [dogwood::finish_cell fe_amp .]
    }
}

if {[catch {
    lappend auto_path [file join [pwd] lib]
    package require dogwood
    source design/front_end.tcl
    set design [front_end::load]
    file mkdir build/mag
    cd build/mag
    addpath ../../leaf
    units internal
    snap internal
    puts "built build/mag/[file tail [fe_amp::build $design]]"
} message]} {
    puts stderr "layout/fe_amp.tcl: $message"
    exit 1
}
quit -noprompt
