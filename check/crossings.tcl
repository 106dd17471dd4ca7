package require csv
source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval crossings {

    # LIMITS
    # The entries of one kind ([[spec]], [[bench]]) in configuration and limits
    # files, in file order, as a list of path and entry, each entry holding the
    # keys asked for. Every line of every table must read, so a garbled file
    # fails whichever kind is asked of it.
    proc read_entries {paths kind keys} {
        set result {}
        foreach path $paths {
            if {![file isfile $path] || ![file readable $path]} {
                error "crossings: no configuration or limits file at $path"
            }
            set handle [open $path]
            set text [read $handle]
            close $handle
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
                    if {![regexp {^\[(\[?)([a-z_]+)(\]?)\]\s*(?:#.*)?$} $line -> open table close]
                            || ($open eq "") != ($close eq "")} {
                        error "crossings: $path line $number: cannot read '$line'"
                    }
                    if {$inside} {
                        lappend result $path $entry
                    }
                    set inside [expr {$open ne "" && $table eq $kind}]
                    set entry {}
                    continue
                }
                if {![regexp {^([a-z_]+)\s*=\s*("(?:[^"\\]|\\.)*"|\[[^#]*\]|[^#"\[\s](?:[^#"]*[^#"\s])?)\s*(?:#.*)?$} \
                        $line -> key value]} {
                    error "crossings: $path line $number: cannot read '$line'"
                }
                if {!$inside || $key ni $keys} {
                    continue
                }
                if {[dict exists $entry $key]} {
                    error "crossings: $path line $number: $key given twice in one entry"
                }
                if {[string index $value 0] eq "\""} {
                    set value [string range $value 1 end-1]
                } elseif {$key in {name figure unit}} {
                    error "crossings: $path line $number: $key is '$value', not a quoted string"
                } elseif {$key in {min max samples}} {
                    numbers::require crossings "$path line $number, $key" $value
                } elseif {$key eq "stretch" && $value ni {true false}} {
                    error "crossings: $path line $number: stretch is '$value', not true or false"
                }
                dict set entry $key $value
            }
            if {$inside} {
                lappend result $path $entry
            }
        }
        return $result
    }

    # The [[spec]] entries as name -> {min max unit figure samples stretch}.
    # Other keys are passed over.
    proc read_specs {paths} {
        set specs [dict create]
        foreach {path entry} [read_entries $paths spec {name figure min max unit stretch samples}] {
            set specs [close_spec $specs $entry $path]
        }
        if {![dict size $specs]} {
            error "crossings: no row in [join $paths {, }]"
        }
        return $specs
    }

    # Names of the [[bench]] entries, in file order.
    proc read_benches {paths} {
        set result {}
        foreach {path entry} [read_entries $paths bench name] {
            if {![dict exists $entry name]} {
                error "crossings: $path: a bench has no name"
            }
            set name [dict get $entry name]
            if {$name in $result} {
                error "crossings: $path: bench '$name' given twice"
            }
            lappend result $name
        }
        if {![llength $result]} {
            error "crossings: no bench in [join $paths {, }]"
        }
        return $result
    }

    proc close_spec {specs entry path} {
        if {![dict exists $entry name]} {
            error "crossings: $path: a row has no name"
        }
        set name [dict get $entry name]
        if {[dict exists $specs $name]} {
            error "crossings: $path: row '$name' given twice"
        }
        if {![dict exists $entry min] && ![dict exists $entry max]} {
            error "crossings: $path: row '$name' has no limit"
        }
        foreach key {min max} {
            if {[dict exists $entry $key] && [dict get $entry $key] == 0} {
                error "crossings: $path: row '$name' has a $key of 0, which gives no margin in %"
            }
        }
        set spec [dict create stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch]}]]
        foreach {key default} {unit "" figure "" samples 0} {
            dict set spec $key [expr {[dict exists $entry $key] ? [dict get $entry $key] : $default}]
        }
        foreach key {min max} {
            if {[dict exists $entry $key]} {
                dict set spec $key [expr {double([dict get $entry $key])}]
            }
        }
        return [dict set specs $name $spec]
    }

    proc binding {specs} {
        return [dict filter $specs script {name spec} {expr {![dict get $spec stretch]}}]
    }

    # VALUES
    # Lines of a spec/values.csv as {row crossing value unit netlist}. The
    # crossing is the place before any comma ("tt vdd=3.0"), so a statistic's
    # note such as "3sigma of 40 samples" is dropped.
    proc read_values {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "crossings: no values file at $path"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
            error "crossings: $path does not begin with the header row,where,value,unit,netlist"
        }
        set records {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            set fields [csv::split $line]
            if {[llength $fields] != 5} {
                error "crossings: $path line $number has [llength $fields] fields, not 5: '$line'"
            }
            lassign $fields row where value unit netlist
            set crossing [string trim [lindex [split $where ,] 0]]
            if {$row eq "" || $crossing eq ""} {
                error "crossings: $path line $number has no row or no place: '$line'"
            }
            numbers::require crossings "$path line $number, value" $value
            lappend records [list $row $crossing [expr {double($value)}] $unit $netlist]
        }
        if {![llength $records]} {
            error "crossings: $path holds no value"
        }
        return $records
    }

    # Crossings one a line, in the order of the report.
    proc read_expected {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "crossings: no list of crossings at $path"
        }
        set handle [open $path]
        set result {}
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            if {$line in $result} {
                error "crossings: $path gives $line twice"
            }
            lappend result $line
        }
        close $handle
        if {![llength $result]} {
            error "crossings: $path names no crossing"
        }
        return $result
    }

    # Every binding row's values at every crossing, as row -> crossing -> values.
    # The crossings are those expected, or else every place where a binding row
    # has a value, and each binding row must have one at each.
    proc collect {specs records {expected {}} {netlist layout}} {
        set rows [binding $specs]
        set table [dict create]
        set places $expected
        foreach record $records {
            lassign $record row crossing value unit source
            if {![dict exists $specs $row]} {
                error "crossings: row '$row' is in no limits file"
            }
            if {![dict exists $rows $row]} {
                continue
            }
            if {$unit ne [dict get $rows $row unit]} {
                error "crossings: row '$row' at $crossing is in '$unit', its limit in '[dict get $rows $row unit]'"
            }
            if {$source ne $netlist} {
                error "crossings: row '$row' at $crossing is from the $source netlist, not the $netlist netlist"
            }
            dict lappend table $row $crossing $value
            if {$crossing ni $places} {
                if {[llength $expected]} {
                    error "crossings: row '$row' has a value at $crossing, which is not an expected crossing"
                }
                lappend places $crossing
            }
        }
        set result [dict create]
        dict for {row spec} $rows {
            if {![dict exists $table $row]} {
                error "crossings: row '$row' has no value in the values files"
            }
            set values [dict create]
            foreach {crossing value} [dict get $table $row] {
                dict lappend values $crossing $value
            }
            foreach crossing $places {
                if {![dict exists $values $crossing]} {
                    error "crossings: row '$row' has no value at $crossing"
                }
                dict set result $row $crossing [dict get $values $crossing]
            }
        }
        return [list $places $result]
    }

    # MARGIN
    # Distance to a limit in the row's unit and in % of that limit, negative
    # past it. Of two limits the one of least margin in % counts, so a figure
    # midway in a window is judged against the larger limit.
    proc margin {spec value} {
        set best {}
        foreach key {min max} sign {1 -1} {
            if {![dict exists $spec $key]} {
                continue
            }
            set limit [dict get $spec $key]
            set distance [expr {$sign * ($value - $limit)}]
            set percent [expr {100.0 * $distance / abs($limit)}]
            if {$best eq "" || $percent < [lindex $best 1]} {
                set best [list $distance $percent $key]
            }
        }
        return $best
    }

    # The value of least margin in a list, with its margin.
    proc worst {spec values} {
        set chosen {}
        foreach value $values {
            set margin [margin $spec $value]
            if {$chosen eq "" || [lindex $margin 1] < [lindex $chosen 1 1]} {
                set chosen [list $value $margin]
            }
        }
        return $chosen
    }

    # For each row the crossing of least margin, as row -> {crossing value margin}.
    proc least {specs places table} {
        set result [dict create]
        dict for {row crossings} $table {
            set spec [dict get $specs $row]
            set chosen {}
            foreach crossing $places {
                lassign [worst $spec [dict get $crossings $crossing]] value margin
                if {$chosen eq "" || [lindex $margin 1] < [lindex $chosen 2 1]} {
                    set chosen [list $crossing $value $margin]
                }
            }
            dict set result $row $chosen
        }
        return $result
    }

    # REPORT
    proc limit_text {spec} {
        if {[dict exists $spec min] && [dict exists $spec max]} {
            return "[number [dict get $spec min]] to [number [dict get $spec max]]"
        }
        if {[dict exists $spec min]} {
            return "at least [number [dict get $spec min]]"
        }
        return "at most [number [dict get $spec max]]"
    }

    proc number {value} {
        return [format %.4g $value]
    }

    proc cell {spec values} {
        lassign [worst $spec $values] value margin
        return [format "%s (%.1f %%)" [number $value] [lindex $margin 1]]
    }

    # Crossings split into groups by what follows the corner ("vdd=3.0", or
    # nothing for a corner at its own supply), in order of first appearance.
    proc groups {places} {
        set result [dict create]
        foreach crossing $places {
            set at [string trim [join [lrange [split $crossing] 1 end]]]
            dict lappend result $at [lindex [split $crossing] 0]
        }
        return $result
    }

    proc report {specs places table} {
        set lines {}
        dict for {at corners} [groups $places] {
            lappend lines [expr {$at eq "" ? "At each corner's own supply:" : "At $at:"}] ""
            lappend lines "| Row | Limit | Unit | [join $corners { | }] |" \
                "|---|---|---|[string repeat ---| [llength $corners]]"
            dict for {row crossings} $table {
                set spec [dict get $specs $row]
                set cells [lmap corner $corners {
                    cell $spec [dict get $crossings [string trim "$corner $at"]]
                }]
                lappend lines "| $row | [limit_text $spec] | [dict get $spec unit] | [join $cells { | }] |"
            }
            lappend lines ""
        }
        lappend lines "Least margin of each row:" "" \
            "| Row | Limit | Unit | Crossing | Figure | Margin (%) |" "|---|---|---|---|---|---|"
        dict for {row chosen} [least $specs $places $table] {
            lassign $chosen crossing value margin
            set spec [dict get $specs $row]
            lappend lines [format "| %s | %s | %s | %s | %s | %.1f |" $row [limit_text $spec] \
                [dict get $spec unit] $crossing [number $value] [lindex $margin 1]]
        }
        return [join $lines \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set limits {}
        set expected {}
        while {[lindex $argv 0] in {-limits -expect}} {
            if {[llength $argv] < 2} {
                error "[lindex $argv 0] needs a file"
            }
            if {[lindex $argv 0] eq "-limits"} {
                lappend limits [lindex $argv 1]
            } else {
                set expected [crossings::read_expected [lindex $argv 1]]
            }
            set argv [lrange $argv 2 end]
        }
        if {![llength $limits] || ![llength $argv]} {
            error "usage: tclsh check/crossings.tcl -limits FILE ... \[-expect FILE\] VALUES.csv ..."
        }
        set specs [crossings::read_specs $limits]
        set records {}
        foreach path $argv {
            lappend records {*}[crossings::read_values $path]
        }
        lassign [crossings::collect $specs $records $expected] places table
        puts [crossings::report $specs $places $table]
    } message]} {
        puts stderr "check/crossings.tcl: $message"
        exit 1
    }
}
