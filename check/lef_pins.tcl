namespace eval lef_pins {
    # Statements read and passed over, outside and inside a MACRO and a PIN
    variable library_statements {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS NAMESCASESENSITIVE
        MANUFACTURINGGRID CLEARANCEMEASURE USEMINSPACING FIXEDMASK}
    variable library_blocks {SITE LAYER VIA VIARULE NONDEFAULTRULE}
    variable library_sections {UNITS PROPERTYDEFINITIONS SPACING}
    variable macro_statements {CLASS FOREIGN EEQ LEQ SYMMETRY SITE SOURCE PROPERTY FIXEDMASK}
    variable pin_statements {SHAPE TAPERRULE NETEXPR SUPPLYSENSITIVITY GROUNDSENSITIVITY MUSTJOIN PROPERTY}
    variable uses {SIGNAL ANALOG POWER GROUND CLOCK}
    variable directions {INPUT OUTPUT INOUT FEEDTHRU}

    # Lengths in LEF are compared in whole nm.
    proc nm {value} {
        expr {round($value * 1000)}
    }

    proc number {word what} {
        if {![string is double -strict $word]} {
            error "$what: '$word' is not a number"
        }
        return $word
    }

    # TOKENS
    # Words, quoted strings and semicolons, comments dropped.
    proc tokens {text} {
        set result {}
        foreach line [split $text \n] {
            regsub {#.*$} $line {} line
            lappend result {*}[regexp -all -inline {"[^"]*"|;|[^\s;]+} $line]
        }
        return $result
    }

    # The words of the statement at index at, up to its semicolon, and the
    # index after it.
    proc statement {tokens at} {
        set end [lsearch -exact -start $at $tokens ";"]
        if {$end < 0} {
            error "the statement '[lrange $tokens $at [expr {$at + 4}]]' has no ';'"
        }
        list [lrange $tokens $at [expr {$end - 1}]] [expr {$end + 1}]
    }

    # Index after END NAME, from at.
    proc skip_block {tokens at name} {
        set count [llength $tokens]
        for {set k $at} {$k < $count - 1} {incr k} {
            if {[lindex $tokens $k] eq "END" && [lindex $tokens [expr {$k + 1}]] eq $name} {
                return [expr {$k + 2}]
            }
        }
        error "$name is not closed by END $name"
    }

    # READING
    # Macros of a LEF file, by name: origin, size and pins in file order, each
    # pin with its direction, use, rects {layer x0 y0 x1 y1} and the kinds of
    # shape that are not read.
    proc read_lef {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "no LEF at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[catch {parse_lef [tokens $text]} macros]} {
            error "$path: $macros"
        }
        return $macros
    }

    proc parse_lef {tokens} {
        variable library_statements
        variable library_blocks
        variable library_sections
        set count [llength $tokens]
        set macros [dict create]
        set closed 0
        set at 0
        while {$at < $count} {
            set word [lindex $tokens $at]
            if {$word eq "MACRO"} {
                lassign [read_macro $tokens $at] macro at
                set name [dict get $macro name]
                if {[dict exists $macros $name]} {
                    error "MACRO $name is given twice"
                }
                dict set macros $name $macro
            } elseif {$word eq "END"} {
                if {[lindex $tokens [expr {$at + 1}]] ne "LIBRARY" || $at + 2 != $count} {
                    error "END [lindex $tokens [expr {$at + 1}]] where END LIBRARY closes the file"
                }
                set closed 1
                set at $count
            } elseif {$word in $library_blocks} {
                set at [skip_block $tokens [expr {$at + 2}] [lindex $tokens [expr {$at + 1}]]]
            } elseif {$word in $library_sections} {
                set at [skip_block $tokens [expr {$at + 1}] $word]
            } elseif {$word in $library_statements} {
                lassign [statement $tokens $at] - at
            } else {
                error "'$word' is not a LEF statement read here"
            }
        }
        if {![dict size $macros]} {
            error "no MACRO"
        }
        # Magic always closes the file, so one without END LIBRARY was cut off.
        if {!$closed} {
            error "no END LIBRARY, the file is cut off"
        }
        return $macros
    }

    proc read_macro {tokens at} {
        variable macro_statements
        set name [lindex $tokens [expr {$at + 1}]]
        if {$name in {"" ";"}} {
            error "a MACRO has no name"
        }
        set macro [dict create name $name origin {0 0} size {} pins [dict create]]
        set at [expr {$at + 2}]
        set count [llength $tokens]
        while {$at < $count} {
            set word [lindex $tokens $at]
            switch -- $word {
                END {
                    set closing [lindex $tokens [expr {$at + 1}]]
                    if {$closing ne $name} {
                        error "MACRO $name is closed by END $closing"
                    }
                    return [list $macro [expr {$at + 2}]]
                }
                PIN {
                    lassign [read_pin $tokens $at] pin at
                    set pin_name [dict get $pin name]
                    if {[dict exists $macro pins $pin_name]} {
                        error "MACRO $name: PIN $pin_name is given twice"
                    }
                    dict set macro pins $pin_name $pin
                }
                OBS - DENSITY {
                    set at [skip_shapes $tokens [expr {$at + 1}] "MACRO $name: $word"]
                }
                ORIGIN {
                    lassign [statement $tokens $at] words at
                    if {[llength $words] != 3} {
                        error "MACRO $name: ORIGIN '[lrange $words 1 end]' is not two numbers"
                    }
                    dict set macro origin [lmap word [lrange $words 1 2] {number $word "MACRO $name: ORIGIN"}]
                }
                SIZE {
                    lassign [statement $tokens $at] words at
                    if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                        error "MACRO $name: SIZE '[lrange $words 1 end]' is not WIDTH BY HEIGHT"
                    }
                    set size [list [number [lindex $words 1] "MACRO $name: SIZE"] [number [lindex $words 3] "MACRO $name: SIZE"]]
                    if {[lindex $size 0] <= 0 || [lindex $size 1] <= 0} {
                        error "MACRO $name: SIZE [lindex $size 0] BY [lindex $size 1] has no area"
                    }
                    dict set macro size $size
                }
                default {
                    if {$word ni $macro_statements} {
                        error "MACRO $name: '$word' is not a LEF statement read here"
                    }
                    lassign [statement $tokens $at] - at
                }
            }
        }
        error "MACRO $name is not closed by END $name"
    }

    # Index after the END of an OBS or DENSITY, whose statements are not read.
    proc skip_shapes {tokens at what} {
        set count [llength $tokens]
        while {$at < $count} {
            if {[lindex $tokens $at] eq "END"} {
                return [expr {$at + 1}]
            }
            lassign [statement $tokens $at] - at
        }
        error "$what is not closed by END"
    }

    proc read_pin {tokens at} {
        variable pin_statements
        variable uses
        variable directions
        set name [lindex $tokens [expr {$at + 1}]]
        if {$name in {"" ";"}} {
            error "a PIN has no name"
        }
        set pin [dict create name $name direction "" use "" rects {} unread {}]
        set at [expr {$at + 2}]
        set count [llength $tokens]
        while {$at < $count} {
            set word [lindex $tokens $at]
            switch -- $word {
                END {
                    set closing [lindex $tokens [expr {$at + 1}]]
                    if {$closing ne $name} {
                        error "PIN $name is closed by END $closing"
                    }
                    return [list $pin [expr {$at + 2}]]
                }
                PORT {
                    lassign [read_port $tokens [expr {$at + 1}] $name] rects unread at
                    dict lappend pin rects {*}$rects
                    dict lappend pin unread {*}$unread
                }
                DIRECTION - USE {
                    lassign [statement $tokens $at] words at
                    set value [lindex $words 1]
                    set allowed [expr {$word eq "USE" ? $uses : $directions}]
                    if {$value ni $allowed || [llength $words] > ($value eq "OUTPUT" ? 3 : 2)} {
                        error "PIN $name: $word '[lrange $words 1 end]' is not one of $allowed"
                    }
                    dict set pin [string tolower $word] $value
                }
                default {
                    if {$word ni $pin_statements && ![string match ANTENNA* $word]} {
                        error "PIN $name: '$word' is not a LEF statement read here"
                    }
                    lassign [statement $tokens $at] - at
                }
            }
        }
        error "PIN $name is not closed by END $name"
    }

    # The rects of one PORT, the kinds of its shapes that are not read, and
    # the index after its END.
    proc read_port {tokens at pin} {
        set rects {}
        set unread {}
        set layer ""
        set count [llength $tokens]
        while {$at < $count} {
            set word [lindex $tokens $at]
            if {$word eq "END"} {
                return [list $rects $unread [expr {$at + 1}]]
            }
            lassign [statement $tokens $at] words at
            switch -- $word {
                LAYER {
                    set layer [lindex $words 1]
                    if {$layer eq ""} {
                        error "PIN $pin: a LAYER has no name"
                    }
                }
                RECT {
                    if {$layer eq ""} {
                        error "PIN $pin: a RECT comes before any LAYER"
                    }
                    set values [lrange $words 1 end]
                    if {[lindex $values 0] eq "MASK"} {
                        set values [lrange $values 2 end]
                    }
                    if {[llength $values] != 4} {
                        error "PIN $pin: RECT '[lrange $words 1 end]' is not two corners"
                    }
                    lassign [lmap value $values {nm [number $value "PIN $pin: RECT"]}] x0 y0 x1 y1
                    set rect [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
                    if {[lindex $rect 1] == [lindex $rect 3] || [lindex $rect 2] == [lindex $rect 4]} {
                        error "PIN $pin: RECT '[lrange $words 1 end]' has no area"
                    }
                    lappend rects $rect
                }
                POLYGON - PATH - VIA {
                    lappend unread $word
                }
                CLASS - WIDTH {}
                default {
                    error "PIN $pin: '$word' in a PORT is not a LEF statement read here"
                }
            }
        }
        error "a PORT of PIN $pin is not closed by END"
    }

    # The port list of the subcircuit named cell, continuation lines joined.
    proc subckt_ports {path cell} {
        if {![file isfile $path] || ![file readable $path]} {
            error "no netlist at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set ports {}
        set found 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$found == 1} {
                if {[string index $line 0] eq "+"} {
                    lappend ports {*}[regexp -all -inline {\S+} [string range $line 1 end]]
                    continue
                }
                if {$line eq "" || [string index $line 0] eq "*"} {
                    continue
                }
                break
            }
            set words [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set ports [lrange $words 2 end]
                set found 1
            }
        }
        if {!$found} {
            error "$path has no .subckt $cell"
        }
        # parameters are no ports
        set ports [lsearch -all -inline -not $ports *=*]
        if {![llength $ports]} {
            error "$path: .subckt $cell has no port"
        }
        return $ports
    }

    # JUDGING
    # The edge a rect lies on and its distance in nm to the nearest edge, with
    # the box as {x0 y0 x1 y1} in nm.
    proc edge_of {rect box} {
        lassign $rect - x0 y0 x1 y1
        lassign $box bx0 by0 bx1 by1
        if {$x0 < $bx0 || $y0 < $by0 || $x1 > $bx1 || $y1 > $by1} {
            return [list outside -1]
        }
        set nearest ""
        foreach {edge distance} [list bottom [expr {$y0 - $by0}] top [expr {$by1 - $y1}] \
                left [expr {$x0 - $bx0}] right [expr {$bx1 - $x1}]] {
            if {$nearest eq "" || $distance < [lindex $nearest 1]} {
                set nearest [list $edge $distance]
            }
        }
        return $nearest
    }

    proc microns {count} {
        format %.3f [expr {$count / 1000.0}]
    }

    # Lines of the three rules on one macro against the expected ports, and
    # the verdict.
    proc judge {macro expected} {
        set name [dict get $macro name]
        set pins [dict get $macro pins]
        if {[dict get $macro size] eq ""} {
            error "MACRO $name has no SIZE"
        }
        lassign [lmap value [dict get $macro origin] {nm $value}] ox oy
        lassign [lmap value [dict get $macro size] {nm $value}] width height
        set box [list [expr {-$ox}] [expr {-$oy}] [expr {$width - $ox}] [expr {$height - $oy}]]
        set lines {}
        set passed 1

        # ports
        set lefs [dict keys $pins]
        set missing {}
        foreach port $expected {
            if {[lsearch -exact -nocase $lefs $port] < 0} {
                lappend missing $port
            }
        }
        set extra {}
        foreach pin $lefs {
            if {[lsearch -exact -nocase $expected $pin] < 0} {
                lappend extra $pin
            }
        }
        if {![llength $missing] && ![llength $extra]} {
            lappend lines "PASS ports $name: [llength $lefs] PINs, the ports [join $expected { }]"
        } else {
            set faults {}
            if {[llength $missing]} {
                lappend faults "no PIN for [join $missing { }]"
            }
            if {[llength $extra]} {
                lappend faults "PIN [join $extra { }] is no port"
            }
            lappend lines "FAIL ports $name: [join $faults {, }]"
            set passed 0
        }

        # kinds
        set kinds {}
        set bare {}
        dict for {pin data} $pins {
            set direction [dict get $data direction]
            set use [dict get $data use]
            if {$direction eq "" || $use eq ""} {
                lappend bare $pin
            }
            lappend kinds "$pin [string tolower [expr {$direction eq "" ? "-" : $direction}]] [string tolower [expr {$use eq "" ? "-" : $use}]]"
        }
        if {![llength $bare]} {
            lappend lines "PASS kinds $name: [join $kinds {, }]"
        } else {
            lappend lines "FAIL kinds $name: [join $bare { }] without DIRECTION or USE"
            set passed 0
        }

        # edges
        set judged 0
        dict for {pin data} $pins {
            set use [dict get $data use]
            if {$use in {POWER GROUND}} {
                continue
            }
            incr judged
            set rects [dict get $data rects]
            if {![llength $rects]} {
                set unread [lsort -unique [dict get $data unread]]
                lappend lines "FAIL edge $name $pin: no RECT[expr {[llength $unread] ? ", only [join $unread {, }], which is not read" : ""}]"
                set passed 0
                continue
            }
            set touching ""
            set nearest ""
            set outside ""
            foreach rect $rects {
                lassign [edge_of $rect $box] edge distance
                if {$edge eq "outside"} {
                    set outside $rect
                    break
                }
                if {$distance == 0 && $touching eq ""} {
                    set touching [list $rect $edge]
                }
                if {$nearest eq "" || $distance < [lindex $nearest 2]} {
                    set nearest [list $rect $edge $distance]
                }
            }
            if {$outside ne ""} {
                lassign $outside layer x0 y0 x1 y1
                lappend lines "FAIL edge $name $pin: $layer RECT [microns $x0] [microns $y0] [microns $x1] [microns $y1] lies outside the SIZE box"
                set passed 0
            } elseif {$touching ne ""} {
                lassign $touching rect edge
                lappend lines "PASS edge $name $pin: [lindex $rect 0] on the $edge edge"
            } else {
                lassign $nearest rect edge distance
                set where "lies [microns $distance] um inside the $edge edge"
                if {[llength $rects] == 1} {
                    lappend lines "FAIL edge $name $pin: its [lindex $rect 0] RECT $where"
                } else {
                    lappend lines "FAIL edge $name $pin: none of its [llength $rects] RECTs reaches the SIZE box, the nearest ([lindex $rect 0]) $where"
                }
                set passed 0
            }
        }
        if {!$judged} {
            lappend lines "FAIL edge $name: no signal pin to judge"
            set passed 0
        }
        return [list $lines $passed]
    }

    # Lines and verdict for the macro named cell in a LEF file, against the
    # subcircuit cell of a netlist or a list of ports.
    proc run {path cell expected} {
        set macros [read_lef $path]
        if {![dict exists $macros $cell]} {
            error "$path has no MACRO $cell, only [join [dict keys $macros] { }]"
        }
        judge [dict get $macros $cell] $expected
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh check/lef_pins.tcl \[-cell NAME\] -spice NETLIST|-pins \"PORT ...\" LEF"
    if {[catch {
        set cell ""
        set spice ""
        set expected {}
        set given 0
        set files {}
        for {set k 0} {$k < [llength $argv]} {incr k} {
            set word [lindex $argv $k]
            if {$word in {-cell -spice -pins}} {
                if {$k + 1 >= [llength $argv]} {
                    error "$word needs a value\n$usage"
                }
                set value [lindex $argv [incr k]]
                switch -- $word {
                    -cell {set cell $value}
                    -spice {set spice $value}
                    -pins {
                        set expected $value
                        set given 1
                    }
                }
            } elseif {[string index $word 0] eq "-"} {
                error "unknown option $word\n$usage"
            } else {
                lappend files $word
            }
        }
        if {[llength $files] != 1 || ($spice eq "") == !$given} {
            error "one LEF and one of -spice and -pins\n$usage"
        }
        set path [lindex $files 0]
        if {$cell eq ""} {
            set cell [file rootname [file tail $path]]
        }
        if {$spice ne ""} {
            set expected [lef_pins::subckt_ports $spice $cell]
        } elseif {![llength $expected]} {
            error "-pins names no port"
        }
        lassign [lef_pins::run $path $cell $expected] lines passed
    } message]} {
        puts "FAIL lef_pins: $message"
        puts FAIL
        exit 1
    }
    puts [join $lines \n]
    puts [expr {$passed ? "PASS" : "FAIL"}]
    exit [expr {!$passed}]
}
