namespace eval dogwood {

    # MAGIC HELPERS
    proc paint_box {layer x0 y0 x1 y1} {
        box ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }

    proc place {cell x y flipped} {
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell
        if {$flipped} {
            sideways
        }
    }

    # A port label on paint of the top cell. Ports are numbered in call order.
    proc port_label {name layer x0 y0 x1 y1} {
        paint_box $layer $x0 $y0 $x1 $y1
        label $name c $layer
        port make
    }

    # A refusal names procname, or else the caller.
    proc start_cell {name {procname ""} {outdir .}} {
        if {$procname eq ""} {
            set procname [expr {[info level] > 1 ? [namespace tail [lindex [info level -1] 0]] : "start_cell"}]
        }
        if {[file exists $name.mag]} {
            error "$procname: name $name is taken, $name.mag in [pwd] would be read in place of a new cell"
        }
        if {[file exists [file join $outdir $name.mag]]} {
            error "$procname: name $name is taken, [file join $outdir $name.mag] would be written over"
        }
        load $name -silent
        if {[llength [cellname list children $name]] > 0} {
            error "$procname: name $name is taken by a cell Magic already holds"
        }
    }

    proc finish_cell {name outdir} {
        file mkdir $outdir
        select top cell
        save [file join $outdir $name]
        return [file join $outdir $name.mag]
    }

    # GUARD RING
    # Segments around the box; an n-well ring also fills the n-well over all it holds.
    proc draw_ring {kind box} {
        set cell [expr {$kind eq "ptap" ? "ptap_ring_segment" : "nwell_ring_segment"}]
        foreach place [ring_segments $box] {
            place $cell {*}$place 0
        }
        if {$kind eq "nwell"} {
            set grow [rule nwell_over_tap]
            lassign [ring_outer $box] x0 y0 x1 y1
            paint_box nwell [snap [expr {$x0 - $grow}]] [snap [expr {$y0 - $grow}]] \
                [snap [expr {$x1 + $grow}]] [snap [expr {$y1 + $grow}]]
        }
        return [ring_outer $box]
    }

    # The ring's net label, on its lower-left corner segment.
    proc ring_label {net outer} {
        lassign $outer x0 y0
        set segment [rule segment]
        port_label $net metal1 $x0 $y0 [snap [expr {$x0 + $segment}]] [snap [expr {$y0 + $segment}]]
    }

    proc guard_ring {parameters} {
        set p [ring_check $parameters]
        start_cell [dict get $p name] "" [dict get $p outdir]
        ring_label [dict get $p net] [draw_ring [dict get $p kind] [dict get $p box]]
        return [finish_cell [dict get $p name] [dict get $p outdir]]
    }

    # FINGER ARRAYS
    proc mirror_x {device leaf x} {
        set origin [dict get $device x]
        if {[dict get $device flipped]} {
            return [snap [expr {$origin + [leaf $leaf width] - $x}]]
        }
        return [snap [expr {$origin + $x}]]
    }

    proc span_x {device leaf x0 x1} {
        set a [mirror_x $device $leaf $x0]
        set b [mirror_x $device $leaf $x1]
        return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }

