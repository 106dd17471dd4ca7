package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossings]
source [file join $root check crossings.tcl]
source [file join $root design corners.tcl]

proc case {name} {
    file join $::cases $name
}

proc specs {} {
    crossings::read_specs [list [case limits.toml]]
}

proc table {values {expected {}}} {
    crossings::collect [specs] [crossings::read_values [case $values]] $expected
}

proc script {args} {
    set status [catch {exec tclsh [file join $::root check crossings.tcl] {*}$args 2>@1} output]
    list $status $output
}

# LIMITS
test crossings-specs {rows, limits, samples and stretch from a limits file} -body {
    set specs [specs]
    list [dict keys $specs] [dict get $specs gain min] [dict get $specs noise max] \
        [dict get $specs offset samples] [dict get $specs area stretch] [dict keys [crossings::binding $specs]]
} -result {{gain noise bandwidth offset area} 9.0 30.0 40 1 {gain noise bandwidth offset}}

test crossings-locked {the binding rows of the sign-off configuration, stretch rows left out} -body {
    dict keys [crossings::binding [crossings::read_specs [list \
        [file join $root signoff bridge_fe.limits.toml] [file join $root signoff bridge_fe.toml]]]]
} -result {preamp_gain noise supply_current offset bandwidth imbalance phase_flip startup imbalance_offset resolution_excess}

# MARGIN
test crossings-margin-max {a figure under a max: distance and % of the max} -body {
    crossings::margin [dict get [specs] noise] 15.0
} -result {15.0 50.0 max}

test crossings-past-max {a figure just past a max has a negative margin} -body {
    lassign [crossings::worst [dict get [specs] noise] {12.0 30.03}] value margin
    list $value [format %.3f [lindex $margin 1]]
} -result {30.03 -0.100}

test crossings-past-min {a figure just past a min has a negative margin} -body {
    lassign [crossings::worst [dict get [specs] bandwidth] {0.999 1.25}] value margin
    list $value [format %.3f [lindex $margin 1]]
} -result {0.999 -0.100}

test crossings-nearer-limit {with both limits the nearer one counts} -body {
    list [crossings::margin [dict get [specs] gain] 10.5] [lindex [crossings::margin [dict get [specs] gain] 9.2] 2]
} -result {{0.5 4.545454545454546 max} min}

test crossings-window-centre {a figure midway in a window is held to the limit of least margin in %} -body {
    set margin [crossings::margin [dict get [specs] gain] 10.0]
    list [lindex $margin 0] [format %.2f [lindex $margin 1]] [lindex $margin 2]
} -result {1.0 9.09 max}

test crossings-worst-first {at one crossing the value of least margin, given first} -body {
    lindex [crossings::worst [dict get [specs] gain] {10.9 9.5}] 0
} -result 10.9

test crossings-worst-last {at one crossing the value of least margin, given last} -body {
    lindex [crossings::worst [dict get [specs] gain] {9.5 10.9}] 0
} -result 10.9

test crossings-least-first {the crossing of least margin when it comes first} -body {
    lassign [table least_first.csv] places rows
    lrange [dict get [crossings::least [specs] $places $rows] gain] 0 1
} -result {{tt vdd=3.0} 9.2}

test crossings-least-last {the crossing of least margin when it comes last} -body {
    lassign [table least_last.csv] places rows
    lrange [dict get [crossings::least [specs] $places $rows] gain] 0 1
} -result {{tt vdd=3.6} 9.2}

# VALUES
test crossings-values {a statistic's note is dropped from the crossing, and a stretch row is passed over} -body {
    lassign [table good.csv] places rows
    list $places [dict get $rows offset {tt vdd=3.6}] [dict exists $rows area]
} -result {{{tt vdd=3.0} {tt vdd=3.6}} {-4.0 1.0} 0}

test crossings-missing-row {a binding row missing from the values fails} -body {
    table missing_row.csv
} -returnCodes error -result {crossings: row 'noise' has no value in the values files}

test crossings-missing-crossing {a binding row missing at one crossing fails} -body {
    table missing_crossing.csv
} -returnCodes error -result {crossings: row 'noise' has no value at tt vdd=3.6}

test crossings-garbled {a value that is not a number fails naming the line} -body {
    table garbled.csv
} -returnCodes error -match glob -result {crossings: */garbled.csv line 3, value is not a number: '10.5.1'}

test crossings-short-line {a line short of a field fails} -body {
    table short_line.csv
} -returnCodes error -match glob -result {crossings: */short_line.csv line 7 has 4 fields, not 5: *}

test crossings-header {a file with another header fails} -body {
    table header.csv
} -returnCodes error -match glob -result {crossings: */header.csv does not begin with the header *}

test crossings-unknown-row {a row that no limits file holds fails} -body {
    table unknown_row.csv
} -returnCodes error -result {crossings: row 'nokit_row' is in no limits file}

test crossings-unit {a figure in another unit than its limit fails} -body {
    table unit.csv
} -returnCodes error -result {crossings: row 'noise' at tt vdd=3.0 is in 'uV/rtHz', its limit in 'nV/rtHz'}

