namespace eval share {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $share::root check numbers.tcl]
source [file join $share::root design corners.tcl]

namespace eval share {
    variable corners {ss_cold tt}
    variable supplies {3.0 3.3 3.6}
    variable reference 3.3
    variable jobs 3

    # Conveyed against device current, relative. The device's [id] leaves out the
    # drain junction and its gmin, 5e-5 of MP2's current at ss_cold.
    variable tolerance 1e-3

    # HOLDS
    # Each held net: the mirror output's instance and port, and the level its
    # drain is held at, as the B-source expression of its diode's level.
    variable holds {
        PG   {instance Xfe_nmos_mirror port PG   level {v(NG)}}
        PT   {instance Xfe_nmos_mirror port PT   level {v(NG)}}
        NG   {instance Xfe_mp2         port NG   level {v(S2)-v(VDD)+v(PG)}}
        TAIL {instance Xfe_tail_mirror port TAIL level {v(PT)}}
        T2A  {instance Xfe_tail_mirror port T2A  level {v(PT)}}
        T2B  {instance Xfe_tail_mirror port T2B  level {v(PT)}}
    }

    variable cases {
        none         {label none                 nets {}}
        mn1          {label "MN1 at NG"          nets PG}
        mn3          {label "MN3 at NG"          nets PT}
        mp2          {label "MP2 at MP1's VSD"   nets NG}
        tail         {label "preamplifier tail"  nets TAIL}
        second_tails {label "second-stage tails" nets {T2A T2B}}
        all          {label all                  nets {PG PT NG TAIL T2A T2B}}
    }

    # NETLIST
    # Lines with continuations joined.
    proc read_netlist {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "share: no netlist at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set lines {}
        foreach line [split $text \n] {
            if {[string index $line 0] eq "+" && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        return $lines
    }

    # Nodes of an element or header line, parameters (name=value) dropped.
    proc tokens {line} {
        return [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
    }

    # Index of the .subckt line of name and of its .ends.
    proc span {lines name} {
        set first [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+[string map {. \\.} $name](\\s|\$)"]
        if {$first < 0} {
            error "share: the netlist has no subcircuit $name"
        }
        set last [lsearch -start $first -regexp -nocase $lines {^\s*\.ends\M}]
        if {$last < 0} {
            error "share: subcircuit $name has no .ends"
        }
        return [list $first $last]
    }

    # The fe_amp line of an instance, as {index tokens}.
    proc instance {lines name} {
        lassign [span $lines fe_amp] first last
        set found {}
        for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
            if {[string equal -nocase [lindex [tokens [lindex $lines $index]] 0] $name]} {
                lappend found $index
            }
        }
        if {[llength $found] == 0} {
            error "share: fe_amp has no instance $name"
        }
        if {[llength $found] > 1} {
            error "share: fe_amp has $name [llength $found] times"
        }
        return [list [lindex $found 0] [tokens [lindex $lines [lindex $found 0]]]]
    }

    # Moves the instance's node on port to a new net. Returns {lines subckt}.
    proc reconnect {lines name port net new} {
        lassign [instance $lines $name] index words
        set subckt [lindex $words end]
        set ports [lrange [tokens [lindex $lines [lindex [span $lines $subckt] 0]]] 2 end]
        set nodes [lrange $words 1 end-1]
        if {[llength $nodes] != [llength $ports]} {
            error "share: $name has [llength $nodes] nodes, its subcircuit $subckt [llength $ports] ports"
        }
        set position [lsearch -exact -nocase $ports $port]
        if {$position < 0} {
            error "share: subcircuit $subckt has no port $port"
        }
        if {![string equal -nocase [lindex $nodes $position] $net]} {
            error "share: $name has [lindex $nodes $position] on port $port, not $net"
        }
        lset nodes $position $new
        set parameters [lrange [regexp -all -inline {\S+} [lindex $lines $index]] [llength $words] end]
        lset lines $index [join [list [lindex $words 0] {*}$nodes $subckt {*}$parameters]]
        return [list $lines $subckt]
    }

    # Devices whose drain is the port, as {device model polarity}; the port
    # must be on nothing else inside the subcircuit.
    proc drains {lines subckt port} {
        lassign [span $lines $subckt] first last
        set devices {}
        foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
            set words [tokens $line]
            if {![llength $words] || [string index [lindex $words 0] 0] in {* .}} {
                continue
            }
            set model [lindex $words end]
            set nodes [lrange $words 1 end-1]
            if {[lsearch -exact -nocase $nodes $port] < 0} {
                continue
            }
            if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp -nocase {([np])fet} $model -> type]
                    || [llength $nodes] != 4 || [lsearch -exact -nocase [lrange $nodes 1 end] $port] >= 0} {
                error "share: port $port of $subckt is on [lindex $words 0] other than as a transistor's drain"
            }
            lappend devices [list [lindex $words 0] $model [expr {[string tolower $type] eq "n" ? 1 : -1}]]
        }
        if {![llength $devices]} {
            error "share: port $port of $subckt is the drain of no transistor"
        }
        return $devices
    }

