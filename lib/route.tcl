namespace eval dogwood {

    # PORTS OF A BUILT CELL
    # Paint types that carry a metal, by the metal.
    variable carriers {
        metal1 {metal1 viali via1 m2contact}
        metal2 {metal2 via1 m2contact via2 m3contact}
        metal3 {metal3 via2 m3contact via3 m4contact}
        metal4 {metal4 via3 m4contact via4 m5contact}
        metal5 {metal5 via4 m5contact}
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
        # units are 0.01 um, or finer by the magscale line
        set scale 100.0
        set rects [dict create]
        set labels {}
        set section ""
        set box {}
        set pending ""
        set transform {1 0 0 0 1 0}
        foreach line $lines {
            if {[regexp {^<< (\S+) >>$} $line -> section]} {
                continue
            }
            if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
                set scale [expr {100.0 * $denominator / $numerator}]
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
                set transform {1 0 0 0 1 0}
            } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
                set transform [list $a $b $c $d $e $f]
            } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                # a subcell's box is in its own coordinates
                lassign $transform a b c d e f
                set xs {}
                set ys {}
                foreach {x y} [list $x0 $y0 $x1 $y1 $x0 $y1 $x1 $y0] {
                    lappend xs [expr {$a * $x + $b * $y + $c}]
                    lappend ys [expr {$d * $x + $e * $y + $f}]
                }
                set box [grow_box $box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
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
    # Metal3 of a tap inside its cell: the via's landing, and the wire from it to
    # the cell's edge, out to the side of its spine or to the edge it exits by.
    proc tap_boxes {tap places box {width 0.5}} {
        lassign $tap net side x y via_width via_height from exit
        lassign $box bx0 by0 bx1 by1
        set half [expr {$width / 2.0}]
        set result [list [list [expr {$x - $via_width / 2 - 0.025}] [expr {$y - $via_height / 2 - 0.025}] \
            [expr {$x + $via_width / 2 + 0.025}] [expr {$y + $via_height / 2 + 0.025}]]]
        switch $exit {
            "" {
                set edge [expr {[dict get $places $side $net] < $x ? $bx0 : $bx1}]
                lappend result [list [expr {min($x, $edge)}] [expr {$y - $half}] [expr {max($x, $edge)}] [expr {$y + $half}]]
            }
            top {
                lappend result [list [expr {$x - $half}] $y [expr {$x + $half}] $by1]
            }
            bottom {
                lappend result [list [expr {$x - $half}] $by0 [expr {$x + $half}] $y]
            }
            default {
                error "tap_boxes: unknown exit '$exit'"
            }
        }
        return $result
    }

    # The metal3 of taps of different nets in one cell must keep the spacing
    # apart (met3.2), or a tap shorts to another net or breaks the rule.
    proc tap_crossings {taps places box {space 0.3}} {
        set count [llength $taps]
        for {set i 0} {$i < $count} {incr i} {
            set tap [lindex $taps $i]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set other [lindex $taps $j]
                if {[lindex $tap 0] eq [lindex $other 0]} continue
                foreach a [tap_boxes $tap $places $box] {
                    lassign $a ax0 ay0 ax1 ay1
                    foreach b [tap_boxes $other $places $box] {
                        lassign $b cx0 cy0 cx1 cy1
                        if {$ax0 < $cx1 + $space - 1e-9 && $cx0 < $ax1 + $space - 1e-9
                                && $ay0 < $cy1 + $space - 1e-9 && $cy0 < $ay1 + $space - 1e-9} {
                            error "tap_crossings: the taps of [lindex $tap 0] at [lindex $tap 2] [lindex $tap 3] and [lindex $other 0] at [lindex $other 2] [lindex $other 3] come closer than $space um"
                        }
                    }
                }
            }
        }
    }

    # Taps of one placed cell, as {net side x y width height from exit}, where
    # sides is a command that gives the sides of a net's spines. A long run is
    # reached near its end on each side. A short piece (a resistor array's port)
    # is reached at its middle and leaves the cell straight up or down (exit top
    # or bottom) to a lane of its own beyond it, and a net with a spine on each
    # side then goes to the nearer one only.
    proc route_taps {ports sides access} {
        lassign [dict get $ports ""] bx0 by0 bx1 by1
        set centre [expr {($bx0 + $bx1) / 2.0}]
        set result {}

        # where any port is a short piece, every tap exits, so that no tap runs
        # along the cell past another net's piece
        set exiting 0
        dict for {net runs} $ports {
            if {$net eq ""} continue
            foreach run $runs {
                lassign $run - x0 y0 x1 y1
                if {$x1 - $x0 < 2 * $access + 0.8} {
                    set exiting 1
                }
            }
        }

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
                    set exit ""
                    if {$exiting} {
                        set exit [expr {$middle < ($by0 + $by1) / 2.0 ? "bottom" : "top"}]
                    }
                    lappend result [list $net $side [snap $x] [snap $middle] 0.800 \
                        [snap [expr {min(0.8, $y1 - $y0)}]] $from $exit]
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

    # SPINES
    # Spine centres from the heights each net is reached at ("side net" ->
    # heights), as side -> net -> x. Extents are taken over a net and its
    # mirror, so both sides get one plan. Nets in order take tracks from the
    # cells out and share a track where their spines do not overlap in height;
    # the rails take the outermost places.
    proc spine_places {half reach order rails margin pitch rail mirror} {
        set extents [dict create]
        dict for {key heights} $reach {
            lassign $key side net
            set name [expr {$side eq "left" ? $net : [{*}$mirror $net]}]
            set low [expr {[tcl::mathfunc::min {*}$heights] - $pitch}]
            set high [expr {[tcl::mathfunc::max {*}$heights] + $pitch}]
            if {[dict exists $extents $name]} {
                lassign [dict get $extents $name] a b
                set low [expr {min($low, $a)}]
                set high [expr {max($high, $b)}]
            }
            dict set extents $name [list $low $high]
        }
        foreach name [dict keys $extents] {
            if {$name ni $order && $name ni $rails} {
                error "spine_places: net $name has no place in the spine order"
            }
        }
        set tracks {}
        set result [dict create]
        foreach name $order {
            if {![dict exists $extents $name]} continue
            lassign [dict get $extents $name] low high
            set track 0
            while {$track < [llength $tracks]} {
                set free 1
                foreach span [lindex $tracks $track] {
                    lassign $span a b
                    if {$low < $b && $a < $high} {
                        set free 0
                        break
                    }
                }
                if {$free} break
                incr track
            }
            if {$track == [llength $tracks]} {
                lappend tracks {}
            }
            lset tracks $track [concat [lindex $tracks $track] [list [list $low $high]]]
            set offset [expr {$half + $margin + $track * $pitch}]
            dict set result left $name [dogwood::snap [expr {-$offset}]]
            dict set result right [{*}$mirror $name] [dogwood::snap $offset]
        }
        set offset [expr {$half + $margin + [llength $tracks] * $pitch + ($rail - $pitch) / 2}]
        foreach name $rails {
            dict set result left $name [dogwood::snap [expr {-$offset}]]
            dict set result right $name [dogwood::snap $offset]
            set offset [expr {$offset + $rail + $pitch}]
        }
        return $result
    }

    # Each net with spines on both sides must have a cell whose taps reach both,
    # or its two spines are apart. Routes hold the taps of each cell.
    proc sides_joined {routes} {
        set sides [dict create]
        set joins [dict create]
        foreach moved $routes {
            set here [dict create]
            foreach tap $moved {
                lassign $tap net side
                dict set sides $net $side 1
                dict set here $net $side 1
            }
            dict for {net reached} $here {
                if {[dict size $reached] == 2} {
                    dict set joins $net 1
                }
            }
        }
        dict for {net reached} $sides {
            if {[dict size $reached] == 2 && ![dict exists $joins $net]} {
                error "sides_joined: the spines of $net on the two sides are not joined by any cell"
            }
        }
    }
}
