namespace eval corners {
    # The corners are read from the locked limits file, so a corner added to
    # the specification reaches every design script with no edit here.
    variable folder [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $folder signoff bridge_fe.limits.toml]
    variable table {}

    # Corner entries of a limits file, as name -> {process temp res cap vdd}.
    proc parse {text {source limits}} {
        set result {}
        set entry {}
        set inside 0
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                if {$inside} {
                    set result [close_entry $result $entry $source]
                }
                set inside [expr {$line eq {[[corner]]}}]
                set entry {}
                continue
            }
            if {!$inside} {
                continue
            }
            if {![regexp {^([a-z_]+)\s*=\s*(?:"([^"]*)"|([-+0-9.eE]+))\s*(?:#.*)?$} $line -> key text value]} {
                error "corners: $source line $number: cannot read '$line'"
            }
            if {$key ni {name process vdd temp res cap}} {
                error "corners: $source line $number: unknown corner key '$key'"
            }
            if {[dict exists $entry $key]} {
                error "corners: $source line $number: $key given twice"
            }
            if {$value ne "" && ![string is double -strict $value]} {
                error "corners: $source line $number: '$value' is not a number"
            }
            dict set entry $key [expr {$value eq "" ? $text : $value}]
        }
        if {$inside} {
            set result [close_entry $result $entry $source]
        }
        if {![dict size $result]} {
            error "corners: $source has no corner"
        }
        return $result
    }

    proc close_entry {result entry source} {
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "corners: $source: a corner has no $key"
            }
        }
        set name [dict get $entry name]
        if {[dict exists $result $name]} {
            error "corners: $source: corner '$name' given twice"
        }
        if {[dict get $entry process] ni {tt ss ff sf fs}} {
            error "corners: $source: corner '$name' has an unknown process '[dict get $entry process]'"
        }
        foreach key {res cap} {
            if {![dict exists $entry $key]} {
                dict set entry $key nom
            }
            if {[dict get $entry $key] ni {nom low high}} {
                error "corners: $source: corner '$name' has an unknown $key corner '[dict get $entry $key]'"
            }
        }
        dict unset entry name
        return [dict set result $name $entry]
    }

    proc load {} {
        variable table
        variable limits
        if {[dict size $table]} {
            return $table
        }
        if {![file readable $limits]} {
            error "corners: no limits file at $limits"
        }
        set handle [open $limits]
        set text [read $handle]
        close $handle
        set table [parse $text [file tail $limits]]
        return $table
    }

    # A study corner outside the limits file, checked as a limits entry is.
    proc add {name entry {source study}} {
        variable table
        load
        if {[dict exists $table $name]} {
            error "corners: $source: corner '$name' given twice"
        }
        foreach key {vdd temp} {
            if {[dict exists $entry $key] && ![string is double -strict [dict get $entry $key]]} {
                error "corners: $source: corner '$name' has $key '[dict get $entry $key]', not a number"
            }
        }
        set table [close_entry $table [dict merge $entry [list name $name]] $source]
        return $name
    }

    proc names {} {
        return [dict keys [load]]
    }

    proc get {corner key} {
        set table [load]
        if {![dict exists $table $corner]} {
            error "corners: no corner named '$corner'"
        }
        if {$key eq "rescap"} {
            set typical {nom typical}
            return "res_[string map $typical [get $corner res]]__cap_[string map $typical [get $corner cap]]"
        }
        return [dict get $table $corner $key]
    }

    proc root {} {
        global env
        set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
        return [file join $pdk sky130A libs.tech combined]
    }

    proc header {corner} {
        set root [root]
        set process [get $corner process]
        set vdd [get $corner vdd]
        set lines [list "* $corner: $process, $vdd V, [get $corner temp] C, res [get $corner res], cap [get $corner cap]"]
        foreach name {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
            lappend lines ".param $name"
        }
        foreach file [list \
                continuous/parameters_fet_$process.spice \
                continuous/parameters_res_[get $corner res].spice \
                continuous/parameters_cap_[get $corner cap].spice \
                continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice \
                continuous/models_diodes.spice continuous/models_resistors.spice \
                continuous/models_capacitors.spice corners/$process.spice \
                corners/$process/specialized_cells.spice \
                rescap/[get $corner rescap].spice rescap/[get $corner rescap]__lin.spice] {
            set path [file join $root $file]
            if {![file readable $path]} {
                error "corners: no model file $path"
            }
            lappend lines ".include $path"
        }
        lappend lines ".temp [get $corner temp]" ".param vdd=$vdd" ".options num_threads=1"
        return [join $lines \n]
    }
}
