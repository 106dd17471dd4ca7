package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root check measures.tcl]
set cases [file join $root tests cases measures]

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

# PROJECTION
test projection-exact {a phasor equal to the hand value is 0 %} -body {
    measures::projection_error {0.3 -0.4} {0.3 -0.4}
} -result 0.0

test projection-inverted {an inverted output reads 200 %} -body {
    measures::projection_error {-0.3 0.4} {0.3 -0.4}
} -result 200.0

test projection-rotated {a rotation of 31 degrees shows as 1 - cos(31 degrees)} -body {
    format %.3f [measures::projection_error [polar 1 31] [polar 1 0]]
} -result 14.283

test projection-past-limit {an in-phase output 20.01 % high reads just past 20 %} -body {
    format %.2f [measures::projection_error [polar 1.2001 60] [polar 1 60]]
} -result 20.01

test projection-zero-hand {a zero hand phasor fails} -body {
    measures::projection_error {1 0} {0 0}
} -returnCodes error -result {measures: the hand phasor is zero}

test projection-garbled {a value that is not a number fails} -body {
    measures::projection_error {nan 0} {1 0}
} -returnCodes error -result {measures: measured real is not a number: 'nan'}

# PHASE STEP
test step-below {179.5 degrees stays 179.5} -body {
    format %.2f [numbers::phase_step [polar 1 179.5] [polar 2 0]]
} -result 179.50

test step-above {180.5 degrees stays 180.5 and does not wrap to -179.5} -body {
    format %.2f [numbers::phase_step [polar 1 180.5] [polar 2 0]]
} -result 180.50

test step-orders {the pair the other way round gives 360 less, near 180 still} -body {
    list [format %.2f [numbers::phase_step [polar 2 0] [polar 1 180.5]]] \
        [format %.2f [numbers::phase_step [polar 2 0] [polar 1 179.5]]]
} -result {179.50 180.50}

test step-straddle {phasors on either side of the axis, 175.39 and -4.08 degrees} -body {
    format %.2f [numbers::phase_step [polar 18.34 175.39] [polar 18.52 -4.08]]
} -result 179.47

# PHASOR
test phasor-parts {an ac run's real and imaginary parts in that order} -body {
    measures::phasor -1.805e-02 2.982e-03
} -result {-1.805e-02 2.982e-03}

test phasor-garbled {a part that is not a number fails} -body {
    measures::phasor -1.805e-02 2.98x2e-03
} -returnCodes error -result {measures: imaginary is not a number: '2.98x2e-03'}

# NULL POINT
# Outputs k*(s - s0) at s = +d and -d for a known null s0, with k complex
proc bridge_outputs {k s0 d} {
    list [numbers::scale $k [expr {$d - $s0}]] [numbers::scale $k [expr {-$d - $s0}]]
}

test null-centred {outputs equal and opposite put the null at Cref} -body {
    measures::null_point 10.0 {-0.018 0.003} {0.018 -0.003} 0.01
} -result 10.0

test null-shifted {a null at +0.2 % of Cref reads 10.02 pF} -body {
    lassign [bridge_outputs {-0.9 0.3} 0.002 0.01] plus minus
    format %.6f [measures::null_point 10.0 $plus $minus 0.01]
} -result 10.020000

test null-orders {the outputs the other way round put the null on the other side} -body {
    lassign [bridge_outputs {-0.9 0.3} 0.002 0.01] plus minus
    list [format %.6f [measures::null_point 10.0 $plus $minus 0.01]] \
        [format %.6f [measures::null_point 10.0 $minus $plus 0.01]]
} -result {10.020000 9.980000}

test null-quadrature {a residual at right angles to the slope leaves the null in place} -body {
    lassign [bridge_outputs {-0.9 0.3} 0.0 0.01] plus minus
    set residual [numbers::multiply {0 0.001} {-0.9 0.3}]
    format %.6f [measures::null_point 10.0 [numbers::add $plus $residual] [numbers::add $minus $residual] 0.01]
} -result 10.000000

test null-flat {equal outputs at +d and -d fail} -body {
    measures::null_point 10.0 {0.01 0.002} {0.01 0.002} 0.01
} -returnCodes error -result {measures: the outputs at +d and -d are equal, so there is no null}

test null-cref-zero {a probe that reads no capacitance fails} -body {
    measures::null_point 0 {-0.018 0.003} {0.018 -0.003} 0.01
} -returnCodes error -result {measures: cref is not positive: 0}

test null-garbled {an output part that is not a number fails} -body {
    measures::null_point 10.0 {-0.018 nan} {0.018 -0.003} 0.01
} -returnCodes error -result {measures: plus is not a number: 'nan'}

# RESIDUAL AT THE NULL
# By hand: plus 1 + 0.02j and minus -1 + 0.02j leave 0.02j at the null, at right
# angles to the slope, and |plus| is 1.0002, so 1.9996 % of it.
test residual-quadrature {a quadrature part of 0.02 against outputs of 1 reads 1.9996 %} -body {
    format %.4f [measures::null_residual {1 0.02} {-1 0.02}]
} -result 1.9996

