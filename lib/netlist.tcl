# SPICE schematics of the primitives, written from the same parameters as their
# layouts but without reading them.

namespace eval dogwood {
    variable kits {sky130A}

    proc require_kit {kit} {
        variable kits
        if {$kit ni $kits} {
            error "netlist: kit '$kit' is not one the leaves are drawn for ([join $kits {, }])"
        }
    }

    proc diffpair_ports {p} {
        set roles {gate_a gate_b drain_a drain_b}
        if {[dict get $p sources] eq "split"} {
            lappend roles source_a source_b
        } else {
            lappend roles source
        }
        lappend roles body
        set ports {}
        foreach role $roles {
            lappend ports [dict get $p ports $role]
        }
        return $ports
    }

    proc diffpair_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [diffpair_check $parameters]
        set leaf [dict get $p leaf]
        set model [leaf $leaf model]
        set size "w=[leaf $leaf w] l=[leaf $leaf l]"

        set lines [list ".subckt [dict get $p name] [join [diffpair_ports $p]]"]
        set count [dict create A 0 B 0 D 0]
        foreach device [diffpair_devices $p] {
            set token [dict get $device token]
            dict incr count $token
            lappend lines [format "X%s%d %s %s %s %s %s %s" $token [dict get $count $token] \
                [dict get $device drain] [dict get $device gate] [dict get $device source] \
                [dict get $device body] $model $size]
        }
        lappend lines ".ends [dict get $p name]"
        return "[join $lines \n]\n"
    }

    proc ring_netlist {parameters {kit sky130A}} {
        require_kit $kit
        set p [ring_check $parameters]
        return ".subckt [dict get $p name] [dict get $p net]\n.ends [dict get $p name]\n"
    }

    # A leaf alone, for the leaves that are clean without a ring.
    proc leaf_netlist {cell {kit sky130A}} {
        require_kit $kit
        variable leaves
        if {![dict exists $leaves $cell]} {
            error "netlist: no leaf named '$cell'"
        }
        set model [leaf $cell model]
        switch $cell {
            rhpo_segment {
                return ".subckt rhpo_segment A B\nXR1 A B VSUBS $model l=[leaf $cell l]\n.ends rhpo_segment\n"
            }
            mim_unit {
                return ".subckt mim_unit TOP BOT\nXC1 TOP BOT $model w=[leaf $cell w] l=[leaf $cell l]\n.ends mim_unit\n"
            }
            default {
                error "netlist: leaf '$cell' is signed off inside its primitives only"
            }
        }
    }
}
