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
test phasor-sign {integrals of 2*cos(wt + 30 degrees) over one period give 2 at 30 degrees} -body {
    set steps 10000
    set cosine 0.0
    set sine 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set wt [expr {2 * acos(-1) * ($k + 0.5) / $steps}]
        set v [expr {2 * cos($wt + acos(-1) / 6)}]
        set cosine [expr {$cosine + $v * cos($wt) * 2.0 / $steps}]
        set sine [expr {$sine + $v * sin($wt) * 2.0 / $steps}]
    }
    lmap value [measures::phasor $cosine $sine] {format %.4f $value}
} -result {1.7321 1.0000}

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
proc post {script log {corner tt}} {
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
    set status [catch {exec tclsh [file join $root bench $script] 2>@1} output]
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_CORNER)
    list $status $output
}

test imbalance-post {a run at tt gives its errors and a step near 180 degrees} -body {
    post imbalance_post.tcl imbalance_tt_log.txt
} -match glob -result {0 {*error = 0.2*error = 0.2*flip = 179.4*}}

test imbalance-post-garbled {a garbled value fails the run} -body {
    lindex [post imbalance_post.tcl imbalance_garbled_log.txt] 0
} -result 1

test imbalance-post-missing {a run without a log fails} -body {
    lindex [post imbalance_post.tcl ""] 0
} -result 1

test imbalance-post-corner {a run without its corner fails} -body {
    post imbalance_post.tcl imbalance_tt_log.txt ""
} -match glob -result {1 *SIGNOFF_CORNER is not set*}

test startup-post {both ramps' ratios, the second 10 % low} -body {
    post startup_post.tcl startup_log.txt
} -result {0 {tail_ratio = 1
tail_ratio = 0.89915}}

test startup-post-missing {a log without a value fails} -body {
    lindex [post startup_post.tcl imbalance_tt_log.txt] 0
} -result 1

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

cleanupTests
