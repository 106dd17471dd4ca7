package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mc500]
source [file join $root check yield.tcl]
source [file join $root study mc500 plan.tcl]

proc case {name} {
    file join $::cases $name
}

proc specs {} {
    crossings::read_specs [list [case limits.toml]]
}

proc measure {values row count {corner tt}} {
    set spec [dict get [specs] $row]
    yield::summary $spec [yield::samples [case $values] mc500_$row $corner $count [dict get $spec unit]]
}

proc percent {value} {
    format %.2f [expr {100 * $value}]
}

# A values file of gain samples at tt, all at 10 V/V but those given as sample -> value
proc sampled {name count {odd {}}} {
    file mkdir [file join $::root build tests]
    set path [file join $::root build tests $name]
    set handle [open $path w]
    puts $handle row,where,value,unit,netlist
    for {set sample 1} {$sample <= $count} {incr sample} {
        set value [expr {[dict exists $odd $sample] ? [dict get $odd $sample] : 10.0}]
        puts $handle "mc500_gain,tt sample $sample,$value,V/V,layout"
    }
    close $handle
    return $path
}

proc script {args} {
    set status [catch {exec tclsh [file join $::root check yield.tcl] {*}$args 2>@1} output]
    list $status $output
}

# BOUND
# By hand, 1 failure in 3: the chance of 2 passes or more is p^3 + 3p^2(1 - p)
# = 3p^2 - 2p^3. Setting it to 0.05 and taking Newton's steps from p = 0.15
# (3p^2 - 2p^3 = 0.0607, slope 6p - 6p^2 = 0.765) gives p = 0.1360, then 0.13535.
test mc500-bound-none {0 failures in 500: 0.05^(1/500) = 0.994026} -body {
    set bound [yield::lower_bound 500 0]
    list [percent $bound] [expr {abs($bound - pow(0.05, 1.0 / 500)) < 1e-9}]
} -result {99.40 1}

test mc500-bound-one {1 failure in 500: 99.05 %} -body {
    percent [yield::lower_bound 500 1]
} -result 99.05

test mc500-bound-hand {1 failure in 3: 3p^2 - 2p^3 = 0.05, p = 0.13535 by hand} -body {
    format %.5f [yield::lower_bound 3 1]
} -result 0.13535

test mc500-bound-all {every sample failed: the bound is 0} -body {
    yield::lower_bound 40 40
} -result 0.0

test mc500-bound-more {more failures than samples is refused} -body {
    yield::lower_bound 40 41
} -returnCodes error -result {yield: 41 failures in 40 samples}

test mc500-bound-500 {500 samples inside the limits through the reader: 99.40 %} -body {
    set spec [dict get [specs] gain]
    set result [yield::summary $spec [yield::samples [sampled mc500_none.csv 500] mc500_gain tt 500 V/V]]
    list [dict get $result count] [dict get $result failures] [format %.2f [dict get $result yield]] \
        [format %.2f [dict get $result bound]]
} -result {500 0 100.00 99.40}

test mc500-bound-500-one {one of 500 samples past the max: 99.05 %} -body {
    set spec [dict get [specs] gain]
    set result [yield::summary $spec [yield::samples [sampled mc500_one.csv 500 {317 11.2}] mc500_gain tt 500 V/V]]
    list [dict get $result failures] [format %.2f [dict get $result yield]] [format %.2f [dict get $result bound]] \
        [dict get $result worst] [dict get $result worst_sample]
} -result {1 99.80 99.05 11.2 317}

# SUMMARY
test mc500-on-limit {a sample exactly on the max passes} -body {
    set result [measure good.csv gain 4]
    list [dict get $result failures] [dict get $result worst] [dict get $result worst_sample] [dict get $result yield]
} -result {0 11.0 2 100.0}

test mc500-past-max {a sample just past the max fails} -body {
    set result [measure past_limit.csv gain 4]
    list [dict get $result failures] [dict get $result worst] [dict get $result yield]
} -result {1 11.001 75.0}

test mc500-past-min {a sample on the min passes and one just under it fails} -body {
    set result [measure below_min.csv gain 4]
    list [dict get $result failures] [dict get $result worst] [dict get $result worst_sample]
} -result {1 8.999 3}

test mc500-worst-first {the worst sample when it comes first} -body {
    set result [measure worst_first.csv noise 3]
    list [dict get $result worst] [dict get $result worst_sample]
} -result {14.0 1}

test mc500-worst-last {the worst sample when it comes last} -body {
    set result [measure worst_last.csv noise 3]
    list [dict get $result worst] [dict get $result worst_sample]
} -result {14.0 3}

test mc500-mean-sigma {mean and sample sigma of 12, 13 and 14} -body {
    set result [measure worst_last.csv noise 3]
    list [dict get $result mean] [dict get $result sigma] [dict get $result figures]
} -result {13.0 1.0 {12.0 13.0 14.0}}

test mc500-two-values {a sample with two values is judged by the one of least margin} -body {
    set result [measure two_values.csv imbalance_mismatch 3]
    list [dict get $result figures] [dict get $result failures] [dict get $result worst_sample]
} -result {{33.2 14.1 20.0} 1 1}

