namespace eval front_end {
    variable folder [file dirname [file normalize [info script]]]

    # Reads the design file into a dict.
    proc load {{path ""}} {
        variable folder
        if {$path eq ""} {
            set path [file join $folder bridge_fe.tcl]
        }
        if {![file readable $path]} {
            error "front_end: no design file at $path"
        }
        # fields is defined by the design file itself
        set interp [interp create -safe]
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[catch {interp eval $interp $text} message]} {
            interp delete $interp
            error "front_end: $path: $message"
        }
        set design [interp eval $interp {set design}]
        interp delete $interp
        return $design
    }

    proc value {design group key} {
        if {![dict exists $design $group $key]} {
            error "front_end: design file has no $group $key"
        }
        return [dict get $design $group $key]
    }

    # A finger count over another's, which it must be a whole multiple of.
    proc ratio {design group key unit} {
        set count [value $design $group $key]
        set base [value $design $group $unit]
        if {$count % $base} {
            error "front_end: $group $key ($count) is no whole multiple of $unit ($base)"
        }
        return [expr {$count / $base}]
    }

    # A load pair of rl segments a side as a 1:1 ratio array. An odd rl cannot
    # share a centroid as one chain a side, so it is built as two chains of rl
    # twice over, in parallel.
    proc load_array {rl} {
        dogwood::require_count front_end "load segments" $rl
        if {$rl % 2} {
            return [list units [expr {2 * $rl}] parallel 2]
        }
        return [list units $rl parallel 1]
    }

    # PRIMITIVES OF THE AMPLIFIER
    # Every part of fe_amp sits in a primitive, in the order the layout stacks
    # them from the supply end down, as {procname parameters}.
    proc primitives {design} {
        set tail [dict get $design tail]
        set pre [dict get $design preamp]
        set second [dict get $design second]
        set bias [dict get $design bias]
        set cascode [dict get $design cascode]
        set ratio_unit 2
        foreach count [list [value $design tail reference] [value $design tail preamp] \
                [value $design tail second]] {
            if {$count % $ratio_unit} {
                error "front_end: tail mirror fingers must be even, got $count"
            }
        }
        return [list \
            mirror_interdigitated [list name fe_tail_mirror kind p fingers $ratio_unit \
                ratios [list [expr {[dict get $tail reference] / $ratio_unit}] \
                    [expr {[dict get $tail preamp] / $ratio_unit}] \
                    [expr {[dict get $tail second] / $ratio_unit}] \
                    [expr {[dict get $tail second] / $ratio_unit}]] \
                ports {reference PT out1 TM out2 T2A out3 T2B body VDD}] \
            device_row [list name fe_mct kind p fingers [dict get $cascode mct] \
                ports {gate VCP drain TAIL source TM body VDD}] \
            diffpair_abba [list name fe_pre_pair kind p fingers [dict get $pre fingers] \
                rows [dict get $pre rows] sources common \
                ports {gate_a INP gate_b INN drain_a PRE_N drain_b PRE_P source TAIL body VDD}] \
            diffpair_abba [list name fe_second_pair kind p fingers [dict get $second fingers] \
                rows [dict get $second rows] sources split \
                ports {gate_a PRE_N gate_b PRE_P drain_a OUTP drain_b OUTN source_a T2A source_b T2B body VDD}] \
            res_string [list name fe_rdeg segments [dict get $second rdeg] mode parallel \
                ports {start T2A end T2B body VSS}] \
            res_ratio [list name fe_pre_loads ratio {1 1} {*}[load_array [dict get $pre rl]] \
                ports {start_a PRE_N start_b PRE_P end_a VSS end_b VSS body VSS}] \
            res_ratio [list name fe_second_loads ratio {1 1} {*}[load_array [dict get $second rl]] \
                ports {start_a OUTP start_b OUTN end_a VSS end_b VSS body VSS}] \
            mirror_interdigitated [list name fe_nmos_mirror kind n fingers [dict get $bias mn2] \
                rows [dict get $bias mirror_rows] \
                ratios [list 1 [expr {[dict get $bias mn1] / [dict get $bias mn2]}] \
                    [expr {[dict get $bias mn3] / [dict get $bias mn2]}]] \
                ports {reference NG out1 N1 out2 N3 body VSS}] \
            device_row [list name fe_mc1 kind n fingers [dict get $cascode mc1] \
                ports {gate VCN drain PG source N1 body VSS}] \
            device_row [list name fe_mc3 kind n fingers [dict get $cascode mc3] rows [dict get $cascode mc3_rows] \
                ports {gate VCN drain PT source N3 body VSS}] \
            device_row [list name fe_mp1 kind p fingers [dict get $bias mp1] \
                ports {gate PG drain PG source VDD body VDD}] \
            device_row [list name fe_mp2 kind p fingers [dict get $bias mp2] rows [dict get $bias mp2_rows] \
                ports {gate PG drain P2 source S2 body S2}] \
            device_row [list name fe_mc2 kind p fingers [dict get $cascode mc2] \
                ports {gate VCP drain NG source P2 body VDD}] \
            device_row [list name fe_mbp kind p fingers [dict get $cascode mbp] \
                ports {gate PG drain VCN source VDD body VDD}] \
            device_row [list name fe_mb2 kind n fingers [dict get $cascode mb2] \
                ports {gate VCN drain VCN source NB body VSS}] \
            mirror_interdigitated [list name fe_bias_mirror kind n fingers [dict get $cascode mb1] \
                ratios [list 1 [ratio $design cascode mbn mb1]] ports {reference NB out1 VCP body VSS}] \
            device_row [list name fe_mb3 kind p fingers [dict get $cascode mb3] \
                ports {gate B3 drain B3 source VDD body VDD}] \
            device_row [list name fe_mb4 kind p fingers [dict get $cascode mb4] \
                ports {gate VCP drain VCP source B3 body VDD}] \
            res_string [list name fe_rb segments [dict get $bias rb] mode series rows [dict get $bias rb_rows] \
                ports {start VDD end S2 body VSS}] \
            device_row [list name fe_ms1 kind n fingers [dict get $bias ms1] \
                ports {gate X drain PG source VSS body VSS}] \
            device_row [list name fe_ms2 kind n fingers [dict get $bias ms2] rows [dict get $bias ms2_rows] \
                ports {gate NG drain X source VSS body VSS}] \
            res_string [list name fe_rs segments [dict get $bias rs] mode series rows [dict get $bias rs_rows] \
                ports {start VDD end X body VSS}]]
    }

    # An instance line of a primitive, its nets in the order of its subcircuit.
    proc instance {procname parameters kit} {
        set text [dogwood::netlist_of $procname $parameters $kit]
        if {![regexp -line {^\.subckt (\S+) (.*)$} $text -> name nets]} {
            error "front_end: the $procname writer gave no subcircuit line"
        }
        return "X$name $nets $name"
    }

    # Subcircuit fe_amp and the primitives it uses.
    proc fe_amp_netlist {design {kit sky130A}} {
        dogwood::require_kit $kit
        set text ""
        set lines [list ".subckt fe_amp INP INN OUTP OUTN VDD VSS"]
        foreach {procname parameters} [primitives $design] {
            append text [dogwood::netlist_of $procname $parameters $kit]
            lappend lines [instance $procname $parameters $kit]
        }
        lappend lines ".ends fe_amp"
        return "$text[join $lines \n]\n"
    }

    # BRIDGE
    proc bridge_primitives {design} {
        lassign [value $design bridge nr] p q
        return [list \
            res_ratio [list name fe_bridge_arms ratio [list $p $q] units [value $design bridge rb_units] \
                ports {start_a EXC start_b EXC end_a REF end_b SENSE body VSS}] \
            mim_array [list name fe_cref rows [value $design bridge cref_rows] \
                columns [value $design bridge cref_columns] ports {top REF body VSS}]]
    }

    proc bridge_fe_netlist {design {kit sky130A}} {
        set text [fe_amp_netlist $design $kit]
        foreach {procname parameters} [bridge_primitives $design] {
            append text [dogwood::netlist_of $procname $parameters $kit]
        }
        append text [join [list \
            ".subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS" \
            "Xarms EXC REF SENSE VSS fe_bridge_arms" \
            "Xcref REF VSS fe_cref" \
            "Xamp SENSE REF OUTP OUTN VDD VSS fe_amp" \
            ".ends bridge_fe"] \n]\n
        return $text
    }
}
