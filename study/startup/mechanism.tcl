source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] check numbers.tcl]

set usage "usage: tclsh study/startup/mechanism.tcl write FAULT_ROOT RUN_SP OUTDIR | table OUTDIR ..."
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc read_lines {path} {
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# NETLIST VARIANTS
set fet {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[pn]fet_g5v0d10v5)(.*)$}

# The extraction's drain area and perimeter of a finger, by model, as the most
# common pair.
proc finger_junctions {extracted} {
    global fet
    set counts {}
    set finger {}
    foreach line $extracted {
        if {[regexp $fet $line -> name d g s b model rest] && [regexp {ad=(\S+) pd=(\S+)} $rest -> ad pd]} {
            dict incr counts [list $model $ad $pd]
        }
    }
    foreach key [lsort [dict keys $counts]] {
        set model [lindex $key 0]
        if {![dict exists $finger $model] || [dict get $counts $key] > [dict get $counts [dict get $finger $model]]} {
            dict set finger $model $key
        }
    }
    return $finger
}

# Every finger of the schematic with the extraction's areas and perimeters; a
# dummy, all four terminals on one net, has one diffusion as in the extraction.
proc with_junctions {lines finger} {
    global fet
    set out {}
    foreach line $lines {
        if {[regexp -nocase $fet $line -> name d g s b model rest]} {
            lassign [dict get $finger $model] - ad pd
            if {[string equal -nocase $d $s] && [string equal -nocase $d $g] && [string equal -nocase $d $b]} {
                set line "$line ad=$ad pd=$pd as=0 ps=0"
            } else {
                set line "$line ad=$ad pd=$pd as=$ad ps=$pd"
            }
        }
        lappend out $line
    }
    return $out
}

# fe_amp's net of an extracted node, or "" for a node with no schematic name
# there (joins inside resistor strings, the bridge's own nets).
proc amp_net {node} {
    regexp {^(.*?)(__|$)} [string tolower $node] -> base
    if {[regexp {^xamp_(.+)$} $base -> net]} {
        return [string toupper $net]
    }
    return [dict get {vdd VDD vss VSS outp OUTP outn OUTN sense INP ref INN} $base]
}

# The extraction's wiring capacitance between fe_amp's nets, summed over the
# pieces of each net, by pair of nets.
proc wiring_caps {extracted} {
    set sums {}
    foreach line $extracted {
        if {[regexp {^Cw\S* (\S+) (\S+) (\S+)} $line -> a b value]} {
            set a [expr {[catch {amp_net $a} net] ? "" : $net}]
            set b [expr {[catch {amp_net $b} net] ? "" : $net}]
            if {$a ne "" && $b ne "" && $a ne $b} {
                set pair [lsort [list $a $b]]
                if {![dict exists $sums $pair]} {
                    dict set sums $pair 0
                }
                dict set sums $pair [expr {[dict get $sums $pair] + $value}]
            }
        }
    }
    return $sums
}

# The schematic with capacitors between fe_amp's nets, inside fe_amp.
proc with_caps {lines caps} {
    set added {}
    set index 0
    dict for {pair value} $caps {
        lappend added "Cw$index [join $pair " "] $value"
        incr index
    }
    set end [lsearch -exact $lines ".ends fe_amp"]
    return [linsert $lines $end {*}$added]
}

proc without_junctions {lines} {
    return [lmap line $lines {regsub -all {\s(ad|as|pd|ps)=\S+} $line ""}]
}

proc without_wiring_caps {lines} {
    return [lsearch -all -inline -not -regexp $lines {^Cw}]
}

# Wiring resistors shorted: the pieces of a net become one node, named after a
# port where the net has one.
proc root_of {parent node} {
    while {[dict exists $parent $node]} {
        set node [dict get $parent $node]
    }
    return $node
}

proc without_wiring_resistors {lines} {
    set ports [lrange [split [lsearch -inline -regexp $lines {^\.subckt bridge_fe }] " "] 2 end]
    set ports [lmap port $ports {string tolower $port}]
    set parent {}
    foreach line $lines {
        if {[regexp {^Rw\S* (\S+) (\S+) } $line -> a b]} {
            set a [root_of $parent [string tolower $a]]
            set b [root_of $parent [string tolower $b]]
            if {$a eq $b} {
                continue
            }
            if {$b in $ports && $a in $ports} {
                error "mechanism: wiring resistor joins ports $a and $b"
            }
            if {$b in $ports || ($a ni $ports && [string length $b] < [string length $a])} {
                lassign [list $b $a] a b
            }
            dict set parent $b $a
        }
    }
    set out {}
    foreach line $lines {
        if {[string match Rw* $line]} {
            continue
        }
        if {[regexp {^([XC]\S*) (.*)$} $line -> name rest]} {
            set words {}
            foreach word [split $rest " "] {
                if {[string first = $word] < 0 && ![string match sky130_* $word] \
                        && ![string is double -strict $word]} {
                    set word [root_of $parent [string tolower $word]]
                }
                lappend words $word
            }
            if {[string match C* $name] && [lindex $words 0] eq [lindex $words 1]} {
                continue
            }
            set line "$name [join $words " "]"
        }
        lappend out $line
    }
    return $out
}

