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
    variable leaf_folder [file join [file dirname [file dirname [file normalize [info script]]]] leaf]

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

    # Every name of a node, its labels among them, mapped to the name the
    # extraction gives the node. A flattened label joins its instance path with
    # "/" or ".", so both are read as ".".
    proc read_aliases {path} {
        set lines [read_lines $path extraction]
        set parent [dict create]
        set nodes [dict create]
        foreach line $lines {
            if {[regexp {^node "([^"]*)"} $line -> name]} {
                dict set nodes [string map {/ .} $name] $name
            } elseif {[regexp {^equiv "([^"]*)" "([^"]*)"} $line -> first second]} {
                set a [alias_root $parent [string map {/ .} $first]]
                set b [alias_root $parent [string map {/ .} $second]]
                if {$a ne $b} {
                    dict set parent $b $a
                }
            }
        }
        set aliases [dict create]
        foreach name [concat [dict keys $nodes] [dict keys $parent]] {
            dict set aliases $name [alias_root $parent $name]
        }
        # each group is named after the one of its names that has a node line
        set named [dict create]
        dict for {name root} $aliases {
            if {[dict exists $nodes $name]} {
                dict set named $root [dict get $nodes $name]
            }
        }
        dict for {name root} $aliases {
            if {[dict exists $named $root]} {
                dict set aliases $name [dict get $named $root]
            } else {
                dict unset aliases $name
            }
        }
        return $aliases
    }

    proc alias_root {parent name} {
        while {[dict exists $parent $name]} {
            set name [dict get $parent $name]
        }
        return $name
    }

    # The node of a name, or the name itself where the extraction does not know it.
    proc node_of {aliases name} {
        set key [string map {/ .} $name]
        if {[dict exists $aliases $key]} {
            return [dict get $aliases $key]
        }
        return $name
    }

    # Port labels of the subcells, one hierarchical name a line, as
    # hierarchy_ports writes them beside the flattened copy.
    proc read_subcell_ports {path} {
        set names {}
        foreach line [read_lines $path "subcell ports"] {
            set line [string trim $line]
            if {$line ne ""} {
                lappend names $line
            }
        }
        return $names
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

    # HIERARCHY
    # The uses and port labels of one cell's file, as {uses ports}, each use
    # {cell instance folder elements}.
    proc read_cell_file {path} {
        set lines [read_lines $path layout]
        set folder [file dirname $path]
        set uses {}
        set ports {}
        set paths [dict create]
        set label ""
        set number 0
        foreach line $lines {
            incr number
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                use {
                    lassign $words - cell instance where
                    if {$instance eq ""} {
                        error "$path:$number: use line without an instance '$line'"
                    }
                    # a locked use is marked by a star before its name
                    set instance [string trimleft $instance *]
                    # Magic names a cell's folder on its first use in a file only,
                    # and may write an environment variable into it
                    if {$where ne ""} {
                        while {[regexp {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $where whole variable]} {
                            if {![info exists ::env($variable)]} {
                                error "$path:$number: folder $where names $variable, which is not set"
                            }
                            set where [string map [list $whole $::env($variable)] $where]
                        }
                        dict set paths $cell [file join $folder $where]
                    }
                    set place [expr {[dict exists $paths $cell] ? [dict get $paths $cell] : $folder}]
                    lappend uses [list $cell $instance $place [list $instance]]
                }
                array {
                    if {![llength $uses] || [llength $words] != 7} {
                        error "$path:$number: array line not understood '$line'"
                    }
                    lassign $words - xlo xhi - ylo yhi
                    set use [lindex $uses end]
                    lset uses end 3 [array_elements [lindex $use 1] $xlo $xhi $ylo $yhi]
                }
                rlabel - flabel {
                    if {![regexp {^rlabel \S+ (?:s )?(?:-?\d+ ){5}(.+)$} $line -> label]
                            && ![regexp {^flabel \S+ (?:s )?(?:-?\d+ ){5}\S+ (?:-?\d+ ){4}(.+)$} $line -> label]} {
                        error "$path:$number: label line not understood '$line'"
                    }
                    continue
                }
                port {
                    if {$label eq ""} {
                        error "$path:$number: port line with no label before it"
                    }
                    lappend ports $label
                }
            }
            set label ""
        }
        return [list $uses $ports]
    }

    # Names of an array's elements, as Magic gives them in a flattened label.
    proc array_elements {instance xlo xhi ylo yhi} {
        set names {}
        foreach name {xlo xhi ylo yhi} {
            if {![string is integer -strict [set $name]]} {
                error "array of $instance: index '[set $name]' is not a whole number"
            }
        }
        for {set y [expr {min($ylo, $yhi)}]} {$y <= max($ylo, $yhi)} {incr y} {
            for {set x [expr {min($xlo, $xhi)}]} {$x <= max($xlo, $xhi)} {incr x} {
                if {$xlo != $xhi && $ylo != $yhi} {
                    lappend names "$instance\[$y,$x\]"
                } elseif {$xlo != $xhi} {
                    lappend names "$instance\[$x\]"
                } else {
                    lappend names "$instance\[$y\]"
                }
            }
        }
        return $names
    }

    # Hierarchical names of the port labels of every subcell that holds cells of
    # its own, leaves left out, as a flattened copy names them. A leaf's ports are
    # the terminals of one device, which every inner join of a string carries.
    proc hierarchy_ports {folder cell} {
        variable leaf_folder
        # the kit's cell libraries, which the kit's magicrc adds to Magic's path
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set libraries [glob -nocomplain -type d [file join $root sky130A libs.ref * mag] \
            [file join $root sky130A libs.ref mag *]]
        set files [dict create]
        set names {}
        set pending [list [list $cell $folder ""]]
        while {[llength $pending]} {
            set pending [lassign $pending item]
            lassign $item name where prefix
            if {![dict exists $files $name]} {
                set found ""
                foreach place [list $where $folder $leaf_folder {*}$libraries] {
                    if {[file readable [file join $place $name.mag]]} {
                        set found [file join $place $name.mag]
                        break
                    }
                }
                if {$found eq ""} {
                    error "no file $name.mag in $where, $folder, $leaf_folder or the kit's libraries"
                }
                dict set files $name [read_cell_file $found]
            }
            lassign [dict get $files $name] uses ports
            if {$prefix ne "" && [llength $uses]} {
                foreach port $ports {
                    lappend names $prefix.$port
                }
            }
            foreach use $uses {
                lassign $use child - place elements
                foreach element $elements {
                    set path [expr {$prefix eq "" ? $element : "$prefix.$element"}]
                    lappend pending [list $child $place $path]
                }
            }
        }
        return [lsort -unique $names]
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
        set order {}
        set index 0
        foreach rect $rects {
            lappend parent $index
            lappend order [list $index [lindex $rect 0]]
            incr index
        }
        # swept by left edge: a rectangle can meet only those that start at or
        # before its right edge
        set sorted [lmap item [lsort -integer -index 1 $order] {lindex $item 0}]
        for {set k 0} {$k < $count} {incr k} {
            set i [lindex $sorted $k]
            lassign [lindex $rects $i] ax0 ay0 ax1 ay1
            for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
                set j [lindex $sorted $m]
                lassign [lindex $rects $j] bx0 by0 bx1 by1
                if {$bx0 > $ax1} break
                if {($ax0 < $bx1 && $bx0 < $ax1 && $ay0 <= $by1 && $by0 <= $ay1)
                        || ($ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 < $by1 && $by0 < $ay1)} {
                    set a $i
                    while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
                    set b $j
                    while {[lindex $parent $b] != $b} { set b [lindex $parent $b] }
                    if {$a != $b} {
                        lset parent [expr {min($a, $b)}] [expr {max($a, $b)}]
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

    # MiM units as {x y top bottom}, at the centre of their plate.
    proc mim_devices {rects devices} {
        set result {}
        foreach device $devices {
            lassign $device model x y terminals
            if {![string match *cap_mim* $model]} continue
            set rect [device_rect $rects {mimcap mimcap2} $x $y]
            if {$rect eq "" || [llength $terminals] != 2} {
                error "no MiM plate or plates' nodes for the $model at $x $y"
            }
            lassign $rect x0 y0 x1 y1
            lappend result [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] {*}$terminals]
        }
        return $result
    }

    # A MiM unit is live where its top plate is off its bottom plate's node, and
    # is then matched by the node of its top plate.
    proc mim_units {mims} {
        lmap mim $mims {
            lassign $mim x y top bottom
            list c $x $y $top [expr {$top eq $bottom}]
        }
    }

    # Arms of series segments. Two segments are one arm where they meet on a net
    # that no port, no other device and no third segment touches. An arm is named
    # by the nets at its two ends.
    proc resistor_arms {resistors others ports} {
        set count [llength $resistors]
        set parent {}
        for {set i 0} {$i < $count} {incr i} {
            lappend parent $i
        }
        set inner [inner_joins $resistors $others $ports]
        dict for {net members} $inner {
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

    # Nets inside arms, each with the indices of its two segments.
    proc inner_joins {resistors others ports} {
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
        set inner [dict create]
        dict for {net members} $uses {
            if {[llength $members] != 2 || $net in $ports || $net in $others} continue
            dict set inner $net $members
        }
        return $inner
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

    # The shield under each MiM unit must be on the node of the unit's own bottom
    # plate, whatever its name. Probe and extraction may name one node by
    # different labels, so both names are taken to the extraction's node.
    proc rule_shields {rects devices probes aliases} {
        variable enclosure
        variable shield_layers
        set count 0
        set bare {}
        foreach device $devices {
            lassign $device model x y terminals
            if {![string match *cap_mim* $model]} continue
            incr count
            if {[llength $terminals] != 2} {
                error "no plates for the $model at $x $y"
            }
            set bottom [node_of $aliases [lindex $terminals 1]]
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
                if {$node ne "" && [node_of $aliases $node] eq $bottom} {
                    set ok 1
                    break
                }
            }
            if {!$ok} {
                lappend bare "[expr {$x0 / 200.0}] [expr {$y0 / 200.0}]"
            }
        }
        if {[llength $bare]} {
            return [list FAIL "[llength $bare] of $count MiM units not over a shield on their bottom plate's net: [join [lrange $bare 0 2] {, }]"]
        }
        return [list PASS "$count MiM units over a shield on their bottom plate's net"]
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
    # their centroid. Returns {judged matched faults}.
    proc row_faults {units rings} {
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
        return [list $judged $matched $faults]
    }

    # A MiM array is judged in both directions: every live unit must have a unit,
    # live or dummy, one pitch away on each of its four sides within its ring
    # region. The pitch along each axis is the least spacing of two units on one
    # line of that region. Returns {rows live faults}, rows being those that hold
    # a live unit.
    proc mim_faults {units rings} {
        variable tolerance
        set regions [dict create]
        foreach unit $units ring $rings {
            lassign $unit kind x y - dummy
            if {$kind eq "c"} {
                dict lappend regions $ring [list $x $y $dummy]
            }
        }
        set rows 0
        set count 0
        set faults {}
        dict for {ring members} $regions {
            set pitch [dict create x "" y ""]
            foreach a $members {
                lassign $a ax ay
                foreach b $members {
                    lassign $b bx by
                    foreach {axis along across} [list x [expr {abs($bx - $ax)}] [expr {abs($by - $ay)}] \
                            y [expr {abs($by - $ay)}] [expr {abs($bx - $ax)}]] {
                        set least [dict get $pitch $axis]
                        if {$across <= $tolerance && $along > $tolerance && ($least eq "" || $along < $least)} {
                            dict set pitch $axis $along
                        }
                    }
                }
            }
            set lines {}
            foreach unit $members {
                lassign $unit x y dummy
                if {$dummy} continue
                incr count
                lappend lines [expr {round($y)}]
                foreach {side axis dx dy} {left x -1 0 right x 1 0 bottom y 0 -1 top y 0 1} {
                    set step [dict get $pitch $axis]
                    set found 0
                    if {$step ne ""} {
                        set tx [expr {$x + $dx * $step}]
                        set ty [expr {$y + $dy * $step}]
                        foreach other $members {
                            lassign $other ox oy
                            if {abs($ox - $tx) <= $tolerance && abs($oy - $ty) <= $tolerance} {
                                set found 1
                                break
                            }
                        }
                    }
                    if {!$found} {
                        lappend faults "MiM unit at [expr {$x / 200.0}] [expr {$y / 200.0}] has no unit at its $side"
                    }
                }
            }
            incr rows [llength [lsort -unique $lines]]
        }
        return [list $rows $count $faults]
    }

    # The held units are the cell's units with its resistor arms split at the
    # ports of its subcells as well as its own. A rule that finds fewer groups in
    # the cell than in its held units cannot judge them all, and fails.
    proc held_fault {found total what joins} {
        return "judges $found of $total $what: the arms that meet at [join [lrange $joins 0 2] {, }], a port of a subcell, are taken as one because no port of the cell or other device is there"
    }

    proc rule_rows {units rings {held {}}} {
        lassign [row_faults $units $rings] judged matched faults
        lassign [mim_faults $units $rings] mim_rows mim_live mim_list
        lappend faults {*}$mim_list
        if {$matched == 0 && [llength [matched_sets $units $rings]]} {
            lappend faults "the cell holds matched devices but no row of them to judge"
        }
        if {[llength $held]} {
            set more [lindex [row_faults [lindex $held 0] $rings] 1]
            if {$more > $matched} {
                lappend faults [held_fault $matched $more "matched rows" [lindex $held 1]]
            }
        }
        if {[llength $faults]} {
            return [list FAIL [join [lrange $faults 0 2] {; }]]
        }
        set message "[expr {$judged + $mim_rows}] rows with a dummy at each end, $matched of them matched and mirror-symmetric"
        if {$mim_live} {
            append message ", $mim_live live MiM units with a unit on each side"
        }
        return [list PASS $message]
    }

    # Live units of one kind in one ring, grouped by signature, must share a
    # centroid. Returns {groups faults}.
    proc centroid_faults {units rings} {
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
        return [list $groups $faults]
    }

    proc rule_centroids {units rings {held {}}} {
        lassign [centroid_faults $units $rings] groups faults
        if {$groups == 0 && [llength [matched_sets $units $rings]]} {
            lappend faults "the cell holds matched devices but no group of them to judge"
        }
        if {[llength $held]} {
            set more [lindex [centroid_faults [lindex $held 0] $rings] 0]
            if {$more > $groups} {
                lappend faults [held_fault $groups $more "matched groups" [lindex $held 1]]
            }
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
            set aliases [read_aliases $base.ext]
            set mos [mos_devices $rects $devices]
            unextracted $rects {mimcap mimcap2} $devices
            set others [concat {*}[lmap device $mos {lrange $device 3 5}]]
            foreach device $devices {
                if {[string match *cap_mim* [lindex $device 0]]} {
                    lappend others {*}[lindex $device 3]
                }
            }
            set ports [read_ports $base.ext]
            set resistors [resistor_devices $rects $devices]
            set mims [mim_units [mim_devices $rects $devices]]
            set units [concat [mos_units $mos] [resistor_arms $resistors $others $ports] $mims]
            set rings [ring_regions $rects $units]

            # subcell ports on what the cell's own ports take for an arm's inner join
            set inner [inner_joins $resistors $others $ports]
            set joins {}
            set split {}
            foreach name [read_subcell_ports $base.ports] {
                set node [node_of $aliases $name]
                if {[dict exists $inner $node]} {
                    lappend joins $name
                    lappend split $node
                }
            }
            set held {}
            if {[llength $joins]} {
                set held [list [concat [mos_units $mos] \
                    [resistor_arms $resistors $others [concat $ports $split]] $mims] $joins]
            }
        } message]} {
            return [list [list read FAIL $message]]
        }
        set results {}
        foreach rule {rings shields rows centroids} {
            switch $rule {
                rings { set call [list rule_rings $rects $units $rings] }
                shields { set call [list rule_shields $rects $devices $probes $aliases] }
                rows { set call [list rule_rows $units $rings $held] }
                centroids { set call [list rule_centroids $units $rings $held] }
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
    # subcell ports of one cell, which check/mag.sh keeps beside its flattened copy
    if {[lindex $argv 0] eq "-ports"} {
        if {[llength $argv] != 3} {
            puts stderr "usage: tclsh check/layout.tcl -ports FOLDER CELL"
            exit 1
        }
        if {[catch {layout_check::hierarchy_ports {*}[lrange $argv 1 2]} names]} {
            puts stderr $names
            exit 1
        }
        foreach name $names {
            puts $name
        }
        exit 0
    }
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