    # The drain on net goes to NET_held, which a B source holds at the level;
    # an F source draws the current of the held drain from net.
    proc hold {lines net} {
        variable holds
        if {![dict exists $holds $net]} {
            error "share: no hold for net $net"
        }
        dict with holds $net {}
        lassign [reconnect $lines $instance $port $net ${net}_held] lines subckt
        set devices [drains $lines $subckt $port]
        lassign [span $lines fe_amp] first last
        set lines [linsert $lines $last \
            "Bhold_$net hold_$net VSS V=$level-v(VSS)" \
            "Vhold_$net hold_$net ${net}_held 0" \
            "Fconvey_$net $net convey_$net Vhold_$net 1" \
            "Vconvey_$net convey_$net VSS 0"]
        return [list $lines [lmap device $devices {linsert $device 0 $instance}]]
    }

    # A 0 V source between TAIL and the preamplifier pair.
    proc sense {lines} {
        lassign [reconnect $lines Xfe_pre_pair TAIL TAIL TAIL_pair] lines
        lassign [span $lines fe_amp] first last
        return [linsert $lines $last "Vsense_tail TAIL TAIL_pair 0"]
    }

    # fe_amp with the case's nets held, as {lines devices finger}: devices a dict
    # of net -> {instance device model polarity} ..., finger one preamplifier
    # transistor on PRE_N as {device model polarity}.
    proc case_netlist {lines case} {
        variable cases
        if {![dict exists $cases $case]} {
            error "share: no case $case"
        }
        lassign [instance $lines Xfe_pre_pair] index words
        set finger [lindex [drains $lines [lindex $words end] PRE_N] 0]
        set lines [sense $lines]
        set devices [dict create]
        foreach net [dict get $cases $case nets] {
            lassign [hold $lines $net] lines found
            dict set devices $net $found
        }
        return [list $lines $devices $finger]
    }

    # DECKS
    proc names {devices} {
        set result {bias_ua supply_ua tail_mv pair_gmid pair_vsb pair_vsd pre_gain second_gain}
        foreach net [dict keys $devices] {
            set net [string tolower $net]
            lappend result device_${net}_ua conveyed_${net}_ua
        }
        return $result
    }

    proc header {corner vdd} {
        set text [corners::header $corner]
        regsub {^\*[^\n]*\n} $text {} text
        if {[regsub -line {^\.param vdd=\S+$} $text ".param vdd=$vdd" text] != 1} {
            error "share: the header of $corner sets no single .param vdd"
        }
        return $text
    }

