# Tiling procs, run inside Magic from the project's root with the leaves on the
# search path (addpath leaf). Each places leaf instances and draws only straps,
# vias, well fill, labels and rings.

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

    proc start_cell {name} {
        if {[file exists $name.mag]} {
            error "start_cell: $name.mag in [pwd] would be read in place of a new cell"
        }
        load $name -silent
        if {[llength [cellname list children $name]] > 0} {
            error "start_cell: cell $name is not empty"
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
    proc draw_ring {kind box net} {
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

    proc guard_ring {parameters} {
        set p [ring_check $parameters]
        start_cell [dict get $p name]
        lassign [draw_ring [dict get $p kind] [dict get $p box] [dict get $p net]] x0 y0
        set segment [rule segment]
        port_label [dict get $p net] metal1 $x0 $y0 [snap [expr {$x0 + $segment}]] [snap [expr {$y0 + $segment}]]
        return [finish_cell [dict get $p name] [dict get $p outdir]]
    }

    # ABBA PAIR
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

    proc diffpair_abba {parameters} {
        set p [diffpair_check $parameters]
        set leaf [dict get $p leaf]
        set width [leaf $leaf width]
        set height [leaf $leaf height]
        set half [expr {[leaf $leaf column] / 2}]
        set ports [dict get $p ports]
        set devices [diffpair_devices $p]
        set straps [diffpair_straps $p]
        set rows [dict get $p rows]
        set columns [expr {[llength $devices] / $rows}]
        set right [snap [expr {$columns * $width}]]
        set top [snap [expr {$rows * $height}]]
        set segment [rule segment]
        set via [rule via1]

        start_cell [dict get $p name]
        foreach device $devices {
            place $leaf [dict get $device x] [dict get $device y] [dict get $device flipped]
        }

        # straps, body straps run on over the ring
        for {set row 0} {$row < $rows} {incr row} {
            set base [expr {$row * $height}]
            foreach strap $straps {
                lassign $strap role y0 y1
                set x0 0
                set x1 $right
                if {$role eq "body"} {
                    set x0 [snap [expr {-$segment}]]
                    set x1 [snap [expr {$right + $segment}]]
                    set inset [expr {($segment - $via) / 2}]
                    paint_box via1 [snap [expr {-$segment + $inset}]] [snap [expr {$base + $y0}]] \
                        [snap [expr {-$inset}]] [snap [expr {$base + $y1}]]
                    paint_box via1 [snap [expr {$right + $inset}]] [snap [expr {$base + $y0}]] \
                        [snap [expr {$right + $segment - $inset}]] [snap [expr {$base + $y1}]]
                }
                paint_box metal2 $x0 [snap [expr {$base + $y0}]] $x1 [snap [expr {$base + $y1}]]
            }
        }

        # vias from columns and pads to their straps
        foreach device $devices {
            set base [dict get $device y]
            foreach strap $straps {
                lassign $strap role y0 y1
                set net [dict get $ports $role]
                set y0 [snap [expr {$base + $y0}]]
                set y1 [snap [expr {$base + $y1}]]
                foreach terminal {drain source} {
                    if {$role in {gate_a gate_b} || [dict get $device $terminal] ne $net} {
                        continue
                    }
                    set middle [leaf $leaf ${terminal}_x]
                    lassign [span_x $device $leaf [expr {$middle - $half}] [expr {$middle + $half}]] x0 x1
                    paint_box via1 $x0 $y0 $x1 $y1
                }
                set token [dict get $device token]
                if {($role eq "gate_a" && $token eq "A") || ($role eq "gate_b" && $token eq "B")} {
                    set pad [leaf $leaf [expr {$role eq "gate_a" ? "pad_top" : "pad_bottom"}]]
                    set inset [expr {([leaf $leaf gate_right] - [leaf $leaf gate_left] - 0.9) / 2}]
                    lassign [span_x $device $leaf [expr {[leaf $leaf gate_left] + $inset}] \
                        [expr {[leaf $leaf gate_right] - $inset}]] x0 x1
                    paint_box via1 $x0 [snap [expr {$base + $pad - $via / 2}]] \
                        $x1 [snap [expr {$base + $pad + $via / 2}]]
                }
            }

            # dummy gate tied to its own source column
            if {[dict get $device token] eq "D"} {
                lassign [span_x $device $leaf [expr {[leaf $leaf source_x] - $half}] \
                    [expr {[leaf $leaf gate_left] + 0.25}]] x0 x1
                paint_box metal1 $x0 [snap [expr {$base + [leaf $leaf diff_top]}]] \
                    $x1 [snap [expr {$base + [leaf $leaf pad_top] + [leaf $leaf pad] / 2}]]
            }
        }

        # metal3 risers join the rows
        if {$rows > 1} {
            set roles {}
            foreach strap $straps {
                if {[lindex $strap 0] ne "body"} {
                    lappend roles [lindex $strap 0]
                }
            }
            set riser [rule riser]
            set inset [rule via2_m3]
            set index 1
            foreach role $roles {
                set middle [snap [expr {$right * $index / ([llength $roles] + 1.0)}]]
                set x0 [snap [expr {$middle - $riser / 2}]]
                set x1 [snap [expr {$middle + $riser / 2}]]
                set strap [lsearch -inline -index 0 $straps $role]
                lassign $strap - y0 y1
                paint_box metal3 $x0 [snap [expr {$y0 - $inset}]] \
                    $x1 [snap [expr {($rows - 1) * $height + $y1 + $inset}]]
                for {set row 0} {$row < $rows} {incr row} {
                    set base [expr {$row * $height}]
                    paint_box via2 [snap [expr {$x0 + $inset}]] [snap [expr {$base + $y0}]] \
                        [snap [expr {$x1 - $inset}]] [snap [expr {$base + $y1}]]
                }
                incr index
            }
        }

        draw_ring [expr {[dict get $p kind] eq "p" ? "nwell" : "ptap"}] \
            [list 0 0 $right $top] [dict get $ports body]

        set length [rule label]
        foreach port [diffpair_ports $p] {
            set role [lindex [dict keys [dict filter $ports value $port]] 0]
            lassign [lsearch -inline -index 0 $straps $role] - y0 y1
            port_label $port metal2 0 $y0 $length $y1
        }
        return [finish_cell [dict get $p name] [dict get $p outdir]]
    }
}