# DECKS
# Inner nets by schematic name, or as the extraction flattens them.
proc net {variant instance name} {
    if {[string match sch* $variant]} {
        return "v($instance.xamp.$name)"
    }
    return "v($instance.xamp_$name)"
}

proc node {variant instance name} {
    return [string range [net $variant $instance $name] 2 end-1]
}

proc tail {variant instance} {
    return "[net $variant $instance pre_p] + [net $variant $instance pre_n]"
}

# The off state: both gate lines of the pfets and MP2's source at the supply,
# the nfet gate line at VSS.
proc off_state {variant instance} {
    set values {}
    foreach {name value} {pg {{vdd}} s2 {{vdd}} pt {{vdd}} ng 0} {
        lappend values "[net $variant $instance $name]=$value"
    }
    return $values
}

proc deck {path title variant lines} {
    global header trailer outdir
    set body [list $title {*}$header ".options klu num_threads=1" ".include $variant.spice" {*}$lines {*}$trailer .end]
    write_lines [file join $outdir $path] $body
}

# Times at which the long runs are read. The long runs use gear integration,
# because trapezoidal integration rings after the start with 1 ms steps.
set times {1.2m 12m 120m 1.2}
set low_gmin 1e-15
set low_gmin_times {1.2m 1.2 1000}

# A run's readings of the tail, PG and NG, and the time at which the tail
# first reaches half of its operating point, which the run works out first
# (op1, its first plot).
proc readings {variant instance label times} {
    set lines [list "let $label = [tail $variant $instance]" \
        "let ${label}_ratio = $label / op1.on_op" \
        "let ${label}_pg = [net $variant $instance pg]" "let ${label}_ng = [net $variant $instance ng]" \
        "meas tran ${label}_start when ${label}_ratio=0.5 cross=1"]
    set index 0
    foreach time $times {
        foreach name [list $label ${label}_pg ${label}_ng] {
            lappend lines "meas tran ${name}_$index find $name at=$time"
        }
        incr index
    }
    lappend lines "meas tran ${label}_end find $label at=[lindex $times end]"
    return $lines
}

# signoff's ramps as its bench runs them
proc bench_ramps {variant} {
    return [list .control op \
        "let fast_op = [tail $variant xfast]" "let slow_op = [tail $variant xslow]" \
        "print fast_op slow_op" \
        "tran 1u 1.2m uic" \
        "let fast = [tail $variant xfast]" "let slow = [tail $variant xslow]" \
        "meas tran fast_end find fast at=1.2m" "meas tran slow_end find slow at=1.2m" .endc]
}

# Every deck is written twice, with ngspice's default gmin, which it also puts
# across each junction of a MOSFET, and with far less.
proc write_decks {variant} {
    global stimulus times low_gmin low_gmin_times
    set hold [list {*}[lsearch -all -inline -regexp $stimulus {^vexc }] \
        "vhold vhold 0 dc {vdd}" "xhold exc shold ohp ohn vhold 0 bridge_fe" \
        {*}[lmap line [lsearch -all -inline -regexp $stimulus {^xf\d+ }] {regsub {^xf(\d+) sfast} $line {xh\1 shold}}]]
    foreach {suffix gmin hold_times step} [list "" {} $times 1m \
            _lowgmin [list ".options gmin=$low_gmin"] $low_gmin_times 100m] {
        deck ${variant}_ramp$suffix.sp "startup ramps, $variant" $variant [concat $stimulus $gmin [bench_ramps $variant]]

        # the same ramps, for longer
        deck ${variant}_ramp_long$suffix.sp "startup ramps for [lindex $times end] s, $variant" $variant [concat $stimulus $gmin [list \
            ".options method=gear" .control \
            op "let on_op = [tail $variant xfast]" "print on_op" \
            "tran 1u [lindex $times end] 0 1m uic" \
            {*}[readings $variant xfast fast $times] {*}[readings $variant xslow slow $times] .endc]]

        # operating point with the slow instance's nodes set to the off state
        deck ${variant}_offop$suffix.sp "operating point from the off state, $variant" $variant [concat $stimulus $gmin [list \
            ".nodeset [join [off_state $variant xslow]]" \
            .control op \
            "let on_op = [tail $variant xfast]" "let off_op = [tail $variant xslow]" \
            "let pg = [net $variant xslow pg]" "let ng = [net $variant xslow ng]" \
            "print on_op off_op pg ng" .endc]]

        # the off state held through the operating point, then released at full
        # supply, for longer with less gmin
        deck ${variant}_hold$suffix.sp "off state released at full supply, $variant" $variant [concat $hold $gmin [list \
            ".ic [join [off_state $variant xhold]]" ".options method=gear" .control \
            op "let on_op = [tail $variant xhold]" "print on_op" \
            "tran 10u [lindex $hold_times end] 0 $step" {*}[readings $variant xhold hold $hold_times] .endc]]

        # the currents that leave the off state, into sources that hold PG at
        # the supply and NG at VSS
        deck ${variant}_clamp$suffix.sp "off state clamped, $variant" $variant [concat $hold $gmin [list \
            "vclamp_pg [node $variant xhold pg] 0 dc {vdd}" "vclamp_ng [node $variant xhold ng] 0 dc 0" \
            .control op "let into_ng = i(vclamp_ng)" "let out_of_pg = -i(vclamp_pg)" \
            "print into_ng out_of_pg" .endc]]
    }
}