    proc deck {case corner vdd netlist devices finger} {
        set title "fe_amp supply share, case $case: $corner, [corners::get $corner process], $vdd V,\
            [corners::get $corner temp] C, res [corners::get $corner res], cap [corners::get $corner cap]"
        set lines [list $title [header $corner $vdd] \
            ".option seed=1" ".include $netlist" \
            "vdd vdd 0 dc {vdd}" "vip inp 0 dc 0 ac 0.5" "vin inn 0 dc 0 ac -0.5" \
            "xamp inp inn outp outn vdd 0 fe_amp" "cp outp 0 10p" "cn outn 0 10p" \
            ".control" "op" \
            "let bias_ua = i(v.xamp.vsense_tail) * 1e6" \
            "let supply_ua = -i(vdd) * 1e6" \
            "let tail_mv = (v(xamp.pre_p) + v(xamp.pre_n)) * 1e3"]
        lassign $finger device model
        set path @m.xamp.xfe_pre_pair.[string tolower $device.m$model]
        lappend lines "let pair_gmid = $path\[gm\] / $path\[id\]" \
            "let pair_vsb = v(vdd) - v(xamp.tail_pair)" \
            "let pair_vsd = v(xamp.tail_pair) - v(xamp.pre_n)"
        set printed {bias_ua supply_ua tail_mv pair_gmid pair_vsb pair_vsd}
        dict for {net found} $devices {
            set net [string tolower $net]
            lappend lines "let conveyed_${net}_ua = i(v.xamp.vconvey_$net) * 1e6" "let device_${net}_ua = 0"
            foreach entry $found {
                lassign $entry instance device model polarity
                set sign [expr {$polarity > 0 ? "+" : "-"}]
                lappend lines "let device_${net}_ua = device_${net}_ua $sign\
                    @m.xamp.[string tolower $instance.$device.m$model]\[id\] * 1e6"
            }
            lappend printed device_${net}_ua conveyed_${net}_ua
        }
        lappend lines "echo FIGURES" {*}[lmap name $printed {set name "print $name"}] "echo END FIGURES" \
            "ac lin 1 100k 100k" \
            "let pre_gain = mag(v(xamp.pre_p) - v(xamp.pre_n))" \
            "let second_gain = mag(v(outp) - v(outn)) / pre_gain" \
            "echo FIGURES" "print pre_gain" "print second_gain" "echo END FIGURES" \
            ".endc" ".end"
        return [join $lines \n]
    }

    # RUNS
    # One ngspice a deck, jobs at a time, each log beside its deck. The run
    # folder is the working folder, so ngspice reads its .spiceinit.
    proc run {folder decks} {
        variable jobs
        variable active 0
        variable failures {}
        set queue $decks
        set saved [pwd]
        cd $folder
        try {
            while {[llength $queue] || $active} {
                while {$active < $jobs && [llength $queue]} {
                    set queue [lassign $queue deck]
                    start $deck
                }
                vwait [namespace current]::active
            }
        } finally {
            cd $saved
        }
        if {[llength $failures]} {
            error "share: ngspice failed on [join $failures {; }]"
        }
    }

    proc start {deck} {
        variable active
        set channel [open |[list ngspice -b $deck 2>@1] r]
        fconfigure $channel -blocking 0
        set log [open [file rootname $deck].log w]
        fileevent $channel readable [list [namespace current]::drain $channel $log $deck]
        incr active
    }

    proc drain {channel log deck} {
        variable active
        variable failures
        puts -nonewline $log [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend failures "$deck ([string trim $message])"
        }
        close $log
        incr active -1
    }

    # LOGS
    # Figures are read only between FIGURES and END FIGURES, where every line
    # must be one asked-for 'name = number'.
    proc read_log {path names} {
        if {![file isfile $path] || ![file readable $path]} {
            error "share: no log at $path"
        }
        set handle [open $path]
        set lines [split [string trimright [read $handle] \n] \n]
        close $handle
        set figures [dict create]
        set inside 0
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]

