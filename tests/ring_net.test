package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check ring_net.tcl]
set cases [file join $root tests cases ring_net]

test ring-net-joined {three segments merged into the port pass} -body {
    lindex [ring_net::check [file join $cases joined.ext] VSS] 0
} -result PASS

test ring-net-reversed {the same merges written port first pass} -body {
    lindex [ring_net::check [file join $cases reversed.ext] VSS] 0
} -result PASS

test ring-net-loose {a segment left off the port net fails and is named} -body {
    join [ring_net::check [file join $cases loose.ext] VSS]
} -match glob -result {FAIL *1 of 3 segments are off VSS: seg_2}

test ring-net-wrong-port {the port asked for is not the ring's} -body {
    lindex [ring_net::check [file join $cases joined.ext] VDD] 0
} -result FAIL

test ring-net-no-port {an extraction without a port fails} -body {
    join [ring_net::check [file join $cases noport.ext] VSS]
} -match glob -result {FAIL *no port named VSS}

test ring-net-garbled {a line that is not understood fails} -body {
    join [ring_net::check [file join $cases garbled.ext] VSS]
} -match glob -result {FAIL *line not understood*}

test ring-net-empty {an extraction with no segment fails} -body {
    join [ring_net::check [file join $cases empty.ext] VSS]
} -match glob -result {FAIL *no ring segment placed}

test ring-net-missing {a missing file fails} -body {
    join [ring_net::check [file join $cases none.ext] VSS]
} -match glob -result {FAIL *no extraction file}

test ring-net-built {the built rings pass through make check-rings} -body {
    set status [catch {exec make -s check-rings 2>@1} output]
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 PASS}

cleanupTests
