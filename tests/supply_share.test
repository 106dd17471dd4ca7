package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set supply_cases [file join $root tests cases supply_share]
source [file join $root study supply share.tcl]

proc supply_netlist {name} {
    share::read_netlist [file join $::supply_cases $name]
}

# Lines taken out of the netlist and lines put in, in order.
proc supply_changes {before after} {
    set removed {}
    set added {}
    foreach line $before {
        if {$line ni $after} {
            lappend removed $line
        }
    }
    foreach line $after {
        if {$line ni $before} {
            lappend added $line
        }
    }
    list $removed $added
}

proc supply_held {net} {
    lassign [share::hold [supply_netlist small.spice] $net] lines devices
    list {*}[supply_changes [supply_netlist small.spice] $lines] $devices
}

proc supply_figures {bias device conveyed} {
    dict create bias_ua $bias device_pg_ua $device conveyed_pg_ua $conveyed
}

proc supply_log {name} {
    share::read_log [file join $::supply_cases $name] [share::names [dict create PG {}]]
}

proc supply_row {bias gain second} {
    dict create bias_ua $bias pre_gain $gain second_gain $second supply_ua 100
}

# HOLDS
test supply-share-hold-mn1 {MN1's drain leaves PG for PG_held at NG's level, and PG is drawn the same current} -body {
    supply_held PG
} -result {{{Xfe_nmos_mirror NG PG PT VSS fe_nmos_mirror}} {{Xfe_nmos_mirror NG PG_held PT VSS fe_nmos_mirror} {Bhold_PG hold_PG VSS V=v(NG)-v(VSS)} {Vhold_PG hold_PG PG_held 0} {Fconvey_PG PG convey_PG Vhold_PG 1} {Vconvey_PG convey_PG VSS 0}} {{Xfe_nmos_mirror X1_1 sky130_fd_pr__nfet_g5v0d10v5 1}}}

test supply-share-hold-mn3 {MN3's drain leaves PT for PT_held at NG's level} -body {
    supply_held PT
} -result {{{Xfe_nmos_mirror NG PG PT VSS fe_nmos_mirror}} {{Xfe_nmos_mirror NG PG PT_held VSS fe_nmos_mirror} {Bhold_PT hold_PT VSS V=v(NG)-v(VSS)} {Vhold_PT hold_PT PT_held 0} {Fconvey_PT PT convey_PT Vhold_PT 1} {Vconvey_PT convey_PT VSS 0}} {{Xfe_nmos_mirror X2_1 sky130_fd_pr__nfet_g5v0d10v5 1} {Xfe_nmos_mirror X2_2 sky130_fd_pr__nfet_g5v0d10v5 1}}}

test supply-share-hold-mp2 {MP2's drain leaves NG for NG_held, at MP1's source-drain voltage below S2} -body {
    supply_held NG
} -result {{{Xfe_mp2 PG NG S2 fe_mp2}} {{Xfe_mp2 PG NG_held S2 fe_mp2} {Bhold_NG hold_NG VSS V=v(S2)-v(VDD)+v(PG)-v(VSS)} {Vhold_NG hold_NG NG_held 0} {Fconvey_NG NG convey_NG Vhold_NG 1} {Vconvey_NG convey_NG VSS 0}} {{Xfe_mp2 XM_1 sky130_fd_pr__pfet_g5v0d10v5 -1} {Xfe_mp2 XM_2 sky130_fd_pr__pfet_g5v0d10v5 -1} {Xfe_mp2 XM_3 sky130_fd_pr__pfet_g5v0d10v5 -1} {Xfe_mp2 XM_4 sky130_fd_pr__pfet_g5v0d10v5 -1}}}

