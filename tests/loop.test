package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root bench loop.tcl]
source [file join $root design loop_hand.tcl]
source [file join $root check loop_gain.tcl]

namespace eval loop_test {
    variable root $::root
    variable cases [file join $root tests cases loop]
    variable work [file join $root build tests loop]
    variable design [front_end::load]
    # the cases predate the cascodes, so MN1 drains straight into PG there
    variable plain [dict remove $design cascode]

    proc read_case {name} {
        variable cases
        set handle [open [file join $cases $name]]
        set text [read $handle]
        close $handle
        return $text
    }

    # Elements of an opened loop that touch RET, as {name nets}.
    proc on_ret {name {design ""}} {
        if {$design eq ""} {
            set design $loop_test::plain
        }
        lassign [loop::flatten [read_case $name] fe_amp] ports elements
        lassign [loop::open_loop $ports $elements $design] ports elements
        set result [list [lrange $ports end-1 end]]
        foreach item $elements {
            if {"RET" in [lindex $item 1]} {
                lappend result [lrange $item 0 1]
            }
        }
        return $result
    }

    # BREAKING THE LOOP
    test break-schematic {MN1's PG terminal moves to RET either way round; MS1 stays on PG} -body {
        on_ret mirror_schematic.spice
    } -result {{PG RET} {Xmirror_1_1 {RET NG VSS VSS}} {Xmirror_1_2 {VSS NG RET VSS}}}

    test break-extracted {on an extraction the fingers are found by the net of each piece} -body {
        on_ret mirror_extracted.spice
    } -result {{pg RET} {X0 {RET ng__a_5_5t2 VSS__label7xt1 VSS__label7xt2}} {X1 {VSS__label7xt3 ng__a_5_5t4 RET VSS__label7xt2}}}

    test break-flat-names {inner nets of a subcircuit take the instance path} -body {
        lassign [loop::flatten [read_case mirror_schematic.spice] fe_amp] ports elements
        lsearch -inline -all -index 0 $elements Xrs_*
    } -result {{Xrs_R1 {VDD rs_MID VSS} {sky130_fd_pr__res_high_po_1p41 l=33.3}} {Xrs_R2 {rs_MID X VSS} {sky130_fd_pr__res_high_po_1p41 l=33.3}}}

    test break-count {a design with another MN1 finger count fails rather than opening part of the loop} -body {
        set altered $plain
        dict set altered bias mn1 4
        on_ret mirror_schematic.spice $altered
    } -returnCodes error -result {loop: found 2 nfet fingers with the gate on NG and a diffusion on PG, the design has 4 in MN1}

    test break-no-pg {a netlist whose PG has no node left once MN1 is off it fails} -body {
        lassign [loop::flatten [read_case mirror_extracted.spice] fe_amp] ports elements
        set kept [lsearch -all -inline -not -regexp $elements {^(X[2-5]|Rw|C)}]
        loop::open_loop $ports $kept $plain
    } -returnCodes error -result {loop: no element is left on PG itself once MN1 is taken off it}

    test break-cascoded {with the cascodes, MC1's PG terminal moves to RET and MN1 stays on N1} -body {
        on_ret cascoded_schematic.spice $design
    } -result {{PG RET} {Xmc1_M_1 {RET VCN N1 VSS}}}

    test break-cascoded-count {a cascoded netlist read with another MC1 count fails naming MC1} -body {
        set altered $design
        dict set altered cascode mc1 2
        on_ret cascoded_schematic.spice $altered
    } -returnCodes error -result {loop: found 1 nfet fingers with the gate on VCN and a diffusion on PG, the design has 2 in MC1}

    test break-garbled {an element the reader does not know fails} -body {
        loop::flatten ".subckt fe_amp VDD VSS\nQ1 a b c npn\n.ends fe_amp\n" fe_amp
    } -returnCodes error -result {flatten: cannot read element 'Q1 a b c npn'}