    # Rows of fingers with their straps, vias, gate ties, row risers and ring. straps
    # holds {role y0 y1}; a role named in pads is a gate strap on that pad line.
    # ports maps each role to its net, order lists the roles in port order and
    # risers the roles of the risers from left to right.
    proc draw_fingers {leaf devices straps pads ports order risers} {
        set width [leaf $leaf width]
        set height [leaf $leaf height]
        set half [expr {[leaf $leaf column] / 2}]
        set rows [expr {[dict get [lindex $devices end] row] + 1}]
        set columns [expr {[llength $devices] / $rows}]
        set right [snap [expr {$columns * $width}]]
        set top [snap [expr {$rows * $height}]]
        set segment [rule segment]
        set via [rule via1]
        set body [dict get $ports body]

        foreach device $devices {
            place $leaf [dict get $device x] [dict get $device y] [dict get $device flipped]
        }

        # straps, the body strap runs on over the ring
        for {set row 0} {$row < $rows} {incr row} {
            set base [expr {$row * $height}]
            foreach strap $straps {
                lassign $strap role y0 y1
                set y0 [snap [expr {$base + $y0}]]
                set y1 [snap [expr {$base + $y1}]]
                if {$role eq "body"} {
                    set inset [expr {($segment - $via) / 2}]
                    paint_box metal2 [snap [expr {-$segment}]] $y0 [snap [expr {$right + $segment}]] $y1
                    paint_box via1 [snap [expr {-$segment + $inset}]] $y0 [snap [expr {-$inset}]] $y1
                    paint_box via1 [snap [expr {$right + $inset}]] $y0 \
                        [snap [expr {$right + $segment - $inset}]] $y1
                } else {
                    paint_box metal2 0 $y0 $right $y1
                }
            }
        }

        # vias from columns and pads to their straps
        foreach device $devices {
            set base [dict get $device y]
            foreach strap $straps {
                lassign $strap role y0 y1
                set net [dict get $ports $role]
                if {[dict exists $pads $role]} {
                    if {[dict get $device pad] ne [dict get $pads $role] || [dict get $device gate] ne $net} {
                        continue
                    }
                    set middle [leaf $leaf [dict get $pads $role]]
                    set inset [expr {([leaf $leaf gate_right] - [leaf $leaf gate_left] - 0.9) / 2}]
                    lassign [span_x $device $leaf [expr {[leaf $leaf gate_left] + $inset}] \
                        [expr {[leaf $leaf gate_right] - $inset}]] x0 x1
                    paint_box via1 $x0 [snap [expr {$base + $middle - $via / 2}]] \
                        $x1 [snap [expr {$base + $middle + $via / 2}]]
                    continue
                }
                foreach terminal {drain source} {
                    if {[dict get $device $terminal] ne $net} {
                        continue
                    }
                    set middle [leaf $leaf ${terminal}_x]
                    lassign [span_x $device $leaf [expr {$middle - $half}] [expr {$middle + $half}]] x0 x1
                    paint_box via1 $x0 [snap [expr {$base + $y0}]] $x1 [snap [expr {$base + $y1}]]
                }
            }

            # gate joined to a column in metal1 at the top pad
            set y0 [snap [expr {$base + [leaf $leaf diff_top]}]]
            set y1 [snap [expr {$base + [leaf $leaf pad_top] + [leaf $leaf pad] / 2}]]
            switch [dict get $device tie] {
                source {
                    lassign [span_x $device $leaf [expr {[leaf $leaf source_x] - $half}] \
                        [expr {[leaf $leaf gate_left] + 0.25}]] x0 x1
                    paint_box metal1 $x0 $y0 $x1 $y1
                }
                drain {
                    lassign [span_x $device $leaf [expr {[leaf $leaf gate_right] - 0.25}] \
                        [expr {[leaf $leaf drain_x] + $half}]] x0 x1
                    paint_box metal1 $x0 $y0 $x1 $y1
                }
            }
        }

        # metal3 risers join the rows
        if {$rows > 1} {
            set riser [rule riser]
            set inset [rule via2_m3]
            foreach role $risers middle [riser_places $right [llength $risers]] {
                set x0 [snap [expr {$middle - $riser / 2}]]
                set x1 [snap [expr {$middle + $riser / 2}]]
                lassign [lsearch -inline -index 0 $straps $role] - y0 y1
                paint_box metal3 $x0 [snap [expr {$y0 - $inset}]] \
                    $x1 [snap [expr {($rows - 1) * $height + $y1 + $inset}]]
                for {set row 0} {$row < $rows} {incr row} {
                    set base [expr {$row * $height}]
                    paint_box via2 [snap [expr {$x0 + $inset}]] [snap [expr {$base + $y0}]] \
                        [snap [expr {$x1 - $inset}]] [snap [expr {$base + $y1}]]
                }
            }
        }

        draw_ring [expr {$leaf eq "pfet5_finger" ? "nwell" : "ptap"}] [list 0 0 $right $top]

        # one label a net, on the strap of its first role
        set length [rule label]
        set labelled {}
        foreach role $order {
            set net [dict get $ports $role]
            if {$net in $labelled} continue
            lappend labelled $net
            lassign [lsearch -inline -index 0 $straps $role] - y0 y1
            port_label $net metal2 0 $y0 $length $y1
        }
    }

