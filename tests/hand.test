package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design hand.tcl]

namespace eval hand_test {
    variable root $::root
    variable work [file join $root build tests hand]
    variable design [hand::design]
    variable pi [expr {acos(-1)}]

    proc near {value expected share} {
        expr {abs($value - $expected) <= $share * abs($expected)}
    }

    proc near_complex {value expected share} {
        expr {[numbers::magnitude [numbers::subtract $value $expected]] <= $share * [numbers::magnitude $expected]}
    }

    # Bridge at x = 1 and 100 kHz with no input capacitance.
    proc unit_bridge {} {
        variable pi
        set cref 10e-12
        dict create frequency 100e3 exc 0.1 d 0.01 nr 1.0 cref $cref \
            rb [expr {1.0 / (2 * $pi * 100e3 * $cref)}] sense_extra 0 ccm 0 cdm 0
    }

    proc phasor {degrees} {
        variable pi
        set a [expr {$degrees * $pi / 180}]
        list [expr {cos($a)}] [expr {sin($a)}]
    }

    # Copies of the model files read at tt in a folder of their own, each
    # passed through edit (a command that takes the file name and the text).
    proc kit_copy {name {edit ""}} {
        variable work
        set folder [file join $work $name]
        file delete -force $folder
        file mkdir $folder
        foreach file {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice
                models_resistors.spice models_capacitors.spice} {
            set handle [open [file join [hand::model_folder] $file]]
            set text [read $handle]
            close $handle
            if {$edit ne ""} {
                set text [{*}$edit $file $text]
            }
            set handle [open [file join $folder $file] w]
            puts -nonewline $handle $text
            close $handle
        }
        return $folder
    }

    proc replace {target old new file text} {
        if {$file ne $target} {
            return $text
        }
        if {[string first $old $text] < 0} {
            error "hand.test: '$old' is not in $file"
        }
        return [string map [list $old $new] $text]
    }

    proc drop_line {target pattern file text} {
        if {$file ne $target} {
            return $text
        }
        join [lsearch -all -inline -not -regexp [split $text \n] $pattern] \n
    }

    proc leaf_error {folder} {
        catch {hand::leaf_values tt $folder} message
        return $message
    }

    # Ideal bridge in ngspice at d = +1 % (suffix a) and -1 % (suffix b). The
    # input capacitance is Ccm to ground on each side and (Cdm - Ccm)/2 between
    # SENSE and REF.
    proc ngspice_bridge {bridge} {
        variable work
        file mkdir $work
        set deck [file join $work bridge_ac.sp]
        set rb [dict get $bridge rb]
        set cref [dict get $bridge cref]
        set nr [dict get $bridge nr]
        set ccm [dict get $bridge ccm]
        set across [expr {([dict get $bridge cdm] - $ccm) / 2}]
        set lines [list "ideal bridge at tt against the hand response" \
            ".options num_threads=1" \
            "vexc exc 0 dc 0 ac [dict get $bridge exc]"]
        foreach {suffix d} {a 0.01 b -0.01} {
            lappend lines \
                "rref$suffix exc ref$suffix [format %.10g $rb]" \
                "rsense$suffix exc sense$suffix [format %.10g [expr {$nr * $rb}]]" \
                "cref$suffix ref$suffix 0 [format %.10g $cref]" \
                "csense$suffix sense$suffix 0 [format %.10g [expr {$cref * (1 + $d) / $nr}]]" \
                "cextra$suffix sense$suffix 0 [format %.10g [dict get $bridge sense_extra]]" \
                "cinref$suffix ref$suffix 0 [format %.10g $ccm]" \
                "cinsense$suffix sense$suffix 0 [format %.10g $ccm]" \
                "cacross$suffix sense$suffix ref$suffix [format %.10g $across]"
        }
        lappend lines ".control" "ac lin 1 [dict get $bridge frequency] [dict get $bridge frequency]"
        foreach suffix {a b} {
            lappend lines "let g$suffix = (v(sense$suffix) - v(ref$suffix)) / v(exc)" \
                "let g${suffix}_re = real(g$suffix)" "let g${suffix}_im = imag(g$suffix)" \
                "print g${suffix}_re" "print g${suffix}_im"
        }
        lappend lines ".endc" ".end"
        set handle [open $deck w]
        puts $handle [join $lines \n]
        close $handle

        catch {exec ngspice -b $deck 2>@1} output
        set values {}
        foreach line [split $output \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set values $name $value
            }
        }
        foreach name {ga_re ga_im gb_re gb_im} {
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                error "hand.test: ngspice printed no $name for $deck"
            }
        }
        return [list [list [dict get $values ga_re] [dict get $values ga_im]] \
            [list [dict get $values gb_re] [dict get $values gb_im]]]
    }
}

