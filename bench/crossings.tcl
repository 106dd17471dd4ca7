source [file join [file dirname [file normalize [info script]]] .. design corners.tcl]
source [file join [file dirname [file normalize [info script]]] .. check crossings.tcl]

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [list signoff/bridge_fe.limits.toml signoff/bridge_fe.toml]
    variable supplies {3.0 3.6}

    # Passives against transistors: every ff corner of the limits file again with
    # resistors and MiM high, and every ss corner with them low.
    proc corners {} {
        set result [dict create]
        foreach name [corners::names] {
            set level [dict get {ff high ss low tt "" sf "" fs ""} [corners::get $name process]]
            if {$level eq "" || ([corners::get $name res] eq $level && [corners::get $name cap] eq $level)} {
                continue
            }
            dict set result ${name}_rc_$level [dict create process [corners::get $name process] \
                vdd [corners::get $name vdd] temp [corners::get $name temp] res $level cap $level]
        }
        return $result
    }

    proc config {} {
        set lines [list "# Study corners of make crossings, written by bench/crossings.tcl from the" \
            "# corners of signoff/bridge_fe.limits.toml. Not a sign-off configuration." \
            "include = \"signoff/bridge_fe.toml\""]
        dict for {name entry} [corners] {
            lappend lines "" {[[corner]]} "name = \"$name\""
            foreach key {process vdd temp res cap} {
                set value [dict get $entry $key]
                lappend lines [expr {$key in {vdd temp} ? "$key = $value" : "$key = \"$value\""}]
            }
        }
        return [join $lines \n]\n
    }

    # Benches of the binding rows, those with samples apart. A figure that no
    # bench prints (a cell's area) is refused, because the supply cannot move it
    # and the table would have no value for it.
    proc benches {sampled {paths ""}} {
        variable root
        variable limits
        if {$paths eq ""} {
            set paths [lmap path $limits {file join $root $path}]
        }
        set known [crossings::read_benches $paths]
        set specs [crossings::binding [crossings::read_specs $paths]]
        set result {}
        dict for {name spec} $specs {
            set figure [dict get $spec figure]
            set bench [lindex [split $figure .] 0]
            if {$bench ni $known} {
                error "row '$name' has figure '$figure', which no bench of [join $paths {, }] prints"
            }
            if {([dict get $spec samples] > 0) == $sampled && $bench ni $result} {
                lappend result $bench
            }
        }
        return $result
    }

    proc expected {} {
        variable supplies
        set result {}
        foreach name [corners::names] {
            foreach vdd $supplies {
                lappend result "$name vdd=$vdd"
            }
        }
        return [concat $result [dict keys [corners]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            config {
                set path [lindex $argv 1]
                file mkdir [file dirname $path]
                set handle [open $path w]
                puts -nonewline $handle [study::config]
                close $handle
            }
            benches {puts [study::benches 0]}
            sampled {puts [study::benches 1]}
            corners {puts [join [corners::names] ,]}
            study {puts [join [dict keys [study::corners]] ,]}
            at {puts vdd=[join $study::supplies ,]}
            expected {puts [join [study::expected] \n]}
            default {
                error "usage: tclsh bench/crossings.tcl config PATH | benches | sampled | corners | study | at | expected"
            }
        }
    } message]} {
        puts stderr "bench/crossings.tcl: $message"
        exit 1
    }
}
