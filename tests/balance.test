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
test balance-cli-pass {the command prints each figure and PASS, and exits 0} -body {
    run [case known] [case cref]
} -match glob -result {0 {ref_ff = 11.5000 (REF in *known.spice)
cref_own_ff = 3.0000 (REF in *cref.spice)
sense_ff = 7.7500 (SENSE in *known.spice)
difference_ff = 0.7500 (REF less Cref's own, less SENSE)
PASS balance: |difference| 0.750 fF is within 2 fF}}

test balance-cli-fail {a difference past the limit exits 1 on FAIL} -body {
    lassign [run [case sense_past] [case cref]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {FAIL balance: |difference| 2.010 fF is over 2 fF}}

test balance-cli-nocref {-nocref with named nets measures the two as they are} -body {
    run -ref INN -sense INP -nocref [file join $fixtures fe_amp_inputs.spice]
} -match glob -result {0 {ref_ff = 30.4363 (INN in *)
sense_ff = 30.4988 (INP in *)
difference_ff = -0.0625 (INN less INP, no Cref netlist)
PASS*}}

test balance-cli-count {one netlist without -nocref fails with the usage} -body {
    run [case known]
} -match glob -result {1 {FAIL balance: wrong number of netlists*usage:*}}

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

cleanupTests
