set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require dogwood
source [file join $here .. design primitives.tcl]

proc instance {name} {
    global primitives
    return [dict get $primitives $name parameters]
}

proc write_deck {name title lines} {
    file mkdir build/bench
    set handle [open build/bench/$name.sp w]
    puts $handle $title
    puts $handle "* written by bench/write.tcl from design/primitives.tcl"
    # KLU solves the extracted netlists (some 20,000 resistors) about four
    # times faster than the default sparse solver, with the same results, but
    # ngspice has no noise analysis with it
    if {[lsearch -regexp $lines {^noise }] < 0} {
        puts $handle ".options klu"
    }
    puts $handle [join $lines \n]
    puts $handle ".end"
    close $handle
}

set sweep [expr {[lindex $argv 0] eq "sweep"}]

# FRONT END
# Benches of signoff/bridge_fe.toml. Inner nets are probed by their schematic
# names (PRE_P and PRE_N are labelled in fe_amp).
proc sensor {prefix node w l count} {
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "x$prefix$k $node 0 [dogwood::leaf mim_unit model] w=$w l=$l"
    }
    return $lines
}

# A bridge of kit devices round fe_amp: Rb arms from EXC to REF and SENSE, Cref
# and the sensor as kit MiM units, and the amplifier's SENSE input on a node of
# the caller's choice; outputs op and on with 10 pF each, all tagged.
proc kit_bridge {tag segments w l cref length sensor input} {
    set lines {}
    foreach {arm node} [list r ref$tag s sen$tag] {
        for {set k 1} {$k <= $segments} {incr k} {
            set from [expr {$k == 1 ? "exc" : "$arm${tag}_[expr {$k - 1}]"}]
            set to [expr {$k == $segments ? $node : "$arm${tag}_$k"}]
            lappend lines "xr$arm$tag$k $from $to 0 [dogwood::device rhpo_segment]"
        }
    }
    lappend lines {*}[sensor c$tag ref$tag $w $l $cref] {*}[sensor s$tag sen$tag $w $length $sensor]
    lappend lines "xamp$tag $input ref$tag op$tag on$tag vdd 0 fe_amp" \
        "cl${tag}p op$tag 0 10p" "cl${tag}n on$tag 0 10p"
    return $lines
}

# Control lines that print each output's phasor, and the excitation's, as
# NAME_re and NAME_im, from {name expression ...}.
proc phasor_lines {outputs} {
    set lines {}
    foreach {name voltage} [concat $outputs {exc v(exc)}] {
        lappend lines "let ${name}_re = real($voltage)" "let ${name}_im = imag($voltage)" \
            "print ${name}_re ${name}_im"
    }
    return $lines
}