test residual-orders {the outputs the other way round leave the same residual} -body {
    list [format %.4f [measures::null_residual {1 0.02} {-1 0.02}]] \
        [format %.4f [measures::null_residual {-1 0.02} {1 0.02}]]
} -result {1.9996 1.9996}

test residual-in-phase {a null moved in phase along the slope leaves nothing} -body {
    format %.6f [measures::null_residual {1.1 0} {-0.9 0}]
} -result 0.000000

test residual-bridge {on a rotated bridge output the residual is what was added at right angles} -body {
    lassign [bridge_outputs {-0.9 0.3} 0.002 0.01] plus minus
    set residual [numbers::multiply {0 0.001} {-0.9 0.3}]
    set plus [numbers::add $plus $residual]
    set minus [numbers::add $minus $residual]
    expr {abs([measures::null_residual $plus $minus] - 100 * 0.001 * hypot(-0.9, 0.3) / [numbers::magnitude $plus]) < 1e-9}
} -result 1

test residual-flat {equal outputs at +d and -d fail} -body {
    measures::null_residual {0.01 0.002} {0.01 0.002}
} -returnCodes error -result {measures: the outputs at +d and -d are equal, so there is no null}

test residual-garbled {an output part that is not a number fails} -body {
    measures::null_residual {1 nan} {-1 0}
} -returnCodes error -result {measures: plus is not a number: 'nan'}

# RATIO
test ratio-past-limits {ratios just outside 0.9 and 1.1 are reported as they are} -body {
    list [measures::ratio 0.899 1.0] [measures::ratio 1.101 1.0]
} -result {0.899 1.101}

test ratio-zero-op {an operating point of zero fails} -body {
    measures::ratio 0.9 0
} -returnCodes error -result {measures: the operating-point value is not positive: 0}

test ratio-garbled {a garbled value fails} -body {
    measures::ratio 0.9x 1.0
} -returnCodes error -result {measures: after is not a number: '0.9x'}

# POST SCRIPTS
proc post {script log {corner tt} {mode ""}} {
    global root cases env
    set dir [file join $root build tests post_measures]
    file delete -force $dir
    file mkdir $dir
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $dir run.log]
    }
    set env(SIGNOFF_DIR) $dir
    if {$corner ne ""} {
        set env(SIGNOFF_CORNER) $corner
    }
    set status [catch {exec tclsh [file join $root bench $script] {*}$mode 2>@1} output]
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    list $status $output
}

test imbalance-post {a run at tt gives the null, its errors and a step near 180 degrees} -body {
    post imbalance_post.tcl imbalance_tt_log.txt
} -match glob -result {0 {null_pf = 9.99989*error = 0.7617*error = 0.76*flip = 179.47*}}

test imbalance-post-no-probe {a run that prints no probed Cref fails} -body {
    post imbalance_post.tcl imbalance_noprobe_log.txt
} -match glob -result {1 *has no value of cref_pf*}

test imbalance-post-garbled {a garbled value fails the run} -body {
    lindex [post imbalance_post.tcl imbalance_garbled_log.txt] 0
} -result 1

test imbalance-post-missing {a run without a log fails} -body {
    lindex [post imbalance_post.tcl ""] 0
} -result 1

test imbalance-post-corner {a run without its corner fails} -body {
    post imbalance_post.tcl imbalance_tt_log.txt ""
} -match glob -result {1 *SIGNOFF_CORNER is not set*}

test imbalance-post-pad {the pad run at tt gives the null shift per pF and a step near 180 degrees} -body {
    post imbalance_post.tcl imbalance_pad_tt_log.txt tt pad
} -match glob -result {0 {null_shift_per_pf = 9.6*error = 0.56*error = 0.58*flip = 179.53*}}

test imbalance-post-pad-absent {a plain run's log lacks the pad's third bridge and fails in pad mode} -body {
    post imbalance_post.tcl imbalance_tt_log.txt tt pad
} -match glob -result {1 *has no value of null_re*}

test imbalance-post-offset {the offset run at tt gives both offsets' errors and steps, unequal at 5 mV} -body {
    post imbalance_post.tcl imbalance_offset_tt_log.txt tt offset
} -match glob -result {0 {*error = 0.27*error = 4.43*flip = 177.04*error = 4.40*error = 0.24*flip = 181.9*}}

test imbalance-post-mode {a mode that the post does not know fails} -body {
    post imbalance_post.tcl imbalance_tt_log.txt tt pads
} -match glob -result {1 *no mode 'pads'*}

# By hand: 0.829/0.92198 = 0.89915 and 1.0143/0.92198 = 1.10013.
test startup-post {every ramp's ratio in the log's order, then the start from the off state} -body {
    post startup_post.tcl startup_log.txt
} -result {0 {ramp_10u = 1
tail_ratio = 1
ramp_100u = 1
tail_ratio = 1
ramp_1m = 0.89915
tail_ratio = 0.89915
ramp_10m = 1.1001
tail_ratio = 1.1001
from_off = 1
tail_ratio = 1}}

