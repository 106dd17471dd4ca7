package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases supply]
source [file join $root check supply.tcl]

proc case {name} {
    file join $::cases $name
}

# corner -> figure -> {reference percent vdd}, the percent to three places
proc budget {name} {
    set path [case $name]
    lassign [supply::read_printout $path] netlist runs
    set result [dict create]
    dict for {corner figures} [supply::evaluate $path $runs] {
        dict for {figure entry} $figures {
            lassign $entry reference percent vdd
            dict set result $corner $figure [list $reference [format %.3f $percent] $vdd]
        }
    }
    return $result
}

proc verdict {name} {
    lindex [supply::run [case $name]] 1
}

proc script {args} {
    set status [catch {exec tclsh [file join $::root check supply.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

# LIMITS
test supply-limits {the three limits in %} -body {
    dict map {figure spec} $supply::figures {dict get $spec limit}
} -result {tail_mv 1.5 preamp_gain 2.0 chain_gain 3.0}

test supply-good {every figure within its limit at both corners passes} -body {
    verdict good.txt
} -result 1

test supply-tail-inside {bias current +1.49 % passes} -body {
    list [dict get [budget tail_inside.txt] tt tail_mv] [verdict tail_inside.txt]
} -result {{1000.0 1.490 3.6} 1}

test supply-tail-past {bias current +1.51 % fails} -body {
    list [dict get [budget tail_past.txt] tt tail_mv] [verdict tail_past.txt]
} -result {{1000.0 1.510 3.6} 0}

test supply-preamp-inside {preamplifier gain -1.99 % passes} -body {
    list [dict get [budget preamp_inside.txt] tt preamp_gain] [verdict preamp_inside.txt]
} -result {{10.0 -1.990 3.0} 1}

test supply-preamp-past {preamplifier gain -2.01 % fails} -body {
    list [dict get [budget preamp_past.txt] tt preamp_gain] [verdict preamp_past.txt]
} -result {{10.0 -2.010 3.0} 0}

test supply-chain-inside {chain gain +2.998 % at the second corner passes} -body {
    list [dict get [budget chain_inside.txt] ss_hot chain_gain] [verdict chain_inside.txt]
} -result {{41.0 2.998 3.6} 1}

test supply-chain-past {chain gain +3.002 % at the second corner fails} -body {
    list [dict get [budget chain_past.txt] ss_hot chain_gain] [verdict chain_past.txt]
} -result {{41.0 3.002 3.6} 0}

test supply-on-limit {deviations exactly on each limit pass, 41.2 against 40 among them} -body {
    set tt [dict get [budget on_limit.txt] tt]
    list [dict get $tt tail_mv] [dict get $tt preamp_gain] [dict get $tt chain_gain] [verdict on_limit.txt]
} -result {{1000.0 -1.500 3.0} {10.0 2.000 3.6} {40.0 3.000 3.6} 1}

test supply-on-limit-binary {41.2 against 40 lands above 3 % in binary and is still within} -body {
    set percent [supply::deviation 40.0 41.2]
    list [expr {$percent > 3.0}] [supply::within $percent 3.0] [supply::within 3.0001 3.0]
} -result {1 1 0}

# WORST
test supply-worst-first {the larger deviation comes first} -body {
    supply::worst 1000.0 {3.0 1012.0 3.6 995.0}
} -result {1.2 3.0}

test supply-worst-last {the larger deviation comes last} -body {
    supply::worst 1000.0 {3.0 1005.0 3.6 988.0}
} -result {-1.2 3.6}

test supply-worst-negative {a negative deviation larger in size than a positive one counts} -body {
    supply::worst 1000.0 {3.0 970.0 3.6 1020.0}
} -result {-3.0 3.0}

test supply-worst-positive {a positive deviation larger in size than a negative one counts} -body {
    supply::worst 1000.0 {3.0 980.0 3.6 1030.0}
} -result {3.0 3.6}

test supply-worst-first-file {the worst run first among a corner's runs in the file} -body {
    dict get [budget worst_first.txt] tt tail_mv
} -result {1000.0 1.200 3.0}

test supply-worst-last-file {the worst run last among a corner's runs in the file} -body {
    dict get [budget worst_last.txt] tt tail_mv
} -result {1000.0 -1.200 3.6}

test supply-conditions {other conditions of a place stay in the corner's name} -body {
    dict keys [budget conditions.txt]
} -result {{tt temp=27.0} {ss_hot temp=125.0}}

# HAND CALCULATION
test supply-hand {the schematic printout, tt tail_mv 888.53 against 921.98 at 3.3 V} -body {
    set hand [format %.3f [expr {100.0 * (888.53 - 921.98) / 921.98}]]
    set path [file join $root tests fixtures supply ac_sim_schematic.txt]
    lassign [supply::read_printout $path] netlist runs
    lassign [dict get [supply::evaluate $path $runs] tt tail_mv] reference percent vdd
    list $hand $reference [format %.3f $percent] $vdd $netlist
} -result {-3.628 921.98 -3.628 3.0 {Schematic of fe_amp}}

# RUNS AND SUPPLIES
test supply-no-reference {a corner without its 3.3 V run fails} -body {
    budget no_reference.txt
} -returnCodes error -match glob -result {supply: */no_reference.txt line 1: corner tt has no 3.3 V run}

test supply-only-reference {a corner with only its 3.3 V run fails} -body {
    budget only_reference.txt
} -returnCodes error -match glob -result {supply: */only_reference.txt line 4: corner ss_hot has only its 3.3 V run}

test supply-missing-supply {a corner without a supply that the first corner has fails} -body {
    budget missing_supply.txt
} -returnCodes error -match glob -result {supply: */missing_supply.txt line 4: corner ss_hot has no run at 3.6 V, which another corner has}

test supply-missing-supply-first {the first corner without a supply that a later corner has fails} -body {
    budget missing_supply_first.txt
} -returnCodes error -match glob -result {supply: */missing_supply_first.txt line 1: corner tt has no run at 3.6 V, which another corner has}

test supply-twice {a run given twice fails} -body {
    budget twice.txt
} -returnCodes error -match glob -result {supply: */twice.txt line 4: the run at 'tt vdd=3.6' is given twice, first on line 3}

test supply-no-vdd {a run without vdd in its place fails} -body {
    budget no_vdd.txt
} -returnCodes error -match glob -result {supply: */no_vdd.txt line 1: the run at 'tt' gives no vdd, *}

# FIGURES
test supply-missing-figure {a run without chain_gain fails} -body {
    budget missing_figure.txt
} -returnCodes error -match glob -result {supply: */missing_figure.txt line 3: the run at 'tt vdd=3.6' has no chain_gain}

test supply-not-number {a figure printed as none fails} -body {
    budget not_number.txt
} -returnCodes error -match glob -result {supply: */not_number.txt line 3, chain_gain is not a number: 'none'}

test supply-garbled-number {a garbled figure fails} -body {
    budget garbled_number.txt
} -returnCodes error -match glob -result {supply: */garbled_number.txt line 3, preamp_gain is not a number: '10.1.1'}

test supply-zero {a figure of 0 fails} -body {
    budget zero.txt
} -returnCodes error -match glob -result {supply: */zero.txt line 6: tail_mv is 0, not positive}

test supply-negative {a negative figure fails} -body {
    budget negative.txt
} -returnCodes error -match glob -result {supply: */negative.txt line 4: tail_mv is -1188, not positive}

# LINES
test supply-garbled {a run line without its colon fails} -body {
    budget garbled.txt
} -returnCodes error -match glob -result {supply: */garbled.txt line 1: cannot read 'ac tt vdd=3.0 tail_mv=990, *'}

test supply-truncated {a run line cut within a figure fails} -body {
    budget truncated.txt
} -returnCodes error -match glob -result {supply: */truncated.txt line 6: no figures can be read from the run at 'ss_hot vdd=3.6': *}

test supply-failed-run {a run that ngspice failed fails} -body {
    budget failed_run.txt
} -returnCodes error -match glob -result {supply: */failed_run.txt line 4: no figures can be read from the run at 'ss_hot vdd=3.0': ngspice: Error: *}

test supply-signoff-error {a printout of signoff's own error fails} -body {
    budget signoff_error.txt
} -returnCodes error -match glob -result {supply: */signoff_error.txt line 1: signoff sim stopped: there is no corner nokit*}

test supply-other-bench {a run of another bench fails} -body {
    budget other_bench.txt
} -returnCodes error -match glob -result {supply: */other_bench.txt line 7: a run of bench noise, not ac}

test supply-mismatch {a mismatch run fails} -body {
    budget mismatch.txt
} -returnCodes error -match glob -result {supply: */mismatch.txt line 7: a mismatch run at 'tt vdd=3.3', *}

test supply-cut-short {a printout without its closing line fails} -body {
    budget cut_short.txt
} -returnCodes error -match glob -result {supply: */cut_short.txt has no closing 'Not a sign-off.' line, *}

test supply-after-closing {a line after the closing line fails} -body {
    budget after_closing.txt
} -returnCodes error -match glob -result {supply: */after_closing.txt line 10: a line after the closing 'Not a sign-off.' line: *}

test supply-no-run {a printout with spec rows but no run fails} -body {
    budget no_run.txt
} -returnCodes error -match glob -result {supply: */no_run.txt holds no run}

test supply-empty {an empty file fails} -body {
    budget empty.txt
} -returnCodes error -match glob -result {supply: */empty.txt holds no run}

test supply-no-file {a file that is not there fails} -body {
    budget nokit.txt
} -returnCodes error -match glob -result {supply: no printout at */nokit.txt}

# SCRIPT
test supply-script-pass {the table, a verdict line for each corner and figure, and PASS} -body {
    script [case worst_last.txt]
} -match glob -result {0 {Deviation from each corner's 3.3 V run in */worst_last.txt (Extracted netlists):

| Corner | Bias current at 3.3 V (mV) | Worst (%) | At VDD (V) | Limit (%) | Preamplifier gain at 3.3 V (V/V) | Worst (%) | At VDD (V) | Limit (%) | Chain gain at 3.3 V (V/V) | Worst (%) | At VDD (V) | Limit (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1000 | -1.200 | 3.6 | 1.5 | 10 | -1.000 | 3.0 | 2 | 40 | +1.500 | 3.6 | 3 |
| ss_hot | 1200 | -1.000 | 3.0 | 1.5 | 10.2 | +0.980 | 3.6 | 2 | 41 | -1.463 | 3.0 | 3 |

tt, bias current: -1.200 % at 3.6 V, within the limit of 1.5 %
tt, preamplifier gain: -1.000 % at 3.0 V, within the limit of 2 %
tt, chain gain: +1.500 % at 3.6 V, within the limit of 3 %
ss_hot, bias current: -1.000 % at 3.0 V, within the limit of 1.5 %
ss_hot, preamplifier gain: +0.980 % at 3.6 V, within the limit of 2 %
ss_hot, chain gain: -1.463 % at 3.0 V, within the limit of 3 %

PASS}}

test supply-script-fail {a figure past its limit gives FAIL and exit 1} -body {
    lassign [script [case preamp_past.txt]] status text
    list $status [regexp -line {^tt, preamplifier gain: -2.010 % at 3.0 V, past the limit of 2 %$} $text] \
        [lindex [split $text \n] end]
} -result {1 1 FAIL}

test supply-script-hand {the schematic printout's tt row from the script} -body {
    lassign [script [file join $root tests fixtures supply ac_sim_schematic.txt]] status text
    list $status [regexp -line {^\| tt \| 921.98 \| -3.628 \| 3.0 \| 1.5 \| 10.076 \| -4.297 \| 3.0 \| 2 \| 40.634 \| -6.295 \| 3.0 \| 3 \|$} $text]
} -result {1 1}

test supply-script-error {a garbled line exits 1 naming the file and line} -body {
    script [case garbled.txt]
} -match glob -result {1 {check/supply.tcl: supply: */garbled.txt line 1: cannot read *}}

test supply-script-usage {the script without a printout fails} -body {
    lindex [script] 0
} -result 1

cleanupTests