    # ABBA PAIR
    # A cell of fingers from checked parameters: pads, label order and risers as
    # draw_fingers takes them.
    proc finger_cell {p devices straps pads order risers} {
        start_cell [dict get $p name] [namespace tail [lindex [info level -1] 0]] [dict get $p outdir]
        draw_fingers [dict get $p leaf] $devices $straps $pads [dict get $p ports] $order $risers
        return [finish_cell [dict get $p name] [dict get $p outdir]]
    }

    proc diffpair_abba {parameters} {
        set p [diffpair_check $parameters]
        return [finger_cell $p [diffpair_devices $p] [diffpair_straps $p] \
            {gate_a pad_top gate_b pad_bottom} [diffpair_roles $p] [diffpair_risers $p]]
    }

    # INTERDIGITATED MIRROR
    proc mirror_interdigitated {parameters} {
        set p [mirror_check $parameters]
        return [finger_cell $p [mirror_devices $p] [mirror_straps $p] \
            {reference pad_top} [mirror_roles $p] [mirror_risers $p]]
    }

    # RATIO ARRAY
    proc res_ratio {parameters} {
        set p [res_check $parameters]
        set layout [res_layout $p]
        set ports [dict get $p ports]
        set leaf rhpo_segment
        set width [leaf $leaf width]
        set height [leaf $leaf height]
        set row [dict get $layout row]
        set right [snap [expr {[llength $row] * $width}]]
        set tracks [dict get $layout tracks]
        set below [res_zone [llength [dict get $tracks bottom]]]
        set above [res_zone [llength [dict get $tracks top]]]
        set stub [expr {[rule stub] / 2}]
        set stub_via [expr {[rule stub_via] / 2}]
        set stub_via_high [expr {[rule stub_via_high] / 2}]
        set track [expr {[rule track] / 2}]

        start_cell [dict get $p name] "" [dict get $p outdir]
        set column 0
        foreach token $row {
            place $leaf [snap [expr {$column * $width}]] 0 0
            incr column
        }

        # links, ends and starts: a metal2 piece on its track, a metal1 stub from
        # each head it ties down to the track and a via1 where they cross. The via1
        # runs a little past the track both ways to hold two cuts up the stub. It
        # is metal1 and metal2 as well, and its directional surround is across.
        set order {}
        foreach piece [dict get $layout pieces] {
            lassign $piece name x0 x1 net role columns
            lassign $name side index
            set middle [res_track_y $side $index]
            set y0 [snap [expr {$middle - $track}]]
            set y1 [snap [expr {$middle + $track}]]
            paint_box metal2 $x0 $y0 $x1 $y1
            # a link keeps its schematic name, so the extraction names the arm's nodes
            if {$role eq "link"} {
                box ${x0}um ${y0}um [snap [expr {$x0 + [rule label]}]]um ${y1}um
                label $net c metal2
            }
            foreach column $columns {
                set x [expr {$column * $width + [leaf $leaf head_x]}]
                lassign [leaf $leaf head_$side] pad_low pad_high
                # an end on the body net runs on to the middle of the ring
                set tied [expr {$role ne "link" && $net eq [dict get $ports body]}]
                if {$side eq "top"} {
                    set reach [expr {$tied ? [snap [expr {$height + $above + [rule segment] / 2}]] : $y1}]
                    paint_box metal1 [snap [expr {$x - $stub}]] $pad_high [snap [expr {$x + $stub}]] $reach
                } else {
                    set reach [expr {$tied ? [snap [expr {-$below - [rule segment] / 2}]] : $y0}]
                    paint_box metal1 [snap [expr {$x - $stub}]] $reach [snap [expr {$x + $stub}]] $pad_low
                }
                paint_box via1 [snap [expr {$x - $stub_via}]] [snap [expr {$middle - $stub_via_high}]] \
                    [snap [expr {$x + $stub_via}]] [snap [expr {$middle + $stub_via_high}]]
            }
            if {$role ne "link"} {
                lappend order [list $role $net $x0 $y0 $y1 $x1]
            }
        }

        # dummy heads tied to the ring in metal1
        foreach column [list 0 [expr {[llength $row] - 1}]] {
            set x0 [snap [expr {$column * $width}]]
            foreach side {bottom top} {
                lassign [leaf $leaf head_$side] pad_low pad_high
                if {$column == 0} {
                    paint_box metal1 [snap [expr {-[rule segment] / 2}]] $pad_low \
                        [snap [expr {$x0 + [leaf $leaf pad_left] + 0.2}]] $pad_high
                } else {
                    paint_box metal1 [snap [expr {$x0 + [leaf $leaf pad_right] - 0.2}]] $pad_low \
                        [snap [expr {$right + [rule segment] / 2}]] $pad_high
                }
            }
        }

        set outer [draw_ring ptap [list 0 [snap [expr {-$below}]] $right [snap [expr {$height + $above}]]]]
        set length [rule label]
        set labelled {}

        # A shared start joins the two arms' start pieces in metal3 over the
        # ring's top, clear of the ends below the row, and is labelled where
        # the two meet.
        if {[dict get $ports start_a] eq [dict get $ports start_b]} {
            set net [dict get $ports start_a]
            set half_via [expr {[rule stub] / 2}]
            set level [snap [expr {$height + $above + [rule segment] + [rule track]}]]
            set places {}
            foreach role {start_a start_b} {
                lassign [lsearch -inline -index 0 $order $role] - - x0 y0 y1 x1
                set middle [expr {($x0 + $x1) / 2.0}]
                set centre [expr {($y0 + $y1) / 2.0}]
                paint_box metal2 [snap [expr {$middle - $half_via}]] [snap [expr {$centre - 0.4 - 0.025}]] \
                    [snap [expr {$middle + $half_via}]] [snap [expr {$centre + 0.4 + 0.025}]]
                paint_box via2 [snap [expr {$middle - $half_via + 0.025}]] [snap [expr {$centre - 0.4}]] \
                    [snap [expr {$middle + $half_via - 0.025}]] [snap [expr {$centre + 0.4}]]
                paint_box metal3 [snap [expr {$middle - $half_via}]] [snap [expr {$centre - 0.4 - 0.025}]] \
                    [snap [expr {$middle + $half_via}]] [snap [expr {$level + [rule track] / 2}]]
                lappend places $middle
            }
            lassign [lsort -real $places] left right_place
            paint_box metal3 [snap [expr {$left - $half_via}]] [snap [expr {$level - [rule track] / 2}]] \
                [snap [expr {$right_place + $half_via}]] [snap [expr {$level + [rule track] / 2}]]
            set centre_x [expr {($left + $right_place) / 2.0}]
            port_label $net metal3 [snap [expr {$centre_x - $length / 2}]] [snap [expr {$level - [rule track] / 2}]] \
                [snap [expr {$centre_x + $length / 2}]] [snap [expr {$level + [rule track] / 2}]]
            lappend labelled $net
        }
        foreach role [res_roles $p] {
            set entry [lsearch -inline -index 0 $order $role]
            lassign $entry - net x0 y0 y1 x1
            if {$net in $labelled} continue
            lappend labelled $net
            port_label $net metal2 $x0 $y0 [snap [expr {$x0 + $length}]] $y1
        }
        if {[dict get $ports body] ni $labelled} {
            ring_label [dict get $ports body] $outer
        }
        return [finish_cell [dict get $p name] [dict get $p outdir]]
    }

