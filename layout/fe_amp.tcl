namespace eval fe_amp {
    variable gap 3.0            ;# between stacked primitives, n-well to n-well of another net
    variable margin 3.0         ;# from the widest primitive to the first spine
    variable pitch 2.5          ;# spine pitch
    variable spine 1.0          ;# metal4 spine width
    variable rail 2.0           ;# metal4 width of the VDD and VSS rails
    variable tap_width 0.5      ;# metal3 tap width
    variable access 1.0         ;# from a run's end to its via's centre
    variable lane_pitch 1.2     ;# metal3 lanes beyond a primitive for the exits of short pieces

    # Nets on one side of the axis only; every other net has a spine on each side.
    variable left {INP PRE_N T2A OUTP}
    variable right {INN PRE_P T2B OUTN}
    variable order {TAIL INP PRE_N T2A OUTP PT PG NG S2 X VSS VDD}
    variable pins {INP INN OUTP OUTN VDD VSS}
    variable probes {PRE_P PRE_N}

    proc mirror_net {net} {
        variable left
        variable right
        set index [lsearch $left $net]
        if {$index >= 0} {
            return [lindex $right $index]
        }
        return $net
    }

    # Spine centres: the k-th net of the order at the k-th place out from the axis.
    proc spines {half} {
        variable order
        variable margin
        variable pitch
        variable rail
        set result [dict create]
        set k 0
        foreach net $order {
            set offset [expr {$half + $margin + $k * $pitch}]
            if {$net in {VDD VSS}} {
                set offset [expr {$offset + ($rail - 1.0) / 2}]
            }
            dict set result left $net [dogwood::snap [expr {-$offset}]]
            dict set result right [mirror_net $net] [dogwood::snap $offset]
            incr k
        }
        return $result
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

    proc build {design} {
        variable gap
        variable spine
        variable rail
        variable tap_width
        variable lane_pitch
        variable pins
        variable probes
        variable access

        # primitives
        set cells {}
        foreach {procname parameters} [front_end::primitives $design] {
            lappend cells [dogwood::$procname $parameters]
        }

        # stack, centred on the axis at x 0, from the supply end down, with room
        # for the lanes of the exits on each side of every gap
        dogwood::start_cell fe_amp
        set top 0.0
        set widest 0.0
        set placed {}
        set below 0
        foreach path $cells {
            set ports [dogwood::cell_ports $path]
            set taps [dogwood::route_taps $ports fe_amp::sides $access]
            set lanes_top [dogwood::exit_lanes $taps top]
            set lanes_bottom [dogwood::exit_lanes $taps bottom]
            set top [expr {$top - [dogwood::lane_depth $lanes_top] * $lane_pitch}]
            lassign [dict get $ports ""] x0 y0 x1 y1
            set x [dogwood::snap [expr {-($x0 + $x1) / 2.0}]]
            set y [dogwood::snap [expr {$top - $y1}]]
            dogwood::place_cell $path $x $y
            lappend placed [list $x $y $taps $lanes_top $lanes_bottom [expr {$y + $y1}] [expr {$y + $y0}]]
            set top [expr {$y + $y0 - [dogwood::lane_depth $lanes_bottom] * $lane_pitch - $gap}]
            set widest [expr {max($widest, $x1 - $x0)}]
        }
        set places [spines [expr {$widest / 2.0}]]

        # taps out to the spines
        set reach [dict create]
        foreach cell $placed {
            lassign $cell dx dy taps lanes_top lanes_bottom upper lower
            set moved {}
            foreach tap $taps {
                lassign $tap net side x middle width height from exit
                lappend moved [list $net $side [expr {$x + $dx}] [expr {$middle + $dy}] $width $height $from $exit]
            }
            dogwood::tap_crossings [lsearch -all -inline -index 7 $moved ""] $places
            foreach tap $moved {
                lassign $tap net side x middle width height from exit
                set target [dict get $places $side $net]
                if {$from eq "metal1"} {
                    dogwood::via metal1 $x $middle $width $height
                }
                dogwood::via metal2 $x $middle $width $height
                set level $middle
                if {$exit eq "top"} {
                    set level [expr {$upper + [dict get $lanes_top $net $side] * $lane_pitch - $lane_pitch / 2}]
                } elseif {$exit eq "bottom"} {
                    set level [expr {$lower - [dict get $lanes_bottom $net $side] * $lane_pitch + $lane_pitch / 2}]
                }
                dogwood::wire metal3 $tap_width [list [list $x $middle] [list $x $level] [list $target $level]]
                dogwood::via metal3 $target $level 0.8 0.8
                dict lappend reach "$side $net" $level
            }
        }

        # spines and rails
        dict for {key heights} $reach {
            lassign $key side net
            set x [dict get $places $side $net]
            set width [expr {$net in {VDD VSS} ? $rail : $spine}]
            set low [expr {[tcl::mathfunc::min {*}$heights] - 0.5}]
            set high [expr {[tcl::mathfunc::max {*}$heights] + 0.5}]
            dogwood::wire metal4 $width [list [list $x $low] [list $x $high]]
        }

        # pins in the subcircuit's order, then the probed nets
        foreach net $pins {
            set side [lindex [sides $net] 0]
            set x [dict get $places $side $net]
            set low [tcl::mathfunc::min {*}[dict get $reach "$side $net"]]
            dogwood::port_label $net metal4 [dogwood::snap [expr {$x - 0.4}]] [dogwood::snap [expr {$low - 0.4}]] \
                [dogwood::snap [expr {$x + 0.4}]] [dogwood::snap [expr {$low + 0.4}]]
        }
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
    snap internal
    puts "built build/mag/[file tail [fe_amp::build $design]]"
} message]} {
    puts stderr "layout/fe_amp.tcl: $message"
    exit 1
}
quit -noprompt