# KIT VALUES
# Against ngspice -b doc/leaf_values.sp (tt) and tests/cases/hand/leaf_CORNER.sp
# at the other corners: 1/i(v1) for one segment and -imag(i(v2))/(2*pi*f) for one unit.
test hand-leaf-tt {one segment and one MiM unit at tt, 27 C, within 0.1 % of ngspice} -body {
    set leaf [hand::leaf_values tt]
    list [hand_test::near [dict get $leaf segment] 7947.11 0.001] \
        [hand_test::near [dict get $leaf unit] 2.499848e-13 0.001]
} -result {1 1}

test hand-leaf-ss-hot {the same at ss, res and cap high, 125 C} -body {
    set leaf [hand::leaf_values ss_hot]
    list [hand_test::near [dict get $leaf segment] 9511.09 0.001] \
        [hand_test::near [dict get $leaf unit] 2.834901e-13 0.001]
} -result {1 1}

test hand-leaf-ff-cold {the same at ff, res and cap low, -40 C} -body {
    set leaf [hand::leaf_values ff_cold]
    list [hand_test::near [dict get $leaf segment] 6642.34 0.001] \
        [hand_test::near [dict get $leaf unit] 2.187215e-13 0.001]
} -result {1 1}

test hand-leaf-ff-hot {the same at ff, res and cap low, 125 C} -body {
    set leaf [hand::leaf_values ff_hot]
    list [hand_test::near [dict get $leaf segment] 7239.52 0.001] \
        [hand_test::near [dict get $leaf unit] 2.187215e-13 0.001]
} -result {1 1}

test hand-leaf-ss-cold {the same at ss, res and cap high, -40 C} -body {
    set leaf [hand::leaf_values ss_cold]
    list [hand_test::near [dict get $leaf segment] 8725.77 0.001] \
        [hand_test::near [dict get $leaf unit] 2.834901e-13 0.001]
} -result {1 1}

test hand-unknown-corner {a corner the specification does not have} -body {
    hand::leaf_values sf
} -returnCodes error -result {hand: no corner named 'sf' (one of tt, ss_hot, ff_cold, ff_hot, ss_cold)}

test hand-missing-file {a model file that is not there is named} -body {
    set folder [hand_test::kit_copy missing]
    file delete [file join $folder parameters_cap_nom.spice]
    hand_test::leaf_error $folder
} -match glob -result {hand: no model file at */build/tests/hand/missing/parameters_cap_nom.spice}

test hand-missing-pdk {PDK_ROOT without the kit names the first file looked for} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) [file join $root build tests hand nopdk]
} -body {
    hand_test::leaf_error ""
} -cleanup {
    if {$saved eq ""} {
        unset env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $saved
    }
} -match glob -result {hand: no model file at */nopdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice}

test hand-value-removed {a parameter file without the sheet resistance} -body {
    hand_test::leaf_error [hand_test::kit_copy removed \
        {hand_test::drop_line parameters_res_nom.spice {sw_sky130_fd_pr__res_high_po_rs\s*=}}]
} -match glob -result {hand: */removed/parameters_res_nom.spice: no value of sw_sky130_fd_pr__res_high_po_rs}

test hand-value-garbled {a garbled capacitance per area is named with its text} -body {
    hand_test::leaf_error [hand_test::kit_copy garbled \
        {hand_test::replace parameters_cap_nom.spice {{2e-15+corner_factor*0.0}} {{2e-15+corner_factor*0.O}}}]
} -match glob -result {hand: */garbled/parameters_cap_nom.spice: sw_cap_mim_ca is '{2e-15+corner_factor*0.O}', not a number}

test hand-value-twice {a value given twice is not guessed} -body {
    hand_test::leaf_error [hand_test::kit_copy twice \
        {hand_test::replace parameters_fet_tt.spice {.param sw_polycd} ".param sw_polycd = 0\n.param sw_polycd"}]
} -match glob -result {hand: */twice/parameters_fet_tt.spice: sw_polycd is given more than once}

