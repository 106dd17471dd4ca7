package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# The first sh block of the README's section "Using the library", as written there.
proc readme_example {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set section [lsearch -exact $lines "## Using the library"]
    if {$section < 0} {
        error "$path: no section 'Using the library'"
    }
    set next [lsearch -regexp -start [expr {$section + 1}] $lines {^## }]
    set start [lsearch -exact -start $section $lines "```sh"]
    if {$start < 0 || ($next >= 0 && $start > $next)} {
        error "$path: no sh block in 'Using the library'"
    }
    set end [lsearch -exact -start [expr {$start + 1}] $lines "```"]
    if {$end < 0} {
        error "$path: the sh block in 'Using the library' is not closed"
    }
    return [join [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] \n]
}

# RUN
# The example runs in a scratch folder of its own, as a user would run it in theirs.
set work [file join $root build tests readme_example]
file delete -force $work
file mkdir $work
set example [readme_example [file join $root README.md]]
set handle [open [file join $work example.sh] w]
puts $handle $example
close $handle

set env(DOGWOOD) $root
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set here [pwd]
cd $work
set started [clock milliseconds]
set output [exec bash -c {bash example.sh 2>&1; echo "exit $?"}]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
cd $here
set lines [split [string trim $output] \n]
set status [lindex [lindex $lines end] 1]
set lines [lrange $lines 0 end-1]
set handle [open [file join $work output.txt] w]
puts $handle "$output\nrun time $seconds s"
close $handle

test readme-example-block {the README holds the example, with each of its steps} -body {
    lmap step {dogwood::diffpair_abba dogwood::netlist_of check/mag.sh {signoff run}} {
        expr {[string first $step $example] >= 0}
    }
} -result {1 1 1 1}

test readme-example-layout {the pair is drawn into the folder} -body {
    set handle [open [file join $work my_pair.mag]]
    set text [read $handle]
    close $handle
    list [lindex [split $text \n] 0] [regexp -all -line {^use nfet5_finger } $text]
} -result {magic 6}

test readme-example-netlist {the schematic is written with the pair's ports and six fingers} -body {
    set handle [open [file join $work my_pair.spice]]
    set netlist [split [string trim [read $handle]] \n]
    close $handle
    list [lindex $netlist 0] [llength [lsearch -all -glob $netlist X*]] [lindex $netlist end]
} -result {{.subckt my_pair VIP VIN OUTN OUTP TAIL VSS} 6 {.ends my_pair}}

test readme-example-checker {the layout checker passes every rule on the pair} -body {
    set verdicts [lmap line [lsearch -all -inline -regexp $lines {^(PASS|FAIL) \S+ my_pair: }] {
        lrange $line 0 1
    }]
    list $verdicts [lsearch -exact $lines PASS] [lsearch -exact $lines FAIL]
} -match glob -result {{{PASS rings} {PASS shields} {PASS rows} {PASS centroids}} [0-9]* -1}

test readme-example-signoff {signoff's last line is SIGNOFF PASS} -body {
    list $status [lindex $lines end]
} -match glob -result {0 {SIGNOFF PASS my_pair*}}

cleanupTests
