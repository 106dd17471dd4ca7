package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check balance.tcl]
set cases [file join $root tests cases balance]
set fixtures [file join $root tests fixtures]

proc case {name} {
    global cases
    file join $cases $name.spice
}

proc figures {result} {
    set values [lmap key {ref_ff sense_ff difference_ff} {format %.4f [dict get $result $key]}]
    lappend values [dict get $result verdict]
}

# The command line as a user runs it: exit status and output.
proc run {args} {
    global root
    set status [catch {exec tclsh [file join $root check balance.tcl] {*}$args 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

# KNOWN ANSWERS
test balance-known {REF 11.5 fF with 3.0 of Cref's own, SENSE 7.75 fF: 0.75 fF} -body {
    set result [balance::measure [case known] [case cref]]
    list {*}[figures $result] [format %.4f [dict get $result cref_own_ff]]
} -result {11.5000 7.7500 0.7500 PASS 3.0000}

test balance-naming-upper {REF as a port in upper case and SENSE inside in lower case give the same} -body {
    figures [balance::measure [case upper] [case cref]]
} -result {11.5000 7.7500 0.7500 PASS}

test balance-coupling {REF-SENSE coupling counts once on each side; a capacitor within a net counts on neither} -body {
    set netlist [balance::read_netlist [case known]]
    list [format %.4f [balance::wiring $netlist ref]] [format %.4f [balance::wiring $netlist SENSE]] \
        [format %.4f [balance::wiring $netlist OUTP]]
} -result {11.5000 7.7500 10.0000}

test balance-cref-top {Cref's top plate is its first port, REF or TOP alike} -body {
    list [format %.4f [dict get [balance::measure [case known] [case cref_top]] cref_own_ff]] \
        [dict get [balance::measure [case known] [case cref_top]] cref_top]
} -result {3.0000 TOP}

test balance-net-of {a subnode's net is the part before the first '__', a bare net is itself} -body {
    lmap node {ref__a_123_456t7 SENSE__label2xt5 pre_p__label0xn40 OUTP net_0_545_n123_71__a_1_2t0} {
        balance::net_of $node
    }
} -result {ref SENSE pre_p OUTP net_0_545_n123_71}

test balance-suffix {values with a scale suffix read as SPICE reads them} -body {
    lmap text {3.5f 3.5F 2p 1e-15 7a 1meg} {balance::value $text}
} -result {3.5e-15 3.5e-15 2e-12 1e-15 7e-18 1000000.0}

# LIMIT, BOTH ORDERS
test balance-ref-past {REF heavier by 2.01 fF fails} -body {
    figures [balance::measure [case ref_past] [case cref]]
} -result {15.0100 10.0000 2.0100 FAIL}

test balance-ref-inside {REF heavier by 1.99 fF passes} -body {
    figures [balance::measure [case ref_inside] [case cref]]
} -result {14.9900 10.0000 1.9900 PASS}

test balance-ref-at {REF heavier by exactly 2 fF passes} -body {
    figures [balance::measure [case ref_at] [case cref]]
} -result {15.0000 10.0000 2.0000 PASS}

test balance-sense-past {SENSE heavier by 2.01 fF fails} -body {
    figures [balance::measure [case sense_past] [case cref]]
} -result {10.9900 10.0000 -2.0100 FAIL}

test balance-sense-inside {SENSE heavier by 1.99 fF passes} -body {
    figures [balance::measure [case sense_inside] [case cref]]
} -result {11.0100 10.0000 -1.9900 PASS}

# REAL EXCERPT
# Hand sums of the fixture's lines. INN: 5.20848 (to INP) + 7.78535 + 1.14639
# + 3.12065 + 6.46205 + 6.59153 and twelve small ones of 0.12188 in all,
# 30.43633 fF. INP: 5.20848 (to INN) + 10.1261 + 0.984365 + 6.40675 + 0.922953
# + 6.81085 and seven small ones of 0.03904, 30.49884 fF.
test balance-fixture {INN and INP of an excerpt of fe_amp's extraction agree with the hand sums within 0.1 %} -body {
    set result [balance::measure [file join $fixtures fe_amp_inputs.spice] "" INN INP]
    list [expr {abs([dict get $result ref_ff] / 30.43633 - 1) < 1e-3}] \
        [expr {abs([dict get $result sense_ff] / 30.49884 - 1) < 1e-3}] \
        [format %.4f [dict get $result difference_ff]]
} -result {1 1 -0.0625}

# COMMAND LINE
test balance-cli-pass {the command prints each figure of the ends and of the arms, then PASS, and exits 0} -body {
    run [case arms] [case cref]
} -match glob -result {0 {ref_ff = 6.0000 (REF in *arms.spice)
cref_own_ff = 3.0000 (REF in *cref.spice)
sense_ff = 3.0000 (SENSE in *arms.spice)
difference_ff = 0.0000 (REF less Cref's own, less SENSE)
PASS balance: |difference| 0.000 fF is within 2 fF
arm_node 1: A_1 = 4.0000 B_1 = 4.5000 difference_ff = 0.5000
arm_node 2: A_2 = 3.0000 B_2 = 2.0000 difference_ff = -1.0000
arms_ff = 7.0000 6.5000 (A, B: every node inside)
PASS arms: B less A is -0.500 fF in all and -1.000 fF at node 2, the worst, each within 2 fF
PASS}}

test balance-cli-fail {a difference of the ends past the limit exits 1 on FAIL} -body {
    lassign [run [case sense_past] [case cref]] status output
    list $status [lsearch -inline [split $output \n] "FAIL balance:*"] [lindex [split $output \n] end]
} -result {1 {FAIL balance: |difference| 2.010 fF is over 2 fF} FAIL}

test balance-cli-one-segment {arms of one segment each leave nothing inside to compare, which fails} -body {
    lassign [run [case known] [case cref]] status output
    list $status [lsearch -inline [split $output \n] "* arms:*"] [lindex [split $output \n] end]
} -match glob -result {1 {FAIL arms: *known.spice: neither arm has a node inside, each is one segment} FAIL}

test balance-cli-nocref {-nocref with named nets measures the two as they are} -body {
    run -ref INN -sense INP -nocref [file join $fixtures fe_amp_inputs.spice]
} -match glob -result {0 {ref_ff = 30.4363 (INN in *)
sense_ff = 30.4988 (INP in *)
difference_ff = -0.0625 (INN less INP, no Cref netlist)
PASS*}}

test balance-cli-count {one netlist without -nocref fails with the usage} -body {
    run [case known]
} -match glob -result {1 {FAIL balance: wrong number of files*usage:*}}

test balance-cli-option {an unknown option fails} -body {
    lindex [run -cref [case known] [case cref]] 0
} -result 1

# MISSING AND GARBLED INPUTS
test balance-missing {a missing netlist fails, bridge or Cref} -body {
    list [run [case absent] [case cref]] [lindex [run [case known] [case absent]] 0]
} -match glob -result {{1 {FAIL balance: no netlist at *absent.spice}} 1}

test balance-garbled-value {a capacitor value that does not parse fails} -body {
    run [case garbled_value] [case cref]
} -match glob -result {1 {FAIL balance: *garbled_value.spice line 3: '4.0e-15x' is not a capacitance}}

test balance-unknown-element {an element the measure does not read fails, since it could hide a capacitor} -body {
    run [case unknown_element] [case cref]
} -match glob -result {1 {FAIL balance: *unknown_element.spice line 5: line not understood: 'V1 REF VSS 1'}}

test balance-missing-node {a capacitor with one node fails} -body {
    run [case missing_node] [case cref]
} -match glob -result {1 {FAIL balance: *missing_node.spice line 4: a wiring capacitor needs two nodes and a value*}}

test balance-negative {a negative capacitor fails} -body {
    lindex [run [case negative] [case cref]] 0
} -result 1

test balance-no-ref {a netlist with no REF node fails, and REFX is not REF} -body {
    run [case no_ref] [case cref]
} -match glob -result {1 {FAIL balance: *no_ref.spice has no node of net REF}}

test balance-no-sense {a netlist with no SENSE node fails, and SENSED is not SENSE} -body {
    run [case no_sense] [case cref]
} -match glob -result {1 {FAIL balance: *no_sense.spice has no node of net SENSE}}

test balance-no-wiring {a net with no capacitor off it fails rather than reading zero} -body {
    run [case ref_bare] [case cref]
} -match glob -result {1 {FAIL balance: *ref_bare.spice has no wiring capacitor from net REF to another net}}

test balance-no-capacitance {a netlist extracted without capacitance fails} -body {
    run [case no_capacitance] [case cref]
} -match glob -result {1 {FAIL balance: *no_capacitance.spice has no wiring capacitor (Cw)*}}

test balance-cref-no-subckt {a Cref netlist with no subcircuit line fails} -body {
    run [case known] [case cref_no_subckt]
} -match glob -result {1 {FAIL balance: *has no .subckt line with ports*}}

test balance-same-net {the same net on both sides fails} -body {
    lindex [run -sense ref [case known] [case cref]] 0
} -result 1

# ARM NODES
proc table {name} {
    global cases
    file join $cases $name.txt
}

proc arm_figures {arms} {
    list [format %.4f [dict get $arms total]] [lindex [dict get $arms worst] 0] \
        [format %.4f [lindex [dict get $arms worst] 1]] [dict get $arms verdict]
}

test balance-arms-walk {the arms are walked from REF and SENSE to EXC through kit resistors, dummies passed over} -body {
    set netlist [balance::read_netlist [case arms]]
    list [balance::arm_nets $netlist EXC REF] [balance::arm_nets $netlist EXC SENSE]
} -result {{net_1_2 net_3_4} {net_5_6 net_7_8}}

test balance-arms-known {hand sums of arms.spice: A_1 4.0, A_2 3.0, B_1 4.5 and B_2 2.0 fF} -body {
    lmap row [balance::arm_table [balance::read_netlist [case arms]]] {
        list [lindex $row 0] [format %.4f [lindex $row 1]]
    }
} -result {{A_1 4.0000} {A_2 3.0000} {B_1 4.5000} {B_2 2.0000}}

test balance-arms-total-past-b {B heavier by 2.01 fF over the arm fails, each node within} -body {
    arm_figures [balance::judge_arms [balance::read_table [table arms_total_past_b]]]
} -result {2.0100 2 1.0100 FAIL}

test balance-arms-total-past-a {A heavier by 2.01 fF over the arm fails; the worst node is the first here} -body {
    arm_figures [balance::judge_arms [balance::read_table [table arms_total_past_a]]]
} -result {-2.0100 1 -1.0100 FAIL}

test balance-arms-total-at {exactly 2 fF over the arm passes} -body {
    arm_figures [balance::judge_arms [balance::read_table [table arms_total_at]]]
} -result {2.0000 1 1.0000 PASS}

test balance-arms-node-past-b {one node B heavier by 2.01 fF fails though the sums agree} -body {
    arm_figures [balance::judge_arms [balance::read_table [table arms_node_past_b]]]
} -result {0.0000 1 2.0100 FAIL}

test balance-arms-node-past-a {one node A heavier by 2.01 fF fails though the sums agree} -body {
    arm_figures [balance::judge_arms [balance::read_table [table arms_node_past_a]]]
} -result {0.0000 1 -2.0100 FAIL}

test balance-arms-node-inside {nodes 1.99 fF apart pass, whatever the order of the lines} -body {
    arm_figures [balance::judge_arms [balance::read_table [table arms_node_inside]]]
} -result {0.0000 1 1.9900 PASS}

test balance-arms-6bb343e {the arms of 6bb343e, every SENSE join on the outer track, fail} -body {
    set arms [balance::judge_arms [balance::read_table [table arms_6bb343e]]]
    list [llength [dict get $arms pairs]] {*}[arm_figures $arms]
} -result {19 7.3298 11 0.4701 FAIL}

test balance-arms-cli-table {-arms judges a table and exits 1 on FAIL} -body {
    lassign [run -arms [table arms_6bb343e]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {FAIL arms: B less A is 7.330 fF in all and 0.470 fF at node 11, the worst, against 2 fF each}}

test balance-arms-cli-write {-table writes a table that -arms reads back} -body {
    lassign [run -table [case arms]] status output
    list $status $output
} -result {0 {A_1 4.0000
A_2 3.0000
B_1 4.5000
B_2 2.0000}}

test balance-arms-missing {a node with no mirror node fails} -body {
    run -arms [table arms_missing]
} -result {1 {FAIL balance: arm node A_2 has no mirror node B_2}}

test balance-arms-garbled {a table line without a number fails} -body {
    run -arms [table arms_garbled]
} -match glob -result {1 {FAIL balance: *arms_garbled.txt line 3: a node and its capacitance in fF are needed: 'A_2 one'}}

test balance-arms-twice {a node given twice fails} -body {
    run -arms [table arms_twice]
} -result {1 {FAIL balance: arm node A_1 is given twice}}

test balance-arms-no-table {a missing table fails} -body {
    run -arms [table absent]
} -match glob -result {1 {FAIL balance: no arm table at *absent.txt}}

test balance-arms-open {an arm cut in the extraction fails} -body {
    lassign [run [case arms_open] [case cref]] status output
    list $status [lsearch -inline [split $output \n] "* arms:*"]
} -match glob -result {1 {FAIL arms: *arms_open.spice: the arm from SENSE stops at net net_9_9 before it reaches EXC}}

test balance-arms-branch {an arm that branches fails} -body {
    lassign [run [case arms_branch] [case cref]] status output
    list $status [lsearch -inline [split $output \n] "* arms:*"]
} -match glob -result {1 {FAIL arms: *arms_branch.spice: the arm from SENSE branches at net net_5_6 into 2 segments}}

test balance-arms-short {a node of one arm missing from the other in the extraction fails} -body {
    lassign [run [case arms_short] [case cref]] status output
    list $status [lsearch -inline [split $output \n] "* arms:*"]
} -result {1 {FAIL arms: arm node A_2 has no mirror node B_2}}

test balance-arms-garbled-extraction {a resistor line without its body node fails the whole measure} -body {
    run [case arms_garbled] [case cref]
} -match glob -result {1 {FAIL balance: *arms_garbled.spice line 4: a resistor needs two ends and a body:*}}

cleanupTests
