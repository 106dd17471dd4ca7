if {[catch {
    source [file join [file dirname [info script]] layout.tcl]
    units internal
    snap internal
    extract no all
    foreach cell $env(CELLS) {
        load ${cell}_flat
        extract all
        set rects [layout_check::read_mag ${cell}_flat.mag]
        set devices [layout_check::read_ext ${cell}_flat.ext]
        set out [open ${cell}_flat.nodes w]

        # the node of the VSS port, which the shield must be on; Magic may name
        # a merged net after a label of a subcell
        set handle [open ${cell}_flat.ext]
        set text [read $handle]
        close $handle
        if {[regexp -line {^port "VSS" \d+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)$} $text -> x0 y0 x1 y1 code]} {
            set layers {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}
            if {![dict exists $layers $code]} {
                error "$cell: the VSS port is on '$code', which the probe does not know"
            }
            # near the port's corner: a ring segment's metal1 is a frame
            set x [expr {$x0 + 4}]
            set y [expr {$y0 + 4}]
            select clear
            box [expr {$x * 0.005}]um [expr {$y * 0.005}]um [expr {($x + 10) * 0.005}]um [expr {($y + 10) * 0.005}]um
            select area
            if {[catch {getnode} node] || [llength $node] != 1} {
                set node ""
            }
            puts $out "probe $x $y port $node"
        }
        foreach layer {metal1 metal2} {
            set known [dict create]
            set list [expr {[dict exists $rects $layer] ? [dict get $rects $layer] : {}}]
            set pieces {}
            foreach device $devices {
                lassign $device model x y
                if {![string match *cap_mim* $model]} continue
                if {$pieces eq ""} {
                    set pieces [layout_check::components $list]
                }
                incr x
                incr y
                set piece [layout_check::piece_at $list $pieces $x $y]
                if {$piece < 0} {
                    set node ""
                } elseif {[dict exists $known $piece]} {
                    set node [dict get $known $piece]
                } else {
                    select clear
                    box [expr {$x * 0.005}]um [expr {$y * 0.005}]um [expr {($x + 1) * 0.005}]um [expr {($y + 1) * 0.005}]um
                    select area $layer
                    if {[catch {getnode} node] || [llength $node] != 1} {
                        set node ""
                    }
                    dict set known $piece $node
                }
                puts $out "probe $x $y $layer $node"
            }
        }
        close $out
    }
} message]} {
    puts stderr "check/probe.tcl: $message"
    exit 1
}
quit -noprompt
