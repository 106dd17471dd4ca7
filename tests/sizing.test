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
    set text [sizing::report [dict create tt [dict create idd 1 iref 1 pre_id 1 pre_gmid 1 slope 1 \
        pre_ic 1 a1 10.6 a2 4 a2_fall 0 f3db_mhz 1 amp_noise 1 pre_noise 1 pre_noise_hand 1 \
        offset_3sigma_mv 1 cdm 1 ccm 1 pre_out 1 tail 1 out 1]]]
    lindex [split $text \n] end
} -result {MISS: a1 is 10.600 at tt, outside its budget}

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

# ONE CORNER IN NGSPICE
set tt [sizing::measure tt]

test tt-gains {both stages are in their band at tt} -body {
    sizing::misses [dict create tt $tt]
} -result {}

test tt-noise-hand {the hand noise of the preamplifier is within 10 % of ngspice's .noise} -body {
    set ratio [expr {[dict get $tt pre_noise_hand] / [dict get $tt pre_noise]}]
    expr {abs($ratio - 1) <= 0.10 ? "within" : [format "off by %.0f %%" [expr {100 * ($ratio - 1)}]]}
} -result within

test tt-noise-preamp {the preamplifier makes nearly all the noise at the input} -body {
    expr {[dict get $tt pre_noise] / [dict get $tt amp_noise] > 0.95}
} -result 1

test tt-second-offset {50 mV at the second stage's input moves its gain by under 5 %} -body {
    expr {abs([dict get $tt a2_fall]) < 5}
} -result 1

cleanupTests
