# Run by make from the project's root, after layout/primitives.tcl.

namespace eval fe_amp {
    variable gap 3.0            ;# between stacked primitives, n-well to n-well of another net
    variable margin 3.0         ;# from the widest primitive to the first spine
    variable pitch 2.5          ;# spine pitch
    variable spine 1.0          ;# metal4 spine width
    variable rail 2.0           ;# metal4 width of the VDD and VSS rails
    variable tap 0.5            ;# metal3 tap width
    variable access 1.0         ;# from a run's end to its via's centre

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
        variable tap
        variable access
        variable pins
        variable probes

        # primitives
        set cells {}
        foreach {procname parameters} [front_end::primitives $design] {
            lappend cells [dogwood::$procname $parameters]
        }

        # stack, centred on the axis at x 0, from the supply end down
        dogwood::start_cell fe_amp
        set top 0.0
        set widest 0.0
        set placed {}
        foreach path $cells {
            lassign [dict get [dogwood::cell_ports $path] ""] x0 y0 x1 y1
            set x [dogwood::snap [expr {-($x0 + $x1) / 2.0}]]
            set y [dogwood::snap [expr {$top - $y1}]]
            lappend placed [dogwood::place_cell $path $x $y]
            set top [expr {$y + $y0 - $gap}]
            set widest [expr {max($widest, $x1 - $x0)}]
        }
        set places [spines [expr {$widest / 2.0}]]

        # taps from each port's run out to its spines
        set reach [dict create]
        foreach ports $placed {
            dict for {net runs} $ports {
                if {$net eq ""} continue
                set run [lsearch -inline -index 0 $runs metal2]
                set from metal2
                if {$run eq ""} {
                    set run [lsearch -inline -index 0 $runs metal1]
                    set from metal1
                }
                if {$run eq ""} {
                    error "fe_amp: port $net has no run on metal1 or metal2"
                }
                lassign $run - x0 y0 x1 y1
                if {$x1 - $x0 < 2 * $access + 0.8} {
                    error "fe_amp: the run of $net from $x0 to $x1 is too short for a via"
                }
                set middle [expr {($y0 + $y1) / 2.0}]
                set height [expr {min(0.8, $y1 - $y0)}]
                foreach side [sides $net] {
                    set x [expr {$side eq "left" ? $x0 + $access : $x1 - $access}]
                    set target [dict get $places $side $net]
                    if {$from eq "metal1"} {
                        dogwood::via metal1 $x $middle 0.8 $height
                    }
                    dogwood::via metal2 $x $middle 0.8 $height
                    dogwood::wire metal3 $tap [list [list $x $middle] [list $target $middle]]
                    dogwood::via metal3 $target $middle 0.8 0.8
                    dict lappend reach "$side $net" $middle
                }
            }
        }

        # spines and rails
        dict for {key heights} $reach {
            lassign $key side net
            set x [dict get $places $side $net]
            set width [expr {$net in {VDD VSS} ? $rail : $spine}]
            set low [expr {min([tcl::mathfunc::min {*}$heights] - 0.5, $top)}]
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
