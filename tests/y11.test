package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check y11.tcl]
set cases [file join $root tests cases y11]

# Admittance of a series R-C and of a parallel R-C at f, as {real imag}.
proc series_rc {r c f} {
    set x [expr {-1.0 / (2 * acos(-1) * $f * $c)}]
    set m [expr {$r * $r + $x * $x}]
    list [expr {$r / $m}] [expr {-$x / $m}]
}

proc parallel_rc {r c f} {
    list [expr {1.0 / $r}] [expr {2 * acos(-1) * $f * $c}]
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# HAND CALCULATIONS
test series-q {1 kOhm and 1 pF in series at 1 MHz give Q = 159.15} -body {
    set result [y11::reduce {*}[series_rc 1e3 1e-12 1e6] 1e6]
    list [near [dict get $result q] 159.15 0.01] [near [dict get $result r] 1e3 1e-9] \
        [near [dict get $result c] [expr {1e-12 / (1 + pow(2 * acos(-1) * 1e6 * 1e3 * 1e-12, 2))}] 1e-9]
} -result {1 1 1}

test series-q-past {Q off by 2 % is not within 1 % of 159.15} -body {
    set result [y11::reduce {*}[series_rc 1.02e3 1e-12 1e6] 1e6]
    near [dict get $result q] 159.15 0.01
} -result 0

test parallel-leak {1 MOhm across 1 pF at 1 MHz: C exact, series R 24.70 kOhm, Q 6.283} -body {
    set result [y11::reduce {*}[parallel_rc 1e6 1e-12 1e6] 1e6]
    list [near [dict get $result c] 1e-12 1e-9] [near [dict get $result r] 24704.5 1e-4] \
        [near [dict get $result q] 6.28319 1e-4]
} -result {1 1 1}

test capacitance-without-r {C comes from the imaginary part alone, whatever the real part} -body {
    list [y11::capacitance 0 [expr {2 * acos(-1) * 1e5 * 1e-11}] 1e5] \
        [y11::capacitance 1e-3 [expr {2 * acos(-1) * 1e5 * 1e-11}] 1e5]
} -result {1e-11 1e-11}

test inductive {an inductive admittance is said to be one, not a capacitance} -body {
    y11::capacitance 0 [expr {-1.0 / (2 * acos(-1) * 1e6 * 1e-6)}] 1e6
} -returnCodes error -match glob -result {y11: the admittance is inductive (L = 1e-06 H)*}

test r-zero {a bare capacitor has no series R: a failed measure} -body {
    y11::series 0 6.28e-6 1e5
} -returnCodes error -match glob -result {*series R is 0 Ohm, not positive: a failed measure}

test r-negative {a negative series R fails too} -body {
    y11::series -1e-9 6.28e-6 1e5
} -returnCodes error -match glob -result {*not positive: a failed measure}

test nan {a value ngspice gave as nan fails} -body {
    y11::series nan 6.28e-6 1e5
} -returnCodes error -result {y11: real is not a number: 'nan'}

test zero-frequency {a zero frequency fails} -body {
    y11::capacitance 0 1e-6 0
} -returnCodes error -result {y11: frequency must be positive, got 0}

test error-orders {the percent error is the same whichever way the pair differs} -body {
    list [format %.6f [y11::percent_error 10.2 10.0]] [format %.6f [y11::percent_error 9.8 10.0]]
} -result {2.000000 2.000000}

# NGSPICE LOGS
test log-read {values are read from a log as ngspice prints them} -body {
    y11::read_log [file join $cases run_log.txt] {freq ydut_re ydut_im}
} -result {freq 1.000000e+05 ydut_re 1.873745e-11 ydut_im 6.596211e-06}

test log-missing-name {a log without a value asked for fails} -body {
    y11::read_log [file join $cases run_log.txt] {ykit_re}
} -returnCodes error -match glob -result {*has no value of ykit_re}

test log-garbled {a garbled value fails} -body {
    y11::read_log [file join $cases garbled_log.txt] {ydut_re}
} -returnCodes error -match glob -result {*gives ydut_re as '6.59x-06', not a number}

test log-twice {a value printed twice fails} -body {
    y11::read_log [file join $cases twice_log.txt] {ydut_re}
} -returnCodes error -match glob -result {*prints ydut_re more than once}

test log-missing-file {a missing log fails} -body {
    y11::read_log [file join $cases none_log.txt] {freq}
} -returnCodes error -match glob -result {y11: no simulation log at *}

# POST SCRIPT
# Runs the post script on a case log copied to run.log in a folder of its own.
proc post {bench log} {
    global root env cases
    set dir [file join $root build tests post]
    file delete -force $dir
    file mkdir $dir
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $dir run.log]
    }
    set env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh [file join $root bench post.tcl] $bench 2>@1} output]
    unset env(SIGNOFF_DIR)
    list $status $output
}

test post-mimq {the post script prints series R and Q from a log} -body {
    post mimq run_log.txt
} -result {0 {r_series = 0.43065
q = 3.5203e+05}}

test post-mimchar-missing {mimchar on a log without the kit's admittance fails} -body {
    lindex [post mimchar run_log.txt] 0
} -result 1

test post-unknown {an unknown bench fails} -body {
    post nobench run_log.txt
} -match glob -result {1 {bench/post.tcl: no bench named 'nobench'*}}

test post-no-log {a run that left no log fails} -body {
    lindex [post mimq ""] 0
} -result 1

# RESCHAR
# Admittances of 3-4-5 form give exact series R by hand: Y = 4e-5 + j3e-5 is
# 16 kOhm, Y scaled by 1.01 is 15.8416 kOhm (1 % low), and the B arm is 32.16 kOhm
# or 31.84 kOhm, 0.5 % above or below twice the A arm.
test post-reschar-hand {a 2:1 run against the hand values, with the B arm 0.5 % high} -body {
    post reschar reschar_high_log.txt
} -result {0 {r_rb_kohm = 16
r_kit_kohm = 15.8416
r_error = 1
ratio_error = 0.5}}

test post-reschar-low {the B arm 0.5 % low reads the same ratio error} -body {
    post reschar reschar_low_log.txt
} -result {0 {r_rb_kohm = 16
r_kit_kohm = 15.8416
r_error = 1
ratio_error = 0.5}}

test post-reschar-garbled {a garbled admittance fails the run} -body {
    post reschar reschar_garbled_log.txt
} -match glob -result {1 {*gives yb_re as '1.99004x7512e-05', not a number*}}

test post-reschar-no-nr {a run that did not print nr fails} -body {
    post reschar reschar_no_nr_log.txt
} -match glob -result {1 {*has no value of nr*}}

# Instance lines, nr and kit segment counts of a ratio deck under build/bench.
proc ratio_deck {deck} {
    global root
    set handle [open [file join $root build bench $deck.sp]]
    set lines [split [read $handle] \n]
    close $handle
    list [lsearch -all -inline -regexp $lines {^xdut}] [lsearch -inline $lines {let nr = *}] \
        [llength [lsearch -all -regexp $lines {^xka}]] [llength [lsearch -all -regexp $lines {^xkb}]]
}

test reschar-deck-21 {the 2:1 deck drives res_ratio_21's arms, nr is 2, kit arms of 4 and 8 segments} -body {
    ratio_deck reschar_21
} -result {{{xduta 0 ref_a sense_a 0 res_ratio_21} {xdutb 0 ref_b sense_b 0 res_ratio_21}} {let nr = 2 / 1} 4 8}

cleanupTests
