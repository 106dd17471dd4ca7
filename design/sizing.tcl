set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require dogwood
source [file join $here hand.tcl]

namespace eval sizing {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable frequency 100e3
    variable folder build/sizing
    variable bands {a1 {10 0.05} a2 {4 0.05}}   ;# gain and share of the plan's budget

    # NGSPICE
    proc simulate {name text} {
        variable folder
        file mkdir $folder
        set deck [file join $folder $name.sp]
        set handle [open $deck w]
        puts $handle $text
        close $handle
        if {[catch {exec ngspice -b $deck 2>@1} output]} {
            error "sizing: ngspice failed on $deck: [string range $output end-300 end]"
        }
        foreach line [split $output \n] {
            if {[regexp {^\s*Error} $line] || [regexp {fatal error} $line]} {
                error "sizing: ngspice reported '[string trim $line]' on $deck"
            }
        }
        return $output
    }

    proc values {text names} {
        set result [dict create]
        foreach name $names {
            if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]
                    || ![string is double -strict $value]} {
                error "sizing: ngspice printed no value of $name"
            }
            dict set result $name $value
        }
        return $result
    }

    # KIT MISMATCH
    proc mismatch {name} {
        set path [file join [corners::root] continuous models_global.spice]
        if {![file readable $path]} {
            error "sizing: no model file $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "sizing: $path gives no value of $name"
        }
        return $value
    }

    # DECKS
    proc amplifier_deck {corner} {
        return [join [list "fe_amp at $corner" [corners::header $corner] \
            ".include [file normalize [file join $sizing::folder fe_amp.spice]]" \
            "vdd vdd 0 {vdd}" "vdd2 vdd2 0 {vdd}" "vdd3 vdd3 0 {vdd}" \
            "vip inp 0 dc 0 ac 0.5" "vin inn 0 dc 0 ac -0.5" \
            "xamp inp inn outp outn vdd 0 fe_amp" "cp outp 0 10p" "cn outn 0 10p" \
            "vcp cinp 0 dc 0 ac 1" "vcn cinn 0 dc 0 ac 1" \
            "xcm cinp cinn coutp coutn vdd2 0 fe_amp" "cp2 coutp 0 10p" "cn2 coutn 0 10p" \
            "vop oinp 0 dc 2.5m ac 0.5" "von oinn 0 dc -2.5m ac -0.5" \
            "xoff oinp oinn ooutp ooutn vdd3 0 fe_amp" "cp3 ooutp 0 10p" "cn3 ooutn 0 10p" \
            ".control" "op" \
            "let idd = -i(vdd) * 1e6" \
            "let iref = @m.xamp.xfe_mp1.xm_1.msky130_fd_pr__pfet_g5v0d10v5\[id\] * 1e6 * [front_end::value [front_end::load] bias mp1]" \
            "let pre_id = @m.xamp.xfe_pre_pair.xa_1.msky130_fd_pr__pfet_g5v0d10v5\[id\] * 1e6" \
            "let pre_gm = @m.xamp.xfe_pre_pair.xa_1.msky130_fd_pr__pfet_g5v0d10v5\[gm\] * 1e6" \
            "let second_id = @m.xamp.xfe_second_pair.xa_1.msky130_fd_pr__pfet_g5v0d10v5\[id\] * 1e6" \
            "let second_gm = @m.xamp.xfe_second_pair.xa_1.msky130_fd_pr__pfet_g5v0d10v5\[gm\] * 1e6" \
            "let pre_out = v(xamp.pre_p)" "let tail = v(xamp.tail)" "let out = v(outp)" \
            "let mp2_drain = v(xamp.p2)" \
            "print idd iref pre_id pre_gm second_id second_gm pre_out tail out mp2_drain" \
            "ac dec 40 1k 100meg" \
            "let m1 = mag(v(xamp.pre_p) - v(xamp.pre_n))" "let m12 = mag(v(outp) - v(outn))" \
            "let m1off = mag(v(xoff.pre_p) - v(xoff.pre_n))" "let m12off = mag(v(ooutp) - v(ooutn))" \
            "meas ac a1 find m1 at=100k" "meas ac a12 find m12 at=100k" \
            "meas ac a1off find m1off at=100k" "meas ac a12off find m12off at=100k" \
            "let a2 = a12 / a1" "let a2off = a12off / a1off" \
            "meas ac a12low find m12 at=1k" \
            "let half = a12low / sqrt(2)" "meas ac f3db when m12=half fall=1" \
            "let f3db_mhz = f3db / 1e6" \
            "let point = abs(frequency - 100e3)" \
            "let cdm_pf = -imag(i(vip)) / (2 * pi * 1e5 * 0.5) * 1e12" \
            "let ccm_pf = -imag(i(vcp)) / (2 * pi * 1e5) * 1e12" \
            "meas ac cdm find cdm_pf at=100k" "meas ac ccm find ccm_pf at=100k" \
            "print a1 a2 a2off f3db_mhz cdm ccm" \
            "alter vip ac = 1" "alter vin ac = 0" \
            "noise v(outp, outn) vip lin 1 100k 100k" \
            "print onoise_total" \
            "let amp_noise = inoise_spectrum * 1e9" "print amp_noise" \
            "noise v(xamp.pre_p, xamp.pre_n) vip lin 1 100k 100k" \
            "let pre_noise = inoise_spectrum * 1e9" "print pre_noise" \
            ".endc" ".end"] \n]
    }

    # One pfet finger carrying a given current, bulk at VDD like the pairs or
    # at its source (s) like MP1 and MP2.
    proc finger_deck {corner current {bulk vdd}} {
        set model [dogwood::device pfet5_finger]
        return [join [list "pfet finger at $corner" [corners::header $corner] \
            "vdd vdd 0 {vdd}" "is vdd s dc $current" "vg g 0 dc 0" \
            "vd d 0 dc 0.5" "xm d g s $bulk $model" \
            ".control" "op" \
            "let gm = @m.xm.msky130_fd_pr__pfet_g5v0d10v5\[gm\]" \
            "let id = abs(@m.xm.msky130_fd_pr__pfet_g5v0d10v5\[id\])" \
            "let gmid = gm / id" "print gmid gm" \
            ".endc" ".end"] \n]
    }

    # Two fingers of the reference's kind at one gate voltage, one as a diode
    # carrying a given current and one with its drain at MP2's level, bulk at
    # source as in MP1 and MP2. Their current ratio is MP2's gain from DIBL.
    proc dibl_deck {corner current drain} {
        set model [dogwood::device pfet5_finger]
        return [join [list "pfet drain-induced barrier lowering at $corner" [corners::header $corner] \
            "vdd vdd 0 {vdd}" "is g 0 dc $current" "xm1 g g vdd vdd $model" \
            "vd d 0 dc $drain" "xm2 d g vdd vdd $model" \
            ".control" "op" \
            "let dibl = @m.xm2.msky130_fd_pr__pfet_g5v0d10v5\[id\] / @m.xm1.msky130_fd_pr__pfet_g5v0d10v5\[id\]" \
            "print dibl" \
            ".endc" ".end"] \n]
    }

    # BIAS BY HAND
    # I*RB = n*UT*ln(K*g), with g the DIBL gain of MP2 over MP1. MN3 copies the
    # branch into MPT, the tails copy MPT, MBP feeds the nfet cascodes' bias
    # stack and MBN the pfet one, and RS draws VDD over its length once MS2
    # holds its lower end low.
    proc supply_hand {design slope thermal segment dibl vdd} {
        foreach {name value} [list n $slope UT $thermal "one segment" $segment "the DIBL gain" $dibl] {
            if {![string is double -strict $value] || $value <= 0} {
                error "sizing: $name must be a positive number, got '$value'"
            }
        }
        set ratio [expr {double([front_end::value $design bias mp2]) / [front_end::value $design bias mp1]}]
        set reference [expr {$slope * $thermal * log($ratio * $dibl) \
            / ([front_end::value $design bias rb] * $segment)}]
        set copy [expr {$reference * [front_end::value $design bias mn3] / [front_end::value $design bias mn2]}]
        set tails [expr {([front_end::value $design tail preamp] + 2 * [front_end::value $design tail second]) \
            / double([front_end::value $design tail reference])}]
        set nstack [expr {$reference * [front_end::value $design cascode mbp] / [front_end::value $design bias mp1]}]
        set pstack [expr {$nstack * [front_end::value $design cascode mbn] / [front_end::value $design cascode mb1]}]
        set startup [expr {$vdd / ([front_end::value $design bias rs] * $segment)}]
        return [dict create iref [expr {$reference * 1e6}] \
            idd [expr {(2 * $reference + $copy * (1 + $tails) + $nstack + $pstack + $startup) * 1e6}]]
    }

    # A simulated current against its hand value: {ratio ok}.
    proc against_hand {simulated hand {tolerance 0.25}} {
        foreach value [list $simulated $hand] {
            if {![string is double -strict $value] || $value <= 0} {
                error "sizing: a supply current must be a positive number, got '$value'"
            }
        }
        set ratio [expr {double($simulated) / $hand}]
        return [list $ratio [expr {abs($ratio - 1) <= $tolerance}]]
    }

    # Supply current by simulation and by hand at one corner.
    proc bias {corner figures} {
        variable boltzmann
        variable charge
        set design [front_end::load]
        set temperature [expr {[corners::get $corner temp] + 273.15}]
        set thermal [expr {$boltzmann * $temperature / $charge}]
        set deep [values [simulate finger_weak_source_$corner [finger_deck $corner 10n s]] {gmid}]
        set slope [expr {1.0 / ([dict get $deep gmid] * $thermal)}]
        set finger [expr {[dict get $figures iref] / [front_end::value $design bias mp1]}]
        set dibl [values [simulate finger_dibl_$corner \
            [dibl_deck $corner ${finger}u [dict get $figures mp2_drain]]] {dibl}]
        set segment [dict get [hand::leaf_values $corner] segment]
        set hand [supply_hand $design $slope $thermal $segment [dict get $dibl dibl] [corners::get $corner vdd]]
        return [dict create reference_slope $slope dibl [dict get $dibl dibl] \
            idd_hand [dict get $hand idd] iref_hand [dict get $hand iref]]
    }

    # ONE CORNER
    proc measure {corner} {
        variable frequency
        variable folder
        variable boltzmann
        variable charge
        set design [front_end::load]
        file mkdir $folder
        set handle [open [file join $folder fe_amp.spice] w]
        puts $handle [front_end::fe_amp_netlist $design]
        close $handle

        set figures [values [simulate amp_$corner [amplifier_deck $corner]] \
            {idd iref pre_id pre_gm second_id second_gm pre_out tail out mp2_drain a1 a2 a2off f3db_mhz cdm ccm amp_noise pre_noise}]

        # slope factor from a finger deep in weak inversion, then the pair's own density
        set temperature [expr {[corners::get $corner temp] + 273.15}]
        set thermal [expr {$boltzmann * $temperature / $charge}]
        set figures [dict merge $figures [bias $corner $figures]]
        set deep [values [simulate finger_weak_$corner [finger_deck $corner 10n]] {gmid}]
        set slope [expr {1.0 / ([dict get $deep gmid] * $thermal)}]
        dict set figures slope $slope
        set pair [values [simulate finger_pair_$corner [finger_deck $corner [dict get $figures pre_id]u]] {gmid gm}]

        dict set figures pre_gmid [dict get $pair gmid]
        dict set figures pre_ic [inversion [dict get $pair gmid] $slope $thermal]
        dict set figures ref_ic [dict get $figures pre_ic]

        # hand noise of the preamplifier: shot noise 2*q*I of each side in weak
        # inversion and the two loads' thermal noise, referred by the side's gm
        set count [expr {[front_end::value $design preamp fingers] * [front_end::value $design preamp rows]}]
        set side_gm [expr {$count * [dict get $figures pre_gm] * 1e-6}]
        set side_current [expr {$count * [dict get $figures pre_id] * 1e-6}]
        set device [expr {2 * $charge * $side_current / ($side_gm * $side_gm)}]
        set load [expr {[front_end::value $design preamp rl] * [segment_ohms $figures]}]
        set loads [expr {4 * $boltzmann * $temperature / ($load * $side_gm * $side_gm)}]
        dict set figures pre_noise_hand [expr {sqrt(2 * $device + 2 * $loads) * 1e9}]

        # offset, 3 sigma, from the kit's mismatch coefficients
        set vth [mismatch sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5]
        set sheet [mismatch sw_mm_sky130_fd_pr__res_high_po]
        set area [expr {$count * [dogwood::leaf pfet5_finger w] * [dogwood::leaf pfet5_finger l]}]
        set pair_sigma [expr {sqrt(2) * $vth / sqrt($area)}]
        set segment [expr {[dogwood::leaf rhpo_segment w] * [dogwood::leaf rhpo_segment l]}]
        set load_sigma [expr {sqrt(2) * $sheet / sqrt($segment * [front_end::value $design preamp rl]) \
            / [dict get $figures pre_gmid]}]
        set second_count [expr {[front_end::value $design second fingers] * [front_end::value $design second rows]}]
        set second_sigma [expr {sqrt(2) * $vth / sqrt($second_count * [dogwood::leaf pfet5_finger w] \
            * [dogwood::leaf pfet5_finger l]) / [dict get $figures a1]}]
        dict set figures offset_3sigma_mv [expr {3e3 * sqrt($pair_sigma ** 2 + $load_sigma ** 2 + $second_sigma ** 2)}]
        dict set figures a2_fall [expr {100.0 * (1 - [dict get $figures a2off] / [dict get $figures a2])}]
        return $figures
    }

    # A load's resistance from the operating point: output level over one side's current.
    proc segment_ohms {figures} {
        set design [front_end::load]
        set fingers [expr {[front_end::value $design preamp fingers] * [front_end::value $design preamp rows]}]
        set current [expr {[dict get $figures pre_id] * 1e-6 * $fingers}]
        return [expr {[dict get $figures pre_out] / $current / [front_end::value $design preamp rl]}]
    }

    # Inversion coefficient from gm/Id in the EKV form gm*n*UT/Id = 2/(1 + sqrt(1 + 4*IC)).
    proc inversion {gmid slope thermal} {
        set ratio [expr {$gmid * $slope * $thermal}]
        if {$ratio <= 0 || $ratio > 1.001} {
            error "sizing: gm*n*UT/Id is [format %.4f $ratio], outside 0 to 1, so it gives no inversion coefficient"
        }
        set ratio [expr {min($ratio, 1.0)}]
        return [expr {((2.0 / $ratio - 1) ** 2 - 1) / 4}]
    }

    # Gains outside their budget, as {corner stage value}.
    proc misses {table} {
        variable bands
        set result {}
        dict for {corner figures} $table {
            dict for {stage band} $bands {
                lassign $band nominal share
                set value [dict get $figures $stage]
                if {abs($value - $nominal) > $share * $nominal} {
                    lappend result [list $corner $stage $value]
                }
            }
        }
        return $result
    }

    proc report {table} {
        set rows {
            {idd "supply current" uA %.1f} {idd_hand "supply current, hand" uA %.1f}
            {iref "reference branch" uA %.3f} {iref_hand "reference branch, hand" uA %.3f}
            {reference_slope "slope factor n of MP1 and MP2" "" %.2f} {dibl "DIBL gain of MP2 over MP1" "" %.3f}
            {pre_id "preamplifier finger current" uA %.4f} {pre_gmid "preamplifier gm/Id" 1/V %.1f}
            {slope "slope factor n" "" %.2f} {pre_ic "inversion coefficient, pairs and reference" "" %.3f}
            {a1 "preamplifier gain" V/V %.3f} {a2 "second stage gain" V/V %.3f}
            {a2_fall "second stage gain fall at 50 mV input" % %.2f} {f3db_mhz "bandwidth" MHz %.2f}
            {amp_noise "input noise at 100 kHz" nV/rtHz %.2f} {pre_noise "preamplifier noise, ngspice" nV/rtHz %.2f}
            {pre_noise_hand "preamplifier noise, hand" nV/rtHz %.2f} {offset_3sigma_mv "offset, 3 sigma" mV %.2f}
            {cdm "input capacitance, differential" pF %.3f} {ccm "input capacitance, common mode" pF %.3f}
            {pre_out "preamplifier output level" V %.3f} {tail "preamplifier tail node" V %.3f}
            {out "output level" V %.3f}
        }
        set corners [dict keys $table]
        set lines [list "| Quantity | Unit | [join $corners { | }] |" "|---|---|[string repeat ---| [llength $corners]]"]
        foreach row $rows {
            lassign $row key name unit format
            set cells [lmap corner $corners {format $format [dict get $table $corner $key]}]
            lappend lines "| $name | $unit | [join $cells { | }] |"
        }
        set missed [misses $table]
        if {[llength $missed]} {
            foreach miss $missed {
                lassign $miss corner stage value
                lappend lines "" "MISS: $stage is [format %.3f $value] at $corner, outside its budget"
            }
        } else {
            lappend lines "" "Both stages are within their gain budget (10 and 4, each within 5 %) at every corner."
        }
        set far {}
        dict for {corner figures} $table {
            lassign [against_hand [dict get $figures idd] [dict get $figures idd_hand]] ratio ok
            if {!$ok} {
                lappend far "MISS: the supply current is [format %.2f $ratio] times its hand value at $corner"
            }
        }
        if {[llength $far]} {
            foreach line $far {
                lappend lines "" $line
            }
        } else {
            lappend lines "" "The supply current is within 25 % of its hand value at every corner."
        }
        return [join $lines \n]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "sizing.tcl"} {
    if {[catch {
        set chosen [expr {[llength $argv] ? $argv : [corners::names]}]
        set table [dict create]
        foreach corner $chosen {
            dict set table $corner [sizing::measure $corner]
        }
        set text [sizing::report $table]
        puts $text
        set handle [open [file join $sizing::folder table.md] w]
        puts $handle $text
        close $handle
    } message]} {
        puts stderr "design/sizing.tcl: $message"
        exit 1
    }
}