    # SHIELDED MIM ARRAY
    # Top plates are joined in metal5 over rows and one spine, far from the bottom
    # plates, because Magic counts metal4 over a MiM as wiring capacitance to metal3.
    # The via4 sits beside the MiM contact, since the two do not stack.
    proc mim_array {parameters} {
        set p [mim_check $parameters]
        set leaf mim_unit
        set pitch [leaf $leaf width]
        lassign [leaf $leaf pad] pad_x0 pad_y0 pad_x1 pad_y1
        lassign [leaf $leaf via4] via_x via_y
        set inset [rule rim_via]
        set via3 [rule via3]
        set grow [rule via3_m4]
        set half4 [expr {[rule via4] / 2}]
        set strap [expr {[rule top_strap] / 2}]
        set middle [expr {$pitch / 2}]
        set rows [dict get $p rows]
        set columns [dict get $p columns]
        set width [snap [expr {($columns + 2) * $pitch}]]
        set height [snap [expr {($rows + 2) * $pitch}]]

        start_cell [dict get $p name] "" [dict get $p outdir]
        set vias {}
        foreach unit [mim_units $p] {
            lassign $unit column row dummy outer
            set x [snap [expr {$column * $pitch}]]
            set y [snap [expr {$row * $pitch}]]
            place $leaf $x $y 0

            if {!$dummy} {
                lappend vias [list [snap [expr {$x + $via_x - $half4}]] [snap [expr {$y + $via_y - $half4}]] \
                    [snap [expr {$x + $via_x + $half4}]] [snap [expr {$y + $via_y + $half4}]]]
                continue
            }

            # dummy top plate tied down to the bottom plate beyond its outer edge
            set low [expr {$middle - $via3 / 2}]
            set high [expr {$middle + $via3 / 2}]
            switch $outer {
                left {
                    set v [list $inset $low [expr {$inset + $via3}] $high]
                    set m [list [expr {$inset - $grow}] [expr {$low - $grow}] [expr {$pad_x0 + 0.3}] [expr {$high + $grow}]]
                }
                right {
                    set v [list [expr {$pitch - $inset - $via3}] $low [expr {$pitch - $inset}] $high]
                    set m [list [expr {$pad_x1 - 0.3}] [expr {$low - $grow}] [expr {$pitch - $inset + $grow}] [expr {$high + $grow}]]
                }
                bottom {
                    set v [list $low $inset $high [expr {$inset + $via3}]]
                    set m [list [expr {$low - $grow}] [expr {$inset - $grow}] [expr {$high + $grow}] [expr {$pad_y0 + 0.3}]]
                }
                top {
                    set v [list $low [expr {$pitch - $inset - $via3}] $high [expr {$pitch - $inset}]]
                    set m [list [expr {$low - $grow}] [expr {$pad_y1 - 0.3}] [expr {$high + $grow}] [expr {$pitch - $inset + $grow}]]
                }
            }
            lassign $v a b c d
            paint_box via3 [snap [expr {$x + $a}]] [snap [expr {$y + $b}]] [snap [expr {$x + $c}]] [snap [expr {$y + $d}]]
            lassign $m a b c d
            paint_box metal4 [snap [expr {$x + $a}]] [snap [expr {$y + $b}]] [snap [expr {$x + $c}]] [snap [expr {$y + $d}]]
        }

        # metal5 rows through the via4s and a spine down the first active column
        set first_x [expr {$pitch + $via_x}]
        set first_y [expr {$pitch + $via_y}]
        set last_x [expr {$columns * $pitch + $via_x}]
        set last_y [expr {$rows * $pitch + $via_y}]
        # a lone unit's strap is run on until it holds metal5's least area
        set reach [expr {max($last_x + $strap, $first_x - $strap + [rule met5_area] / (2 * $strap))}]
        for {set row 1} {$row <= $rows} {incr row} {
            set y [expr {$row * $pitch + $via_y}]
            paint_box metal5 [snap [expr {$first_x - $strap}]] [snap [expr {$y - $strap}]] \
                [snap $reach] [snap [expr {$y + $strap}]]
        }
        paint_box metal5 [snap [expr {$first_x - $strap}]] [snap [expr {$first_y - $strap}]] \
            [snap [expr {$first_x + $strap}]] [snap [expr {$last_y + $strap}]]

        # via4 after the metal5, which would otherwise paint over it
        foreach via $vias {
            paint_box via4 {*}$via
        }

        # shield under the grid and over the ring's metal1, with via1 to the ring and
        # via2 to the bottom plates round the rim
        lassign [mim_shield $p] x0 y0 x1 y1
        paint_box metal2 $x0 $y0 $x1 $y1
        set segment [rule segment]
        set ring [expr {($segment - [rule via1]) / 2}]
        foreach {a b c d} [list \
                [expr {-$segment + $ring}] 0 [expr {-$ring}] $height \
                [expr {$width + $ring}] 0 [expr {$width + $segment - $ring}] $height \
                0 [expr {-$segment + $ring}] $width [expr {-$ring}] \
                0 [expr {$height + $ring}] $width [expr {$height + $segment - $ring}]] {
            paint_box via1 [snap $a] [snap $b] [snap $c] [snap $d]
        }
        set rim [expr {$inset + [rule via2]}]
        foreach {a b c d} [list \
                $inset $inset $rim [expr {$height - $inset}] \
                [expr {$width - $rim}] $inset [expr {$width - $inset}] [expr {$height - $inset}] \
                $inset $inset [expr {$width - $inset}] $rim \
                $inset [expr {$height - $rim}] [expr {$width - $inset}] [expr {$height - $inset}]] {
            paint_box via2 [snap $a] [snap $b] [snap $c] [snap $d]
        }

        set outer [draw_ring ptap [list 0 0 $width $height]]
        port_label [dict get $p ports top] metal5 [snap [expr {$first_x - $strap}]] [snap [expr {$first_y - $strap}]] \
            [snap [expr {$first_x + $strap}]] [snap [expr {$first_y + $strap}]]
        ring_label [dict get $p ports body] $outer
        return [finish_cell [dict get $p name] [dict get $p outdir]]
    }

