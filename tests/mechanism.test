package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mechanism]
set good [file join $cases good]
set work [file join $root build tests mechanism]
set variants {sch sch_junctions sch_cw ext ext_nojunctions ext_nocw ext_bare ext_norw}

proc case {name} {
    file join $::cases $name
}

# A corner's run folder from the good log set: each deck's log for every
# netlist unless the set holds one of that netlist's own, and the single
# capacitors with their ramps.
proc run_folder {corner} {
    set folder [file join $::work $corner]
    file delete -force $folder
    file mkdir $folder
    foreach variant $::variants {
        foreach deck {ramp ramp_long offop hold clamp} {
            foreach suffix {"" _lowgmin} {
                set own [file join $::good ${variant}_$deck${suffix}_log.txt]
                set shared [file join $::good $deck${suffix}_log.txt]
                file copy [expr {[file exists $own] ? $own : $shared}] [file join $folder ${variant}_$deck$suffix.log]
            }
        }
    }
    foreach path [glob -directory $::good sch_cw_*] {
        regsub {_log\.txt$} [file tail $path] .log name
        file copy $path [file join $folder $name]
    }
    return $folder
}

proc table {args} {
    set status [catch {exec tclsh [file join $::root study startup mechanism.tcl] table \
        {*}[lmap corner $args {file join $::work $corner}] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

proc expected {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    string trimright $text \n
}

# GOOD LOG SET
test mechanism-good {two corners of the good log set give the known table, in the order given} -setup {
    file delete -force $work
    run_folder tt
    run_folder ff_cold
} -body {
    table tt ff_cold
} -result [list 0 [expected good_table.md]]

test mechanism-none {a start that ngspice reports as failed reads none} -setup {
    run_folder tt
} -body {
    lindex [split [lindex [table tt] 1] \n] 5
} -result {| tt | sch | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 2.1e-07 | none |}

# GARBLED AND MISSING INPUT
test mechanism-garbled {a figure line run into the next fails, and no table is written} -setup {
    file copy -force [case garbled_log.txt] [file join [run_folder tt] ext_hold.log]
} -body {
    table tt
} -match glob -result {1 {study/startup/mechanism.tcl: mechanism: */tt/ext_hold.log line 31, hold_end is not a number: '2.000000e-06Note: Simulation executed from .control section'}}

test mechanism-cut-start {a start line cut short, with no failed measure reported, fails instead of reading none} -setup {
    file copy -force [case cut_start_log.txt] [file join [run_folder tt] ext_nocw_ramp_long.log]
} -body {
    table tt
} -match glob -result {1 {study/startup/mechanism.tcl: mechanism: */tt/ext_nocw_ramp_long.log has no slow_start and no failed measure of it}}

test mechanism-twice {a figure printed twice fails} -setup {
    file copy -force [case twice_log.txt] [file join [run_folder tt] sch_cw_offop_lowgmin.log]
} -body {
    table tt
} -match glob -result {1 {study/startup/mechanism.tcl: mechanism: */tt/sch_cw_offop_lowgmin.log line 14, on_op printed twice}}

test mechanism-missing-log {a missing log fails} -setup {
    file delete [file join [run_folder tt] ext_clamp_lowgmin.log]
} -body {
    table tt
} -match glob -result {1 {study/startup/mechanism.tcl: mechanism: no log at */tt/ext_clamp_lowgmin.log}}

test mechanism-missing-figure {a log without a figure the table needs fails} -setup {
    set folder [run_folder tt]
    set handle [open [file join $folder ext_norw_clamp.log] w]
    puts $handle "\nCircuit: off state clamped, ext_norw\n\nNo. of Data Rows : 1\ninto_ng = 5.300000e-11"
    close $handle
} -body {
    table tt
} -match glob -result {1 {study/startup/mechanism.tcl: mechanism: */tt/ext_norw_clamp.log has no out_of_pg}}

test mechanism-missing-corner {a corner whose run folder is not there fails} -setup {
    file delete -force $work
    run_folder tt
} -body {
    table tt ss_hot
} -match glob -result {1 {study/startup/mechanism.tcl: mechanism: no run folder for corner ss_hot at */ss_hot}}

test mechanism-no-capacitors {a corner without its single capacitors fails} -setup {
    file delete {*}[glob -directory [run_folder tt] sch_cw_*.cap]
} -body {
    table tt
} -match glob -result {1 {study/startup/mechanism.tcl: mechanism: */tt has no single capacitors}}

test mechanism-corner-twice {a corner given twice fails} -setup {
    run_folder tt
} -body {
    table tt tt
} -result {1 {study/startup/mechanism.tcl: mechanism: corner tt given twice}}

test mechanism-usage {the table without a corner fails} -body {
    table
} -match glob -result {1 {study/startup/mechanism.tcl: usage: *}}

cleanupTests