test mc500-corner {only the samples at the corner asked are read} -body {
    dict get [measure good.csv gain 2 ss_hot] figures
} -result {9.2 9.3}

# SAMPLES
test mc500-missing-sample {a values file short of a sample fails} -body {
    measure missing_sample.csv gain 4
} -returnCodes error -match glob -result {yield: */missing_sample.csv: row 'mc500_gain' has 3 samples at tt of the 4 asked (missing 3)}

test mc500-garbled {a value that is not a number fails} -body {
    measure garbled.csv gain 4
} -returnCodes error -match glob -result {crossings: */garbled.csv line 3, value is not a number: '1O.2'}

test mc500-garbled-other {a short line of another row fails too} -body {
    measure garbled_other.csv gain 4
} -returnCodes error -match glob -result {crossings: */garbled_other.csv line 4 has 4 fields, not 5: *}

test mc500-beyond {a sample numbered past the count asked fails} -body {
    measure beyond.csv gain 4
} -returnCodes error -match glob -result {yield: */beyond.csv: row 'mc500_gain' has sample 5 at tt, beyond the 4 asked}

test mc500-plain {a value at the corner that is no sample fails} -body {
    measure plain.csv gain 2
} -returnCodes error -match glob -result {yield: */plain.csv: row 'mc500_gain' has a value at 'tt', which is no sample}

test mc500-statistic {a row that signoff wrote as a statistic has no samples} -body {
    set spec [dict get [specs] offset]
    yield::samples [case good.csv] offset tt 40 mV
} -returnCodes error -match glob -result {yield: */good.csv: row 'offset' has a value at 'tt', which is no sample}

test mc500-no-row {a row with no sample at the corner fails} -body {
    measure good.csv noise 3 ss_hot
} -returnCodes error -match glob -result {yield: */good.csv: row 'mc500_noise' has no sample at ss_hot}

test mc500-unit {a sample in another unit fails} -body {
    measure unit.csv noise 3
} -returnCodes error -match glob -result {yield: */unit.csv: row 'mc500_noise' at tt sample 2 is in 'uV/rtHz', its limit in 'nV/rtHz'}

test mc500-schematic {a sample from the schematic fails} -body {
    measure schematic.csv noise 3
} -returnCodes error -match glob -result {yield: */schematic.csv: row 'mc500_noise' at tt sample 2 is from the schematic netlist, not the layout netlist}

test mc500-no-file {a values file that is not there fails} -body {
    measure nokit.csv gain 4
} -returnCodes error -match glob -result {crossings: no values file at */nokit.csv}

test mc500-one-sample {one sample asked is refused} -body {
    measure good.csv gain 1
} -returnCodes error -result {yield: row 'mc500_gain' asks for 1 samples, and a yield needs 2 or more}

