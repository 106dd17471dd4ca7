source [file join [file dirname [file normalize [info script]]] numbers.tcl]
source [file join [file dirname [file normalize [info script]]] y11.tcl]

namespace eval symbols {
    variable amplitude_limit 1.0    ;# % of the imbalance bench's output
    variable phase_limit 0.01       ;# rad, the same 1 % of the output at right angles

    proc read_text {path what} {
        if {![file isfile $path] || ![file readable $path]} {
            error "symbols: no $what at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }

    # Lines of a netlist that are neither blank nor comments, as token lists.
    proc cards {text} {
        set cards {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            lappend cards [regexp -all -inline {\S+} $line]
        }
        return $cards
    }

    # Ports of subcircuit cell in a netlist file.
    proc subckt_ports {path cell} {
        set found {}
        foreach card [cards [read_text $path "netlist of $cell"]] {
            if {[string tolower [lindex $card 0]] eq ".subckt" && [string equal -nocase [lindex $card 1] $cell]} {
                lappend found [lrange $card 2 end]
            }
        }
        if {[llength $found] != 1} {
            error "symbols: $path defines subcircuit $cell [llength $found] times"
        }
        return [lindex $found 0]
    }

    # What xschem wrote for the instance of cell: {nets includes}. Exactly one X
    # line must name cell, and a symbol xschem did not find fails.
    proc instance {path cell} {
        set text [read_text $path "xschem netlist"]
        if {[regexp -line {^\*.*IS MISSING.*$} $text line]} {
            error "symbols: $path: xschem found no symbol: [string trim [string trimleft $line *]]"
        }
        set nets {}
        set count 0
        set includes {}
        foreach card [cards $text] {
            set first [string tolower [lindex $card 0]]
            if {$first eq ".include"} {
                lappend includes [string trim [lindex $card 1] \"]
            } elseif {[string index $first 0] eq "x" && [string equal -nocase [lindex $card end] $cell]} {
                incr count
                set nets [lrange $card 1 end-1]
            }
        }
        if {$count != 1} {
            error "symbols: $path has $count instances of $cell, not one"
        }
        return [list $nets $includes]
    }

    # A one-instance schematic's netlist against the block's netlist in views:
    # each pin's net (pattern of the port name) in the .subckt's port order, and
    # the include of that netlist. Rows {rule verdict text}.
    proc port_order {netlist views cell pattern} {
        set spice [file normalize [file join $views $cell.spice]]
        set ports [subckt_ports $spice $cell]
        lassign [instance $netlist $cell] nets includes
        set expected [lmap port $ports {format $pattern $port}]
        set rows {}
        set verdict [expr {$nets eq $expected ? "PASS" : "FAIL"}]
        lappend rows [list order $verdict "X line [join $nets], ports of the .subckt [join $expected]"]
        # ngspice reads a relative include from the netlist's own folder
        set named [lmap path $includes {file normalize [file join [file dirname $netlist] $path]}]
        set verdict [expr {$spice in $named ? "PASS" : "FAIL"}]
        lappend rows [list include $verdict "includes [expr {[llength $includes] ? [join $includes] : "nothing"}], wants $spice"]
        return $rows
    }

    # The testbench's output phasor over EXC against the imbalance bench's
    # output at +d. Rows {rule verdict text}.
    proc phasor_agreement {bench testbench} {
        variable amplitude_limit
        variable phase_limit
        set reference [y11::read_log $bench {plus_re plus_im exc_re exc_im}]
        set measured [y11::read_log $testbench {output_re output_im exc_re exc_im}]
        set ratios {}
        foreach values [list $reference $measured] output {plus output} {
            set phasor [list [dict get $values ${output}_re] [dict get $values ${output}_im]]
            set excitation [list [dict get $values exc_re] [dict get $values exc_im]]
            lappend ratios [numbers::divide $phasor $excitation]
        }
        lassign $ratios expected got
        if {[numbers::magnitude $expected] == 0} {
            error "symbols: the bench's output is zero"
        }
        set quotient [numbers::divide $got $expected]
        set amplitude [expr {100.0 * ([numbers::magnitude $quotient] - 1)}]
        set phase [expr {atan2([lindex $quotient 1], [lindex $quotient 0])}]
        set degrees [expr {$phase * 180 / acos(-1)}]
        set limit_degrees [expr {$phase_limit * 180 / acos(-1)}]
        return [list \
            [list amplitude [expr {abs($amplitude) <= $amplitude_limit ? "PASS" : "FAIL"}] \
                [format "%.4f mV against %.4f mV, %+.4f %% (limit %g %%)" \
                    [expr {1e3 * [numbers::magnitude $got] * [numbers::magnitude [list [dict get $measured exc_re] [dict get $measured exc_im]]]}] \
                    [expr {1e3 * [numbers::magnitude $expected] * [numbers::magnitude [list [dict get $reference exc_re] [dict get $reference exc_im]]]}] \
                    $amplitude $amplitude_limit]] \
            [list phase [expr {abs($phase) <= $phase_limit ? "PASS" : "FAIL"}] \
                [format "%.3f deg against %.3f deg, %+.4f deg (limit %.3f deg)" \
                    [numbers::degrees $got] [numbers::degrees $expected] $degrees $limit_degrees]]]
    }

    # RUNS IN A SCRATCH FOLDER
    # views copied alone into scratch, with a HOME of its own holding .xschem, as
    # on a user's machine with nothing else of the project. The folder is emptied
    # first, so one that this proc did not make is refused rather than removed.
    proc scratch {views scratch} {
        if {![file isdirectory $views]} {
            error "symbols: no views folder at $views"
        }
        set mark [file join $scratch .symbols_scratch]
        if {[file exists $scratch] && ![file exists $mark]} {
            error "symbols: $scratch is not a scratch folder of this check, and is left alone"
        }
        file delete -force $scratch
        file mkdir $scratch [file join $scratch home .xschem] [file join $scratch netlist]
        close [open $mark w]
        file copy $views [file join $scratch views]
        return [file normalize $scratch]
    }

    proc kit_rcfile {} {
        global env
        set root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
        set rcfile [file join $root sky130A libs.tech xschem xschemrc]
        if {![file readable $rcfile]} {
            error "symbols: no xschemrc of the kit at $rcfile"
        }
        return [list $root $rcfile]
    }

    # xschem in batch from the scratch views folder, where it finds the symbols,
    # on schematic; returns the netlist's path. Each run keeps its undo in
    # memory, so runs side by side share no file.
    proc netlist {scratch schematic} {
        lassign [kit_rcfile] root rcfile
        set out [file join $scratch netlist]
        set name [file rootname [file tail $schematic]]
        set log [file join $scratch $name.xschem.log]
        set status [catch {exec sh -c {cd "$1" && exec env HOME="$2" PDK_ROOT="$3" \
                xschem -n -s -q -x --rcfile "$4" --tcl "set undo_type memory" -o "$5" -l "$6" "$7" \
                </dev/null 2>&1} sh [file join $scratch views] [file join $scratch home] $root \
                $rcfile $out $log [file normalize $schematic]} output]
        set netlist [file join $out $name.spice]
        if {$status || ![file exists $netlist]} {
            set messages [expr {[file exists $log] ? [read_text $log "xschem log"] : $output}]
            error "symbols: xschem did not netlist $schematic cleanly:\n$messages"
        }
        return $netlist
    }

    # ngspice on a netlist in its own folder, with the scratch HOME so that no
    # .spiceinit of the user is read; returns the log's path.
    proc simulate {scratch netlist} {
        set log [file rootname $netlist].log
        set status [catch {exec sh -c {cd "$1" && exec env HOME="$2" ngspice -b "$3" >"$4" 2>&1 </dev/null} sh \
            [file dirname $netlist] [file join $scratch home] [file tail $netlist] $log} output]
        if {$status} {
            error "symbols: ngspice stopped on $netlist: $output"
        }
        return $log
    }

    proc report {title rows} {
        set lines {}
        set passed 1
        foreach row $rows {
            lassign $row rule verdict text
            lappend lines "$verdict $rule $title: $text"
            if {$verdict ne "PASS"} {
                set passed 0
            }
        }
        lappend lines [expr {$passed ? "PASS" : "FAIL"}]
        return [list [join $lines \n] $passed]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] < 2 || [llength $argv] > 3} {
            error "usage: tclsh check/symbols.tcl VIEWS BENCH_LOG \[SCRATCH\]"
        }
        lassign $argv views bench scratch
        if {$scratch eq ""} {
            set scratch build/symbols
        }
        set scratch [symbols::scratch $views $scratch]
        set netlist [symbols::netlist $scratch [file join $scratch views bridge_fe_tb.sch]]
        set log [symbols::simulate $scratch $netlist]
        lassign [symbols::report bridge_fe_tb [symbols::phasor_agreement $bench $log]] text passed
    } message]} {
        puts stderr "check/symbols.tcl: $message"
        puts FAIL
        exit 1
    }
    puts $text
    exit [expr {!$passed}]
}
