namespace eval dogwood {
    variable kits {sky130A}

    proc require_kit {kit} {
        variable kits
        if {$kit ni $kits} {
            error "netlist: kit '$kit' is not one the leaves are drawn for ([join $kits {, }])"
        }
    }

    # Model and sizes of a leaf's device, as they end an instance line. The
    # resistor's width is in its model name.
    proc device {cell} {
        if {$cell eq "rhpo_segment"} {
            return "[leaf $cell model] l=[leaf $cell l]"
        }
        return "[leaf $cell model] w=[leaf $cell w] l=[leaf $cell l]"
    }

    # Nets of the roles in port order, each net once.
    proc port_nets {p roles} {
        set nets {}
        foreach role $roles {
            set net [dict get $p ports $role]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        return $nets
    }

    # One instance line per finger, numbered within its token.
    proc finger_netlist {name ports leaf devices} {
        set model [device $leaf]
        set lines [list ".subckt $name [join $ports]"]
        set count [dict create]
        foreach device $devices {
            set token [dict get $device token]
            dict incr count $token
            lappend lines [format "X%s_%d %s %s %s %s %s" $token [dict get $count $token] \
                [dict get $device drain] [dict get $device gate] [dict get $device source] \
                [dict get $device body] $model]
        }
        lappend lines ".ends $name"
        return "[join $lines \n]\n"
    }

    proc diffpair_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [diffpair_check $parameters]
        return [finger_netlist [dict get $p name] [port_nets $p [diffpair_roles $p]] \
            [dict get $p leaf] [diffpair_devices $p]]
    }

    proc mirror_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [mirror_check $parameters]
        return [finger_netlist [dict get $p name] [port_nets $p [mirror_roles $p]] \
            [dict get $p leaf] [mirror_devices $p]]
    }

    # Each arm as its chains of segments in series, every chain from the arm's start
    # to its end; the dummies have both heads on the body net.
    proc res_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [res_check $parameters]
        set layout [res_layout $p]
        set ports [dict get $p ports]
        set body [dict get $ports body]
        set parallel [dict get $p parallel]
        set model [device rhpo_segment]
        set name [dict get $p name]
        set lines [list ".subckt $name [join [port_nets $p [concat [res_roles $p] body]]]"]
        foreach arm {A B} {
            set lower [string tolower $arm]
            set length [expr {[llength [dict get $layout chains $arm]] / $parallel}]
            set index 0
            for {set chain 1} {$chain <= $parallel} {incr chain} {
                set node [dict get $ports start_$lower]
                for {set k 1} {$k <= $length} {incr k} {
                    set next [expr {$k == $length ? [dict get $ports end_$lower] \
                        : [res_link_net $arm $chain $k $parallel]}]
                    lappend lines "XR$arm[incr index] $node $next $body $model"
                    set node $next
                }
            }
        }
        lappend lines "XRD1 $body $body $body $model" "XRD2 $body $body $body $model"
        lappend lines ".ends $name"
        return "[join $lines \n]\n"
    }

    proc mim_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [mim_check $parameters]
        set top [dict get $p ports top]
        set body [dict get $p ports body]
        set model [device mim_unit]
        set name [dict get $p name]
        set lines [list ".subckt $name $top $body"]
        set active 0
        set dummy 0
        foreach unit [mim_units $p] {
            if {[lindex $unit 2]} {
                lappend lines "XCD[incr dummy] $body $body $model"
            } else {
                lappend lines "XC[incr active] $top $body $model"
            }
        }
        lappend lines ".ends $name"
        return "[join $lines \n]\n"
    }

    proc ring_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [ring_check $parameters]
        return ".subckt [dict get $p name] [dict get $p net]\n.ends [dict get $p name]\n"
    }

    proc row_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [row_check $parameters]
        return [finger_netlist [dict get $p name] [port_nets $p [row_roles]] \
            [dict get $p leaf] [row_devices $p]]
    }

    # Series segments in the order of the chain; the dummies have both heads on the body net.
    proc string_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [string_check $parameters]
        set ports [dict get $p ports]
        set body [dict get $ports body]
        set start [dict get $ports start]
        set end [dict get $ports end]
        set model "[leaf rhpo_segment model] l=[leaf rhpo_segment l]"
        set name [dict get $p name]
        set count [dict get $p segments]
        set lines [list ".subckt $name [join [port_nets $p [string_roles]]]"]
        set node $start
        for {set k 1} {$k <= $count} {incr k} {
            if {[dict get $p mode] eq "parallel"} {
                lappend lines "XR$k $start $end $body $model"
                continue
            }
            set next [expr {$k == $count ? $end : "R_$k"}]
            lappend lines "XR$k $node $next $body $model"
            set node $next
        }
        for {set k 1} {$k <= 2 * [dict get $p rows]} {incr k} {
            lappend lines "XRD$k $body $body $body $model"
        }
        lappend lines ".ends $name"
        return "[join $lines \n]\n"
    }

    # The schematic of an instance of any tiling proc.
    proc netlist_of {procname parameters {kit sky130A}} {
        set writers {diffpair_abba diffpair_netlist mirror_interdigitated mirror_netlist
            res_ratio res_netlist mim_array mim_netlist guard_ring ring_netlist
            device_row row_netlist res_string string_netlist}
        if {![dict exists $writers $procname]} {
            error "netlist: no writer for proc '$procname'"
        }
        return [[dict get $writers $procname] $parameters $kit]
    }

    # A leaf alone, for the leaves that are clean without a ring.
    proc leaf_netlist {cell {kit sky130A}} {
        require_kit $kit
        variable leaves
        if {![dict exists $leaves $cell]} {
            error "netlist: no leaf named '$cell'"
        }
        switch $cell {
            rhpo_segment {
                return ".subckt rhpo_segment A B\nXR1 A B VSUBS [device $cell]\n.ends rhpo_segment\n"
            }
            mim_unit {
                return ".subckt mim_unit TOP BOT\nXC1 TOP BOT [device $cell]\n.ends mim_unit\n"
            }
            default {
                error "netlist: leaf '$cell' is signed off inside its primitives only"
            }
        }
    }
}