test crossings-schematic {a figure from the schematic fails} -body {
    table schematic.csv
} -returnCodes error -result {crossings: row 'bandwidth' at tt vdd=3.6 is from the schematic netlist, not the layout netlist}

test crossings-no-file {a values file that is not there fails} -body {
    crossings::read_values [case nokit.csv]
} -returnCodes error -match glob -result {crossings: no values file at */nokit.csv}

test crossings-empty {a values file with its header only fails} -setup {
    file mkdir [file join $root build tests]
    set path [file join $root build tests crossings_empty.csv]
    set handle [open $path w]
    puts $handle row,where,value,unit,netlist
    close $handle
} -body {
    crossings::read_values $path
} -returnCodes error -match glob -result {crossings: */crossings_empty.csv holds no value}

# EXPECTED CROSSINGS
test crossings-expected {the expected crossings, all present} -body {
    lindex [table good.csv [crossings::read_expected [case expected.txt]]] 0
} -result {{tt vdd=3.0} {tt vdd=3.6}}

test crossings-expected-more {an expected crossing where no row has a value fails} -body {
    table good.csv [crossings::read_expected [case expected_more.txt]]
} -returnCodes error -result {crossings: row 'gain' has no value at ss_hot vdd=3.0}

test crossings-expected-fewer {a value at a crossing not expected fails} -body {
    table good.csv [crossings::read_expected [case expected_fewer.txt]]
} -returnCodes error -result {crossings: row 'gain' has a value at tt vdd=3.6, which is not an expected crossing}

# REPORT
test crossings-report {the script tabulates each crossing and the least margin of each row} -body {
    script -limits [case limits.toml] -expect [case expected.txt] [case past_max.csv]
} -result {0 {At vdd=3.0:

| Row | Limit | Unit | tt |
|---|---|---|---|
| gain | 9 to 11 | V/V | 9.5 (5.6 %) |
| noise | at most 30 | nV/rtHz | 15 (50.0 %) |
| bandwidth | at least 1 | MHz | 1.2 (20.0 %) |
| offset | -5 to 5 | mV | 3 (40.0 %) |

At vdd=3.6:

| Row | Limit | Unit | tt |
|---|---|---|---|
| gain | 9 to 11 | V/V | 10.5 (4.5 %) |
| noise | at most 30 | nV/rtHz | 30.03 (-0.1 %) |
| bandwidth | at least 1 | MHz | 1.25 (25.0 %) |
| offset | -5 to 5 | mV | -4 (20.0 %) |

Least margin of each row:

| Row | Limit | Unit | Crossing | Figure | Margin (%) |
|---|---|---|---|---|---|
| gain | 9 to 11 | V/V | tt vdd=3.6 | 10.5 | 4.5 |
| noise | at most 30 | nV/rtHz | tt vdd=3.6 | 30.03 | -0.1 |
| bandwidth | at least 1 | MHz | tt vdd=3.0 | 1.2 | 20.0 |
| offset | -5 to 5 | mV | tt vdd=3.6 | -4 | 20.0 |}}

test crossings-script-missing {the script exits 1 on a missing row} -body {
    script -limits [case limits.toml] [case missing_row.csv]
} -match glob -result {1 {check/crossings.tcl: crossings: row 'noise' has no value in the values files*}}

test crossings-script-files {values files of several runs add up} -body {
    lassign [script -limits [case limits.toml] [case missing_row.csv] [case past_max.csv]] status text
    list $status [regexp {\| noise \| at most 30 \| nV/rtHz \| tt vdd=3.6 \| 30.03 \| -0.1 \|} $text]
} -result {0 1}

test crossings-script-usage {the script without values files fails} -body {
    lindex [script -limits [case limits.toml]] 0
} -result 1

# BENCH NAMES
test crossings-bench-names {bench names in file order, between other tables and a spec} -body {
    crossings::read_benches [list [case benches.toml]]
} -result {ac noise tran}

test crossings-bench-names-signoff {the bench names of the sign-off configuration} -body {
    crossings::read_benches [list [file join $root signoff bridge_fe.limits.toml] [file join $root signoff bridge_fe.toml]]
} -result {ac noise op cin offset imbalance psrr startup imbalance_pad imbalance_offset resolution}

test crossings-bench-names-study {the study takes its bench names from the same reader, so a garbled configuration fails there too} -body {
    source [file join $root bench crossings.tcl]
    study::benches 0 [list [case benches_garbled.toml]]
} -returnCodes error -match glob -result {crossings: */benches_garbled.toml line 16: cannot read 'name = "noise'}

test crossings-bench-garbled {a bench name without its closing quote fails} -body {
    crossings::read_benches [list [case benches_garbled.toml]]
} -returnCodes error -match glob -result {crossings: */benches_garbled.toml line 16: cannot read 'name = "noise'}

test crossings-bench-garbled-spec {the same garbled bench fails the reading of the rows} -body {
    crossings::read_specs [list [case benches_garbled.toml]]
} -returnCodes error -match glob -result {crossings: */benches_garbled.toml line 16: cannot read 'name = "noise'}