# SCRIPT
# By hand for the first row, 1 failure in 4: 4p^3 - 3p^4 = 0.05 gives p = 0.2486.
test mc500-script {the script tabulates each row} -body {
    script -limits [case limits.toml] -prefix mc500_ gain tt 4 [case past_limit.csv] noise tt 3 [case worst_first.csv]
} -result {0 {| Row | Limit | Unit | Corner | Samples | Mean | Sigma | Worst (sample) | Margin (%) | Failures | Yield (%) | 95 % lower bound (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain | 9 to 11 | V/V | tt | 4 | 10.25 | 0.646 | 11 (2) | -0.01 | 1 | 75.00 | 24.86 |
| noise | at most 30 | nV/rtHz | tt | 3 | 13 | 1 | 14 (1) | 53.33 | 0 | 100.00 | 36.84 |}}

test mc500-script-missing {the script exits 1 on a missing sample} -body {
    script -limits [case limits.toml] -prefix mc500_ gain tt 4 [case missing_sample.csv]
} -match glob -result {1 {check/yield.tcl: yield: */missing_sample.csv: row 'mc500_gain' has 3 samples at tt of the 4 asked (missing 3)*}}

test mc500-script-unknown-row {a row in no limits file fails} -body {
    script -limits [case limits.toml] -prefix mc500_ gains tt 4 [case good.csv]
} -match glob -result {1 {check/yield.tcl: yield: row 'gains' is in no limits file*}}

test mc500-script-usage {rows not given in fours fail} -body {
    lindex [script -limits [case limits.toml] gain tt 4] 0
} -result 1

# PLAN
proc chosen {latest} {
    set paths [list [case limits.toml]]
    set corners [lmap {path entry} [crossings::read_entries $paths corner name] {dict get $entry name}]
    mc500::choose [crossings::read_specs $paths] $corners [case $latest]
}

test mc500-choose {each binding row outside the wide set at its corner of least margin} -body {
    dict map {row entry} [chosen latest_first.csv] {lindex $entry 0}
} -result {gain tt noise ss_hot bandwidth ss_hot imbalance tt}

test mc500-choose-first {the corner of least margin when it comes first} -body {
    lrange [dict get [chosen latest_first.csv] gain] 0 1
} -result {tt 9.2}

test mc500-choose-last {the corner of least margin when it comes last} -body {
    lrange [dict get [chosen latest_last.csv] gain] 0 1
} -result {ff_cold 9.2}

test mc500-choose-missing {a row with no value at a corner of the latest run fails} -body {
    chosen latest_missing.csv
} -returnCodes error -result {crossings: row 'noise' has no value at ff_cold}

test mc500-choose-garbled {a garbled latest run fails} -body {
    chosen latest_garbled.csv
} -returnCodes error -match glob -result {crossings: */latest_garbled.csv line 9, value is not a number: '1.O5'}

test mc500-choose-place {values at a place that is no corner fail} -body {
    chosen latest_place.csv
} -returnCodes error -match glob -result {mc500: */latest_place.csv has values at 'ff_cold vdd=3.0', which is no corner of the limits}

test mc500-choose-unknown {a row of the latest run in no limits file fails} -body {
    chosen latest_unknown.csv
} -returnCodes error -match glob -result {mc500: row 'gains' of */latest_unknown.csv is in no limits file}

test mc500-choose-no-file {no latest run fails} -body {
    chosen latest_none.csv
} -returnCodes error -match glob -result {crossings: no values file at */latest_none.csv}

test mc500-plan {the wide set at tt, a bench once at each corner chosen, a row read from a run that has its bench} -body {
    set paths [list [case limits.toml]]
    set specs [crossings::read_specs $paths]
    lassign [mc500::plan $specs [crossings::read_benches $paths] [chosen latest_first.csv] 500 200] runs rows
    list $runs $rows
} -result {{tt_500 {tt 500 {offset psrr imbalance}} tt_200 {tt 200 ac} ss_hot_200 {ss_hot 200 {noise ac}}} {offset {tt 500 tt_500} psrr {tt 500 tt_500} imbalance_mismatch {tt 500 tt_500} gain {tt 200 tt_200} noise {ss_hot 200 ss_hot_200} bandwidth {ss_hot 200 ss_hot_200} imbalance {tt 500 tt_500}}}

test mc500-plan-same-count {with one count for both sets a row at tt shares the wide run} -body {
    set paths [list [case limits.toml]]
    set specs [crossings::read_specs $paths]
    lindex [mc500::plan $specs [crossings::read_benches $paths] [chosen latest_first.csv] 3 3] 0
} -result {tt_3 {tt 3 {offset psrr imbalance ac}} ss_hot_3 {ss_hot 3 {noise ac}}}

test mc500-write {the study configuration and the lists of runs and rows} -setup {
    set folder [file join $root build tests mc500_plan]
    file delete -force $folder
} -body {
    mc500::write $folder [case latest_first.csv] 5 3 [list [case limits.toml]]
    set read {}
    foreach name {runs.txt rows.txt} {
        set handle [open [file join $folder $name]]
        lappend read [string map [list $folder FOLDER] [read $handle]]
        close $handle
    }
    set handle [open [file join $folder mc500.toml]]
    lappend read [regexp -all -inline {name = "[a-z0-9_]+"} [read $handle]]
    close $handle
    set read
} -result {{tt_5 tt 5 offset psrr imbalance
tt_3 tt 3 ac
ss_hot_3 ss_hot 3 noise ac
} {offset tt 5 FOLDER/tt_5/spec/values.csv
psrr tt 5 FOLDER/tt_5/spec/values.csv
imbalance_mismatch tt 5 FOLDER/tt_5/spec/values.csv
gain tt 3 FOLDER/tt_3/spec/values.csv
noise ss_hot 3 FOLDER/ss_hot_3/spec/values.csv
bandwidth ss_hot 3 FOLDER/ss_hot_3/spec/values.csv
imbalance tt 5 FOLDER/tt_5/spec/values.csv
} {{name = "mc500_offset"} {name = "mc500_psrr"} {name = "mc500_imbalance_mismatch"} {name = "mc500_gain"} {name = "mc500_noise"} {name = "mc500_bandwidth"} {name = "mc500_imbalance"} {name = "mc500_null_pf"} {name = "mc500_cref_pf"}}}

test mc500-write-count {a sample count under 2 is refused} -body {
    mc500::write [file join $root build tests mc500_plan] [case latest_first.csv] 500 1 [list [case limits.toml]]
} -returnCodes error -result {mc500: corner_samples is '1', not a whole number of 2 or more}

test mc500-locked {the binding rows of the sign-off outside the wide set, each with a bench} -body {
    set paths [mc500::paths]
    set specs [crossings::read_specs $paths]
    set benches [crossings::read_benches $paths]
    lmap row [dict keys [crossings::binding $specs]] {
        expr {$row in $mc500::wide ? [continue] : "$row [mc500::bench_of $specs $row $benches]"}
    }
} -result {{preamp_gain ac} {noise noise} {supply_current op} {bandwidth ac} {imbalance imbalance} {phase_flip imbalance} {startup startup} {imbalance_offset imbalance_offset} {resolution_excess resolution}}

cleanupTests