proc front_end_decks {} {
    global here
    source [file join $here .. design front_end.tcl]
    set design [front_end::load]
    set amp [list "vdd vdd 0 {vdd}" "xdut inp inn outp outn vdd 0 fe_amp" "cp outp 0 10p" "cn outn 0 10p"]

    # tail_mv is the preamplifier's tail current times one load, from the sum of
    # the two output levels, for the supply budget
    write_deck ac "ac: preamplifier gain and bandwidth of fe_amp, 10 pF on each output" [concat \
        [list "vip inp 0 dc 0 ac 0.5" "vin inn 0 dc 0 ac -0.5"] $amp [list .control "op" \
        "let tail_mv = (v(xdut.pre_p) + v(xdut.pre_n)) * 1e3" "print tail_mv" "ac dec 40 1k 100meg" \
        "let pre = mag(v(xdut.pre_p) - v(xdut.pre_n))" "let total = mag(v(outp) - v(outn))" \
        "meas ac preamp_gain find pre at=100k" "meas ac chain_gain find total at=100k" "meas ac gain_low find total at=1k" \
        "let half = gain_low / sqrt(2)" "meas ac f3db_hz when total=half fall=1" \
        "let f3db = f3db_hz / 1e6" "print f3db" .endc]]

    write_deck noise "noise: fe_amp input noise at 100 kHz, inputs driven from 0 Ohm" [concat \
        [list "vip inp 0 dc 0 ac 1" "vin inn 0 dc 0"] $amp [list .control \
        "noise v(outp, outn) vip lin 1 100k 100k" "let vn_100k = inoise_spectrum * 1e9" \
        "print vn_100k" .endc]]

    # Each input's current over its own voltage: both inputs driven together
    # (common mode), then in opposite phase (difference mode, Miller included).
    write_deck cin "cin: fe_amp input capacitance in fF at 100 kHz, common and difference mode" [concat \
        [list "vip inp 0 dc 0 ac 1" "vin inn 0 dc 0 ac 1"] $amp [list .control "ac lin 1 100k 100k" \
        "let common_p = -imag(i(vip))" "let common_n = -imag(i(vin))" "alter vin ac = -1" "ac lin 1 100k 100k" \
        "let w = 2 * pi * 100e3 / 1e15" "let cm_inp = ac1.common_p / w" "let cm_inn = ac1.common_n / w" \
        "let dm_inp = -imag(i(vip)) / w" "let dm_inn = imag(i(vin)) / w" \
        "print cm_inp cm_inn dm_inp dm_inn" .endc]]

    write_deck offset "offset: fe_amp input offset with both inputs at 0 V" [concat \
        [list "vip inp 0 dc 0" "vin inn 0 dc 0"] $amp [list .control "op" \
        "let zero = v(outp) - v(outn)" "alter vip dc = 0.5m" "alter vin dc = -0.5m" "op" \
        "let gain = (v(outp) - v(outn) - op1.zero) / 1m" "let vos = -op1.zero / gain * 1e3" \
        "print vos" .endc]]

    # bridge with its sensor: kit MiM units of Cref's own, d on the unit length
    set units [expr {[front_end::value $design bridge cref_rows] * [front_end::value $design bridge cref_columns]}]
    set w [dogwood::leaf mim_unit w]
    set l [dogwood::leaf mim_unit l]
    set d [front_end::value $design bridge d]
    set exc [front_end::value $design bridge exc_amplitude]
    set frequency [front_end::value $design bridge frequency]

    write_deck op "op: bridge_fe supply current, EXC at its DC level" [concat \
        [list "vdd vdd 0 {vdd}" "vexc exc 0 dc 0" "xdut exc sense outp outn vdd 0 bridge_fe" \
            "cp outp 0 10p" "cn outn 0 10p"] [sensor s sense $w $l $units] \
        [list .control "op" "let idd = -i(vdd) * 1e6" "print idd" .endc]]

    # Small-signal runs at EXC's frequency, each from its own operating point
    set ac [list .control "ac lin 1 $frequency $frequency"]
    set excitation "dc 0 ac $exc"

    # design review, finding 14: the sensor is the capacitance that the built
    # Cref presents from REF to VSS at this corner, measured on an instance of
    # fe_cref of its own, times 1 + d and 1 - d. The sensor is off chip, so it is
    # an ideal capacitor, set by alter before the second run.
    # The probe runs with mismatch off, so that a sampled run's sensor is the
    # nominal Cref and the bridge's own Cref alone carries Cref's mismatch. On
    # reset ngspice draws again from the run's seed, so the bridges get back
    # the same sample for the second run.
    set nominal [format %g [expr {$units * [dogwood::leaf mim_unit c]}]]
    write_deck imbalance "imbalance: bridge_fe output phasors with the sensor at the probed Cref(1 - d) and Cref(1 + d)" [concat \
        [list "vdd vdd 0 {vdd}" "vexc exc 0 $excitation" \
            "xplus exc senp outpp outnp vdd 0 bridge_fe" "cpp outpp 0 10p" "cnp outnp 0 10p" \
            "xminus exc senm outpm outnm vdd 0 bridge_fe" "cpm outpm 0 10p" "cnm outnm 0 10p" \
            "csp senp 0 $nominal" "csm senm 0 $nominal" \
            "vprobe probe 0 dc 0 ac 1" "xprobe probe 0 fe_cref"] \
        [list .control "alterparam mismatch_factor=0" reset "ac lin 1 $frequency $frequency" \
            "let cref = imag(-i(vprobe)) / (2 * pi * $frequency)" "let cref_pf = cref * 1e12" \
            "print cref_pf" "let sensor_plus = cref * [expr {1 + $d}]" "let sensor_minus = cref * [expr {1 - $d}]" \
            "alterparam mismatch_factor=1" reset "alter csp = sensor_plus" "alter csm = sensor_minus" \
            "ac lin 1 $frequency $frequency"] \
        [phasor_lines {plus {v(outpp) - v(outnp)} minus {v(outpm) - v(outnm)}}] .endc]

    # design review, finding 2: 1 pF from SENSE to VSS with Cref raised by 1 pF,
    # as the bridge built from kit devices round fe_amp, and a third bridge with
    # the pad and the sensor at Cref for the null shift. This bench and the next
    # take no Cref probe. Their Cref is kit units in the bench, with none of
    # fe_cref's wiring, so a sensor of the same units already matches it.
    set segments [front_end::value $design bridge rb_units]
    set pad_units [expr {$units + int(round(1e-12 / [dogwood::leaf mim_unit c]))}]
    set lines [list "vdd vdd 0 {vdd}" "vexc exc 0 $excitation"]
    foreach {tag cref length} [list p $pad_units [expr {$l * (1 + $d)}] \
            m $pad_units [expr {$l * (1 - $d)}] n $units $l] {
        lappend lines {*}[kit_bridge $tag $segments $w $l $cref [format %.6g $length] $units sen$tag] \
            "cpad$tag sen$tag 0 1p"
    }
    write_deck imbalance_pad "imbalance_pad: 1 pF on SENSE with Cref raised by 1 pF, and the null shift per pF" [concat \
        $lines $ac [phasor_lines {plus {v(opp) - v(onp)} minus {v(opm) - v(onm)} null {v(opn) - v(onn)}}] .endc]

    # second review, case 1: the imbalance with 5 mV of offset at the
    # preamplifier's input, either sign, in a bridge of kit devices round fe_amp
    set lines [list "vdd vdd 0 {vdd}" "vexc exc 0 $excitation"]
    set outputs {}
    foreach {tag offset length label} [list pp 5m [expr {$l * (1 + $d)}] plus_high \
            pm 5m [expr {$l * (1 - $d)}] minus_high mp -5m [expr {$l * (1 + $d)}] plus_low \
            mm -5m [expr {$l * (1 - $d)}] minus_low] {
        lappend lines {*}[kit_bridge $tag $segments $w $l $units [format %.6g $length] $units in$tag] \
            "vos$tag in$tag sen$tag dc $offset"
        lappend outputs $label "v(op$tag) - v(on$tag)"
    }
    write_deck imbalance_offset "imbalance_offset: imbalance with 5 mV of either sign at the preamplifier input" [concat \
        $lines $ac [phasor_lines $outputs] .endc]

    write_deck psrr "psrr: bridge_fe differential output against VDD at 100 kHz, referred by the chain gain of 40" [concat \
        [list "vdd vdd 0 dc {vdd} ac 1" "vexc exc 0 dc 0" "xdut exc sense outp outn vdd 0 bridge_fe" \
            "cp outp 0 10p" "cn outn 0 10p"] [sensor s sense $w $l $units] \
        [list .control "ac lin 1 100k 100k" "let supply = mag(v(outp) - v(outn))" \
            "let psrr_100k = 20 * log10(40 / supply)" "print psrr_100k" .endc]]

    # Output noise at the null and the output change for 1 fF more sensor, both
    # at 100 kHz with EXC in rms. The kit's MiM model is a bare capacitor, so the
    # sensor of Cref's kit units is noiseless; a second set of units alone gives
    # the same capacitance for the thermal limit.
    set rms [format %.7g [expr {$exc / sqrt(2)}]]
    set step 1e-15
    write_deck resolution "resolution: bridge_fe output noise and output per aF at the null, 100 kHz" [concat \
        [list "vdd vdd 0 {vdd}" "vexc exc 0 dc 0 ac $rms" "xdut exc sense outp outn vdd 0 bridge_fe" \
            "cp outp 0 10p" "cn outn 0 10p" "cstep sense 0 0" "vcref cref 0 dc 0 ac 1"] \
        [sensor s sense $w $l $units] [sensor c cref $w $l $units] \
        [list .control "let exc_peak = $exc" "let excitation_hz = $frequency" "print exc_peak excitation_hz" \
            "ac lin 1 $frequency $frequency" \
            "let cref_pf = imag(-i(vcref)) / (2 * pi * $frequency) * 1e12" "print cref_pf" \
            "let null = v(outp) - v(outn)" \
            "alter cstep = $step" "ac lin 1 $frequency $frequency" \
            "let per_af_uv = mag(v(outp) - v(outn) - ac1.null) / ($step / 1e-18) * 1e6" "print per_af_uv" \
            "alter cstep = 0" "noise v(outp, outn) vexc lin 1 $frequency $frequency" \
            "let vn_nv = onoise_spectrum * 1e9" "print vn_nv" .endc]]

    # Every ramp in one run, each instance on its own supply, and one instance
    # at full supply held in the off state (PG at VDD, NG at 0 V) by .ic and let
    # go at 0 s. Without uic a ramp instance starts from its supply's 0 V. Each
    # tail is read 2 ms after its supply is up, against the plain operating
    # point. The tail current is the sum of the preamplifier's load currents,
    # so its ratio needs no load value. The print step of 20 us is also the
    # largest time step that ngspice takes; at 1 us the run took twelve times as
    # long, to the same end values.
    set ramps {1u 1e-6 10u 1e-5 100u 1e-4 1m 1e-3 10m 1e-2}
    set settle 2e-3
    set names [dict keys $ramps]
    set stop [format %g [expr {[lindex $ramps end] + $settle}]]
    set lines [list "vexc exc 0 dc 0" "voff voff 0 dc {vdd}" \
        "xoff exc soff ooffp ooffn voff 0 bridge_fe" {*}[sensor soff soff $w $l $units] \
        ".ic v(xoff.xamp.pg)={vdd} v(xoff.xamp.ng)=0"]
    set ends [list "let tail_off = v(xoff.xamp.pre_p) + v(xoff.xamp.pre_n)" \
        "meas tran end_off find tail_off at=[format %g $settle]"]
    foreach name $names {
        lappend lines "v$name v$name 0 dc {vdd} pwl(0 0 $name {vdd})" \
            "x$name exc s$name o${name}p o${name}n v$name 0 bridge_fe" {*}[sensor s$name s$name $w $l $units]
        lappend ends "let tail_$name = v(x$name.xamp.pre_p) + v(x$name.xamp.pre_n)" \
            "meas tran end_$name find tail_$name at=[format %g [expr {[dict get $ramps $name] + $settle}]]"
    }
    set span [lmap name [list [lindex $names 0] [lindex $names end]] {string map {u " us" m " ms"} $name}]
    # Each instance is read against its own operating point, because under
    # mismatch every instance draws its own sample.
    set points {}
    foreach name [concat off $names] {
        lappend points "let op_$name = v(x$name.xamp.pre_p) + v(x$name.xamp.pre_n)" "print op_$name"
    }
    write_deck startup "startup: preamplifier tail 2 ms after VDD ramps from 0 V in [join $span { to }], and after the off state is let go, over its operating point" \
        [concat $lines [list .control "op"] $points [list "tran 20u $stop"] $ends [list .endc]]
}

