package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check measures.tcl]
source [file join $root check y11.tcl]
source [file join $root design hand.tcl]
set cases [file join $root tests cases resolution]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc post {log {temperature 27}} {
    global root cases env
    set dir [file join $root build tests post_resolution]
    file delete -force $dir
    file mkdir $dir
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $dir run.log]
    }
    set env(SIGNOFF_DIR) $dir
    if {$temperature ne ""} {
        set env(SIGNOFF_TEMP) $temperature
    }
    set status [catch {exec tclsh [file join $root bench resolution_post.tcl] 2>@1} output]
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_TEMP)
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

# THERMAL LIMIT
# By hand at tt, 27 C, from 40 kit units (9.999392 pF): kT = 4.14402e-21 J,
# 4kT*Cref/w = 2.63800e-37 C2s, its root 5.13615e-19, times 2*sqrt(2) over
# 0.1 V gives 14.527 aF/rtHz.
test resolution-limit-hand {the limit at tt from the kit's Cref is 14.527 aF/rtHz within 0.2 %} -body {
    set cref [dict get [hand::bridge [hand::design] tt] cref]
    list [near $cref 9.999392e-12 1e-6] \
        [near [expr {1e18 * [measures::thermal_limit $cref 27 100e3 0.1]}] 14.527 0.002]
} -result {1 1}

test resolution-limit-rms {in rms terms the same limit is 2*sqrt(4kT*Cref/w) over 70.71 mV} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set rms [expr {2 * sqrt(4 * $kt * 10e-12 / (2 * acos(-1) * 100e3)) / (0.1 / sqrt(2))}]
    near [measures::thermal_limit 10e-12 27 100e3 0.1] $rms 1e-9
} -result 1

test resolution-limit-temperature {the limit follows sqrt(T): 125 C over 27 C} -body {
    format %.5f [expr {[measures::thermal_limit 10e-12 125 100e3 0.1] / [measures::thermal_limit 10e-12 27 100e3 0.1]}]
} -result [format %.5f [expr {sqrt(398.15 / 300.15)}]]

# The bench's own source, sensor step and control lines round an ideal bridge at
# x = 1 read by a noiseless gain of 40, with ideal 10 pF for Cref: the post
# script must find the resolution at the limit itself.
test resolution-ideal-bridge {the bench's deck and post on an ideal bridge at x = 1 give an excess of 1.000} -body {
    set handle [open [file join $root build bench resolution.sp]]
    set bench [split [read $handle] \n]
    close $handle
    set rb [format %.8g [expr {1.0 / (2 * acos(-1) * 100e3 * 10e-12)}]]
    set lines [list "ideal bridge at x = 1, noiseless gain of 40" "rr exc ref $rb" "rs exc sense $rb" \
        "cr ref 0 10p" "cs sense 0 10p" "ccref cref 0 10p" \
        "eoutp outp 0 sense ref 20" "eoutn outn 0 ref sense 20"]
    lappend lines {*}[lsearch -all -inline -regexp $bench {^(vexc|cstep|vcref) }]
    set first [lsearch -exact $bench .control]
    set last [lsearch -exact $bench .endc]
    if {$first < 0 || $last < $first} {
        error "resolution.test: the bench deck has no control section"
    }
    lappend lines {*}[lrange $bench $first $last] .end
    set dir [file join $root build tests post_resolution]
    file delete -force $dir
    file mkdir $dir
    set deck [file join $dir ideal.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    catch {exec ngspice -b $deck >[file join $dir run.log] 2>@1}
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_TEMP) 27
    set status [catch {exec tclsh [file join $root bench resolution_post.tcl] 2>@1} output]
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_TEMP)
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    list $status [llength [lsearch -all $lines {vexc *}]] [near [dict get $values resolution_excess] 1.0 0.002] \
        [near [dict get $values limit] 14.528 0.002] [expr {abs([dict get $values amplifier_share_pct]) < 0.4}]
} -result {0 1 1 1 1}

# REDUCTION
test resolution-known {2000 nV/rtHz over 0.13 uV/aF at 10 pF, 27 C: 15.385 against 14.528 aF/rtHz} -body {
    set result [measures::resolution 2000e-9 0.13e-6 10e-12 27 100e3 0.1]
    lmap key {resolution limit excess share} {format %.4f [dict get $result $key]}
} -result {15.3846 14.5277 1.0590 0.1083}

test resolution-past-limit {an excess just past 1.10 is reported as it is} -body {
    set limit [expr {1e18 * [measures::thermal_limit 10e-12 27 100e3 0.1]}]
    set result [measures::resolution [expr {1.101 * $limit * 0.13e-6}] 0.13e-6 10e-12 27 100e3 0.1]
    format %.4f [dict get $result excess]
} -result 1.1010

test resolution-zero-response {an output per aF of zero fails rather than dividing} -body {
    measures::resolution 2000e-9 0 10e-12 27 100e3 0.1
} -returnCodes error -result {measures: output per aF is not positive: 0}

test resolution-garbled {a noise density of nan fails} -body {
    measures::resolution nan 0.13e-6 10e-12 27 100e3 0.1
} -returnCodes error -result {measures: noise density is not a number: 'nan'}

test resolution-no-cref {a Cref of zero fails} -body {
    measures::thermal_limit 0 27 100e3 0.1
} -returnCodes error -result {measures: Cref is not positive: 0}

# POST SCRIPT
test resolution-post {a run's log gives the four figures} -body {
    post log.txt
} -result {0 {resolution = 15.38
limit = 14.53
resolution_excess = 1.059
amplifier_share_pct = 10.83}}

test resolution-post-garbled {a log with nan noise and zero response fails} -body {
    lindex [post garbled_log.txt] 0
} -result 1

test resolution-post-short {a log without the noise fails} -body {
    post short_log.txt
} -match glob -result {1 {*has no value of vn_nv}}

test resolution-post-missing {a run without a log fails} -body {
    lindex [post ""] 0
} -result 1

test resolution-post-temperature {a run without its temperature fails} -body {
    post log.txt ""
} -match glob -result {1 {*SIGNOFF_TEMP is not set}}

# DECK
test resolution-deck {the deck drives EXC at 0.1 V peak in rms, steps the sensor by 1 fF, and has Cref's 40 units twice} -body {
    set handle [open [file join $root build bench resolution.sp]]
    set text [read $handle]
    close $handle
    list [regexp -line {^vexc exc 0 dc 0 ac 0.07071068$} $text] \
        [regexp -line {^alter cstep = 1e-15$} $text] \
        [llength [regexp -all -inline -line {^x[sc][0-9]+ \S+ 0 sky130_fd_pr__cap_mim_m3_1 } $text]] \
        [regexp -line {^noise v\(outp, outn\) vexc lin 1 100e3 100e3$} $text]
} -result {1 1 80 1}

cleanupTests