    # DEVICE ROW
    proc device_row {parameters} {
        set p [row_check $parameters]
        return [finger_cell $p [row_devices $p] [row_straps $p] {gate pad_top} \
            [row_strapped $p] [row_risers $p]]
    }

    # RESISTOR STRING
    # Joints are drawn as in the ratio array: a metal2 piece on a track, a metal1
    # stub from each head it ties down and a via1 of two cuts where they cross.
    proc res_string {parameters} {
        set p [string_check $parameters]
        set layout [string_layout $p]
        set ports [dict get $p ports]
        set leaf rhpo_segment
        set width [leaf $leaf width]
        set height [leaf $leaf height]
        set pitch [string_pitch]
        set rows [dict get $p rows]
        set columns [dict get $layout columns]
        set right [snap [expr {$columns * $width}]]
        set zone [res_zone 1]
        set stub [expr {[rule stub] / 2}]
        set stub_via [expr {[rule stub_via] / 2}]
        set stub_via_high [expr {[rule stub_via_high] / 2}]
        set track [expr {[rule track] / 2}]
        set inset [rule via2_m3]

        start_cell [dict get $p name] "" [dict get $p outdir]
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                place $leaf [snap [expr {$column * $width}]] [snap [expr {$row * $pitch}]] 0
            }
        }

        # pieces, stubs and vias
        set order {}
        foreach piece [dict get $layout pieces] {
            lassign $piece row side x0 x1 net role heads
            set base [expr {$row * $pitch}]
            set middle [snap [expr {$base + [res_track_y $side 0]}]]
            set y0 [snap [expr {$middle - $track}]]
            set y1 [snap [expr {$middle + $track}]]
            paint_box metal2 $x0 $y0 $x1 $y1
            foreach column $heads {
                set x [expr {$column * $width + [leaf $leaf head_x]}]
                lassign [leaf $leaf head_$side] pad_low pad_high
                if {$side eq "top"} {
                    paint_box metal1 [snap [expr {$x - $stub}]] [snap [expr {$base + $pad_high}]] \
                        [snap [expr {$x + $stub}]] $y1
                } else {
                    paint_box metal1 [snap [expr {$x - $stub}]] $y0 \
                        [snap [expr {$x + $stub}]] [snap [expr {$base + $pad_low}]]
                }
                paint_box via1 [snap [expr {$x - $stub_via}]] [snap [expr {$middle - $stub_via_high}]] \
                    [snap [expr {$x + $stub_via}]] [snap [expr {$middle + $stub_via_high}]]
            }
            if {$role in {start end}} {
                lappend order [list $role $net $x0 $y0 $y1]
            }
        }

        # bridges up to the next row, and risers over a row
        foreach bridge [dict get $layout bridges] {
            lassign $bridge x0 x1 row
            paint_box metal2 $x0 [snap [expr {$row * $pitch + [res_track_y top 0]}]] \
                $x1 [snap [expr {($row + 1) * $pitch + [res_track_y bottom 0]}]]
        }
        foreach riser [dict get $layout risers] {
            lassign $riser x0 x1 landings
            set middles [lmap landing $landings {
                lassign $landing row side
                expr {$row * $pitch + [res_track_y $side 0]}
            }]
            paint_box metal3 $x0 [snap [expr {[tcl::mathfunc::min {*}$middles] - $track - $inset}]] \
                $x1 [snap [expr {[tcl::mathfunc::max {*}$middles] + $track + $inset}]]
            foreach middle $middles {
                paint_box via2 [snap [expr {$x0 + $inset}]] [snap [expr {$middle - $track}]] \
                    [snap [expr {$x1 - $inset}]] [snap [expr {$middle + $track}]]
            }
        }

        # dummy heads tied to the ring in metal1
        for {set row 0} {$row < $rows} {incr row} {
            set base [expr {$row * $pitch}]
            foreach column [list 0 [expr {$columns - 1}]] {
                set x0 [snap [expr {$column * $width}]]
                foreach side {bottom top} {
                    lassign [leaf $leaf head_$side] pad_low pad_high
                    set low [snap [expr {$base + $pad_low}]]
                    set high [snap [expr {$base + $pad_high}]]
                    if {$column == 0} {
                        paint_box metal1 [snap [expr {-[rule segment] / 2}]] $low \
                            [snap [expr {$x0 + [leaf $leaf pad_left] + 0.2}]] $high
                    } else {
                        paint_box metal1 [snap [expr {$x0 + [leaf $leaf pad_right] - 0.2}]] $low \
                            [snap [expr {$right + [rule segment] / 2}]] $high
                    }
                }
            }
        }

        set top [snap [expr {($rows - 1) * $pitch + $height + $zone}]]
        set outer [draw_ring ptap [list 0 [snap [expr {-$zone}]] $right $top]]
        set length [rule label]
        foreach role {start end} {
            lassign [lsearch -inline -index 0 $order $role] - net x0 y0 y1
            port_label $net metal2 $x0 $y0 [snap [expr {$x0 + $length}]] $y1
        }
        ring_label [dict get $ports body] $outer
        return [finish_cell [dict get $p name] [dict get $p outdir]]
    }
}