# Prints the admittance into each named source as NAME_re and NAME_im, or at a
# sweep writes them with the frequency to build/bench/DECK.dat.
proc admittances {sources start stop points {data ""}} {
    if {$data ne ""} {
        set lines [list .control "set wr_singlescale" "set wr_vecnames" "ac dec $points $start $stop"]
        set vectors {}
        foreach {label source} $sources {
            lappend lines "let ${label}_re = real(-i($source))" "let ${label}_im = imag(-i($source))"
            lappend vectors ${label}_re ${label}_im
        }
        lappend lines "wrdata $data $vectors"
        return $lines
    }
    set lines [list .control "ac lin 1 $start $stop"]
    lappend lines "let freq = real(frequency)" "print freq"
    foreach {label source} $sources {
        lappend lines "let $label = -i($source)" "let ${label}_re = real($label)" \
            "let ${label}_im = imag($label)" "print ${label}_re ${label}_im"
    }
    return $lines
}

# A ratio array's two arms, each driven alone at its end, and kit chains of the
# same count and size, as {name lines nr}. The B arm is nr*Rb and the A arm Rb.
proc ratio_lines {instance} {
    set res [dogwood::res_check [instance $instance]]
    set name [dict get $res name]
    lassign [dict get $res ratio] arm_b arm_a
    set count_a [expr {$arm_a * [dict get $res units]}]
    set count_b [expr {$arm_b * [dict get $res units]}]
    set model [dogwood::device rhpo_segment]
    set lines [list \
        "* Rb arm driven at REF and nr*Rb arm at SENSE, EXC and VSS grounded" \
        "va ref_a 0 dc 0 ac 1" "xduta 0 ref_a sense_a 0 $name" \
        "vb sense_b 0 dc 0 ac 1" "xdutb 0 ref_b sense_b 0 $name"]
    foreach {arm count} [list a $count_a b $count_b] {
        lappend lines "vk$arm k${arm}0 0 dc 0 ac 1"
        for {set k 1} {$k <= $count} {incr k} {
            set next [expr {$k == $count ? 0 : "k$arm$k"}]
            lappend lines "xk$arm$k k$arm[expr {$k - 1}] $next 0 $model"
        }
    }
    return [list $name $lines "$arm_b / $arm_a"]
}