test crossings-bench-garbled-cell {a garbled line in another table fails the bench names} -body {
    crossings::read_benches [list [case benches_garbled_cell.toml]]
} -returnCodes error -match glob -result {crossings: */benches_garbled_cell.toml line 8: cannot read 'layout = build/mag/amp.mag"'}

test crossings-bench-header {a table header missing a bracket fails} -body {
    crossings::read_benches [list [case benches_header.toml]]
} -returnCodes error -match glob -result {crossings: */benches_header.toml line 10: cannot read '\[\[bench\]'}

test crossings-bench-bare {a bench name that is not a quoted string fails} -body {
    crossings::read_benches [list [case benches_bare.toml]]
} -returnCodes error -match glob -result {crossings: */benches_bare.toml line 25: name is 'tran', not a quoted string}

test crossings-bench-no-name {a bench without a name fails} -body {
    crossings::read_benches [list [case benches_noname.toml]]
} -returnCodes error -match glob -result {crossings: */benches_noname.toml: a bench has no name}

test crossings-bench-twice {a bench name given twice fails} -body {
    crossings::read_benches [list [case benches_twice.toml]]
} -returnCodes error -match glob -result {crossings: */benches_twice.toml: bench 'ac' given twice}

test crossings-bench-none {files without a bench fail} -body {
    crossings::read_benches [list [case limits.toml]]
} -returnCodes error -match glob -result {crossings: no bench in */limits.toml}

test crossings-bench-no-file {a configuration that is not there fails} -body {
    crossings::read_benches [list [case nokit.toml]]
} -returnCodes error -match glob -result {crossings: no configuration or limits file at */nokit.toml}

# STUDY CORNERS
test crossings-study-corners {ff corners with resistors and MiM high, ss corners with them low, from the locked corners} -body {
    exec tclsh [file join $root bench crossings.tcl] study
} -result {ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high,ss_cold_rc_low}

test crossings-study-config {the study configuration includes the sign-off one and adds the four corners} -body {
    set path [file join $root build tests crossings_passives.toml]
    exec tclsh [file join $root bench crossings.tcl] config $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    set table [corners::parse $text passives.toml]
    list [regexp -line {^include = "signoff/bridge_fe.toml"$} $text] [dict keys $table] [dict get $table ff_hot_rc_high]
} -result {1 {ss_hot_rc_low ff_cold_rc_high ff_hot_rc_high ss_cold_rc_low} {process ff vdd 3.3 temp 125 res high cap high}}

test crossings-benches {the benches of the binding rows, sampled ones apart} -body {
    list [exec tclsh [file join $root bench crossings.tcl] benches] [exec tclsh [file join $root bench crossings.tcl] sampled]
} -result {{ac noise op imbalance startup imbalance_offset resolution} offset}

test crossings-benches-area {a binding figure that no bench prints fails} -body {
    source [file join $root bench crossings.tcl]
    study::benches 0 [list [case area_binding.toml]]
} -returnCodes error -match glob -result {row 'area' has figure 'top.area_um2', which no bench of */area_binding.toml prints}

test crossings-expected-list {every locked corner at each supply, then the study corners} -body {
    llength [split [exec tclsh [file join $root bench crossings.tcl] expected] \n]
} -result 14

# STUDY CORNER IN THE IMBALANCE POST
proc imbalance_post {corner settings} {
    global root env
    set dir [file join $root build tests post_crossings]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root tests cases measures imbalance_tt_log.txt] [file join $dir run.log]
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $dir SIGNOFF_CORNER $corner {*}$settings]
    set status [catch {exec tclsh [file join $root bench imbalance_post.tcl] 2>@1} output]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    list $status $output
}

test crossings-post-study {a study corner equal to tt gives the figures of tt} -body {
    set tt [imbalance_post tt {}]
    set copy [imbalance_post tt_copy {SIGNOFF_PROCESS tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27 SIGNOFF_RES typical SIGNOFF_CAP typical}]
    list [lindex $copy 0] [expr {$tt eq $copy}]
} -result {0 1}

test crossings-post-study-other {a study corner with low resistors and MiM gives another hand value} -body {
    set tt [imbalance_post tt {}]
    set low [imbalance_post tt_low {SIGNOFF_PROCESS tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27 SIGNOFF_RES low SIGNOFF_CAP low}]
    list [lindex $low 0] [expr {$tt ne $low}]
} -result {0 1}

test crossings-post-study-missing {a study corner without its resistor corner fails} -body {
    imbalance_post tt_copy {SIGNOFF_PROCESS tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27 SIGNOFF_CAP typical}
} -match glob -result {1 *corner 'tt_copy' is not in the limits file and SIGNOFF_RES is not set*}

test crossings-corner-add-garbled {a study corner whose temperature is not a number fails} -body {
    corners::add nokit_corner {process tt vdd 3.3 temp hot res nom cap nom}
} -returnCodes error -result {corners: study: corner 'nokit_corner' has temp 'hot', not a number}

test crossings-corner-add-twice {a study corner may not take a locked corner's name} -body {
    corners::add tt {process tt vdd 3.3 temp 27 res nom cap nom}
} -returnCodes error -result {corners: study: corner 'tt' given twice}

cleanupTests
