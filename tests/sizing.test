package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root design sizing.tcl]

proc row {a1 a2} {
    dict create a1 $a1 a2 $a2
}

# GAIN BAND
test miss-none {gains inside the band are no miss} -body {
    sizing::misses [dict create tt [row 10.49 4.19] ss_hot [row 9.51 3.81]]
} -result {}

test miss-preamp-high {a preamplifier gain just past 10.5 is a miss at its corner} -body {
    sizing::misses [dict create tt [row 10.0 4.0] ss_hot [row 10.51 4.0]]
} -result {{ss_hot a1 10.51}}

test miss-order {the same miss is found with the corners the other way round} -body {
    sizing::misses [dict create ss_hot [row 10.51 4.0] tt [row 10.0 4.0]]
} -result {{ss_hot a1 10.51}}

test miss-second-low {a second stage gain just under 3.8 is a miss} -body {
    sizing::misses [dict create ff_cold [row 10.0 3.79]]
} -result {{ff_cold a2 3.79}}

test miss-report {the report says a miss plainly} -body {
    set text [sizing::report [dict create tt [dict create idd 1 idd_hand 1 iref 1 iref_hand 1 \
        reference_slope 1 dibl 1 pre_id 1 pre_gmid 1 slope 1 \
        pre_ic 1 a1 10.6 a2 4 a2_fall 0 f3db_mhz 1 amp_noise 1 pre_noise 1 pre_noise_hand 1 \
        offset_3sigma_mv 1 cdm 1 ccm 1 pre_out 1 tail 1 out 1]]]
    lsearch -inline -all [split $text \n] MISS*
} -result {{MISS: a1 is 10.600 at tt, outside its budget}}

test miss-report-supply {the report says plainly when the supply current is far from its hand value} -body {
    set text [sizing::report [dict create tt [dict create idd 2 idd_hand 1 iref 1 iref_hand 1 \
        reference_slope 1 dibl 1 pre_id 1 pre_gmid 1 slope 1 \
        pre_ic 1 a1 10 a2 4 a2_fall 0 f3db_mhz 1 amp_noise 1 pre_noise 1 pre_noise_hand 1 \
        offset_3sigma_mv 1 cdm 1 ccm 1 pre_out 1 tail 1 out 1]]]
    lsearch -inline -all [split $text \n] MISS*
} -result {{MISS: the supply current is 2.00 times its hand value at tt}}

# KIT FILES
test kit-missing {a kit folder without its model files fails naming the file} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $root build tests nokit]
    set status [catch {corners::header tt} message]
    set env(PDK_ROOT) $saved
    list $status $message
} -match glob -result {1 {corners: no model file */build/tests/nokit/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice}}

test kit-garbled-mismatch {a model file without the mismatch value fails naming it} -body {
    set folder [file join $root build tests garbled sky130A libs.tech combined continuous]
    file mkdir $folder
    set handle [open [file join $folder models_global.spice] w]
    puts $handle "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = twelve"
    close $handle
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $root build tests garbled]
    set status [catch {sizing::mismatch sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5} message]
    set env(PDK_ROOT) $saved
    list $status $message
} -match glob -result {1 {sizing: */models_global.spice gives no value of sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5}}

test kit-corner-unknown {a corner the specification does not name} -body {
    corners::header nokit_corner
} -returnCodes error -result {corners: no corner named 'nokit_corner'}

test inversion-weak {gm/Id at the weak-inversion limit is an inversion coefficient of zero} -body {
    sizing::inversion [expr {1 / (1.5 * 0.025)}] 1.5 0.025
} -result 0.0

test inversion-past {gm/Id above the weak-inversion limit is an error, not a zero} -body {
    sizing::inversion [expr {1.01 / (1.5 * 0.025)}] 1.5 0.025
} -returnCodes error -match glob -result {sizing: gm*n*UT/Id is 1.0100, outside 0 to 1*}

test inversion-one {gm*n*UT/Id of 2/(1 + sqrt(5)) is an inversion coefficient of one} -body {
    format %.6f [sizing::inversion [expr {2 / (1 + sqrt(5)) / (1.5 * 0.025)}] 1.5 0.025]
} -result 1.000000