test supply-share-hold-tail {the preamplifier tail leaves TAIL for TAIL_held at PT's level} -body {
    supply_held TAIL
} -result {{{Xfe_tail_mirror PT TAIL T2A T2B VDD fe_tail_mirror}} {{Xfe_tail_mirror PT TAIL_held T2A T2B VDD fe_tail_mirror} {Bhold_TAIL hold_TAIL VSS V=v(PT)-v(VSS)} {Vhold_TAIL hold_TAIL TAIL_held 0} {Fconvey_TAIL TAIL convey_TAIL Vhold_TAIL 1} {Vconvey_TAIL convey_TAIL VSS 0}} {{Xfe_tail_mirror X1_1 sky130_fd_pr__pfet_g5v0d10v5 -1}}}

test supply-share-hold-second-tails {the second stage's tails leave T2A and T2B, both at PT's level} -body {
    lassign [share::case_netlist [supply_netlist small.spice] second_tails] lines devices finger
    list {*}[supply_changes [supply_netlist small.spice] $lines] [dict keys $devices] $finger
} -result {{{Xfe_tail_mirror PT TAIL T2A T2B VDD fe_tail_mirror} {Xfe_pre_pair INP INN PRE_N PRE_P TAIL VDD fe_pre_pair}} {{Xfe_tail_mirror PT TAIL T2A_held T2B_held VDD fe_tail_mirror} {Xfe_pre_pair INP INN PRE_N PRE_P TAIL_pair VDD fe_pre_pair} {Vsense_tail TAIL TAIL_pair 0} {Bhold_T2A hold_T2A VSS V=v(PT)-v(VSS)} {Vhold_T2A hold_T2A T2A_held 0} {Fconvey_T2A T2A convey_T2A Vhold_T2A 1} {Vconvey_T2A convey_T2A VSS 0} {Bhold_T2B hold_T2B VSS V=v(PT)-v(VSS)} {Vhold_T2B hold_T2B T2B_held 0} {Fconvey_T2B T2B convey_T2B Vhold_T2B 1} {Vconvey_T2B convey_T2B VSS 0}} {T2A T2B} {XA_1 sky130_fd_pr__pfet_g5v0d10v5 -1}}

test supply-share-none {with nothing held only the tail's 0 V source goes in} -body {
    lassign [share::case_netlist [supply_netlist small.spice] none] lines devices
    list {*}[supply_changes [supply_netlist small.spice] $lines] $devices
} -result {{{Xfe_pre_pair INP INN PRE_N PRE_P TAIL VDD fe_pre_pair}} {{Xfe_pre_pair INP INN PRE_N PRE_P TAIL_pair VDD fe_pre_pair} {Vsense_tail TAIL TAIL_pair 0}} {}}

test supply-share-all {all held: both nfet mirror outputs on one instance, and six conveying sources} -body {
    lassign [share::case_netlist [supply_netlist small.spice] all] lines devices
    lassign [supply_changes [supply_netlist small.spice] $lines] removed added
    list [lsearch -inline $added Xfe_nmos_mirror*] [llength [lsearch -all $added Fconvey_*]] [dict keys $devices]
} -result {{Xfe_nmos_mirror NG PG_held PT_held VSS fe_nmos_mirror} 6 {PG PT NG TAIL T2A T2B}}

test supply-share-no-instance {a netlist without MP2 fails} -body {
    share::hold [supply_netlist no_mp2.spice] NG
} -returnCodes error -result {share: fe_amp has no instance Xfe_mp2}

test supply-share-wrong-net {an instance with another net on the port fails} -body {
    share::hold [supply_netlist wrong_net.spice] PG
} -returnCodes error -result {share: Xfe_nmos_mirror has X on port PG, not PG}