proc write_all {root run_sp outdir} {
    global header stimulus trailer env
    set ::outdir $outdir

    # header and stimulus from signoff's run: the models and parameters above
    # the cells' include, the ramps and sensors between it and the control block
    set run [read_lines $run_sp]
    set include [lsearch -exact $run ".include cells.spice"]
    set control [lsearch -exact $run ".control"]
    set finish [lsearch -exact $run ".endc"]
    if {$include < 0 || $control < $include || $finish < $control} {
        error "mechanism: $run_sp is not a startup run of signoff"
    }
    set header [lrange $run 0 [expr {$include - 1}]]
    set stimulus [lsearch -all -inline -not -regexp [lrange $run [expr {$include + 1}] [expr {$control - 1}]] {^\.options}]
    set trailer [lsearch -all -inline -not -exact [lrange $run [expr {$finish + 1}] end] .end]

    set schematic [read_lines [file join $root build spice bridge_fe.spice]]
    set extracted [read_lines [file join $root build extracted bridge_fe.spice]]
    set finger [finger_junctions $extracted]
    set variants [dict create \
        sch $schematic \
        sch_junctions [with_junctions $schematic $finger] \
        sch_cw [with_caps $schematic [wiring_caps $extracted]] \
        ext $extracted \
        ext_nojunctions [without_junctions $extracted] \
        ext_nocw [without_wiring_caps $extracted] \
        ext_bare [without_wiring_caps [without_junctions $extracted]] \
        ext_norw [without_wiring_resistors $extracted]]

    # ngspice reads the kit's compatibility mode from a .spiceinit in the
    # folder it runs in, as signoff's runs do.
    file mkdir $outdir
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $outdir .spiceinit]
    dict for {variant lines} $variants {
        write_lines [file join $outdir $variant.spice] $lines
        write_decks $variant
    }

    # the schematic with one wiring capacitor of PG or NG of 1 fF or more, in
    # signoff's ramps only
    dict for {pair value} [wiring_caps $extracted] {
        if {$value >= 1e-15 && ("PG" in $pair || "NG" in $pair)} {
            set variant sch_cw_[join $pair _]
            write_lines [file join $outdir $variant.spice] [with_caps $schematic [dict create $pair $value]]
            deck ${variant}_ramp.sp "startup ramps, $variant" $variant [concat $stimulus [bench_ramps $variant]]
            write_lines [file join $outdir $variant.cap] [list $value]
        }
    }
}

# TABLE
# A run's log as the figures it prints as NAME = value, each with its line,
# and the measures that ngspice reports as failed.
proc read_log {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "mechanism: no log at $path"
    }
    set figures {}
    set failed {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[regexp {^(\w+)\s*=(.*)$} $line -> name value]} {
            dict lappend figures $name [list $number [string trim $value]]
        } elseif {[regexp {^\s*meas \w+ (\w+) .* failed!$} $line -> name]} {
            lappend failed $name
        }
    }
    return [dict create path $path figures $figures failed $failed]
}

# A figure the table needs, printed exactly once and as a number.
proc figure {log name} {
    set path [dict get $log path]
    if {![dict exists $log figures $name]} {
        error "mechanism: $path has no $name"
    }
    set entries [dict get $log figures $name]
    if {[llength $entries] > 1} {
        error "mechanism: $path line [lindex $entries 1 0], $name printed twice"
    }
    lassign [lindex $entries 0] number value
    return [numbers::require mechanism "$path line $number, $name" $value]
}