# SUPPLY CURRENT BY HAND
proc hand_design {} {
    dict create bias {mp1 4 mp2 16 rb 10 mn2 2 mn3 4 rs 100} tail {reference 2 preamp 2 second 4} \
        cascode {mbp 4 mb1 2 mbn 4}
}

test supply-hand-numbers {the bias equation by hand on round numbers} -body {
    set hand [sizing::supply_hand [hand_design] 2.0 0.025 1000.0 1.0 3.3]
    # Iref = 0.05*ln4/1e4, copy 2*Iref, tails 5 copies, the bias stacks Iref
    # and 2*Iref, RS 3.3/1e5
    set iref [expr {0.05 * log(4) / 1e4}]
    set idd [expr {(2 * $iref + 2 * $iref * 6 + 3 * $iref + 3.3e-5) * 1e6}]
    list [format %.6f [dict get $hand iref]] [expr {abs([dict get $hand idd] - $idd) < 1e-9}]
} -result {6.931472 1}

test supply-hand-dibl {a DIBL gain raises the reference as ln(K*g)} -body {
    set plain [dict get [sizing::supply_hand [hand_design] 2.0 0.025 1000.0 1.0 3.3] iref]
    set raised [dict get [sizing::supply_hand [hand_design] 2.0 0.025 1000.0 2.0 3.3] iref]
    format %.6f [expr {$raised / $plain}]
} -result [format %.6f [expr {log(8) / log(4)}]]

test supply-hand-garbled {a slope factor that is not a number fails} -body {
    sizing::supply_hand [hand_design] n/a 0.025 1000.0 1.0 3.3
} -returnCodes error -result {sizing: n must be a positive number, got 'n/a'}

test supply-hand-missing {a design file without RS fails naming it} -body {
    set design [hand_design]
    dict unset design bias rs
    sizing::supply_hand $design 2.0 0.025 1000.0 1.0 3.3
} -returnCodes error -result {front_end: design file has no bias rs}

test against-hand-inside {25 % off in either direction is still a match} -body {
    list [lindex [sizing::against_hand 125 100] 1] [lindex [sizing::against_hand 75 100] 1]
} -result {1 1}

test against-hand-past {just past 25 % off, either way, is a miss} -body {
    list [lindex [sizing::against_hand 125.1 100] 1] [lindex [sizing::against_hand 74.9 100] 1]
} -result {0 0}

test against-hand-double {a current twice or half its hand value is a miss} -body {
    list [lindex [sizing::against_hand 200 100] 1] [lindex [sizing::against_hand 100 200] 1]
} -result {0 0}

test against-hand-empty {an empty simulated current fails, it is not a zero} -body {
    sizing::against_hand "" 100
} -returnCodes error -result {sizing: a supply current must be a positive number, got ''}

# ONE CORNER IN NGSPICE
set tt [sizing::measure tt]

test tt-gains {both stages are in their band at tt} -body {
    sizing::misses [dict create tt $tt]
} -result {}

test tt-noise-hand {the hand noise of the preamplifier is within 10 % of ngspice's .noise} -body {
    set ratio [expr {[dict get $tt pre_noise_hand] / [dict get $tt pre_noise]}]
    expr {abs($ratio - 1) <= 0.10 ? "within" : [format "off by %.0f %%" [expr {100 * ($ratio - 1)}]]}
} -result within

test tt-supply-hand {the supply current at tt is within 25 % of the bias equation by hand} -body {
    lindex [sizing::against_hand [dict get $tt idd] [dict get $tt idd_hand]] 1
} -result 1

test tt-noise-preamp {the preamplifier makes nearly all the noise at the input} -body {
    expr {[dict get $tt pre_noise] / [dict get $tt amp_noise] > 0.95}
} -result 1

test tt-second-offset {50 mV at the second stage's input moves its gain by under 5 %} -body {
    expr {abs([dict get $tt a2_fall]) < 5}
} -result 1

cleanupTests
