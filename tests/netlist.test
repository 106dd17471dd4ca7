package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwood

proc devices {text} {
    lsearch -all -inline -regexp [split $text \n] {^X}
}

# PFET PAIR
set pair {name pair_p4 kind p fingers 4 rows 1 sources common}

test netlist-ports {subcircuit ports in layout label order} -body {
    lindex [split [dogwood::diffpair_netlist $pair] \n] 0
} -result {.subckt pair_p4 INP INN OUTN OUTP TAIL VDD}

test netlist-count {four fingers a side and two dummies} -body {
    llength [devices [dogwood::diffpair_netlist $pair]]
} -result 10

test netlist-sizes {every finger is the leaf's thick-oxide pfet, W 10 um, L 1 um} -body {
    set sizes {}
    foreach line [devices [dogwood::diffpair_netlist $pair]] {
        lappend sizes [lrange $line 5 end]
    }
    lsort -unique $sizes
} -result {{sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1}}

test netlist-input-a {fingers A take INP and drive OUTN from TAIL} -body {
    lsort -unique [lmap line [devices [dogwood::diffpair_netlist $pair]] {
        if {![string match XA* $line]} continue
        lrange $line 1 4
    }]
} -result {{OUTN INP TAIL VDD}}

test netlist-dummies {dummies have every terminal on the body net} -body {
    lmap line [devices [dogwood::diffpair_netlist $pair]] {
        if {![string match XD* $line]} continue
        lrange $line 1 4
    }
} -result {{VDD VDD VDD VDD} {VDD VDD VDD VDD}}

test netlist-no-m {no device carries m=} -body {
    regexp {\sm=} [dogwood::diffpair_netlist $pair]
} -result 0

test netlist-split-nfet {split sources of an nfet pair over two rows} -body {
    set text [dogwood::diffpair_netlist {name p kind n fingers 1 rows 2 sources split}]
    list [lindex [split $text \n] 0] [llength [devices $text]]
} -result {{.subckt p INP INN OUTN OUTP TAILA TAILB VSS} 8}

test netlist-renamed-port {a port role can be renamed} -body {
    lindex [split [dogwood::diffpair_netlist {name p kind p ports {gate_a VIP gate_b VIN}}] \n] 0
} -result {.subckt p VIP VIN OUTN OUTP TAIL VDD}

# KIT AND PARAMETERS
test netlist-wrong-kit {a kit the leaves are not drawn for is refused} -body {
    dogwood::diffpair_netlist $pair nokit
} -returnCodes error -result {netlist: kit 'nokit' is not one the leaves are drawn for (sky130A)}

test netlist-ring-wrong-kit {the same for a ring} -body {
    dogwood::ring_netlist {name r kind ptap box {0 0 5 5}} nokit
} -returnCodes error -match glob -result {netlist: kit 'nokit'*}

test params-unknown {an unknown parameter is named} -body {
    dogwood::diffpair_check {name p finger 4}
} -returnCodes error -match glob -result {diffpair_abba: unknown parameter 'finger' (parameters: name, kind, fingers, *)}

test params-garbled-fingers {a finger count that is not a number is named} -body {
    dogwood::diffpair_check {name p fingers four}
} -returnCodes error -result {diffpair_abba: fingers must be a whole number of at least 1, got 'four'}

test params-zero-fingers {a zero finger count is refused with its name} -body {
    dogwood::diffpair_check {name p fingers 0}
} -returnCodes error -result {diffpair_abba: fingers must be a whole number of at least 1, got '0'}

test params-garbled-rows {a row count of 1.5 is named} -body {
    dogwood::diffpair_check {name p rows 1.5}
} -returnCodes error -result {diffpair_abba: rows must be a whole number of at least 1, got '1.5'}

test params-missing-name {a pair without a name is refused} -body {
    dogwood::diffpair_check {kind p}
} -returnCodes error -result {diffpair_abba: name is required}

test params-odd-list {a parameter list of odd length is refused} -body {
    dogwood::diffpair_check {name p kind}
} -returnCodes error -match glob -result {diffpair_abba: parameters must be name value pairs*}

test params-bad-sources {sources other than common or split} -body {
    dogwood::diffpair_check {name p sources shared}
} -returnCodes error -result {diffpair_abba: sources must be one of common, split, got 'shared'}

test params-bad-port-role {a port role the pair does not have} -body {
    dogwood::diffpair_check {name p ports {gate_c X}}
} -returnCodes error -match glob -result {diffpair_abba: ports has an unknown role 'gate_c' (roles: gate_a, gate_b, *)}

test params-odd-finger-one-row {three fingers in one row, just past the centroid limit} -body {
    dogwood::diffpair_check {name p fingers 3 rows 1}
} -returnCodes error -match glob -result {*only over an even number of rows, got rows 1}

test leaf-netlist-unknown {a leaf that is not signed off alone} -body {
    dogwood::leaf_netlist pfet5_finger
} -returnCodes error -result {netlist: leaf 'pfet5_finger' is signed off inside its primitives only}

# LOAD ARRAYS OF THE FRONT END
source [file join [file dirname [file dirname [file normalize [info script]]]] design front_end.tcl]

test load-even {an even load is one chain a side} -body {
    front_end::load_array 10
} -result {units 10 parallel 1}

test load-odd {an odd load is two chains of twice its length a side} -body {
    list [front_end::load_array 1] [front_end::load_array 5]
} -result {{units 2 parallel 2} {units 10 parallel 2}}

test load-garbled {a load that is no whole number fails} -body {
    front_end::load_array 2.5
} -returnCodes error -match glob -result {front_end: *load segments*}

cleanupTests