    test break-missing {a netlist that is not there fails} -body {
        loop::loop_netlist [file join $work nokit.spice] $design
    } -returnCodes error -match glob -result {loop: no netlist at */nokit.spice}

    test deck-hold {the deck holds MN1's drain at PG and reads its current} -body {
        set text [loop::deck tt net.spice sweep.dat]
        list [regexp -line {^ehold held 0 pg 0 1$} $text] [regexp -line {^vreturn held ret 0$} $text] \
            [regexp -line {^binject pg 0 i = 1e-12 \* pow\(10, v\(decade\)\)$} $text] \
            [regexp -line {^dc vdecade 0 6.3 0.1$} $text] [regexp -line {^\.options num_threads=1$} $text]
    } -result {1 1 1 1 1}

    test deck-points {the sweep runs 10 points a decade from 1 pA to 2 uA} -body {
        list [loop::points] [format %.3g [expr {1e-12 * 10 ** 6.3}]]
    } -result {64 2e-06}

    # HAND GAIN
    test hand-round {K = 4, g = 1 and RB*I2 = n*UT give T = 4/e} -body {
        # I2 = 1 uA with RB = 50 kOhm and n*UT = 50 mV, so I = e*I2/4
        set current [expr {exp(1) * 1e-6 / 4}]
        format %.6f [loop_hand::gain 4 1 $current 5e4 2 0.025]
    } -result [format %.6f [expr {4 / exp(1)}]]

    test hand-low-current {at a vanishing current T tends to K*g} -body {
        format %.4f [loop_hand::gain 4 1.2 1e-15 1.4e5 1.8 0.026]
    } -result 4.8000

    test hand-garbled {a slope factor that is not a number fails} -body {
        loop_hand::gain 4 1.2 1e-8 1.4e5 n/a 0.026
    } -returnCodes error -result {loop_hand: n is not a number: 'n/a'}

    test hand-zero-current {a current of zero fails} -body {
        loop_hand::gain 4 1.2 0 1.4e5 1.8 0.026
    } -returnCodes error -result {loop_hand: I must be positive, got 0}

    test drain-missing {a node file that is not there fails} -body {
        loop_hand::drain_level [file join $work nokit.nodes] 10e-9
    } -returnCodes error -match glob -result {loop_hand: no node file at */nokit.nodes}

    test drain-no-point {a current that the sweep did not run fails rather than taking a neighbour} -body {
        loop_hand::drain_level [file join $cases sweep.nodes] 20e-9
    } -returnCodes error -match glob -result {loop_hand: */sweep.nodes has no point at 20e-9 A}

    test drain-level {the drain level is NG at the current asked} -body {
        loop_hand::drain_level [file join $cases sweep.nodes] 10e-9
    } -result 0.637

    # HAND AGAINST NGSPICE AT TT
    # The schematic without its start-up, from the fault patch on a copy.
    set loop::folder $work
    set copy [loop::patched_copy [file join $root tests faults startup_removed.patch] [file join $work removed]]
    cd $copy
    exec tclsh design/netlist.tcl
    cd $root
    loop::sweep [file join $copy build spice fe_amp.spice] removed tt
    set points [loop_gain::read_sweep [file join $work removed_tt.dat]]
    set probe 10e-9
    set simulated [loop_gain::gain_at $points $probe]
    set drain [loop_hand::drain_level [file join $work removed_tt.nodes] $probe]

    test removed-netlist {the copy's schematic has no start-up devices} -body {
        set handle [open [file join $copy build spice fe_amp.spice]]
        set text [read $handle]
        close $handle
        regexp -nocase {fe_ms1|fe_ms2|fe_rs} $text
    } -result 0

    test tt-hand-10n {T at 10 nA at tt on the schematic is within 25 % of the hand value} -body {
        set hand [dict get [loop_hand::at tt $probe $drain] gain]
        set ratio [expr {$simulated / $hand}]
        expr {abs($ratio - 1) <= 0.25 ? "within" : [format "%.2f times the hand value" $ratio]}
    } -result within
}

cleanupTests
