namespace eval dogwood {

    # PORTS OF A BUILT CELL
    # Paint types that carry a metal, by the metal.
    variable carriers {
        metal1 {metal1 viali via1 m2contact}
        metal2 {metal2 via1 m2contact via2 m3contact}
        metal3 {metal3 via2 m3contact via3 m4contact}
        metal4 {metal4 via3 m4contact via4 m5contact}
    }

    # The ports of a saved cell, from its .mag, in um from the cell's origin:
    # a dict from net to a list of {layer x0 y0 x1 y1}, each the run of its metal
    # along the label's band, and the key "" for the cell's bounding box. Paint is
    # stored in strips, so a run takes in every strip that overlaps the band.
    proc cell_ports {path} {
        variable carriers
        if {![file readable $path]} {
            error "cell_ports: no cell at $path"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set scale [expr {[grid_units] * 1.0}]
        set rects [dict create]
        set labels {}
        set section ""
        set box {}
        set pending ""
        foreach line $lines {
            if {[regexp {^<< (\S+) >>$} $line -> section]} {
                continue
            }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                if {$section in {checkpaint labels properties}} continue
                dict lappend rects $section [list $x0 $y0 $x1 $y1]
                set box [grow_box $box [list $x0 $y0 $x1 $y1]]
            } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line \
                    -> layer x0 y0 x1 y1 name]} {
                set pending [list $name $layer $x0 $y0 $x1 $y1]
            } elseif {[regexp {^port \d+} $line] && $pending ne ""} {
                lappend labels $pending
                set pending ""
            } elseif {[regexp {^use \S+ (\S+)} $line]} {
                set pending ""
            } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                set box [grow_box $box [list $x0 $y0 $x1 $y1]]
            }
        }
        if {![llength $labels]} {
            error "cell_ports: $path has no port label"
        }
        set result [dict create "" [lmap v $box {expr {$v / $scale}}]]
        foreach label $labels {
            lassign $label name layer x0 y0 x1 y1
            if {![dict exists $carriers $layer]} {
                error "cell_ports: $path: port $name is on $layer, which routing does not reach"
            }
            set run [list $x0 $y0 $x1 $y1]
            set grown 1
            while {$grown} {
                set grown 0
                foreach type [dict get $carriers $layer] {
                    if {![dict exists $rects $type]} continue
                    foreach rect [dict get $rects $type] {
                        lassign $rect a b c d
                        lassign $run rx0 ry0 rx1 ry1
                        if {$b < $ry1 && $d > $ry0 && $a <= $rx1 && $c >= $rx0
                                && ($a < $rx0 || $c > $rx1)} {
                            set run [list [expr {min($a, $rx0)}] $ry0 [expr {max($c, $rx1)}] $ry1]
                            set grown 1
                        }
                    }
                }
            }
            dict lappend result $name [list $layer {*}[lmap v $run {expr {$v / $scale}}]]
        }
        return $result
    }

    proc grid_units {} {
        variable grid
        return [expr {round(1.0 / $grid)}]
    }

    proc grow_box {box rect} {
        if {$box eq ""} {
            return $rect
        }
        lassign $box a b c d
        lassign $rect x0 y0 x1 y1
        return [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
    }

    # PLACING
    # Places a built cell with its origin at x y, mirrored left to right when
    # flipped, and returns its ports where they now lie.
    proc place_cell {path x y {flipped 0}} {
        set ports [cell_ports $path]
        set cell [file rootname [file tail $path]]
        box 0 0 0 0
        if {$flipped} {
            getcell $cell h child 0 0 parent ${x}um ${y}um
        } else {
            getcell $cell child 0 0 parent ${x}um ${y}um
        }
        set moved [dict create]
        dict for {name list} $ports {
            if {$name eq ""} {
                dict set moved "" [move_rect $list $x $y $flipped]
                continue
            }
            foreach entry $list {
                lassign $entry layer
                dict lappend moved $name [list $layer {*}[move_rect [lrange $entry 1 4] $x $y $flipped]]
            }
        }
        return $moved
    }

    proc move_rect {rect x y flipped} {
        lassign $rect x0 y0 x1 y1
        if {$flipped} {
            return [list [snap [expr {$x - $x1}]] [snap [expr {$y + $y0}]] [snap [expr {$x - $x0}]] [snap [expr {$y + $y1}]]]
        }
        return [list [snap [expr {$x + $x0}]] [snap [expr {$y + $y0}]] [snap [expr {$x + $x1}]] [snap [expr {$y + $y1}]]]
    }

    # One access of a net on a placed cell: its run on the given layer.
    proc port_run {ports net {layer metal2}} {
        if {![dict exists $ports $net]} {
            error "port_run: the cell has no port $net"
        }
        foreach entry [dict get $ports $net] {
            if {[lindex $entry 0] eq $layer} {
                return [lrange $entry 1 4]
            }
        }
        error "port_run: port $net has no run on $layer"
    }

    # WIRES
    # A wire of a width through Manhattan points, each piece grown by half the
    # width at its ends so that corners are filled.
    proc wire {layer width points} {
        if {[llength $points] < 2} {
            error "wire: needs two points or more, got '$points'"
        }
        set half [expr {$width / 2.0}]
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            lassign $from x0 y0
            lassign $to x1 y1
            if {$x0 != $x1 && $y0 != $y1} {
                error "wire: the piece from $from to $to is not horizontal or vertical"
            }
            paint_box $layer [snap [expr {min($x0, $x1) - $half}]] [snap [expr {min($y0, $y1) - $half}]] \
                [snap [expr {max($x0, $x1) + $half}]] [snap [expr {max($y0, $y1) + $half}]]
        }
    }

    # A via between two adjacent metals, centred on x y, of a width and height
    # of the drawn contact, with the metals' landings grown round it.
    proc via {lower x y width height} {
        set stack {metal1 {via1 metal2 0.03} metal2 {via2 metal3 0.025} metal3 {via3 metal4 0.03}}
        if {![dict exists $stack $lower]} {
            error "via: no via above $lower"
        }
        lassign [dict get $stack $lower] cut upper grow
        set x0 [snap [expr {$x - $width / 2.0}]]
        set y0 [snap [expr {$y - $height / 2.0}]]
        set x1 [snap [expr {$x + $width / 2.0}]]
        set y1 [snap [expr {$y + $height / 2.0}]]
        foreach layer [list $lower $upper] {
            paint_box $layer [snap [expr {$x0 - $grow}]] [snap [expr {$y0 - $grow}]] \
                [snap [expr {$x1 + $grow}]] [snap [expr {$y1 + $grow}]]
        }
        paint_box $cut $x0 $y0 $x1 $y1
    }

    # Vias from one metal up to another at x y.
    proc via_stack {from to x y {width 0.8} {height 0.8}} {
        set order {metal1 metal2 metal3 metal4}
        set first [lsearch $order $from]
        set last [lsearch $order $to]
        if {$first < 0 || $last < 0 || $last <= $first} {
            error "via_stack: no stack from $from up to $to"
        }
        foreach lower [lrange $order $first [expr {$last - 1}]] {
            via $lower $x $y $width $height
        }
    }

    # A rail with its net's label.
    proc rail {layer x0 y0 x1 y1 net} {
        port_label $net $layer $x0 $y0 $x1 $y1
    }

    # TAPS TO SPINES
    # A tap runs at its via's height from the via out to its spine; it must not
    # pass over another net's via in the same primitive.
    proc tap_crossings {taps places} {
        foreach tap $taps {
            lassign $tap net side x middle
            set target [dict get $places $side $net]
            foreach other $taps {
                lassign $other other_net - other_x other_middle - other_height
                if {$other_net eq $net} continue
                if {abs($other_middle - $middle) > ($other_height + 1.0) / 2} continue
                if {$other_x > min($x, $target) && $other_x < max($x, $target)} {
                    error "tap_crossings: the tap of $net at y $middle passes over the via of $other_net at x $other_x"
                }
            }
        }
    }

    # Taps of one placed cell, as {net side x y width height from exit}, where
    # sides is a command that gives the sides of a net's spines. A long run is reached near its end on each side. A short piece
    # (a resistor array's port) is reached at its middle and leaves the primitive
    # straight up or down (exit top or bottom) to a lane of its own beyond it,
    # and a net with a spine on each side then goes to the nearer one only.
    proc route_taps {ports sides access} {
        lassign [dict get $ports ""] bx0 by0 bx1 by1
        set centre [expr {($bx0 + $bx1) / 2.0}]
        set result {}
        dict for {net runs} $ports {
            if {$net eq ""} continue
            set run [lsearch -inline -index 0 $runs metal2]
            set from metal2
            if {$run eq ""} {
                set run [lsearch -inline -index 0 $runs metal1]
                set from metal1
            }
            if {$run eq ""} {
                error "route_taps: port $net has no run on metal1 or metal2"
            }
            lassign $run - x0 y0 x1 y1
            set middle [expr {($y0 + $y1) / 2.0}]
            set long [expr {$x1 - $x0 >= 2 * $access + 0.8}]
            set both [{*}$sides $net]
            if {!$long && [llength $both] > 1} {
                set both [expr {$x0 + $x1 < 2 * $centre ? "left" : "right"}]
            }
            foreach side $both {
                if {$long} {
                    set x [expr {$side eq "left" ? $x0 + $access : $x1 - $access}]
                    lappend result [list $net $side [snap $x] [snap $middle] 0.800 \
                        [snap [expr {min(0.8, $y1 - $y0)}]] $from ""]
                } else {
                    set exit [expr {$middle < ($by0 + $by1) / 2.0 ? "bottom" : "top"}]
                    lappend result [list $net $side [snap [expr {($x0 + $x1) / 2.0}]] [snap $middle] \
                        [snap [expr {min(0.8, $x1 - $x0)}]] 0.800 $from $exit]
                }
            }
        }
        return $result
    }

    # Lanes of the exits on one edge: the exit nearest its spine takes the lane
    # nearest the primitive, so no lane passes under another exit.
    proc exit_lanes {taps edge} {
        set exits [lsearch -all -inline -index 7 $taps $edge]
        set result [dict create]
        foreach side {left right} {
            set mine [lsearch -all -inline -index 1 $exits $side]
            set order [lsort -real -index 2 [expr {$side eq "left" ? "-increasing" : "-decreasing"}] $mine]
            set lane 0
            foreach tap $order {
                dict set result [lindex $tap 0] $side [incr lane]
            }
        }
        return $result
    }

    proc lane_depth {lanes} {
        set count 0
        dict for {net sides} $lanes {
            dict for {side lane} $sides {
                set count [expr {max($count, $lane)}]
            }
        }
        return $count
    }
}
