lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require dogwood
source [file join [file dirname [file normalize [info script]]] front_end.tcl]

namespace eval views {
    variable writer design/views.tcl
    variable cells {fe_amp fe_amp_netlist bridge_fe bridge_fe_netlist}

    # Side of the symbol and xschem direction of every port a block may have. A
    # port missing here is refused, so a new port cannot land on no side.
    variable roles {
        INP {left in} INN {left in} EXC {left in} SENSE {left inout}
        OUTP {right out} OUTN {right out}
        VDD {top inout} VSS {bottom inout}
    }
    variable pitch 40       ;# between pins on one side, twice xschem's grid
    variable stub 20        ;# pin line outside the body
    variable half_width 80

    # READING A NETLIST
    # Subcircuits of a netlist by lower-case name, each as {name ports lines} with
    # every line a list of tokens.
    proc subcircuits {text} {
        set found [dict create]
        set name ""
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                error "views: line $number continues a line, which the flattener does not read: $line"
            }
            set tokens [regexp -all -inline {\S+} $line]
            set card [string tolower [lindex $tokens 0]]
            if {$card eq ".subckt"} {
                if {$name ne ""} {
                    error "views: line $number opens [lindex $tokens 1] inside $name"
                }
                set name [lindex $tokens 1]
                if {[dict exists $found [string tolower $name]]} {
                    error "views: subcircuit $name is defined twice"
                }
                set ports [lrange $tokens 2 end]
                if {[lsearch -glob $ports *=*] >= 0} {
                    error "views: subcircuit $name has parameters, which the flattener does not read"
                }
                set body {}
            } elseif {$card eq ".ends"} {
                if {$name eq ""} {
                    error "views: line $number closes no subcircuit"
                }
                dict set found [string tolower $name] [list $name $ports $body]
                set name ""
            } elseif {[string index $card 0] eq "."} {
                error "views: line $number is a control card the flattener does not read: $line"
            } elseif {$name eq ""} {
                error "views: line $number is a device outside any subcircuit: $line"
            } else {
                lappend body $tokens
            }
        }
        if {$name ne ""} {
            error "views: subcircuit $name is never closed"
        }
        return $found
    }

    # An instance line as {name nets model parameters}: the model is the last
    # token before the first name=value.
    proc split_instance {tokens} {
        set first [lsearch -glob $tokens *=*]
        set last [expr {$first < 0 ? [llength $tokens] - 1 : $first - 1}]
        if {$last < 2} {
            error "views: instance '[join $tokens]' has no nets"
        }
        return [list [lindex $tokens 0] [lrange $tokens 1 $last-1] [lindex $tokens $last] \
            [lrange $tokens $last+1 end]]
    }

    # FLATTENING
    variable owners

    # An inner net's flat name. ngspice folds case, and a name reached from two
    # places (a top net called a_MID and net MID of instance Xa) would join two
    # nets without a word, so that is refused.
    proc owned {prefix net} {
        variable owners
        set name $prefix$net
        set key [string tolower $name]
        if {[dict exists $owners $key] && [dict get $owners $key] ne [list $prefix $net]} {
            lassign [dict get $owners $key] other_prefix other_net
            error "views: flat net $name is both $net under '$prefix' and $other_net under '$other_prefix'"
        }
        dict set owners $key [list $prefix $net]
        return $name
    }

    # Device lines of subcircuit name with its ports on the nets of map. Inner
    # nets and device names take the instance path joined by underscores.
    proc expand {found name map prefix} {
        lassign [dict get $found [string tolower $name]] name ports body
        set lines {}
        foreach tokens $body {
            lassign [split_instance $tokens] device nets model parameters
            set outer [lmap net $nets {
                if {[dict exists $map $net]} {
                    dict get $map $net
                } elseif {$net eq "0"} {
                    set net
                } else {
                    owned $prefix $net
                }
            }]
            set local "[string range $device 1 end]_"
            if {[dict exists $found [string tolower $model]]} {
                if {[string index $device 0] ni {X x}} {
                    error "views: $device in $name names subcircuit $model but is no X instance"
                }
                set inner [lindex [dict get $found [string tolower $model]] 1]
                if {[llength $inner] != [llength $outer]} {
                    error "views: $device in $name gives [llength $outer] nets to $model of [llength $inner] ports"
                }
                set child [dict create]
                foreach port $inner net $outer {
                    dict set child $port $net
                }
                lappend lines {*}[expand $found $model $child $prefix$local]
            } else {
                set letter [string index $device 0]
                lappend lines [join [concat "$letter$prefix[string range $device 1 end]" $outer $model $parameters]]
            }
        }
        return $lines
    }

    # One subcircuit of kit device lines for top.
    proc flatten {text top} {
        set found [subcircuits $text]
        if {![dict exists $found [string tolower $top]]} {
            error "views: the netlist has no subcircuit $top"
        }
        set ports [lindex [dict get $found [string tolower $top]] 1]
        variable owners [dict create]
        set map [dict create]
        foreach port $ports {
            dict set map $port [owned "" $port]
        }
        set lines [expand $found $top $map ""]

        # ngspice folds case, so two names that differ only in case are one
        set seen [dict create]
        foreach line $lines {
            set device [string tolower [lindex $line 0]]
            if {[dict exists $seen $device]} {
                error "views: flattening $top gives device [lindex $line 0] twice"
            }
            dict set seen $device 1
        }
        return [list $ports $lines]
    }

    # The hand-over netlist of a block, headed as a generated file.
    proc netlist {design cell kit} {
        variable writer
        variable cells
        set text [front_end::[dict get $cells $cell] $design $kit]
        lassign [flatten $text $cell] ports lines
        return [join [concat \
            [list "* $cell, generated by $writer from design/bridge_fe.tcl; do not edit" \
                "* The schematic flattened to the kit's devices ($kit). Simulate it with the kit's" \
                "* corner library, for example .lib \$PDK_ROOT/$kit/libs.tech/combined/sky130.lib.spice tt" \
                ".subckt $cell [join $ports]"] \
            $lines [list ".ends $cell"]] \n]\n
    }

    # Ports of the block's subcircuit, in the schematic writer's order.
    proc ports {design cell kit} {
        variable cells
        set text [front_end::[dict get $cells $cell] $design $kit]
        return [lindex [dict get [subcircuits $text] [string tolower $cell]] 1]
    }

    # SYMBOL
    # Pin places as {port side x y direction}, each side's pins in port order,
    # centred on the body.
    proc pins {ports} {
        variable roles
        variable pitch
        variable stub
        variable half_width
        set sides [dict create left {} right {} top {} bottom {}]
        foreach port $ports {
            if {![dict exists $roles $port]} {
                error "views: port $port has no side or direction"
            }
            dict lappend sides [lindex [dict get $roles $port] 0] $port
        }
        set rows [expr {max(1, [llength [dict get $sides left]], [llength [dict get $sides right]])}]
        set half_height [expr {$rows * $pitch / 2 + $pitch / 2}]
        set places [dict create]
        dict for {side names} $sides {
            set count [llength $names]
            set index 0
            foreach port $names {
                set along [expr {($index - ($count - 1) / 2.0) * $pitch}]
                switch $side {
                    left {set place [list [expr {-$half_width - $stub}] $along]}
                    right {set place [list [expr {$half_width + $stub}] $along]}
                    top {set place [list $along [expr {-$half_height - $stub}]]}
                    bottom {set place [list $along [expr {$half_height + $stub}]]}
                }
                dict set places $port [list $side {*}[lmap value $place {expr {int($value)}}] \
                    [lindex [dict get $roles $port] 1]]
                incr index
            }
        }
        set result {}
        foreach port $ports {
            lappend result [list $port {*}[dict get $places $port]]
        }
        return [list $result $half_height]
    }

    proc symbol {cell ports} {
        variable writer
        variable stub
        variable half_width
        lassign [pins $ports] places half_height
        set w $half_width
        set h $half_height
        set lines [list "v {xschem version=3.4.7 file_version=1.2" \
            "* $cell, generated by $writer from design/bridge_fe.tcl; do not edit" "}" \
            "G {}" "K {type=subcircuit" "format=\"@name @pinlist @symname\"" "template=\"name=x1\"" \
            "spice_sym_def=\"tcleval(.include \[abs_sym_path $cell.spice\])\"" "}" \
            "V {}" "S {}" "E {}" \
            "L 4 -$w -$h $w -$h {}" "L 4 $w -$h $w $h {}" "L 4 $w $h -$w $h {}" "L 4 -$w $h -$w -$h {}"]
        foreach place $places {
            lassign $place port side x y direction
            switch $side {
                left {
                    set line [list $x $y [expr {$x + $stub}] $y]
                    set label [list [expr {-$w + 5}] [expr {$y - 7}] 0 0 {}]
                }
                right {
                    set line [list [expr {$x - $stub}] $y $x $y]
                    set label [list [expr {$w - 5}] [expr {$y - 7}] 0 1 {}]
                }
                top {
                    set line [list $x $y $x [expr {$y + $stub}]]
                    set label [list $x [expr {-$h + 5}] 0 0 {hcenter=true}]
                }
                bottom {
                    set line [list $x [expr {$y - $stub}] $x $y]
                    set label [list $x [expr {$h - 19}] 0 0 {hcenter=true}]
                }
            }
            lassign $label lx ly rotation flip properties
            lappend lines "L 4 [join $line] {}" \
                "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}" \
                "T {$port} $lx $ly $rotation $flip 0.2 0.2 {$properties}"
        }
        lappend lines "T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}" \
            "T {@name} -$w [expr {-$h - 20}] 0 0 0.2 0.2 {}"
        return [join $lines \n]\n
    }

    # TESTBENCH
    # Quotes and backslashes of an xschem attribute value, escaped.
    proc quoted {text} {
        return "\"[string map {\\ \\\\ \" \\\"} $text]\""
    }

    # bridge_fe at the null plus d with EXC's ac excitation. The sensor is an ideal
    # capacitor of 1 + d times the capacitance that the kit's cap_mim_m3_1 model
    # gives Cref's units at the corner, in the model's own expression, so it is
    # the imbalance bench's probed Cref(1 + d) on the schematic.
    proc testbench {design} {
        variable writer
        set units [expr {[front_end::value $design bridge cref_rows] * [front_end::value $design bridge cref_columns]}]
        set d [front_end::value $design bridge d]
        set w [dogwood::leaf mim_unit w]
        set l [dogwood::leaf mim_unit l]
        set exc [front_end::value $design bridge exc_amplitude]
        set frequency [front_end::value $design bridge frequency]
        set sensor "'$units * [expr {1 + $d}] * sw_cap_mim_ca * ($w + sw_cap_mim_dw * 1e6) * ($l + sw_cap_mim_dw * 1e6)'"
        set control [join [list \
            ".temp 27" \
            ".control" \
            "ac lin 1 $frequency $frequency" \
            "let output = v(outp) - v(outn)" \
            "let output_re = real(output)" \
            "let output_im = imag(output)" \
            "let exc_re = real(v(exc))" \
            "let exc_im = imag(v(exc))" \
            "let output_mv = mag(output) * 1e3" \
            "let output_deg = ph(output) * 180 / pi" \
            "print output_re output_im exc_re exc_im output_mv output_deg" \
            ".endc"] \n]
        lassign [pins [ports $design bridge_fe sky130A]] places
        set lines [list "v {xschem version=3.4.7 file_version=1.2" \
            "* bridge_fe_tb, generated by $writer from design/bridge_fe.tcl; do not edit" "}" \
            "G {}" "K {}" "V {}" "S {}" "E {}" \
            "T {bridge_fe at Cref(1 + $d) on SENSE, EXC $exc V peak at [format %g [expr {$frequency / 1e3}]] kHz, 10 pF on each output} -400 -380 0 0 0.3 0.3 {}" \
            "C {bridge_fe.sym} 0 0 0 0 {name=x1}"]

        # a label on every pin of the block, VSS on ground
        foreach place $places {
            lassign $place port side x y
            switch $side {
                left {lappend lines "C {lab_pin.sym} $x $y 0 0 {name=l_$port sig_type=std_logic lab=$port}"}
                right {lappend lines "C {lab_pin.sym} $x $y 0 1 {name=l_$port sig_type=std_logic lab=$port}"}
                top {lappend lines "C {lab_pin.sym} $x $y 1 0 {name=l_$port sig_type=std_logic lab=$port}"}
                bottom {lappend lines "C {gnd.sym} $x $y 0 0 {name=l_$port lab=GND}"}
            }
        }
        if {[lsearch -index 0 $places VSS] < 0} {
            error "views: bridge_fe has no VSS pin for the testbench's ground"
        }

        # sources, sensor and loads, each on a label and ground
        set parts [list \
            vsource -400 VDD VDD "value=3.3" \
            vsource -300 EXC VEXC "value=[quoted "dc 0 ac $exc"]" \
            capa -200 SENSE CSENSE "m=1 value=[quoted $sensor]" \
            capa 200 OUTP CLP "m=1 value=10p" \
            capa 300 OUTN CLN "m=1 value=10p"]
        foreach {kind x net name value} $parts {
            lappend lines "C {$kind.sym} $x 200 0 0 {name=$name $value}" \
                "C {lab_pin.sym} $x 170 0 0 {name=n_$name sig_type=std_logic lab=$net}" \
                "C {gnd.sym} $x 230 0 0 {name=g_$name lab=GND}"
        }
        lappend lines "C {sky130_fd_pr/corner.sym} -400 -320 0 0 {name=CORNER only_toplevel=true corner=tt}" \
            "C {code_shown.sym} 150 -320 0 0 {name=CONTROL only_toplevel=false value=[quoted $control]}"
        return [join $lines \n]\n
    }

    # Every view of this writer into folder.
    proc write {folder {kit sky130A}} {
        set design [front_end::load]
        file mkdir $folder
        set files [dict create]
        foreach cell {fe_amp bridge_fe} {
            dict set files $cell.spice [netlist $design $cell $kit]
            dict set files $cell.sym [symbol $cell [ports $design $cell $kit]]
        }
        dict set files bridge_fe_tb.sch [testbench $design]
        dict for {name text} $files {
            set handle [open [file join $folder $name] w]
            puts -nonewline $handle $text
            close $handle
        }
        return [dict keys $files]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] > 1} {
            error "usage: tclsh design/views.tcl \[FOLDER\]"
        }
        set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/views"}]
        views::write $folder
    } message]} {
        puts stderr "design/views.tcl: $message"
        exit 1
    }
}