if {[catch {
    # MIM ARRAY
    set mim [dogwood::mim_check [instance mim_array]]
    set units [expr {[dict get $mim rows] * [dict get $mim columns]}]
    set model [dogwood::device mim_unit]
    set dut [list "vtop top 0 dc 0 ac 1" "xdut top 0 [dict get $mim name]"]
    set kit [list "vkit kit 0 dc 0 ac 1"]
    for {set k 1} {$k <= $units} {incr k} {
        lappend kit "xkit$k kit 0 $model"
    }
    if {$sweep} {
        set header [list ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
            ".include build/extracted/[dict get $mim name].spice" ".temp 27" ".options num_threads=1"]
        write_deck sweep_mim "sweep_mim: MiM array Y11 from 10 kHz to 1 GHz, extracted and kit, tt" \
            [concat $header $dut $kit [admittances {ydut vtop ykit vkit} 10k 1g 10 build/bench/sweep_mim.dat] .endc]
    } else {
        write_deck mimchar "mimchar: MiM array C at 100 kHz from Y11, against $units kit units" \
            [concat $dut $kit [admittances {ydut vtop ykit vkit} 100k 100k 1] .endc]
        write_deck mimq "mimq: MiM array series R and Q at 100 kHz from Y11" \
            [concat $dut [admittances {ydut vtop} 100k 100k 1] .endc]
    }

    # RATIO ARRAYS
    if {$sweep} {
        lassign [ratio_lines res_ratio] name lines
        set header [list ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
            ".include build/extracted/$name.spice" ".temp 27" ".options num_threads=1"]
        write_deck sweep_res "sweep_res: ratio array arms' Y11 from 10 kHz to 1 GHz, extracted and kit, tt" \
            [concat $header $lines [admittances {ya va yb vb yka vka ykb vkb} 10k 1g 10 build/bench/sweep_res.dat] .endc]
    } else {
        foreach {instance deck} {res_ratio reschar res_ratio_21 reschar_21} {
            lassign [ratio_lines $instance] name lines nr
            lappend lines ".control" "let nr = $nr" "print nr"
            write_deck $deck "$deck: $name arms' series R at 100 kHz from Y11, against kit segments" \
                [concat $lines [lrange [admittances {ya va yb vb yka vka ykb vkb} 100k 100k 1] 1 end] .endc]
        }
    }
    if {!$sweep} {
        front_end_decks
    }
} message]} {
    puts stderr "bench/write.tcl: $message"
    exit 1
}
