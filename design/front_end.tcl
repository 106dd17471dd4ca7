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

    # RESISTORS
    proc chain {name from to count body} {
        dogwood::require_count front_end "segments of $name" $count
        set lines {}
        set node $from
        for {set k 1} {$k <= $count} {incr k} {
            set next [expr {$k == $count ? $to : "${name}_$k"}]
            lappend lines "X$name$k $node $next $body [dogwood::device rhpo_segment]"
            set node $next
        }
        return $lines
    }

    proc parallel {name a b count body} {
        dogwood::require_count front_end "segments of $name" $count
        set lines {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend lines "X$name$k $a $b $body [dogwood::device rhpo_segment]"
        }
        return $lines
    }

    proc fingers {name kind drain gate source body count} {
        dogwood::require_count front_end "fingers of $name" $count
        set model [dogwood::device [dogwood::finger_leaf $kind]]
        set lines {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend lines "X$name$k $drain $gate $source $body $model"
        }
        return $lines
    }

    # PRIMITIVES OF THE AMPLIFIER
    proc primitives {design} {
        set tail [dict get $design tail]
        set pre [dict get $design preamp]
        set second [dict get $design second]
        set bias [dict get $design bias]
        set ratio_unit 2
        foreach count [list [value $design tail reference] [value $design tail preamp] \
                [value $design tail second]] {
            if {$count % $ratio_unit} {
                error "front_end: tail mirror fingers must be even, got $count"
            }
        }
        return [list \
            diffpair_abba [list name fe_pre_pair kind p fingers [dict get $pre fingers] \
                rows [dict get $pre rows] sources common \
                ports {gate_a INP gate_b INN drain_a PRE_N drain_b PRE_P source TAIL body VDD}] \
            diffpair_abba [list name fe_second_pair kind p fingers [dict get $second fingers] \
                rows [dict get $second rows] sources split \
                ports {gate_a PRE_N gate_b PRE_P drain_a OUTP drain_b OUTN source_a T2A source_b T2B body VDD}] \
            mirror_interdigitated [list name fe_tail_mirror kind p fingers $ratio_unit \
                ratios [list [expr {[dict get $tail reference] / $ratio_unit}] \
                    [expr {[dict get $tail preamp] / $ratio_unit}] \
                    [expr {[dict get $tail second] / $ratio_unit}] \
                    [expr {[dict get $tail second] / $ratio_unit}]] \
                ports {reference PT out1 TAIL out2 T2A out3 T2B body VDD}] \
            mirror_interdigitated [list name fe_nmos_mirror kind n fingers [dict get $bias mn2] \
                ratios [list 1 [expr {[dict get $bias mn1] / [dict get $bias mn2]}] \
                    [expr {[dict get $bias mn3] / [dict get $bias mn2]}]] \
                ports {reference NG out1 PG out2 PT body VSS}]]
    }

    # Subcircuit fe_amp and the primitives it uses.
    proc fe_amp_netlist {design {kit sky130A}} {
        dogwood::require_kit $kit
        set text ""
        foreach {procname parameters} [primitives $design] {
            append text [dogwood::netlist_of $procname $parameters $kit]
        }

        set bias [dict get $design bias]
        set lines [list ".subckt fe_amp INP INN OUTP OUTN VDD VSS"]

        # reference core and start-up
        lappend lines {*}[fingers MP1_ p PG PG VDD VDD [value $design bias mp1]]
        lappend lines {*}[fingers MP2_ p NG PG S2 S2 [value $design bias mp2]]
        lappend lines {*}[chain RB VDD S2 [value $design bias rb] VSS]
        lappend lines "Xmirror_n NG PG PT VSS fe_nmos_mirror"
        lappend lines {*}[fingers MS1_ n PG X VSS VSS [value $design bias ms1]]
        lappend lines {*}[fingers MS2_ n X NG VSS VSS [value $design bias ms2]]
        lappend lines {*}[chain RS VDD X [value $design bias rs] VSS]

        # tails, stages and loads
        lappend lines "Xmirror_p PT TAIL T2A T2B VDD fe_tail_mirror"
        lappend lines "Xpre INP INN PRE_N PRE_P TAIL VDD fe_pre_pair"
        lappend lines {*}[chain RLPN PRE_N VSS [value $design preamp rl] VSS]
        lappend lines {*}[chain RLPP PRE_P VSS [value $design preamp rl] VSS]
        lappend lines "Xsecond PRE_N PRE_P OUTP OUTN T2A T2B VDD fe_second_pair"
        lappend lines {*}[parallel RDEG T2A T2B [value $design second rdeg] VSS]
        lappend lines {*}[chain RLSP OUTP VSS [value $design second rl] VSS]
        lappend lines {*}[chain RLSN OUTN VSS [value $design second rl] VSS]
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