test hand-coefficient-removed {a model file without the body's first temperature coefficient} -body {
    hand_test::leaf_error [hand_test::kit_copy coefficient \
        {hand_test::drop_line models_resistors.spice {tc1sky130_fd_pr__res_generic_pobody\s*=}}]
} -match glob -result {hand: */coefficient/models_resistors.spice: no value of tc1sky130_fd_pr__res_generic_pobody}

test hand-model-garbled {a model constant in an unexpected form is named} -body {
    hand_test::leaf_error [hand_test::kit_copy length \
        {hand_test::replace models_resistors.spice {{l+0.247}} {{l+0,247}}}]
} -match glob -result {hand: */length/models_resistors.spice: leff is '{l+0,247}', not of the form {l+#}}

test hand-head-changed {a head instance of another form is named} -body {
    hand_test::leaf_error [hand_test::kit_copy head \
        {hand_test::replace models_resistors.spice {{weff+0.1558}} {{weff*1.1558}}}]
} -match glob -result {hand: */head/models_resistors.spice: the rhead instance is 'rhead r0 rb rhead_model w = {weff*1.1558} l = 1', not of the form rhead r0 rb rhead_model w={weff+#} l=#}

test hand-mim-scale-garbled {the MiM edge scale in an unexpected form is named} -body {
    hand_test::leaf_error [hand_test::kit_copy mim \
        {hand_test::replace models_capacitors.spice {wc = {w+sw_cap_mim_dw*1e6}} {wc = {w+sw_cap_mim_dw*1x6}}}]
} -match glob -result {hand: */mim/models_capacitors.spice: wc is '{w+sw_cap_mim_dw*1x6}', not of the form {w+sw_cap_mim_dw*#}}

# BRIDGE RESPONSE
# At x = 1 with no input capacitance and nr = 1, REF is 1/(1+j) and SENSE is
# 1/(1+j(1+d)), so G = -j*d/((1+j)(1+j(1+d))).
# d = +0.01: (1+j)(1+1.01j) = -0.01+2.01j, G = -0.01j/(-0.01+2.01j)
#            = (-0.0201+0.0001j)/4.0402 = -4.97500e-3 + 2.4751e-5j
# d = -0.01: (1+j)(1+0.99j) = 0.01+1.99j, G = 0.01j/(0.01+1.99j)
#            = (0.0199+0.0001j)/3.9602 = +5.02500e-3 + 2.5251e-5j
# Both are close to -d/2 from the small-d form -d*j/(1+j)^2 = -d*j/(2j).
test hand-response-plus {d = +1 % at x = 1 gives a negative real output} -body {
    hand_test::near_complex [hand::response [hand_test::unit_bridge] 0.01] {-4.97500e-3 2.4751e-5} 1e-4
} -result 1

test hand-response-minus {d = -1 % at x = 1 gives a positive real output} -body {
    hand_test::near_complex [hand::response [hand_test::unit_bridge] -0.01] {5.02500e-3 2.5251e-5} 1e-4
} -result 1

test hand-null-nr1 {no output at d = 0 for nr = 1, with the design's input capacitance} -body {
    set bridge [hand::bridge $hand_test::design tt]
    list [dict get $bridge nr] [expr {[numbers::magnitude [hand::response $bridge 0]] < 1e-15}] \
        [expr {[numbers::magnitude [hand::response $bridge 0.01]] > 1e-3}]
} -result {1.0 1 1}

test hand-null-nr2 {no output with Cs = Cref/2 at nr = 2 and no input capacitance} -body {
    set bridge [hand_test::unit_bridge]
    set half [expr {[dict get $bridge cref] / 2}]
    list [expr {[numbers::magnitude [hand::solve $bridge 2 $half]] < 1e-12}] \
        [expr {[numbers::magnitude [hand::response $bridge 0 2]] < 1e-12}] \
        [expr {[numbers::magnitude [hand::solve $bridge 1 $half]] > 1e-2}] \
        [expr {[numbers::magnitude [hand::response $bridge 0.01 2]] > 1e-3}]
} -result {1 1 1 1}

# At the null vS = vR, so each input carries Ccm alone, and the null sits where
# nr*Rb*(Cs + Ccm) = Rb*(Cref + Ccm), that is d = (1 - nr)*Ccm/Cref.
test hand-null-shift {with input capacitance the null at nr = 2 moves to d = -Ccm/Cref} -body {
    set bridge [hand::bridge $hand_test::design tt]
    set d [expr {-[dict get $bridge ccm] / [dict get $bridge cref]}]
    list [expr {[numbers::magnitude [hand::response $bridge $d 2]] < 1e-15}] \
        [expr {[numbers::magnitude [hand::response $bridge 0 2]] > 1e-3}]
} -result {1 1}

test hand-small-d {exact against the small-d form at tt: second-order term near 0.5 %, odd part equal} -body {
    set bridge [hand::bridge $hand_test::design tt]
    set small [hand::small_d $bridge 0.01]
    set plus [hand::response $bridge 0.01]
    set minus [hand::response $bridge -0.01]
    set odd [numbers::scale [numbers::subtract $plus $minus] 0.5]
    set plus_error [expr {100 * ([numbers::magnitude $plus] / [numbers::magnitude $small] - 1)}]
    set minus_error [expr {100 * ([numbers::magnitude $minus] / [numbers::magnitude $small] - 1)}]
    list [expr {$plus_error > -0.6 && $plus_error < -0.4}] [expr {$minus_error > 0.4 && $minus_error < 0.6}] \
        [hand_test::near_complex $odd $small 1e-3]
} -result {1 1 1}

test hand-ngspice {hand G against an ngspice .ac run of the ideal bridge at tt, d = +-1 %} -body {
    set bridge [hand::bridge $hand_test::design tt]
    set results {}
    foreach d {0.01 -0.01} simulated [hand_test::ngspice_bridge $bridge] {
        set hand [hand::response $bridge $d]
        set ratio [expr {[numbers::magnitude $hand] / [numbers::magnitude $simulated]}]
        set phase [expr {abs([numbers::degrees [numbers::divide $hand $simulated]])}]
        lappend results [expr {abs($ratio - 1) <= 0.01}] [expr {$phase <= 0.5}]
    }
    return $results
} -result {1 1 1 1}

test hand-bad-ratio {a ratio with q = 0 is refused} -body {
    set design $hand_test::design
    dict set design bridge nr {1 0}
    hand::bridge $design tt
} -returnCodes error -result {hand: bridge nr q must be a positive number, got '0'}

# IMBALANCE HAND VALUE
test hand-imbalance-signs {the hand phasor is negative real-ish at +1 % and positive at -1 % at each corner} -body {
    lmap corner [corners::names] {
        set value [hand::imbalance $hand_test::design $corner]
        list [expr {[lindex [dict get $value plus] 0] < 0}] [expr {[lindex [dict get $value minus] 0] > 0}] \
            [expr {[dict get $value magnitude_plus] > 0.015 && [dict get $value magnitude_plus] < 0.020}] \
            [expr {abs([dict get $value step] - 180) < 1}]
    }
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

test hand-imbalance-scale {the hand phasor is Vexc*G*10*4} -body {
    set value [hand::imbalance $hand_test::design tt]
    set bridge [dict get $value bridge]
    hand_test::near_complex [dict get $value plus] [numbers::scale [hand::response $bridge 0.01] 4.0] 1e-12
} -result 1

# PHASE STEP
test hand-step-straddle {differences of 179.5 and 180.5 degrees map near 180 in both orders} -body {
    lmap pair {{179.5 0} {0 179.5} {180.5 0} {0 180.5} {-90.25 89.75} {89.75 -90.25}} {
        lassign $pair plus minus
        format %.2f [numbers::phase_step [hand_test::phasor $plus] [hand_test::phasor $minus]]
    }
} -result {179.50 180.50 180.50 179.50 180.00 180.00}

test hand-step-small {a small step stays small and positive} -body {
    lmap pair {{1 0} {0 1}} {
        lassign $pair plus minus
        format %.2f [numbers::phase_step [hand_test::phasor $plus] [hand_test::phasor $minus]]
    }
} -result {1.00 359.00}

test hand-divide-zero {a zero phasor has no phase step} -body {
    numbers::phase_step {1 0} {0 0}
} -returnCodes error -result {numbers: division by a zero complex number}

cleanupTests
