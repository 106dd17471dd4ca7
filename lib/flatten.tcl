package provide flatten 0.1

namespace eval flatten {
    variable owners

    # READING
    # Subcircuits of a netlist by lower-case name, each as {name ports elements}.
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
                error "flatten: line $number continues a line, which is not read: $line"
            }
            set tokens [regexp -all -inline {\S+} $line]
            set card [string tolower [lindex $tokens 0]]
            if {$card eq ".subckt"} {
                if {$name ne ""} {
                    error "flatten: line $number opens [lindex $tokens 1] inside $name"
                }
                set name [lindex $tokens 1]
                if {$name eq ""} {
                    error "flatten: line $number opens a subcircuit with no name"
                }
                if {[dict exists $found [string tolower $name]]} {
                    error "flatten: subcircuit $name is defined twice"
                }
                set ports [lrange $tokens 2 end]
                if {[lsearch -glob $ports *=*] >= 0} {
                    error "flatten: subcircuit $name has parameters, which are not read"
                }
                set seen [dict create]
                foreach port $ports {
                    set key [string tolower $port]
                    if {[dict exists $seen $key]} {
                        error "flatten: subcircuit $name has ports [dict get $seen $key] and $port, one net to ngspice"
                    }
                    dict set seen $key $port
                }
                set elements {}
            } elseif {$card eq ".ends"} {
                if {$name eq ""} {
                    error "flatten: line $number closes no subcircuit"
                }
                dict set found [string tolower $name] [list $name $ports $elements]
                set name ""
            } elseif {[string index $card 0] eq "."} {
                error "flatten: line $number is a card that is not read: $line"
            } elseif {$name eq ""} {
                error "flatten: line $number is an element outside any subcircuit: $line"
            } else {
                lappend elements [element $line]
            }
        }
        if {$name ne ""} {
            error "flatten: subcircuit $name is never closed"
        }
        return $found
    }

    # An element line as {name nets rest}. On an X line the model is the last
    # word before the first name=value and rest is the model and parameters;
    # on a two-terminal element rest is the value and any parameters.
    proc element {line} {
        set tokens [regexp -all -inline {\S+} $line]
        set name [lindex $tokens 0]
        switch -- [string tolower [string index $name 0]] {
            x {
                set first [lsearch -glob $tokens *=*]
                set model [expr {$first < 0 ? [llength $tokens] - 1 : $first - 1}]
                if {$model < 2} {
                    error "flatten: '$line' names no subcircuit and no nets"
                }
                if {$first >= 0 && [lsearch -not -glob [lrange $tokens $first end] *=*] >= 0} {
                    error "flatten: '$line' has a word among its parameters"
                }
                return [list $name [lrange $tokens 1 $model-1] [lrange $tokens $model end]]
            }
            r - c - l - v - i {
                if {[llength $tokens] < 4} {
                    error "flatten: '$line' is short of a node or a value"
                }
                if {[lsearch -glob [lrange $tokens 1 2] *=*] >= 0} {
                    error "flatten: '$line' has a parameter where a node should be"
                }
                return [list $name [lrange $tokens 1 2] [lrange $tokens 3 end]]
            }
            default {
                error "flatten: cannot read element '$line'"
            }
        }
    }

    # FLATTENING
    # An inner net's flat name. ngspice folds case, and a name reached from two
    # places (a top net called a_MID and net MID of instance Xa) would join two
    # nets without a word, so that is refused.
    proc owned {prefix net} {
        variable owners
        set name $prefix$net
        set key [string tolower $name]
        if {[dict exists $owners $key] && [dict get $owners $key] ne [list $prefix $net]} {
            lassign [dict get $owners $key] other_prefix other_net
            error "flatten: flat net $name is both $net under '$prefix' and $other_net under '$other_prefix'"
        }
        dict set owners $key [list $prefix $net]
        return $name
    }

    # Elements of subcircuit name down to kit devices. map takes each port, by
    # its lower-case name, to {port net}; inner nets and device names take the
    # instance path joined by underscores (x1/n becomes x1_n, as in an
    # extraction). path holds the subcircuits being expanded, outermost first.
    proc expand {found name map prefix path} {
        lassign [dict get $found [string tolower $name]] name ports elements
        lappend path [string tolower $name]
        set result {}
        foreach item $elements {
            lassign $item device nets rest
            set outer [lmap net $nets {
                set key [string tolower $net]
                if {[dict exists $map $key]} {
                    lassign [dict get $map $key] port flat
                    if {$port ne $net} {
                        error "flatten: net $net of $name differs from its port $port only in case"
                    }
                    set flat
                } elseif {$net eq "0"} {
                    set net
                } else {
                    owned $prefix $net
                }
            }]
            set model [lindex $rest 0]
            if {![dict exists $found [string tolower $model]]} {
                lappend result [list "[string index $device 0]$prefix[string range $device 1 end]" $outer $rest]
                continue
            }

            # instance of a subcircuit of the netlist
            if {![string match -nocase x* $device]} {
                error "flatten: $device in $name names subcircuit $model but is no X instance"
            }
            if {[llength $rest] > 1} {
                error "flatten: $device in $name gives parameters to $model, which are not read"
            }
            if {[string tolower $model] in $path} {
                error "flatten: $device in $name places $model inside itself"
            }
            set inner [lindex [dict get $found [string tolower $model]] 1]
            if {[llength $inner] != [llength $outer]} {
                error "flatten: $device in $name gives [llength $outer] nets to $model of [llength $inner] ports"
            }
            set child [dict create]
            foreach port $inner net $outer {
                dict set child [string tolower $port] [list $port $net]
            }
            lappend result {*}[expand $found $model $child "$prefix[string range $device 1 end]_" $path]
        }
        return $result
    }

    # Ports and flat elements of cell top, as {ports elements}, each element
    # {name nets rest}.
    proc cell {text top} {
        set found [subcircuits $text]
        if {![dict exists $found [string tolower $top]]} {
            error "flatten: the netlist has no subcircuit $top"
        }
        lassign [dict get $found [string tolower $top]] name ports
        variable owners [dict create]
        set map [dict create]
        foreach port $ports {
            dict set map [string tolower $port] [list $port [owned "" $port]]
        }
        set elements [expand $found $name $map "" {}]

        # ngspice folds case, so two names that differ only in case are one
        set seen [dict create]
        foreach item $elements {
            set device [string tolower [lindex $item 0]]
            if {[dict exists $seen $device]} {
                error "flatten: flattening $top gives device [lindex $item 0] twice"
            }
            dict set seen $device 1
        }
        return [list $ports $elements]
    }
}
