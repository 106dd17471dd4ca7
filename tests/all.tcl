package require tcltest 2

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
file mkdir build/tests
set transcript [file join build tests transcript.txt]
file delete $transcript

set misses [dict create]
set handle [open [file join $here misses.txt]]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $handle

tcltest::configure -testdir $here -file *.test -singleproc 1 \
    -verbose {pass skip error} -outfile $transcript -errfile $transcript
tcltest::runAllTests
flush [tcltest::outputChannel]
flush [tcltest::errorChannel]

set handle [open $transcript]
set text [read $handle]
close $handle
puts $text

set passed {}
set failed {}
foreach line [split $text \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
        lappend passed $name
    } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
        lappend failed $name
    }
}
if {[regexp {Test files exiting with errors:} $text] || [regexp {Error:|error sourcing} $text]} {
    puts "a test file stopped with an error"
    lappend failed test-file-error
}

set passed [lsort -unique $passed]
set failed [lsort -unique $failed]
set counted_pass 0
set counted_fail 0
foreach name $passed {
    if {[dict exists $misses $name]} {
        puts "listed miss now passes, take it off tests/misses.txt: $name"
        incr counted_fail
    } else {
        incr counted_pass
    }
}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "failed: $name"
        incr counted_fail
    }
}
foreach name [dict keys $misses] {
    if {$name ni $passed && $name ni $failed} {
        puts "listed miss not found among the tests: $name"
        incr counted_fail
    }
}
if {$counted_pass == 0} {
    puts "no test ran"
    incr counted_fail
}
puts "$counted_pass passed, $counted_fail failed"
exit [expr {$counted_fail > 0}]