proc ratio {value on} {
    set ratio [expr {$value / $on}]
    if {abs($ratio) >= 0.01} {
        return [format %.2f $ratio]
    }
    return [format %.1e $ratio]
}

proc reading {log name on} {
    return [ratio [figure $log $name] $on]
}

# The time of the start, or "none" where ngspice reports that the tail never
# crossed half the operating point in a run that reached its end. A start
# line that is simply absent is no such report, so it fails.
proc start {log label} {
    if {[dict exists $log figures ${label}_start]} {
        set time [expr {[figure $log ${label}_start] * 1e3}]
        return [format [expr {$time < 1000 ? "%.3g" : "%.0f"}] $time]
    }
    if {"${label}_start" ni [dict get $log failed]} {
        error "mechanism: [dict get $log path] has no ${label}_start and no failed measure of it"
    }
    figure $log ${label}_end
    return none
}

proc table {outdirs} {
    global times low_gmin low_gmin_times
    set variants {sch sch_junctions sch_cw ext ext_nojunctions ext_nocw ext_bare ext_norw}
    set corners {}
    foreach outdir $outdirs {
        if {![file isdirectory $outdir]} {
            error "mechanism: no run folder for corner [file tail $outdir] at $outdir"
        }
        if {[file tail $outdir] in $corners} {
            error "mechanism: corner [file tail $outdir] given twice"
        }
        lappend corners [file tail $outdir]
    }
    set lines [list "Written by study/startup/mechanism.tcl table from the ngspice logs in [join $corners {, }]." "" \
        "| Corner | Netlist | gmin (S) | Fast ramp, 1.2 ms | Slow ramp, 1.2 ms | Fast ramp starts (ms) | Slow ramp starts (ms) | Op from off | Off released, 1.2 ms | Off released, at [lindex $times end] s ([lindex $low_gmin_times end] s at $low_gmin S) | Off released starts (ms) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach outdir $outdirs {
        set corner [file tail $outdir]
        foreach variant $variants {
            foreach {suffix gmin} [list "" 1e-12 _lowgmin $low_gmin] {
                set offop [read_log [file join $outdir ${variant}_offop$suffix.log]]
                set ramp [read_log [file join $outdir ${variant}_ramp$suffix.log]]
                set long [read_log [file join $outdir ${variant}_ramp_long$suffix.log]]
                set hold [read_log [file join $outdir ${variant}_hold$suffix.log]]
                set on [figure $offop on_op]
                set cells [list $corner $variant $gmin [reading $ramp fast_end $on] [reading $ramp slow_end $on] \
                    [start $long fast] [start $long slow] [reading $offop off_op $on] \
                    [reading $hold hold_0 $on] [reading $hold hold_end $on] [start $hold hold]]
                lappend lines "| [join $cells { | }] |"
            }
        }
    }

    # currents of the clamped off state
    lappend lines "" "| Corner | Netlist | gmin (S) | Into NG (pA) | Out of PG (pA) |" "|---|---|---|---|---|"
    foreach outdir $outdirs {
        foreach variant $variants {
            foreach {suffix gmin} [list "" 1e-12 _lowgmin $low_gmin] {
                set clamp [read_log [file join $outdir ${variant}_clamp$suffix.log]]
                set cells [list [file tail $outdir] $variant $gmin]
                foreach name {into_ng out_of_pg} {
                    lappend cells [format %.3g [expr {[figure $clamp $name] * 1e12}]]
                }
                lappend lines "| [join $cells { | }] |"
            }
        }
    }

    # single wiring capacitors on the schematic
    lappend lines "" "| Corner | Capacitor | fF | Fast ramp, 1.2 ms | Slow ramp, 1.2 ms |" "|---|---|---|---|---|"
    foreach outdir $outdirs {
        set paths [lsort [glob -nocomplain -directory $outdir sch_cw_*.cap]]
        if {![llength $paths]} {
            error "mechanism: $outdir has no single capacitors"
        }
        foreach path $paths {
            set variant [file rootname [file tail $path]]
            set value [numbers::require mechanism "$path, capacitance" [lindex [read_lines $path] 0]]
            set ramp [read_log [file join $outdir ${variant}_ramp.log]]
            set cells [list [file tail $outdir] [join [lrange [split $variant _] 2 end] " to "] \
                [format %.1f [expr {$value * 1e15}]]]
            foreach name {fast slow} {
                lappend cells [ratio [figure $ramp ${name}_end] [figure $ramp ${name}_op]]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            write {
                if {[llength $argv] != 4} {
                    error $usage
                }
                write_all {*}[lrange $argv 1 end]
            }
            table {
                if {[llength $argv] < 2} {
                    error $usage
                }
                puts [table [lrange $argv 1 end]]
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr "study/startup/mechanism.tcl: $message"
        exit 1
    }
}
