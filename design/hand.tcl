namespace eval hand {
    variable here [file dirname [file normalize [info script]]]
    lappend ::auto_path [file join $here .. lib]
    package require dogwood
    uplevel #0 [list source [file join $here front_end.tcl]]
    uplevel #0 [list source [file join $here corners.tcl]]
    uplevel #0 [list source [file join $here .. check numbers.tcl]]
    namespace path ::numbers
    variable gains {preamp 10 second 4}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # MODEL FILES
    proc model_folder {} {
        global env
        set root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
        return [file join $root sky130A libs.tech combined continuous]
    }

    # Text of a model file without its comment lines.
    proc model_text {path} {
        if {![file readable $path]} {
            error "hand: no model file at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        return [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*\*}] \n]
    }

    # Lines from '.subckt name' to the next '.ends'.
    proc subcircuit {text path name} {
        if {![regexp -indices -line "^\\.subckt\[ \t\]+$name\[ \t\]" $text span]} {
            error "hand: $path: no subcircuit $name"
        }
        set start [lindex $span 0]
        set end [string first "\n.ends" $text $start]
        if {$end < 0} {
            error "hand: $path: subcircuit $name has no .ends"
        }
        return [string range $text $start $end]
    }

    # The text after 'name =' up to the next blank, or the whole {...} expression.
    proc definition {text path name} {
        set found [regexp -all -inline -line "(?:^|\\s)$name\[ \t\]*=\[ \t\]*(\\{\[^\}\n\]*\\}|\[^ \t\n\]+)" $text]
        if {[llength $found] == 0} {
            error "hand: $path: no value of $name"
        }
        if {[llength $found] > 2} {
            error "hand: $path: $name is given more than once"
        }
        return [lindex $found 1]
    }

    # A plain number, or {a+corner_factor*b} taken at corner_factor 1 with no
    # Monte Carlo term.
    proc corner_value {text path name} {
        variable number
        set value [definition $text $path $name]
        set compact [regsub -all {\s} $value {}]
        if {[regexp "^($number)\$" $compact -> a] || [regexp "^\\{($number)\\}\$" $compact -> a]} {
            return [expr {double($a)}]
        }
        if {[regexp "^\\{($number)\\+corner_factor\\*($number)\\}\$" $compact -> a b]} {
            return [expr {double($a) + double($b)}]
        }
        error "hand: $path: $name is '$value', not a number"
    }

    # Numbers in a value of a known form, where each # of the form stands for one.
    proc form_values {value path name form} {
        variable number
        set compact [regsub -all {\s*=\s*} [regsub -all {\s+} [string trim $value] { }] {=}]
        set pattern [string map [list # ($number)] [regsub -all {[][{}()*+?.\\^$|]} $form {\\&}]]
        set found [regexp -inline "^$pattern\$" $compact]
        if {[llength $found] == 0} {
            error "hand: $path: $name is '$value', not of the form $form"
        }
        return [lmap a [lrange $found 1 end] {expr {double($a)}}]
    }

    proc form {text path name form} {
        return [form_values [definition $text $path $name] $path $name $form]
    }

    # KIT VALUES
    # fet, resistor and capacitor corners and temperature in C
    proc corner {name} {
        if {$name ni [corners::names]} {
            error "hand: no corner named '$name' (one of [join [corners::names] {, }])"
        }
        return [dict create fet [corners::get $name process] res [corners::get $name res] \
            cap [corners::get $name cap] temperature [corners::get $name temp]]
    }

    # One rhpo segment in Ohm and one MiM unit in F at a corner.
    proc leaf_values {name {folder ""}} {
        if {$folder eq ""} {
            set folder [model_folder]
        }
        set corner [corner $name]
        set temperature [dict get $corner temperature]
        set paths {}
        foreach {key file} [list fet parameters_fet_[dict get $corner fet].spice \
                res parameters_res_[dict get $corner res].spice \
                cap parameters_cap_[dict get $corner cap].spice \
                resistors models_resistors.spice capacitors models_capacitors.spice] {
            dict set paths $key [file join $folder $file]
            set texts($key) [model_text [dict get $paths $key]]
        }

        # corner parameters
        set polycd [corner_value $texts(fet) [dict get $paths fet] sw_polycd]
        set sheet [corner_value $texts(res) [dict get $paths res] sw_sky130_fd_pr__res_high_po_rs]
        set head_factor [corner_value $texts(res) [dict get $paths res] sw_poly_head_res]
        set area_cap [corner_value $texts(cap) [dict get $paths cap] sw_cap_mim_ca]
        set edge [corner_value $texts(cap) [dict get $paths cap] sw_cap_mim_dw]

        # res_high_po model
        set path [dict get $paths resistors]
        set tc1 [corner_value $texts(resistors) $path tc1sky130_fd_pr__res_generic_pobody]
        set tc2 [corner_value $texts(resistors) $path tc2sky130_fd_pr__res_generic_pobody]
        set model [subcircuit $texts(resistors) $path sky130_fd_pr__res_high_po]
        lassign [form $model $path rbody_dw "{#+sw_polycd*#}"] dw_offset dw_scale
        set head_sheet [corner_value $model $path rhead_ps]
        lassign [form $model $path weff "{w+rbody_dw-#*max(#-w,0)+#*sw_polycd}"] \
            narrow_slope narrow_width cd_count
        lassign [form $model $path leff "{l+#}"] length_extra
        if {![regexp -line {^rhead\s.*$} $model head]} {
            error "hand: $path: no rhead instance in sky130_fd_pr__res_high_po"
        }
        lassign [form_values $head $path "the rhead instance" "rhead r0 rb rhead_model w={weff+#} l=#"] \
            head_extra head_length
        set tnom [corner_value $model $path tnom]

        # cap_mim_m3_1 model
        set path [dict get $paths capacitors]
        set model [subcircuit $texts(capacitors) $path sky130_fd_pr__cap_mim_m3_1]
        lassign [form $model $path wc "{w+sw_cap_mim_dw*#}"] width_scale
        lassign [form $model $path lc "{l+sw_cap_mim_dw*#}"] length_scale

        # segment
        set w [dogwood::leaf rhpo_segment w]
        set l [dogwood::leaf rhpo_segment l]
        set body_dw [expr {$dw_offset + $polycd * $dw_scale}]
        set weff [expr {$w + $body_dw - $narrow_slope * max($narrow_width - $w, 0) + $cd_count * $polycd}]
        set leff [expr {$l + $length_extra}]
        set head [expr {$head_sheet * $head_factor * $head_length / ($weff + $head_extra)}]
        set rise [expr {$temperature - $tnom}]
        set body [expr {$sheet * $leff / $weff * (1 + $tc1 * $rise + $tc2 * $rise * $rise)}]

        # unit
        set cw [dogwood::leaf mim_unit w]
        set cl [dogwood::leaf mim_unit l]
        set unit [expr {$area_cap * ($cw + $edge * $width_scale) * ($cl + $edge * $length_scale)}]

        return [dict create segment [expr {$head + $body}] head $head body $body \
            unit $unit temperature $temperature]
    }

    # BRIDGE
    proc design {{path ""}} {
        variable here
        if {$path eq ""} {
            set path [file join $here bridge_fe.tcl]
        }
        return [front_end::load $path]
    }

    proc positive {name value} {
        if {![string is double -strict $value] || $value <= 0} {
            error "hand: bridge $name must be a positive number, got '$value'"
        }
        return $value
    }

    proc not_negative {name value} {
        if {![string is double -strict $value] || $value < 0} {
            error "hand: bridge $name must be a number of at least 0, got '$value'"
        }
        return $value
    }

    # Bridge elements at a corner: Rb in Ohm, Cref and the input capacitances in F.
    proc bridge {design name {folder ""}} {
        set leaf [leaf_values $name $folder]
        set ratio [front_end::value $design bridge nr]
        if {[llength $ratio] != 2} {
            error "hand: bridge nr must be two numbers p q, got '$ratio'"
        }
        lassign $ratio p q
        positive "nr p" $p
        positive "nr q" $q
        set units [positive rb_units [front_end::value $design bridge rb_units]]
        set rows [positive cref_rows [front_end::value $design bridge cref_rows]]
        set columns [positive cref_columns [front_end::value $design bridge cref_columns]]
        return [dict create \
            frequency [positive frequency [front_end::value $design bridge frequency]] \
            exc [positive exc_amplitude [front_end::value $design bridge exc_amplitude]] \
            d [positive d [front_end::value $design bridge d]] \
            nr [expr {double($p) / $q}] \
            rb [expr {$units * [dict get $leaf segment]}] \
            cref [expr {$rows * $columns * [dict get $leaf unit]}] \
            sense_extra [not_negative sense_extra [front_end::value $design bridge sense_extra]] \
            ccm [not_negative cin_cm [front_end::value $design bridge cin_cm]] \
            cdm [not_negative cin_dm [front_end::value $design bridge cin_dm]] \
            segment [dict get $leaf segment] unit [dict get $leaf unit]]
    }

    proc omega {bridge} {
        return [expr {2 * acos(-1) * [dict get $bridge frequency]}]
    }

    # (V(SENSE) - V(REF)) / V(EXC) with the sensor at cs, from the two nodal
    # equations. Each input takes jw(Ccm*vc +- Cdm*vd/2), which splits into
    # (Ccm+Cdm)/2 on its own node and (Ccm-Cdm)/2 coupled to the other.
    proc solve {bridge nr cs} {
        set w [omega $bridge]
        set rb [dict get $bridge rb]
        set ccm [dict get $bridge ccm]
        set cdm [dict get $bridge cdm]
        set own [expr {($ccm + $cdm) / 2.0}]
        set sense_conductance [expr {1.0 / ($nr * $rb)}]
        set ref_conductance [expr {1.0 / $rb}]

        set a11 [complex $sense_conductance [expr {$w * ($cs + $own)}]]
        set a12 [complex 0 [expr {$w * ($ccm - $cdm) / 2.0}]]
        set a22 [complex $ref_conductance [expr {$w * ([dict get $bridge cref] + $own)}]]
        set b1 [complex $sense_conductance]
        set b2 [complex $ref_conductance]

        set determinant [subtract [multiply $a11 $a22] [multiply $a12 $a12]]
        set sense [divide [subtract [multiply $b1 $a22] [multiply $a12 $b2]] $determinant]
        set ref [divide [subtract [multiply $a11 $b2] [multiply $a12 $b1]] $determinant]
        return [subtract $sense $ref]
    }

    # G(nr, d), the sensor at Cref*(1+d)/nr plus the capacitance outside the die.
    proc response {bridge d {nr ""}} {
        if {$nr eq ""} {
            set nr [dict get $bridge nr]
        }
        set cs [expr {[dict get $bridge cref] * (1 + $d) / $nr + [dict get $bridge sense_extra]}]
        return [solve $bridge $nr $cs]
    }

    # First order in d, for nr = 1 and nothing outside the die:
    # -d*j*xr/((1+j*xcm)(1+j*xdm)).
    proc small_d {bridge d} {
        set w [omega $bridge]
        set rb [dict get $bridge rb]
        set cref [dict get $bridge cref]
        set xr [expr {$w * $rb * $cref}]
        set xcm [expr {$w * $rb * ($cref + [dict get $bridge ccm])}]
        set xdm [expr {$w * $rb * ($cref + [dict get $bridge cdm])}]
        set denominator [multiply [complex 1 $xcm] [complex 1 $xdm]]
        return [divide [complex 0 [expr {-$d * $xr}]] $denominator]
    }

    # IMBALANCE HAND VALUE
    proc chain_gain {} {
        variable gains
        return [expr {[dict get $gains preamp] * [dict get $gains second]}]
    }

    # Output phasors Vexc*G(+-d)*10*4 in V, with magnitude, phase and phase step.
    proc imbalance {design name {folder ""}} {
        set bridge [bridge $design $name $folder]
        set d [dict get $bridge d]
        set factor [expr {[dict get $bridge exc] * [chain_gain]}]
        set plus [scale [response $bridge $d] $factor]
        set minus [scale [response $bridge [expr {-$d}]] $factor]
        set w [omega $bridge]
        return [dict create corner $name d $d bridge $bridge \
            x [expr {$w * [dict get $bridge rb] * [dict get $bridge cref]}] \
            plus $plus minus $minus \
            magnitude_plus [magnitude $plus] magnitude_minus [magnitude $minus] \
            phase_plus [degrees $plus] phase_minus [degrees $minus] \
            step [phase_step $plus $minus]]
    }
}
