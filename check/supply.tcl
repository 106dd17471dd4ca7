source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval supply {
    variable bench ac
    variable reference 3.3 ;# V

    # LIMITS
    # Each in % of the figure at the reference supply
    variable figures {
        tail_mv     {label "bias current" unit mV limit 1.5}
        preamp_gain {label "preamplifier gain" unit V/V limit 2.0}
        chain_gain  {label "chain gain" unit V/V limit 3.0}
    }

    # A deviation is judged with 1e-9 % to spare, so one that lands on the limit
    # in decimal (41.2 against 40.0 is 3.0000000000000071 % in binary) passes.
    variable spare 1e-9

    # READING
    # The printout of signoff sim as {netlist runs}. netlist is what its last
    # line says the runs were on, runs is corner -> vdd -> {line N figures DICT}.
    # The corner is the place without its vdd, so other conditions (temp=50.0)
    # stay in its name.
    proc read_printout {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "supply: no printout at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle

        set netlist ""
        set runs [dict create]
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trimright $line]
            if {$line eq ""} {
                continue
            }
            set where "$path line $number"
            if {$netlist ne ""} {
                error "supply: $where: a line after the closing 'Not a sign-off.' line: '$line'"
            }
            switch -regexp -matchvar match -- $line {
                {^SIGNOFF ERROR: (.*)$} {
                    error "supply: $where: signoff sim stopped: [lindex $match 1]"
                }
                {^row [\w.+-]+, (?:met|missed|measured|not measured)(?: on the schematic)?: } {
                    continue
                }
                {^Not a sign-off\. (.+); runs in \S+$} {
                    set netlist [lindex $match 1]
                }
                {^(\S+) ([^:]+): (.+)$} {
                    lassign [read_run $where {*}[lrange $match 1 3]] corner vdd values
                    if {[dict exists $runs $corner $vdd]} {
                        error "supply: $where: the run at '$corner vdd=$vdd' is given twice,\
                            first on line [dict get $runs $corner $vdd line]"
                    }
                    dict set runs $corner $vdd [dict create line $number figures $values]
                }
                default {
                    error "supply: $where: cannot read '$line'"
                }
            }
        }
        if {![dict size $runs]} {
            error "supply: $path holds no run"
        }
        if {$netlist eq ""} {
            error "supply: $path has no closing 'Not a sign-off.' line, so the printout is cut short"
        }
        return [list $netlist $runs]
    }

    # One run's line, split as bench, place and what the run printed, as
    # {corner vdd figures}.
    proc read_run {where given place printed} {
        variable bench
        variable figures
        if {$given ne $bench} {
            error "supply: $where: a run of bench $given, not $bench"
        }
        if {[string match "* mismatch" $place]} {
            error "supply: $where: a mismatch run at '[string range $place 0 end-9]', and the budget takes nominal runs only (--samples 0)"
        }
        set words [split $place " "]
        set corner [lindex $words 0]
        set conditions {}
        set vdd ""
        foreach word [lrange $words 1 end] {
            if {![regexp {^([\w.+-]+)=(\S+)$} $word -> name value]} {
                error "supply: $where: cannot read the place '$place'"
            }
            if {$name eq "vdd"} {
                set vdd [expr {double([numbers::require supply "$where, vdd" $value])}]
            } else {
                lappend conditions $word
            }
        }
        if {![regexp {^[\w.+-]+$} $corner]} {
            error "supply: $where: cannot read the place '$place'"
        }
        if {$vdd eq ""} {
            error "supply: $where: the run at '$place' gives no vdd, so run signoff sim with --at vdd=..."
        }

        # signoff ends a long list with "and N more"
        regsub { and [0-9]+ more$} $printed "" printed
        set values [dict create]
        foreach pair [split $printed ,] {
            if {![regexp {^\s*([\w.+-]+)=(\S+)$} $pair -> name value]} {
                error "supply: $where: no figures can be read from the run at '$place': $printed"
            }
            if {[dict exists $values $name]} {
                error "supply: $where: $name is printed twice"
            }
            dict set values $name $value
        }

        set result [dict create]
        foreach name [dict keys $figures] {
            if {![dict exists $values $name]} {
                error "supply: $where: the run at '$place' has no $name"
            }
            set value [numbers::require supply "$where, $name" [dict get $values $name]]
            if {$value <= 0} {
                error "supply: $where: $name is $value, not positive"
            }
            dict set result $name [expr {double($value)}]
        }
        return [list [join [concat $corner $conditions]] $vdd $result]
    }

    # DEVIATION
    proc deviation {reference value} {
        return [expr {100.0 * ($value - $reference) / $reference}]
    }

    # The largest deviation in % of {vdd value ...} from the reference, with its
    # vdd. Of two equally large the first counts.
    proc worst {reference values} {
        set chosen {}
        foreach {vdd value} $values {
            set percent [deviation $reference $value]
            if {$chosen eq "" || abs($percent) > abs([lindex $chosen 0])} {
                set chosen [list $percent $vdd]
            }
        }
        return $chosen
    }

    proc within {percent limit} {
        variable spare
        return [expr {abs($percent) <= $limit + $spare}]
    }

    # Each corner's 3.3 V value and worst deviation of every figure, as
    # corner -> figure -> {reference percent vdd}. Every corner must have its
    # 3.3 V run, another besides, and every supply that any corner has.
    proc evaluate {path runs} {
        variable figures
        variable reference
        set supplies {}
        dict for {corner byvdd} $runs {
            foreach vdd [dict keys $byvdd] {
                if {$vdd ni $supplies} {
                    lappend supplies $vdd
                }
            }
        }

        set result [dict create]
        dict for {corner byvdd} $runs {
            set first [lindex [dict values $byvdd] 0]
            set where "$path line [dict get $first line]"
            set home [expr {double($reference)}]
            if {![dict exists $byvdd $home]} {
                error "supply: $where: corner $corner has no $reference V run"
            }
            if {[dict size $byvdd] == 1} {
                error "supply: $where: corner $corner has only its $reference V run"
            }
            foreach vdd $supplies {
                if {![dict exists $byvdd $vdd]} {
                    error "supply: $where: corner $corner has no run at $vdd V, which another corner has"
                }
            }
            dict for {name spec} $figures {
                set base [dict get $byvdd $home figures $name]
                set others {}
                dict for {vdd run} $byvdd {
                    if {$vdd != $home} {
                        lappend others $vdd [dict get $run figures $name]
                    }
                }
                dict set result $corner $name [list $base {*}[worst $base $others]]
            }
        }
        return $result
    }

    # REPORT
    # The table, a verdict line for each corner and figure, and PASS or FAIL,
    # as {text passed}.
    proc report {path netlist table} {
        variable figures
        variable reference
        set header "| Corner |"
        set rule "|---|"
        dict for {name spec} $figures {
            append header " [string totitle [dict get $spec label]] at $reference V ([dict get $spec unit]) |\
                Worst (%) | At VDD (V) | Limit (%) |"
            append rule [string repeat ---| 4]
        }
        set lines [list "Deviation from each corner's $reference V run in $path ($netlist):" "" $header $rule]
        set verdicts {}
        set passed 1
        dict for {corner results} $table {
            set cells [list $corner]
            dict for {name spec} $figures {
                lassign [dict get $results $name] base percent vdd
                set limit [dict get $spec limit]
                lappend cells [format %.5g $base] [format %+.3f $percent] $vdd [format %g $limit]
                if {[within $percent $limit]} {
                    set word within
                } else {
                    set word past
                    set passed 0
                }
                lappend verdicts [format "%s, %s: %+.3f %% at %s V, %s the limit of %g %%" \
                    $corner [dict get $spec label] $percent $vdd $word $limit]
            }
            lappend lines "| [join $cells { | }] |"
        }
        lappend lines "" {*}$verdicts "" [expr {$passed ? "PASS" : "FAIL"}]
        return [list [join $lines \n] $passed]
    }

    proc run {path} {
        lassign [read_printout $path] netlist runs
        return [report $path $netlist [evaluate $path $runs]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            error "usage: tclsh check/supply.tcl PRINTOUT"
        }
        lassign [supply::run [lindex $argv 0]] text passed
    } message]} {
        puts stderr "check/supply.tcl: $message"
        exit 1
    }
    puts $text
    exit [expr {!$passed}]
}