test supply-share-gate-port {a port that also drives a gate inside its subcircuit fails} -body {
    share::hold [supply_netlist gate_port.spice] NG
} -returnCodes error -result {share: port NG of fe_mp2 is on XM_1 other than as a transistor's drain}

test supply-share-no-netlist {a netlist that is not there fails} -body {
    share::read_netlist [file join $supply_cases nokit.spice]
} -returnCodes error -match glob -result {share: no netlist at */nokit.spice}

test supply-share-continuation {a continued line is read as one} -body {
    file mkdir [file join $root build tests]
    set path [file join $root build tests supply_share_continued.spice]
    set handle [open $path w]
    puts $handle ".subckt fe_amp A B\nXfe_mp2 PG\n+ NG S2 fe_mp2\n.ends fe_amp"
    close $handle
    share::read_netlist $path
} -result {{.subckt fe_amp A B} {Xfe_mp2 PG  NG S2 fe_mp2} {.ends fe_amp} {}}

# DECK
test supply-share-deck {the deck sets the study's supply and sums the held drains' currents} -body {
    lassign [share::case_netlist [supply_netlist small.spice] mn1] lines devices finger
    set deck [split [share::deck mn1 tt 3.6 share_mn1.spice $devices $finger] \n]
    list [lsearch -all -inline $deck {.param vdd=*}] [lsearch -all -inline $deck {*device_pg_ua*@m*}] \
        [lsearch -all -inline $deck {let pair_gmid*}]
} -result {{{.param vdd=3.6}} {{let device_pg_ua = device_pg_ua + @m.xamp.xfe_nmos_mirror.x1_1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6}} {{let pair_gmid = @m.xamp.xfe_pre_pair.xa_1.msky130_fd_pr__pfet_g5v0d10v5[gm] / @m.xamp.xfe_pre_pair.xa_1.msky130_fd_pr__pfet_g5v0d10v5[id]}}}

test supply-share-deck-pfet {a pfet's current is taken into its drain, so with the sign of conveyed} -body {
    lassign [share::case_netlist [supply_netlist small.spice] tail] lines devices finger
    lsearch -all -inline [split [share::deck tail tt 3.3 share_tail.spice $devices $finger] \n] {*device_tail_ua*@m*}
} -result {{let device_tail_ua = device_tail_ua - @m.xamp.xfe_tail_mirror.x1_1.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6}}

# LOGS
test supply-share-log {the figures of a run with MN1 held} -body {
    dict map {name value} [supply_log good_log.txt] {format %.4g $value}
} -result {bias_ua 11.46 supply_ua 161.6 tail_mv 910.6 pair_gmid 23.25 pair_vsb 1.891 pair_vsd 0.9535 device_pg_ua 0.5343 conveyed_pg_ua 0.5343 pre_gain 9.967 second_gain 4.016}

test supply-share-log-missing {a log without one figure fails} -body {
    supply_log missing_figure_log.txt
} -returnCodes error -match glob -result {share: */missing_figure_log.txt has no figure second_gain}

test supply-share-log-garbled {two figures run into one line fail} -body {
    supply_log garbled_log.txt
} -returnCodes error -match glob -result {share: */garbled_log.txt line 36, cannot read 'pre_gain = 9.9667609397e+00second_gain = 4.0162916990e+00'}

test supply-share-log-nan {a figure that is not a number fails} -body {
    supply_log nan_log.txt
} -returnCodes error -match glob -result {share: */nan_log.txt line 27, device_pg_ua is not a number: 'nan'}

test supply-share-log-error {an ngspice error fails the run} -body {
    supply_log error_log.txt
} -returnCodes error -match glob -result {share: */error_log.txt line 18, ngspice reported 'Error: no such vector xamp.pre_p'}

test supply-share-log-redefinition {a kit include shadowed by a file of the run folder fails} -body {
    supply_log redefinition_log.txt
} -returnCodes error -match glob -result {share: */redefinition_log.txt line 1, ngspice reported 'Warning: redefinition of .subckt fe_amp, ignored'}

test supply-share-log-unclosed {a log that stops inside its figures fails} -body {
    supply_log unclosed_log.txt
} -returnCodes error -match glob -result {share: */unclosed_log.txt ends inside FIGURES}

test supply-share-log-twice {a figure printed twice fails} -body {
    supply_log twice_log.txt
} -returnCodes error -match glob -result {share: */twice_log.txt line 24, bias_ua printed twice}

test supply-share-log-stray {a figure the run does not hold fails} -body {
    supply_log stray_log.txt
} -returnCodes error -match glob -result {share: */stray_log.txt line 24, 'device_pt_ua' is not a figure of this run}

test supply-share-log-none {a log that is not there fails} -body {
    supply_log nokit_log.txt
} -returnCodes error -match glob -result {share: no log at */nokit_log.txt}

# CONVEYED CURRENT
test supply-share-conveyed-inside {a conveyed current 0.099 % off the device's passes} -body {
    share::check_conveyed [supply_figures 10 0.5 0.500495] PG run
} -result {}

test supply-share-conveyed-past {a conveyed current 0.101 % over the device's fails} -body {
    share::check_conveyed [supply_figures 10 0.5 0.500505] PG run
} -returnCodes error -result {share: run, pg conveys 0.500505 uA, its held drain carries 0.5 uA}

test supply-share-conveyed-under {a conveyed current 0.101 % under the device's fails} -body {
    share::check_conveyed [supply_figures 10 0.5 0.499495] PG run
} -returnCodes error -result {share: run, pg conveys 0.499495 uA, its held drain carries 0.5 uA}

test supply-share-conveyed-sign {a current conveyed the wrong way fails} -body {
    share::check_conveyed [supply_figures 10 -0.5 0.5] PG run
} -returnCodes error -result {share: run, pg conveys 0.5 uA, its held drain carries -0.5 uA}

test supply-share-no-bias {a run with no bias current fails} -body {
    share::check_conveyed [supply_figures 0 0.5 0.5] PG run
} -returnCodes error -result {share: run, the bias current is 0 uA}

# TABLE
test supply-share-table {changes are against 3.3 V whatever order the runs come in} -body {
    set results [dict create none [dict create tt [dict create 3.6 [supply_row 12 11 4.2] 3.0 [supply_row 10 9 3.8] 3.3 [supply_row 11 10 4]]]]
    lrange [split [share::table $results none tt {3.6 3.0 3.3}] \n] 2 end
} -result {{| none | tt | 3.6 | 12.000 | +9.09 | 11.000 | +10.00 | 4.200 | +5.00 | 100.0 |} {| none | tt | 3.0 | 10.000 | -9.09 | 9.000 | -10.00 | 3.800 | -5.00 | 100.0 |} {| none | tt | 3.3 | 11.000 | +0.00 | 10.000 | +0.00 | 4.000 | +0.00 | 100.0 |}}

test supply-share-table-hole {a missing run fails rather than leave a hole} -body {
    set results [dict create none [dict create tt [dict create 3.3 [supply_row 11 10 4] 3.6 [supply_row 12 11 4.2]]]]
    share::table $results none tt {3.0 3.3 3.6}
} -returnCodes error -result {share: no run of none at tt, 3.0 V}

test supply-share-table-reference {a table without 3.3 V fails} -body {
    set results [dict create none [dict create tt [dict create 3.6 [supply_row 12 11 4.2]]]]
    share::table $results none tt 3.6
} -returnCodes error -result {share: no run at 3.3 V to refer the changes to}

test supply-share-script-fails {the script exits 1 with its message and writes no table} -setup {
    set folder [file join $root build tests supply_share_fails]
    file delete -force $folder
} -body {
    catch {exec tclsh [file join $root study supply share.tcl] \
        [file join $supply_cases no_mp2.spice] $folder 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0] \
        [file exists [file join $folder share.md]]
} -result {1 {study/supply/share.tcl: share: fe_amp has no instance Xfe_mp2} 0}

# ONE RUN
test supply-share-run {all held on the small netlist at tt: every held current reaches its net} -setup {
    set folder [file join $root build tests supply_share]
    file delete -force $folder
} -body {
    set figures [dict get [share::study [file join $supply_cases small.spice] $folder all tt 3.3] all tt 3.3]
    list [expr {[dict get $figures bias_ua] > 0}] [file exists [file join $folder share_all_tt_3.3.log]] \
        [format %.3f [expr {[dict get $figures conveyed_t2a_ua] / [dict get $figures conveyed_tail_ua]}]]
} -result {1 1 2.000}

cleanupTests
