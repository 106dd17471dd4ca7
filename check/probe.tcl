if {[catch {
    source [file join [file dirname [info script]] layout.tcl]
    snap internal
    extract no all
    foreach cell $env(CELLS) {
        load ${cell}_flat
        extract all
        set rects [layout_check::read_mag ${cell}_flat.mag]
        set devices [layout_check::read_ext ${cell}_flat.ext]
        set out [open ${cell}_flat.nodes w]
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
