source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval loop_gain {

    # SWEEP
    # Points of a sweep file, one 'injected returned' pair in A a line, as
    # {injected returned} in rising order of the injected current.
    proc read_sweep {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "loop_gain: no sweep at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set points {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 2} {
                error "loop_gain: $path line $number has [llength $fields] values, not 2: '[string trim $line]'"
            }
            set pair {}
            foreach name {injected returned} value $fields {
                numbers::require loop_gain "$path line $number, $name current" $value
                set value [expr {double($value)}]
                if {$value <= 0 || $value == Inf} {
                    error "loop_gain: $path line $number: the $name current is $value, not a positive finite current"
                }
                lappend pair $value
            }
            lappend points $pair
        }
        if {[llength $points] < 2} {
            error "loop_gain: $path holds [llength $points] points, too few for a sweep"
        }
        set points [lsort -real -index 0 $points]
        for {set k 1} {$k < [llength $points]} {incr k} {
            if {[lindex $points $k 0] == [lindex $points $k-1 0]} {
                error "loop_gain: $path gives the current [lindex $points $k 0] A twice"
            }
        }
        return $points
    }

    # GAIN
    proc gains {points} {
        return [lmap point $points {
            lassign $point injected returned
            list $injected [expr {$returned / $injected}]
        }]
    }

    # T at a current inside the sweep, interpolated in log current.
    proc gain_at {points current} {
        set table [gains $points]
        set low [lindex $table 0 0]
        set high [lindex $table end 0]
        if {$current < $low || $current > $high} {
            error "loop_gain: $current A lies outside the sweep, $low to $high A"
        }
        for {set k 1} {$k < [llength $table]} {incr k} {
            lassign [lindex $table $k-1] a ta
            lassign [lindex $table $k] b tb
            if {$current <= $b} {
                set share [expr {log($current / $a) / log($b / $a)}]
                return [expr {$ta + $share * ($tb - $ta)}]
            }
        }
    }

    # Currents where T passes one, as {current up|down}, up where T rises to
    # one or more with the current. Each is interpolated in log current.
    proc crossings {points} {
        set table [gains $points]
        set result {}
        for {set k 1} {$k < [llength $table]} {incr k} {
            lassign [lindex $table $k-1] a ta
            lassign [lindex $table $k] b tb
            if {($ta < 1) == ($tb < 1)} {
                continue
            }
            set share [expr {(1.0 - $ta) / ($tb - $ta)}]
            set current [expr {exp(log($a) + $share * log($b / $a))}]
            lappend result [list $current [expr {$ta < 1 ? "up" : "down"}]]
        }
        return $result
    }

    # The off state is stable where T at the least current of the sweep is
    # under one, so that a current there dies away.
    proc measure {points {probe 10e-9}} {
        set table [gains $points]
        lassign [lindex $table 0] least gain
        set result [dict create least $least gain_least $gain stable [expr {$gain < 1}] \
            crossings [crossings $points] gains $table probe $probe]
        if {$probe >= $least && $probe <= [lindex $table end 0]} {
            dict set result gain_probe [gain_at $points $probe]
        } else {
            dict set result gain_probe ""
        }
        return $result
    }

    # REPORT
    proc verdict {result} {
        return [expr {[dict get $result stable] ? "off state stable" : "off state not stable"}]
    }

    proc crossing_text {result} {
        set items [lmap crossing [dict get $result crossings] {
            format "%s at %.3g A" [lindex $crossing 1] [lindex $crossing 0]
        }]
        return [expr {[llength $items] ? [join $items ", "] : "none"}]
    }

    proc report {name result} {
        set lines [list "sweep $name" "| current (A) | T |" "|---|---|"]
        foreach row [dict get $result gains] {
            lappend lines [format "| %.4g | %.4g |" {*}$row]
        }
        lappend lines "least current [format %.4g [dict get $result least]] A" \
            "T at the least current [format %.4g [dict get $result gain_least]]"
        if {[dict get $result gain_probe] ne ""} {
            lappend lines "T at [format %.3g [dict get $result probe]] A [format %.4g [dict get $result gain_probe]]"
        }
        lappend lines "crossings of one: [crossing_text $result]" [verdict $result]
        return [join $lines \n]
    }

    # One row a sweep: name, least current, T there, T at the probe current,
    # crossings and verdict.
    proc summary {results} {
        set lines [list "| sweep | least current (A) | T there | T at 10 nA | T crosses one | off state |" \
            "|---|---|---|---|---|---|"]
        dict for {name result} $results {
            set probe [dict get $result gain_probe]
            lappend lines [format "| %s | %.3g | %.3g | %s | %s | %s |" $name [dict get $result least] \
                [dict get $result gain_least] [expr {$probe eq "" ? "outside" : [format %.3g $probe]}] \
                [crossing_text $result] [expr {[dict get $result stable] ? "stable" : "not stable"}]]
        }
        return [join $lines \n]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "loop_gain.tcl"} {
    if {[catch {
        set summary 0
        if {[lindex $argv 0] eq "--summary"} {
            set summary 1
            set argv [lrange $argv 1 end]
        }
        if {![llength $argv]} {
            error "usage: tclsh check/loop_gain.tcl \[--summary\] SWEEP ..."
        }
        set results [dict create]
        foreach path $argv {
            dict set results [file rootname [file tail $path]] [loop_gain::measure [loop_gain::read_sweep $path]]
        }
        if {$summary} {
            puts [loop_gain::summary $results]
        } else {
            dict for {name result} $results {
                puts [loop_gain::report $name $result]
                puts ""
            }
        }
    } message]} {
        puts stderr "check/loop_gain.tcl: $message"
        exit 1
    }
}
