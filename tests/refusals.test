package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dogwood

# Each refusal names the parameters as the caller gave them and the ports they
# bear on, never the placement tokens (A, B, R, 1, D).

test refusal-diffpair {odd fingers in one row name fingers, rows and both gates with their nets} -body {
    dogwood::diffpair_check {name p fingers 3 rows 1 ports {gate_a VIP gate_b VIN}}
} -returnCodes error -result {diffpair_abba: fingers 3 is odd, so gate_a (VIP) and gate_b (VIN) share a centroid only over an even number of rows, got rows 1}

test refusal-mirror {ratios {1 4}, fingers 3 over rows 2: the reference's 3 fingers, not the fingers given} -body {
    dogwood::mirror_check {name m ratios {1 4} fingers 3 rows 2}
} -returnCodes error -result {mirror_interdigitated: the finger count of the reference, 3 (ratio 1 times fingers 3), does not split evenly over rows 2}

test refusal-mirror-output {an output that does not split is named as the output} -body {
    dogwood::mirror_check {name m ratios {2 3} fingers 1 rows 2}
} -returnCodes error -result {mirror_interdigitated: the finger count of output 1 (out1), 3 (ratio 3 times fingers 1), does not split evenly over rows 2}

test refusal-res {two odd arms name the arms by their start ports, with p, q and units} -body {
    dogwood::res_check {name r ratio {3 1} units 1}
} -returnCodes error -result {res_ratio: ratio 3:1 with units 1 gives arms start_a and start_b odd segment counts, 1 (q times units) and 3 (p times units), and only one arm can take the centre of the row}

test refusal-mim {the top plate on the body net names both ports and the net} -body {
    dogwood::mim_check {name c rows 2 columns 2 ports {top VSS}}
} -returnCodes error -result {mim_array: ports puts top and body on one net, VSS, which shorts the array}

# The ring's parameters are checked before Magic is needed, so a name already
# saved in the folder is refused here without it.
test refusal-ring {a name that is already a .mag names the proc called and its name parameter} -setup {
    set folder [file join $root build tests refusals]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder taken.mag] w]
    set back [pwd]
    cd $folder
} -body {
    dogwood::guard_ring {name taken kind ptap box {0 0 5 5}}
} -cleanup {
    cd $back
} -returnCodes error -match glob -result {guard_ring: name taken is taken, taken.mag in */build/tests/refusals would be read in place of a new cell}

test refusal-row-taken {a finger cell's taken name names the proc called, not its helper} -setup {
    set folder [file join $root build tests refusals]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder taken.mag] w]
    set back [pwd]
    cd $folder
} -body {
    dogwood::device_row {name taken kind n fingers 2}
} -cleanup {
    cd $back
} -returnCodes error -match glob -result {device_row: name taken is taken, taken.mag in */build/tests/refusals would be read in place of a new cell}

test refusal-outdir-taken {a name saved in outdir but not here is refused before it is written over} -setup {
    set folder [file join $root build tests refusals]
    file delete -force $folder
    file mkdir [file join $folder out]
    close [open [file join $folder out taken.mag] w]
    set back [pwd]
    cd $folder
} -body {
    dogwood::guard_ring {name taken kind ptap box {0 0 5 5} outdir out}
} -cleanup {
    cd $back
} -returnCodes error -result {guard_ring: name taken is taken, out/taken.mag would be written over}

test refusal-pair-gate-drain {a gate and a drain of a pair on one net are refused, since their straps are never joined} -body {
    dogwood::diffpair_check {name p kind p fingers 2 ports {gate_a X drain_a X}}
} -returnCodes error -result {diffpair_abba: ports puts gate_a and drain_a on one net, X, and every role of a pair needs a net of its own}

test refusal-pair-source-body {a common source on the body net is refused} -body {
    dogwood::diffpair_check {name p kind n fingers 2 ports {source VSS}}
} -returnCodes error -result {diffpair_abba: ports puts source and body on one net, VSS, and every role of a pair needs a net of its own}

test refusal-pair-split-role {split sources named for a pair with a common source are refused} -body {
    dogwood::diffpair_check {name p kind p fingers 2 ports {source_a TA}}
} -returnCodes error -result {diffpair_abba: ports gives source_a, which a pair with common sources does not have}

test refusal-pair-common-role {a common source named for a pair with split sources is refused} -body {
    dogwood::diffpair_check {name p kind p fingers 2 sources split ports {source T}}
} -returnCodes error -result {diffpair_abba: ports gives source, which a pair with split sources does not have}

test refusal-pair-inside {a pair with every role on its own net is taken} -body {
    dict get [dogwood::diffpair_check {name p kind p fingers 2 sources split
        ports {gate_a VIP gate_b VIN source_a TA source_b TB}}] ports
} -result {gate_a VIP gate_b VIN drain_a OUTN drain_b OUTP source TAIL source_a TA source_b TB body VDD}

cleanupTests
