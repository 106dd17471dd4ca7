package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require flatten
set cases [file join $root tests cases flatten]

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc flat {name {top top}} {
    flatten::cell [read_case $name] $top
}

# FLATTENING
test flatten-known {two levels round kit devices: inner nets and names take the instance path} -body {
    lindex [flat hierarchy.spice] 1
} -result {{Xa_top_R1 {EXC a_top_MID a_top_VSUB} {sky130_fd_pr__res_high_po_1p41 l=33.3}} {Xa_top_R2 {a_top_MID a_HALF a_top_VSUB} {sky130_fd_pr__res_high_po_1p41 l=33.3}} {Xa_bottom_R1 {a_HALF a_bottom_MID a_bottom_VSUB} {sky130_fd_pr__res_high_po_1p41 l=33.3}} {Xa_bottom_R2 {a_bottom_MID SENSE a_bottom_VSUB} {sky130_fd_pr__res_high_po_1p41 l=33.3}} {Xa_C1 {SENSE VSS} {sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03}} {XD1 {VSS VSS VSS VSS} {sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2}}}

test flatten-ports {the top's ports are kept in order and spelling} -body {
    lindex [flat hierarchy.spice] 0
} -result {EXC SENSE VSS}

test flatten-lower-top {the top is found whatever the case it is asked in} -body {
    lindex [flat hierarchy.spice TOP] 0
} -result {EXC SENSE VSS}

test flatten-extracted {a flat extraction's wire resistors and capacitors keep their nodes and values} -body {
    flat extracted.spice
} -result {{A B VSS} {{X0 {A__a_1_1t0 B VSS__label2xt1 VSS} {sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2}} {R0 {A A__a_1_1t0} 12.5} {C0 {A VSS} 1.2f}}}

test flatten-ground {net 0 stays 0 inside an instance and at the top} -body {
    lindex [flat ground.spice] 1
} -result {{Ca_1 {A 0} 1p} {R1 {A 0} 1k}}

test flatten-no-top {a top the netlist does not define is refused} -body {
    flat hierarchy.spice bridge
} -returnCodes error -result {flatten: the netlist has no subcircuit bridge}

# READING
test flatten-element-x {an X line's model is the word before its first parameter} -body {
    flatten::element "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2"
} -result {XM1 {d g s b} {sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2}}

test flatten-element-garbled {an element of a kind that is not read is refused} -body {
    flat garbled_element.spice
} -returnCodes error -result {flatten: cannot read element 'Q1 A B VSUB npn'}

test flatten-card-garbled {a control card is refused} -body {
    flat garbled_card.spice
} -returnCodes error -result {flatten: line 1 is a card that is not read: .param w=5}

test flatten-no-nets {an X line with a model and no nets is refused} -body {
    flat no_nets.spice
} -returnCodes error -result {flatten: 'XR1 sky130_fd_pr__res_high_po_1p41 l=33.3' names no subcircuit and no nets}

test flatten-stray-word {a word after an X line's first parameter is refused} -body {
    flat stray_word.spice
} -returnCodes error -result {flatten: 'XR1 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3 extra' has a word among its parameters}

test flatten-short {a resistor without its value is refused} -body {
    flat short_element.spice
} -returnCodes error -result {flatten: 'R1 A B' is short of a node or a value}

test flatten-parameter-node {a resistor with a parameter in place of a node is refused} -body {
    flat parameter_node.spice
} -returnCodes error -result {flatten: 'R1 A r=1k 5' has a parameter where a node should be}

test flatten-continued {a continuation line is refused} -body {
    flat continued.spice
} -returnCodes error -result {flatten: line 3 continues a line, which is not read: + l=33.3}

test flatten-continued-first {a continuation line that opens the netlist is refused} -body {
    flat continued_first.spice
} -returnCodes error -result {flatten: line 1 continues a line, which is not read: + l=33.3}

test flatten-nested {a subcircuit opened inside another is refused} -body {
    flat nested.spice
} -returnCodes error -result {flatten: line 2 opens leaf inside top}

test flatten-unclosed {a subcircuit that is never closed is refused} -body {
    flat unclosed.spice
} -returnCodes error -result {flatten: subcircuit top is never closed}

test flatten-stray-ends {an .ends outside a subcircuit is refused} -body {
    flat stray_ends.spice
} -returnCodes error -result {flatten: line 4 closes no subcircuit}

test flatten-outside {an element outside any subcircuit is refused} -body {
    flat outside.spice
} -returnCodes error -result {flatten: line 1 is an element outside any subcircuit: XR0 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3}

test flatten-no-name {a .subckt line with no name is refused} -body {
    flat no_name.spice
} -returnCodes error -result {flatten: line 1 opens a subcircuit with no name}

test flatten-twice {a subcircuit defined twice, in another case, is refused} -body {
    flat twice.spice
} -returnCodes error -result {flatten: subcircuit LEAF is defined twice}

test flatten-subckt-parameters {parameters on a .subckt line are refused} -body {
    flat subckt_parameters.spice
} -returnCodes error -result {flatten: subcircuit leaf has parameters, which are not read}

test flatten-ports-twice {two ports that differ only in case are refused} -body {
    flat ports_twice.spice
} -returnCodes error -result {flatten: subcircuit leaf has ports A and a, one net to ngspice}

# INSTANCES
test flatten-port-count {an instance with one net more than its subcircuit has ports is refused} -body {
    flat port_count.spice
} -returnCodes error -result {flatten: Xone in top gives 3 nets to leaf of 2 ports}

test flatten-port-count-short {an instance with one net fewer than its subcircuit has ports is refused} -body {
    flat port_count_short.spice
} -returnCodes error -result {flatten: Xone in top gives 1 nets to leaf of 2 ports}

test flatten-not-instance {an element other than an X line that names a subcircuit is refused} -body {
    flat not_instance.spice
} -returnCodes error -result {flatten: R1 in top names subcircuit leaf but is no X instance}

test flatten-instance-parameters {parameters on an instance of a subcircuit are refused} -body {
    flat instance_parameters.spice
} -returnCodes error -result {flatten: Xa in top gives parameters to leaf, which are not read}

test flatten-recursive {a subcircuit placed inside itself is refused} -body {
    flat recursive.spice
} -returnCodes error -result {flatten: Xinner in leaf places top inside itself}

# NAMES THAT FOLD TO ONE
test flatten-device-clash {two devices whose flat names differ only in case are refused} -body {
    flat case_clash.spice
} -returnCodes error -result {flatten: flattening top gives device XA_R1 twice}

test flatten-device-clash-reversed {the same with the top's own device first} -body {
    flat case_clash_reversed.spice
} -returnCodes error -result {flatten: flattening top gives device Xa_R1 twice}

test flatten-net-clash {an inner net whose flat name is a net of the top already is refused} -body {
    flat net_clash.spice
} -returnCodes error -result {flatten: flat net a_MID is both MID under 'a_' and a_mid under ''}

test flatten-net-clash-reversed {the same with the inner net reached first} -body {
    flat net_clash_reversed.spice
} -returnCodes error -result {flatten: flat net a_mid is both a_mid under '' and MID under 'a_'}

test flatten-net-case {two nets of one subcircuit that differ only in case are refused} -body {
    flat net_case.spice
} -returnCodes error -result {flatten: flat net a_mid is both mid under 'a_' and MID under 'a_'}

test flatten-port-case {a net that differs from a port only in case is refused} -body {
    flat port_case.spice
} -returnCodes error -result {flatten: net b of leaf differs from its port B only in case}

cleanupTests
