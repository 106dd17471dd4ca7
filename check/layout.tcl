namespace eval layout_check {
    variable tolerance 1      ;# database units, 5 nm
    variable enclosure 28     ;# metal3 round a MiM, 0.14 um (capm.3)
    variable ring_layers {
        n {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
        p {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}
    }
    variable gate_layers {n {mvnmos nmos} p {mvpmos pmos}}
    variable resistor_layers {npolyres ppolyres xpolyres}
    variable shield_layers {metal1 metal2}
    variable shield_net VSS

    # LAYER NAMES
    # Every type and alias of the kit's Magic technology.
    proc tech_types {} {
        variable types
        if {[info exists types]} {
            return $types
        }
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set path [file join $root sky130A libs.tech magic sky130A.tech]
        if {![file readable $path]} {
            error "no Magic technology file at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regexp {\ntypes\n(.*?)\nend\n} $text -> section]} {
            error "no types section in $path"
        }
        set types {}
        foreach line [split $section \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            foreach name [split [lindex $line 1] ,] {
                lappend types $name
            }
        }
        return $types
    }

    # READERS
    # The lines of a file, which must be there.
    proc read_lines {path kind} {
        if {![file readable $path]} {
            error "$path: no $kind file"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        return $lines
    }

    # Rectangles by layer from a flattened .mag, in database units.
    proc read_mag {path} {
        set lines [read_lines $path layout]
        set known [tech_types]
        set rects [dict create]
        set section ""
        set number 0
        foreach line $lines {
            incr number
            if {$line eq ""} {
                continue
            }
            if {[regexp {^<< (\S+) >>$} $line -> section]} {
                if {$section ni {checkpaint labels properties end error_p error_s error_ps}
                        && $section ni $known} {
                    error "$path:$number: unknown layer '$section'"
                }
                continue
            }
            set keyword [lindex [split $line] 0]
            switch -- $keyword {
                magic - tech - magscale - timestamp - rlabel - flabel - port - string {
                    continue
                }
                use {
                    error "$path:$number: cell is not flat"
                }
                rect {
                    if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]
                            || $x1 <= $x0 || $y1 <= $y0} {
                        error "$path:$number: bad rect line '$line'"
                    }
                    if {$section in {checkpaint labels properties end ""}} {
                        continue
                    }
                    dict lappend rects $section [list $x0 $y0 $x1 $y1]
                }
                default {
                    error "$path:$number: line not understood '$line'"
                }
            }
        }
        if {[dict size $rects] == 0} {
            error "$path: empty cell"
        }
        return $rects
    }

    # Devices from a flattened extraction: {model x y terminals} with terminals
    # {gate drain source} for MOS and {top bottom} for capacitors.
    proc read_ext {path} {
        set lines [read_lines $path extraction]
        set known {timestamp version tech style scale resistclasses node substrate port
            cap device parameters merge equiv killnode attr resist distance subcap}
        set devices {}
        set number 0
        foreach line $lines {
            incr number
            if {$line eq ""} {
                continue
            }
            if {[catch {lindex $line 0} keyword] || $keyword ni $known} {
                error "$path:$number: line not understood '[string range $line 0 60]'"
            }
            if {$keyword eq "use"} {
                error "$path:$number: extraction is not flat"
            }
            if {$keyword ne "device"} {
                continue
            }
            lassign $line - class model x y
            set rest [lrange $line 7 end]
            while {[llength $rest] && [string match *=* [lindex $rest 0]]} {
                set rest [lrange $rest 1 end]
            }
            if {![string is integer -strict $x] || ![string is integer -strict $y]} {
                error "$path:$number: device without a place"
            }
            switch $class {
                msubckt - mosfet - fet {
                    # substrate, gate, gate length, attributes, then node, length, attributes a terminal
                    if {[llength $rest] < 10} {
                        error "$path:$number: MOS device without its terminals"
                    }
                    set terminals [list [lindex $rest 1] [lindex $rest 4] [lindex $rest 7]]
                }
                rsubckt - resistor {
                    if {[llength $rest] < 10} {
                        error "$path:$number: resistor without its terminals"
                    }
                    set terminals [list [lindex $rest 4] [lindex $rest 7]]
                }
                csubckt - capacitor {
                    if {[llength $rest] < 5} {
                        error "$path:$number: capacitor without its terminals"
                    }
                    set terminals [list [lindex $rest 1] [lindex $rest 4]]
                }
                default {
                    set terminals {}
                }
            }
            lappend devices [list $model $x $y $terminals]
        }
        return $devices
    }

    # Names of the ports of a flattened extraction.
    proc read_ports {path} {
        set lines [read_lines $path extraction]
        set ports {}
        foreach line $lines {
            if {[regexp {^port "([^"]*)"} $line -> name]} {
                lappend ports $name
            }
        }
        return $ports
    }

    # Node of each probe: {x y layer node}, node empty where no paint was found.
    proc read_nodes {path} {
        set lines [read_lines $path probe]
        set probes {}
        set number 0
        foreach line $lines {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp {^probe (-?\d+) (-?\d+) (\S+) ?(\S*)$} $line -> x y layer node]} {
                error "$path:$number: line not understood '$line'"
            }
            lappend probes [list $x $y $layer $node]
        }
        return $probes
    }

    # GEOMETRY ON NUMBERS
    # Regions of the space between barrier rectangles, inside the box, for each
    # point: a 4-connected fill from the point over coordinates compressed to the
    # rectangles' edges, so a gap of one unit is a gap. A point whose fill reaches
    # the box's edge, or that lies on a barrier, gets an empty region; points in one
    # closed region share its name.
    proc regions {barriers box points} {
        lassign $box bx0 by0 bx1 by1
        set xs [list $bx0 $bx1]
        set ys [list $by0 $by1]
        foreach point $points {
            lassign $point x y
            lappend xs $x [expr {$x + 1}]
            lappend ys $y [expr {$y + 1}]
        }
        foreach rect $barriers {
            lassign $rect x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
        set xs [lsort -integer -unique [lmap v $xs {expr {min(max($v, $bx0), $bx1)}}]]
        set ys [lsort -integer -unique [lmap v $ys {expr {min(max($v, $by0), $by1)}}]]
        set columns [expr {[llength $xs] - 1}]
        set rows [expr {[llength $ys] - 1}]
        set xindex [dict create]
        set yindex [dict create]
        set k 0
        foreach v $xs { dict set xindex $v $k; incr k }
        set k 0
        foreach v $ys { dict set yindex $v $k; incr k }

        set blocked [dict create]
        foreach rect $barriers {
            lassign $rect x0 y0 x1 y1
            set i0 [dict get $xindex [expr {min(max($x0, $bx0), $bx1)}]]
            set i1 [dict get $xindex [expr {min(max($x1, $bx0), $bx1)}]]
            set j0 [dict get $yindex [expr {min(max($y0, $by0), $by1)}]]
            set j1 [dict get $yindex [expr {min(max($y1, $by0), $by1)}]]
            for {set i $i0} {$i < $i1} {incr i} {
                for {set j $j0} {$j < $j1} {incr j} {
                    dict set blocked $i,$j 1
                }
            }
        }

        set owner [dict create]
        set result {}
        foreach point $points {
            lassign $point x y
            if {$x <= $bx0 || $x >= $bx1 - 1 || $y <= $by0 || $y >= $by1 - 1} {
                lappend result ""
                continue
            }
            set start "[dict get $xindex $x],[dict get $yindex $y]"
            if {[dict exists $blocked $start]} {
                lappend result ""
                continue
            }
            if {[dict exists $owner $start]} {
                lappend result [dict get $owner $start]
                continue
            }
            set seen [dict create $start 1]
            set queue [list $start]
            set open 0
            while {[llength $queue]} {
                set queue [lassign $queue cell]
                lassign [split $cell ,] i j
                if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
                    set open 1
                    break
                }
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set next "[expr {$i + $di}],[expr {$j + $dj}]"
                    if {![dict exists $seen $next] && ![dict exists $blocked $next]} {
                        dict set seen $next 1
                        lappend queue $next
                    }
                }
            }
            set name [expr {$open ? "" : $start}]
            foreach cell [dict keys $seen] {
                dict set owner $cell $name
            }
            lappend result $name
        }
        return $result
    }

    proc enclosed {barriers box x y} {
        return [expr {[lindex [regions $barriers $box [list [list $x $y]]] 0] ne ""}]
    }

    # Is the box wholly covered by the rectangles?
    proc covered {rects box} {
        lassign $box bx0 by0 bx1 by1
        set xs [list $bx0 $bx1]
        set ys [list $by0 $by1]
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$x0 > $bx0 && $x0 < $bx1} { lappend xs $x0 }
            if {$x1 > $bx0 && $x1 < $bx1} { lappend xs $x1 }
            if {$y0 > $by0 && $y0 < $by1} { lappend ys $y0 }
            if {$y1 > $by0 && $y1 < $by1} { lappend ys $y1 }
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            for {set j 0} {$j < [llength $ys] - 1} {incr j} {
                set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
                set hit 0
                foreach rect $rects {
                    lassign $rect x0 y0 x1 y1
                    if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} {
                        set hit 1
                        break
                    }
                }
                if {!$hit} {
                    return 0
                }
            }
        }
        return 1
    }

    # Connected pieces of one layer: the index of its piece for each rectangle.
    # Rectangles that share an edge or overlap are joined; corners alone are not.
    proc components {rects} {
        set count [llength $rects]
        set parent {}
        for {set i 0} {$i < $count} {incr i} {
            lappend parent $i
        }
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $rects $i] ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $rects $j] bx0 by0 bx1 by1
                if {($ax0 < $bx1 && $bx0 < $ax1 && $ay0 <= $by1 && $by0 <= $ay1)
                        || ($ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 < $by1 && $by0 < $ay1)} {
                    set a $i
                    while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
                    set b $j
                    while {[lindex $parent $b] != $b} { set b [lindex $parent $b] }
                    if {$a != $b} {
                        lset parent $a $b
                    }
                }
            }
        }
        set result {}
        for {set i 0} {$i < $count} {incr i} {
            set a $i
            while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
            lappend result $a
        }
        return $result
    }

    # The piece of a layer under a point, or -1.
    proc piece_at {rects pieces x y} {
        foreach rect $rects piece $pieces {
            lassign $rect x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                return $piece
            }
        }
        return -1
    }

    proc centroid {points} {
        if {[llength $points] == 0} {
            error "centroid of no points"
        }
        set sx 0.0
        set sy 0.0
        foreach point $points {
            lassign $point x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        return [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
    }

    # Places with no partner mirrored about the centre, within the tolerance.
    proc unmirrored {places centre} {
        variable tolerance
        set lonely {}
        foreach x $places {
            set image [expr {2.0 * $centre - $x}]
            set found 0
            foreach other $places {
                if {abs($other - $image) <= $tolerance} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                lappend lonely $x
            }
        }
        return $lonely
    }

    # The largest gap between two centroids, as {distance first second}.
    proc widest {centroids} {
        set worst {0 {} {}}
        set names [dict keys $centroids]
        foreach a $names {
            foreach b $names {
                if {$a eq $b} continue
                lassign [dict get $centroids $a] ax ay
                lassign [dict get $centroids $b] bx by
                set distance [expr {max(abs($ax - $bx), abs($ay - $by))}]
                if {$distance > [lindex $worst 0]} {
                    set worst [list $distance $a $b]
                }
            }
        }
        return $worst
    }

    # DEVICES ON THE LAYOUT
    # The rectangle of a device's own layer at its place, grown over touching pieces.
    proc device_rect {rects layers x y} {
        set pieces {}
        foreach layer $layers {
            if {[dict exists $rects $layer]} {
                lappend pieces {*}[dict get $rects $layer]
            }
        }
        set found {}
        foreach rect $pieces {
            lassign $rect x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                set found $rect
                break
            }
        }
        if {$found eq ""} {
            return {}
        }
        set grown 1
        while {$grown} {
            set grown 0
            lassign $found fx0 fy0 fx1 fy1
            foreach rect $pieces {
                lassign $rect x0 y0 x1 y1
                if {$x0 <= $fx1 && $x1 >= $fx0 && $y0 <= $fy1 && $y1 >= $fy0
                        && ($x0 < $fx0 || $y0 < $fy0 || $x1 > $fx1 || $y1 > $fy1)} {
                    set found [list [expr {min($x0, $fx0)}] [expr {min($y0, $fy0)}] \
                        [expr {max($x1, $fx1)}] [expr {max($y1, $fy1)}]]
                    set grown 1
                    lassign $found fx0 fy0 fx1 fy1
                }
            }
        }
        return $found
    }

    proc mos_kind {model} {
        if {[regexp {__pfet} $model]} { return p }
        if {[regexp {__nfet} $model]} { return n }
        return ""
    }

    proc bbox {rects} {
        set box {}
        dict for {layer list} $rects {
            foreach rect $list {
                lassign $rect x0 y0 x1 y1
                if {$box eq ""} {
                    set box $rect
                } else {
                    lassign $box a b c d
                    set box [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] \
                        [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
                }
            }
        }
        lassign $box a b c d
        return [list [expr {$a - 10}] [expr {$b - 10}] [expr {$c + 10}] [expr {$d + 10}]]
    }

    # RULES
    # Matched parts are units {kind x y signature dummy}: kind n or p for MOS, r for
    # a resistor segment and c for a MiM unit. Units with one signature belong to
    # one device or arm; a dummy has every terminal on one net.
    # Every device layer drawn must have come out of the extraction as a device,
    # or a rule over the devices would pass on what it never saw.
    proc unextracted {rects layers devices} {
        set places [lmap device $devices {lrange $device 1 2}]
        foreach layer $layers {
            if {![dict exists $rects $layer]} continue
            foreach piece [dict get $rects $layer] {
                # a device split into pieces is taken whole
                set rect [device_rect $rects [list $layer] {*}[lrange $piece 0 1]]
                lassign $rect x0 y0 x1 y1
                set found 0
                foreach place $places {
                    lassign $place x y
                    if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                        set found 1
                        break
                    }
                }
                if {!$found} {
                    error "a $layer shape at [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] has no extracted device"
                }
            }
        }
    }

    proc mos_devices {rects devices} {
        variable gate_layers
        unextracted $rects [concat {*}[dict values $gate_layers]] $devices
        set result {}
        foreach device $devices {
            lassign $device model x y terminals
            set kind [mos_kind $model]
            if {$kind eq ""} continue
            set rect [device_rect $rects [dict get $gate_layers $kind] $x $y]
            if {$rect eq ""} {
                error "no gate under the $model at $x $y"
            }
            lassign $rect x0 y0 x1 y1
            lappend result [list $kind [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] {*}$terminals]
        }
        return $result
    }

    # Resistor segments as {x y a b}, at the centre of their body.
    proc resistor_devices {rects devices} {
        variable resistor_layers
        unextracted $rects $resistor_layers $devices
        set result {}
        foreach device $devices {
            lassign $device model x y terminals
            if {![string match *__res_* $model]} continue
            set rect [device_rect $rects $resistor_layers $x $y]
            if {$rect eq "" || [llength $terminals] != 2} {
                error "no resistor body or terminals for the $model at $x $y"
            }
            lassign $rect x0 y0 x1 y1
            lappend result [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] {*}$terminals]
        }
        return $result
    }

    # MiM units as {x y}, at the centre of their plate.
    proc mim_devices {rects devices} {
        set result {}
        foreach device $devices {
            lassign $device model x y
            if {![string match *cap_mim* $model]} continue
            set rect [device_rect $rects {mimcap mimcap2} $x $y]
            if {$rect eq ""} {
                error "no MiM plate under the $model at $x $y"
            }
            lassign $rect x0 y0 x1 y1
            lappend result [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
        return $result
    }

    # Arms of series segments. Two segments are one arm where they meet on a net
    # that no port, no other device and no third segment touches. An arm is named
    # by the nets at its two ends.
    proc resistor_arms {resistors others ports} {
        set count [llength $resistors]
        set uses [dict create]
        set index 0
        foreach resistor $resistors {
            lassign $resistor x y a b
            if {$a ne $b} {
                dict lappend uses $a $index
                dict lappend uses $b $index
            }
            incr index
        }
        set parent {}
        for {set i 0} {$i < $count} {incr i} {
            lappend parent $i
        }
        set inner [dict create]
        dict for {net members} $uses {
            if {[llength $members] != 2 || $net in $ports || $net in $others} continue
            dict set inner $net 1
            lassign $members i j
            while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
            while {[lindex $parent $j] != $j} { set j [lindex $parent $j] }
            if {$i != $j} {
                lset parent $i $j
            }
        }
        set ends [dict create]
        set index 0
        foreach resistor $resistors {
            lassign $resistor x y a b
            set root $index
            while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
            foreach net [list $a $b] {
                if {$a ne $b && ![dict exists $inner $net]} {
                    dict lappend ends $root $net
                }
            }
            incr index
        }
        set result {}
        set index 0
        foreach resistor $resistors {
            lassign $resistor x y a b
            if {$a eq $b} {
                lappend result [list r $x $y $a 1]
            } else {
                set root $index
                while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
                lappend result [list r $x $y "arm [lsort [dict get $ends $root]]" 0]
            }
            incr index
        }
        return $result
    }

    proc mos_units {mos} {
        lmap device $mos {
            lassign $device kind x y gate drain source
            list $kind $x $y "$gate [lsort [list $drain $source]]" \
                [expr {$gate eq $drain && $drain eq $source}]
        }
    }

    # The closed ring region round each unit, empty where there is none. MOS
    # devices need a ring of their kind, resistors and MiM units a p+ tap ring.
    proc ring_regions {rects units} {
        variable ring_layers
        set box [bbox $rects]
        set result {}
        foreach kind {n p} {
            set barriers [tap_rects $rects $kind]
            set points {}
            set indices {}
            set index 0
            foreach unit $units {
                set own [lindex $unit 0]
                if {$own eq $kind || ($kind eq "n" && $own in {r c})} {
                    lappend points [list [expr {int(floor([lindex $unit 1]))}] \
                        [expr {int(floor([lindex $unit 2]))}]]
                    lappend indices $index
                }
                incr index
            }
            foreach index $indices region [regions $barriers $box $points] {
                dict set result $index $region
            }
        }
        return [lmap index [lsort -integer [dict keys $result]] {dict get $result $index}]
    }

    proc tap_rects {rects kind} {
        variable ring_layers
        set result {}
        foreach layer [dict get $ring_layers $kind] {
            if {[dict exists $rects $layer]} {
                lappend result {*}[dict get $rects $layer]
            }
        }
        return $result
    }

    # Does a piece of tap enclose any space of its own? A ring with a gap, and a
    # segment that stands apart, enclose none. The fill runs from the margin over
    # coordinates compressed to the piece's edges.
    proc closed_piece {piece} {
        set box [bbox [dict create tap $piece]]
        set xs [list [lindex $box 0] [lindex $box 2]]
        set ys [list [lindex $box 1] [lindex $box 3]]
        foreach rect $piece {
            lassign $rect x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set k 0
        foreach v $xs { set xindex($v) $k; incr k }
        set k 0
        foreach v $ys { set yindex($v) $k; incr k }
        set columns [expr {[llength $xs] - 1}]
        set rows [expr {[llength $ys] - 1}]
        foreach rect $piece {
            lassign $rect x0 y0 x1 y1
            for {set i $xindex($x0)} {$i < $xindex($x1)} {incr i} {
                for {set j $yindex($y0)} {$j < $yindex($y1)} {incr j} {
                    set blocked($i,$j) 1
                }
            }
        }
        set seen(0,0) 1
        set queue {{0 0}}
        set reached 1
        while {[llength $queue]} {
            set queue [lassign $queue cell]
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} continue
                if {[info exists seen($a,$b)] || [info exists blocked($a,$b)]} continue
                set seen($a,$b) 1
                incr reached
                lappend queue [list $a $b]
            }
        }
        return [expr {$reached + [array size blocked] < $columns * $rows}]
    }

    # Every piece of p+ and n+ tap must be a closed ring in its own right.
    proc open_taps {rects} {
        set faults {}
        set closed 0
        foreach {kind name} {n p+ p n+} {
            set taps [tap_rects $rects $kind]
            set pieces [components $taps]
            foreach piece [lsort -unique $pieces] {
                set members {}
                foreach rect $taps owner $pieces {
                    if {$owner == $piece} {
                        lappend members $rect
                    }
                }
                if {[closed_piece $members]} {
                    incr closed
                } else {
                    lassign [lindex [bbox [dict create tap $members]]] x0 y0 x1 y1
                    lappend faults "$name tap from [expr {($x0 + 10) / 200.0}] [expr {($y0 + 10) / 200.0}] to [expr {($x1 - 10) / 200.0}] [expr {($y1 - 10) / 200.0}] um is not a closed ring"
                }
            }
        }
        return [list $closed $faults]
    }

    proc rule_rings {rects units rings} {
        set loose {}
        foreach unit $units ring $rings {
            lassign $unit kind x y
            if {$ring eq ""} {
                set what [dict get {n "nfet" p "pfet" r "resistor" c "MiM unit"} $kind]
                lappend loose "$what at [expr {$x / 200.0}] [expr {$y / 200.0}]"
            }
        }
        lassign [open_taps $rects] closed faults
        if {[llength $loose]} {
            lappend faults "[llength $loose] of [llength $units] devices not inside a closed ring of their kind: [join [lrange $loose 0 2] {, }]"
        }
        if {[llength $faults]} {
            return [list FAIL [join [lrange $faults 0 2] {; }]]
        }
        return [list PASS "$closed closed rings, [llength $units] devices inside closed rings of their kind"]
    }

    proc rule_shields {rects devices probes} {
        variable enclosure
        variable shield_layers
        variable shield_net
        # The shield's net is the VSS port's node where the probe found one.
        set reference $shield_net
        foreach probe $probes {
            lassign $probe - - player pnode
            if {$player eq "port"} {
                if {$pnode eq ""} {
                    error "the $shield_net port has no node"
                }
                set reference $pnode
            }
        }
        set count 0
        set bare {}
        foreach device $devices {
            lassign $device model x y
            if {![string match *cap_mim* $model]} continue
            incr count
            set rect [device_rect $rects {mimcap mimcap2} $x $y]
            if {$rect eq ""} {
                error "no MiM plate under the $model at $x $y"
            }
            lassign $rect x0 y0 x1 y1
            set plate [list [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] \
                [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}]]
            set ok 0
            foreach layer $shield_layers {
                if {![dict exists $rects $layer] || ![covered [dict get $rects $layer] $plate]} {
                    continue
                }
                set node ""
                set probed 0
                foreach probe $probes {
                    lassign $probe px py player pnode
                    if {$player eq $layer && $px >= $x0 && $px < $x1 && $py >= $y0 && $py < $y1} {
                        set node $pnode
                        set probed 1
                        break
                    }
                }
                if {!$probed} {
                    error "no probe of $layer inside the MiM at $x0 $y0"
                }
                if {$node eq $reference} {
                    set ok 1
                    break
                }
            }
            if {!$ok} {
                lappend bare "[expr {$x0 / 200.0}] [expr {$y0 / 200.0}]"
            }
        }
        if {[llength $bare]} {
            return [list FAIL "[llength $bare] of $count MiM units not over a shield on $shield_net: [join [lrange $bare 0 2] {, }]"]
        }
        return [list PASS "$count MiM units over a shield on $shield_net"]
    }

    # Kinds and rings that hold live units of more than one signature.
    proc matched_sets {units rings} {
        set sets [dict create]
        foreach unit $units ring $rings {
            lassign $unit kind x y signature dummy
            if {$dummy || $kind eq "c"} continue
            dict lappend sets "$kind {$ring}" $signature
        }
        set result {}
        dict for {key signatures} $sets {
            if {[llength [lsort -unique $signatures]] > 1} {
                lappend result $key
            }
        }
        return $result
    }

    # Rows are units of one kind on one centre line within one ring region. Every
    # row that holds a live unit, lone or matched, must end in a dummy at each side.
    # A row holds a matched group when its live units carry more than one
    # signature, as in a pair or a mirror, and is then also mirror-symmetric about
    # their centroid.
    proc rule_rows {units rings} {
        set rows [dict create]
        foreach unit $units ring $rings {
            lassign $unit kind x y
            if {$kind eq "c"} continue
            dict lappend rows [list $kind [expr {round($y)}] $ring] $unit
        }
        set names {n nfet p pfet r resistor}
        set faults {}
        set judged 0
        set matched 0
        dict for {key members} $rows {
            lassign $key kind y
            set what "[dict get $names $kind] row at y [expr {$y / 200.0}]"
            set live [lsearch -all -inline -index 4 $members 0]
            if {[llength $live] == 0} continue
            incr judged
            set ordered [lsort -real -index 1 $members]
            set ends [list [lindex $ordered 0]]
            if {[llength $ordered] > 1} {
                lappend ends [lindex $ordered end]
            }
            foreach end $ends {
                if {![lindex $end 4]} {
                    lappend faults "$what ends in a live device at x [expr {[lindex $end 1] / 200.0}]"
                }
            }
            if {[llength [lsort -unique [lmap unit $live {lindex $unit 3}]]] < 2} continue
            incr matched
            set centre [lindex [centroid [lmap unit $live {list [lindex $unit 1] 0}]] 0]
            foreach x [unmirrored [lmap unit $ordered {lindex $unit 1}] $centre] {
                lappend faults "$what has no mirror image of the device at x [expr {$x / 200.0}] about [expr {$centre / 200.0}]"
            }
        }
        if {$matched == 0 && [llength [matched_sets $units $rings]]} {
            lappend faults "the cell holds matched devices but no row of them to judge"
        }
        if {[llength $faults]} {
            return [list FAIL [join [lrange $faults 0 2] {; }]]
        }
        return [list PASS "$judged rows with a dummy at each end, $matched of them matched and mirror-symmetric"]
    }

    # Live units of one kind in one ring, grouped by signature, must share a
    # centroid.
    proc rule_centroids {units rings} {
        variable tolerance
        set sets [dict create]
        foreach unit $units ring $rings {
            lassign $unit kind x y signature dummy
            if {$dummy || $kind eq "c"} continue
            dict lappend sets "$kind {$ring}" $unit
        }
        set faults {}
        set groups 0
        dict for {key members} $sets {
            set points [dict create]
            foreach unit $members {
                lassign $unit kind x y signature
                dict lappend points $signature [list $x $y]
            }
            if {[dict size $points] < 2} continue
            set centroids [dict create]
            dict for {name list} $points {
                dict set centroids $name [centroid $list]
            }
            incr groups [dict size $centroids]
            lassign [widest $centroids] distance first second
            if {$distance > $tolerance} {
                lappend faults "groups ($first) and ($second) are [expr {$distance / 200.0}] um apart"
            }
        }
        if {$groups == 0 && [llength [matched_sets $units $rings]]} {
            lappend faults "the cell holds matched devices but no group of them to judge"
        }
        if {[llength $faults]} {
            return [list FAIL [join $faults {; }]]
        }
        return [list PASS "$groups matched groups on common centroids"]
    }

    # All rules on one cell; returns a list of {rule verdict message}.
    proc check_cell {dir cell} {
        set base [file join $dir ${cell}_flat]
        if {[catch {
            set rects [read_mag $base.mag]
            set devices [read_ext $base.ext]
            set probes [read_nodes $base.nodes]
            set mos [mos_devices $rects $devices]
            unextracted $rects {mimcap mimcap2} $devices
            set others [concat {*}[lmap device $mos {lrange $device 3 5}]]
            foreach device $devices {
                if {[string match *cap_mim* [lindex $device 0]]} {
                    lappend others {*}[lindex $device 3]
                }
            }
            set units [concat [mos_units $mos] \
                [resistor_arms [resistor_devices $rects $devices] $others [read_ports $base.ext]] \
                [lmap mim [mim_devices $rects $devices] {list c {*}$mim MIM 0}]]
            set rings [ring_regions $rects $units]
        } message]} {
            return [list [list read FAIL $message]]
        }
        set results {}
        foreach rule {rings shields rows centroids} {
            switch $rule {
                rings { set call [list rule_rings $rects $units $rings] }
                shields { set call [list rule_shields $rects $devices $probes] }
                rows { set call [list rule_rows $units $rings] }
                centroids { set call [list rule_centroids $units $rings] }
            }
            if {[catch {{*}$call} outcome]} {
                set outcome [list FAIL $outcome]
            }
            lappend results [list $rule {*}$outcome]
        }
        return $results
    }
}

if {[info exists argv0] && [file tail $argv0] eq "layout.tcl"} {
    if {[llength $argv] < 2} {
        puts "usage: tclsh check/layout.tcl DIR CELL ..."
        puts FAIL
        exit 1
    }
    set verdict PASS
    foreach cell [lrange $argv 1 end] {
        foreach result [layout_check::check_cell [lindex $argv 0] $cell] {
            lassign $result rule outcome message
            puts "$outcome $rule $cell: $message"
            if {$outcome ne "PASS"} {
                set verdict FAIL
            }
        }
    }
    puts $verdict
    exit [expr {$verdict ne "PASS"}]
}