test startup-post-off {an operating point that stays off reads as a ratio near zero} -body {
    post startup_post.tcl startup_off_log.txt
} -result {0 {ramp_10u = 1
tail_ratio = 1
ramp_10m = 0.0002
tail_ratio = 0.0002
from_off = 0.0002
tail_ratio = 0.0002}}

# Under mismatch each instance has its own operating point: 0.829 against its
# own 0.829 is 1, where against the first instance's 0.92198 it would be 0.89915.
test startup-post-own {each ramp is read against its own instance's operating point} -body {
    post startup_post.tcl startup_own_log.txt
} -result {0 {ramp_10u = 1
tail_ratio = 1
ramp_1m = 1
tail_ratio = 1
from_off = 1
tail_ratio = 1}}

test startup-post-no-own {a ramp without its own operating point fails} -body {
    post startup_post.tcl startup_noop_log.txt
} -match glob -result {1 {*has no value of op_1m*}}

test startup-post-missing {a log without the operating points fails} -body {
    lindex [post startup_post.tcl imbalance_tt_log.txt] 0
} -result 1

test startup-post-no-off {a log without the start from the off state fails} -body {
    post startup_post.tcl startup_nooff_log.txt
} -match glob -result {1 {*has no value of end_off*}}

test startup-post-no-ramp {a log with no ramp's end value fails} -body {
    post startup_post.tcl startup_noramp_log.txt
} -match glob -result {1 {*has no ramp's end value*}}

test startup-post-garbled {a ramp's end value that is not a number fails} -body {
    post startup_post.tcl startup_garbled_log.txt
} -match glob -result {1 {bench/startup_post.tcl: measures: after is not a number: 'nan'*}}

# DECKS ON STAND-INS
# The benches' own control blocks run on stand-ins for fe_amp with values known by
# hand; the stand-ins are ideal and serve these tests only.
proc deck_control {name} {
    global root
    set handle [open [file join $root build bench $name.sp]]
    set text [read $handle]
    close $handle
    return [string range $text [string first .control $text] end]
}

proc run_stand_in {name body} {
    global root
    set dir [file join $root build tests stand_in]
    file mkdir $dir
    set path [file join $dir $name.sp]
    set handle [open [file join $root build bench $name.sp]]
    set text [read $handle]
    close $handle
    set netlist [string range $text 0 [expr {[string first .control $text] - 1}]]
    set handle [open $path w]
    puts $handle "$netlist\n.param vdd=3.3\n.options num_threads=1\n$body\n[deck_control $name]"
    close $handle
    exec ngspice -b $path 2>@1
}

test f3db-single-pole {the ac deck's bandwidth of a single 100 kHz pole, gain 10 then 1} -body {
    # 1 kOhm and 1.5915 nF plus the deck's 10 pF: f = 1/(2*pi*1k*1.6015n) = 99.38 kHz
    set output [run_stand_in ac {
.subckt fe_amp inp inn outp outn vdd vss
e1 pre_p 0 inp 0 10
e2 pre_n 0 inn 0 10
r1 pre_p outp 1k
c1 outp 0 1.5915n
r2 pre_n outn 1k
c2 outn 0 1.5915n
.ends}]
    regexp {preamp_gain\s*=\s*(\S+)} $output -> gain
    regexp {f3db = (\S+)} $output -> f3db
    list [format %.3f $gain] [expr {abs($f3db - 0.09938) < 0.0005}]
} -result {10.000 1}

test noise-referral {the noise deck refers a 1 kOhm source resistance to the input: sqrt(4kT*1k) = 4.07 nV/rtHz} -body {
    set output [run_stand_in noise {
.subckt fe_amp inp inn outp outn vdd vss
r1 inp x 1k
e1 outp 0 x inn 40
r2 outn 0 1
.ends}]
    regexp {vn_100k = (\S+)} $output -> noise
    format %.2f $noise
} -result 4.07

test imbalance-probe {the imbalance deck centres its sensor on the probed Cref, 10.109 pF, and finds the null there} -body {
    # fe_cref stands for the array with 109 fF of wiring; the bridge holds the
    # same cell, and the amplifier is an ideal gain of 40
    set output [run_stand_in imbalance {
.subckt fe_cref top vss
c1 top vss 10.109p
.ends
.subckt bridge_fe exc sense outp outn vdd vss
r1 exc ref 159k
r2 exc sense 159k
xc ref vss fe_cref
e1 outp 0 sense ref 20
e2 outn 0 ref sense 20
.ends}]
    set log [file join $root build tests stand_in imbalance.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    lassign [post imbalance_post.tcl $log] status text
    regexp {cref_pf = (\S+)} $output -> cref
    regexp {null_pf = (\S+)} $text -> null
    regexp {output_plus_mv = (\S+).*output_minus_mv = (\S+)} $text -> plus minus
    # a sensor centred on 10 pF instead would give outputs 20 times apart
    list $status [format %.3f $cref] [expr {abs($null - 10.109) < 0.001}] [expr {abs($plus / $minus - 1) < 0.02}]
} -result {0 10.109 1 1}

cleanupTests