            # Kit includes that resolve to a file of the run folder show as redefinitions
            if {[regexp -nocase {^error|\merror:|fatal|singular matrix|timestep too small|stepping failed|redefinition} $line]} {
                error "share: $path line $number, ngspice reported '$line'"
            }
            if {$line eq "FIGURES"} {
                if {$inside} {
                    error "share: $path line $number, FIGURES inside FIGURES"
                }
                set inside 1
                continue
            }
            if {$line eq "END FIGURES"} {
                if {!$inside} {
                    error "share: $path line $number, END FIGURES without FIGURES"
                }
                set inside 0
                continue
            }
            if {!$inside} {
                continue
            }
            if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
                error "share: $path line $number, cannot read '$line'"
            }
            if {$name ni $names} {
                error "share: $path line $number, '$name' is not a figure of this run"
            }
            if {[dict exists $figures $name]} {
                error "share: $path line $number, $name printed twice"
            }
            dict set figures $name [numbers::require share "$path line $number, $name" $value]
        }
        if {$inside} {
            error "share: $path ends inside FIGURES"
        }
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "share: $path has no figure $name"
            }
        }
        return $figures
    }

    # The held drain's current must reach its original net.
    proc check_conveyed {figures nets source} {
        variable tolerance
        if {[dict get $figures bias_ua] <= 0} {
            error "share: $source, the bias current is [dict get $figures bias_ua] uA"
        }
        foreach net $nets {
            set net [string tolower $net]
            set device [dict get $figures device_${net}_ua]
            set conveyed [dict get $figures conveyed_${net}_ua]
            if {abs($conveyed - $device) > $tolerance * abs($device)} {
                error "share: $source, $net conveys $conveyed uA, its held drain carries $device uA"
            }
        }
    }

    # STUDY
    # Results as a dict of case -> corner -> vdd -> figures.
    proc study {netlist folder {chosen {}} {places {}} {levels {}}} {
        variable cases
        variable corners
        variable supplies
        if {![llength $chosen]} {
            set chosen [dict keys $cases]
        }
        if {![llength $places]} {
            set places $corners
        }
        if {![llength $levels]} {
            set levels $supplies
        }
        set source [read_netlist $netlist]
        file mkdir $folder
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
        close $handle

        # The kit's corner files include all.spice and others by relative path, which
        # ngspice looks for in the working folder first. Every file written here
        # begins with share_ so that none can shadow them.
        set decks {}
        set runs {}
        foreach case $chosen {
            lassign [case_netlist $source $case] lines devices finger
            set netlist_file share_$case.spice
            set handle [open [file join $folder $netlist_file] w]
            puts $handle [join $lines \n]
            close $handle
            foreach corner $places {
                foreach vdd $levels {
                    set deck share_${case}_${corner}_$vdd.sp
                    set handle [open [file join $folder $deck] w]
                    puts $handle [deck $case $corner $vdd $netlist_file $devices $finger]
                    close $handle
                    lappend decks $deck
                    lappend runs [list $case $corner $vdd $deck [names $devices] [dict keys $devices]]
                }
            }
        }

        run $folder $decks

        set results [dict create]
        foreach entry $runs {
            lassign $entry case corner vdd deck names nets
            set log [file join $folder [file rootname $deck].log]
            set figures [read_log $log $names]
            check_conveyed $figures $nets $log
            dict set results $case $corner $vdd $figures
        }
        return $results
    }

    # TABLE
    proc change {value base} {
        return [format %+.2f [expr {100.0 * (double($value) / $base - 1)}]]
    }

    proc table {results {chosen {}} {places {}} {levels {}}} {
        variable cases
        variable corners
        variable supplies
        variable reference
        foreach {name default} [list chosen [dict keys $cases] places $corners levels $supplies] {
            if {![llength [set $name]]} {
                set $name $default
            }
        }
        if {$reference ni $levels} {
            error "share: no run at $reference V to refer the changes to"
        }
        set lines [list "| Case | Corner | VDD (V) | Bias current (uA) | Change (%) | Preamplifier gain |\
            Change (%) | Second stage gain | Change (%) | Supply current (uA) |" \
            "|---|---|---|---|---|---|---|---|---|---|"]
        foreach case $chosen {
            foreach corner $places {
                foreach vdd $levels {
                    if {![dict exists $results $case $corner $vdd]} {
                        error "share: no run of $case at $corner, $vdd V"
                    }
                }
                set base [dict get $results $case $corner $reference]
                foreach vdd $levels {
                    set figures [dict get $results $case $corner $vdd]
                    set row [list [dict get $cases $case label] $corner $vdd]
                    foreach {name format} {bias_ua %.3f pre_gain %.3f second_gain %.3f} {
                        lappend row [format $format [dict get $figures $name]] \
                            [change [dict get $figures $name] [dict get $base $name]]
                    }
                    lappend row [format %.1f [dict get $figures supply_ua]]
                    lappend lines "| [join $row { | }] |"
                }
            }
        }
        return [join $lines \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] < 1 || [llength $argv] > 2} {
            error "usage: tclsh study/supply/share.tcl NETLIST \[FOLDER\]"
        }
        lassign $argv netlist folder
        if {$folder eq ""} {
            set folder build/study/supply
        }
        set netlist [file normalize $netlist]
        set folder [file normalize $folder]
        file delete [file join $folder share.md]
        set text [share::table [share::study $netlist $folder]]
        set handle [open [file join $folder share.md] w]
        puts $handle $text
        close $handle
        puts $text
    } message]} {
        puts stderr "study/supply/share.tcl: $message"
        exit 1
    }
}
