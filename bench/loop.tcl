set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require dogwood
source [file join $here .. design front_end.tcl]
source [file join $here .. design corners.tcl]

namespace eval loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder build/loop
    variable exponents {0 6.3 0.1}   ;# decades above 1 pA: first, last, step

    # NETLIST
    # Lines with continuations joined and comments dropped.
    proc card_lines {text} {
        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {![llength $lines]} {
                    error "loop: a continuation line opens the netlist"
                }
                lset lines end "[lindex $lines end] [string range $line 1 end]"
                continue
            }
            lappend lines $line
        }
        return $lines
    }

    # An element as {name nets rest}, where rest is the model and parameters of
    # an X line, or the value of a two-terminal element.
    proc element {line} {
        set tokens [regexp -all -inline {\S+} $line]
        set name [lindex $tokens 0]
        switch -- [string tolower [string index $name 0]] {
            x {
                set model [llength $tokens]
                while {$model > 1 && [string first = [lindex $tokens $model-1]] >= 0} {
                    incr model -1
                }
                incr model -1
                if {$model < 2} {
                    error "loop: '$line' names no subcircuit and no nets"
                }
                return [list $name [lrange $tokens 1 $model-1] [lrange $tokens $model end]]
            }
            r - c - l - v - i {
                if {[llength $tokens] < 4} {
                    error "loop: '$line' is short of a node or a value"
                }
                return [list $name [lrange $tokens 1 2] [lrange $tokens 3 end]]
            }
            default {
                error "loop: cannot read element '$line'"
            }
        }
    }

    # Subcircuits of a netlist as name -> {ports elements}.
    proc subcircuits {text} {
        set result [dict create]
        set current ""
        foreach line [card_lines $text] {
            set tokens [regexp -all -inline {\S+} $line]
            set card [string tolower [lindex $tokens 0]]
            if {$card eq ".subckt"} {
                if {$current ne ""} {
                    error "loop: subcircuit [lindex $tokens 1] opens inside $current"
                }
                set current [lindex $tokens 1]
                set ports [lrange $tokens 2 end]
                set elements {}
            } elseif {$card eq ".ends"} {
                if {$current eq ""} {
                    error "loop: .ends outside a subcircuit"
                }
                dict set result [string tolower $current] [list $ports $elements]
                set current ""
            } elseif {[string index $card 0] eq "."} {
                error "loop: cannot read card '$line'"
            } elseif {$current eq ""} {
                error "loop: element '$line' stands outside a subcircuit"
            } else {
                lappend elements [element $line]
            }
        }
        if {$current ne ""} {
            error "loop: subcircuit $current has no .ends"
        }
        return $result
    }

    # Elements of a subcircuit down to kit devices, inner nets and names
    # prefixed by the instance path (x1/n becomes x1_n, as in the extraction).
    proc expand {subcircuits name nets prefix} {
        lassign [dict get $subcircuits [string tolower $name]] ports elements
        if {[llength $ports] != [llength $nets]} {
            error "loop: $prefix has [llength $nets] nets for the [llength $ports] ports of $name"
        }
        set map [dict create 0 0]
        foreach port $ports net $nets {
            dict set map [string tolower $port] $net
        }
        set result {}
        foreach item $elements {
            lassign $item element inner rest
            set mapped [lmap net $inner {
                set key [string tolower $net]
                expr {[dict exists $map $key] ? [dict get $map $key] : "${prefix}$net"}
            }]
            set model [string tolower [lindex $rest 0]]
            if {[string match -nocase x* $element] && [dict exists $subcircuits $model]} {
                lappend result {*}[expand $subcircuits $model $mapped "${prefix}[string range $element 1 end]_"]
            } else {
                set renamed [expr {$prefix eq "" ? $element
                    : "[string index $element 0]${prefix}[string range $element 1 end]"}]
                lappend result [list $renamed $mapped $rest]
            }
        }
        return $result
    }

    # Ports and flat elements of cell top, as {ports elements}.
    proc flatten {text top} {
        set subcircuits [subcircuits $text]
        if {![dict exists $subcircuits [string tolower $top]]} {
            error "loop: the netlist holds no subcircuit $top"
        }
        set ports [lindex [dict get $subcircuits [string tolower $top]] 0]
        set elements [expand $subcircuits $top $ports ""]
        set names [lmap item $elements {string tolower [lindex $item 0]}]
        if {[llength [lsort -unique $names]] != [llength $names]} {
            error "loop: flattening $top gives two elements one name"
        }
        return [list $ports $elements]
    }

    # The net of a node, its pieces in an RC extraction being NET__*.
    proc net_of {node} {
        set cut [string first __ $node]
        return [string tolower [expr {$cut < 0 ? $node : [string range $node 0 $cut-1]}]]
    }

    # BREAKING THE LOOP
    # MN1's current reaches PG through the nfets with the gate on NG and a
    # diffusion on PG, or through its cascode MC1 (gate on VCN) where the design
    # has one; MS1 also drains into PG but has its gate on X. Their PG terminal
    # moves to a new port RET, and PG becomes a port where the test current
    # goes in. The count must be the design's, so a stray match never passes
    # unseen.
    proc entry {design} {
        if {[dict exists $design cascode mc1]} {
            return [list vcn [front_end::value $design cascode mc1] MC1]
        }
        return [list ng [front_end::value $design bias mn1] MN1]
    }

    proc open_loop {ports elements design} {
        set nfet [lindex [dogwood::device nfet5_finger] 0]
        lassign [entry $design] gate fingers label
        set found 0
        set result {}
        foreach item $elements {
            lassign $item name nets rest
            if {[string equal -nocase [lindex $rest 0] $nfet] && [llength $nets] == 4
                    && [net_of [lindex $nets 1]] eq $gate} {
                foreach position {0 2} {
                    if {[net_of [lindex $nets $position]] eq "pg"} {
                        lset nets $position RET
                        incr found
                        break
                    }
                }
            }
            lappend result [list $name $nets $rest]
        }
        if {$found != $fingers} {
            error "loop: found $found nfet fingers with the gate on [string toupper $gate] and a diffusion on PG, the design has $fingers in $label"
        }
        set bare {}
        foreach item $result {
            foreach node [lindex $item 1] {
                if {[string tolower $node] eq "pg"} {
                    set bare $node
                }
            }
        }
        if {$bare eq ""} {
            error "loop: no element is left on PG itself once $label is taken off it"
        }
        return [list [concat $ports [list $bare RET]] $result]
    }

    # The loop-broken cell fe_amp_loop from a netlist holding fe_amp.
    proc loop_netlist {path design} {
        if {![file readable $path]} {
            error "loop: no netlist at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        lassign [flatten $text fe_amp] ports elements
        lassign [open_loop $ports $elements $design] ports elements
        set lines [list "* fe_amp with MN1's current taken off PG onto RET, written by bench/loop.tcl from $path" \
            ".subckt fe_amp_loop $ports"]
        foreach item $elements {
            lappend lines [join [concat [lindex $item 0] [lindex $item 1] [lindex $item 2]]]
        }
        lappend lines ".ends fe_amp_loop"
        return [join $lines \n]\n
    }

    # DECK
    # The test current is drawn out of PG as MN1 would draw it, 1 pA times
    # 10^v(decade). The drain taken off PG is held at PG's voltage by a
    # follower, and the current it takes through vreturn is the current the
    # loop returns. The node file holds PG, MP2's drain (NG, or P2 under its
    # cascode) and S2 at each point.
    proc deck {corner netlist data {options ""}} {
        variable exponents
        lassign $exponents first last step
        set nodes "[file rootname [file normalize $data]].nodes"
        set drain [expr {[dict exists [front_end::load] cascode mc2] ? "p2" : "ng"}]
        return [join [list "loop gain of the constant-gm reference of fe_amp at $corner" \
            [corners::header $corner] ".options klu $options" \
            ".include [file normalize $netlist]" \
            "vdd vdd 0 {vdd}" "vip inp 0 0" "vin inn 0 0" \
            "xamp inp inn outp outn vdd 0 pg ret fe_amp_loop" "cp outp 0 10p" "cn outn 0 10p" \
            "vdecade decade 0 0" "binject pg 0 i = 1e-12 * pow(10, v(decade))" \
            "ehold held 0 pg 0 1" "vreturn held ret 0" \
            ".control" "dc vdecade $first $last $step" \
            "let injected = 1e-12 * exp(v(decade) * ln(10))" "let returned = i(vreturn)" \
            "let pg = v(pg)" "let drain = v(xamp.$drain)" "let s2 = v(xamp.s2)" \
            "setscale injected" "wrdata [file normalize $data] returned" \
            "set wr_singlescale" "wrdata $nodes pg drain s2" \
            "let least = injected\[0\]" "print least" \
            ".endc" ".end"] \n]
    }

    proc points {} {
        variable exponents
        lassign $exponents first last step
        return [expr {round(($last - $first) / $step) + 1}]
    }

    # Runs one deck; ngspice's own errors fail the run.
    proc simulate {deck} {
        if {[catch {exec ngspice -b $deck 2>@1} output]} {
            error "loop: ngspice failed on $deck: [string range $output end-300 end]"
        }
        foreach line [split $output \n] {
            if {[regexp -nocase {^\s*error} $line] || [regexp -nocase {fatal|singular matrix|timestep too small} $line]} {
                error "loop: ngspice reported '[string trim $line]' on $deck"
            }
        }
        return $output
    }

    # Sweeps of one netlist at the given corners, as tag_corner.dat in the
    # folder, each with its run time in seconds.
    proc sweep {netlist tag corners {options ""}} {
        variable folder
        file mkdir $folder
        set broken [file join $folder $tag.spice]
        set handle [open $broken w]
        puts -nonewline $handle [loop_netlist $netlist [front_end::load]]
        close $handle
        set times [dict create]
        foreach corner $corners {
            set data [file join $folder ${tag}_$corner.dat]
            set deck [file join $folder ${tag}_$corner.sp]
            file delete $data
            set handle [open $deck w]
            puts $handle [deck $corner $broken $data $options]
            close $handle
            set start [clock milliseconds]
            set output [simulate $deck]
            dict set times $corner [expr {([clock milliseconds] - $start) / 1000.0}]
            set handle [open [file join $folder ${tag}_$corner.log] w]
            puts -nonewline $handle $output
            close $handle
            if {![file exists $data]} {
                error "loop: ngspice wrote no sweep to $data"
            }
            set handle [open $data]
            set count [llength [split [string trim [read $handle]] \n]]
            close $handle
            if {$count != [points]} {
                error "loop: $data holds $count points of the [points] swept, so the sweep stopped short"
            }
        }
        return $times
    }

    # COPY WITH A FAULT
    # The project's sources less build/ and .git, in a fresh folder, with a
    # patch applied to them.
    proc patched_copy {patch target} {
        variable root
        set patch [file normalize $patch]
        if {![file readable $patch]} {
            error "loop: no patch at $patch"
        }
        file delete -force $target
        file mkdir $target
        foreach item [glob -directory $root -tails *] {
            if {$item ni {build}} {
                file copy [file join $root $item] $target
            }
        }
        if {[catch {exec patch -s -p1 -d $target -i $patch 2>@1} output]} {
            error "loop: $patch does not apply: $output"
        }
        return $target
    }
}

if {[info exists argv0] && [file tail $argv0] eq "loop.tcl"} {
    if {[catch {
        set command [lindex $argv 0]
        switch -- $command {
            sweep {
                set options ""
                if {[lindex $argv 1] eq "--options"} {
                    set options [lindex $argv 2]
                    set argv [lreplace $argv 1 2]
                }
                lassign $argv - netlist tag
                set corners [lrange $argv 3 end]
                if {$tag eq ""} {
                    error "usage: tclsh bench/loop.tcl sweep \[--options OPTIONS\] NETLIST TAG \[CORNER ...\]"
                }
                if {![llength $corners]} {
                    set corners [corners::names]
                }
                set handle [open [file join $loop::folder times.txt] a]
                dict for {corner seconds} [loop::sweep $netlist $tag $corners $options] {
                    puts "$tag $corner: [format %.1f $seconds] s"
                    puts $handle "$tag $corner [format %.1f $seconds]"
                }
                close $handle
            }
            copy {
                lassign $argv - patch target
                if {$target eq ""} {
                    error "usage: tclsh bench/loop.tcl copy PATCH FOLDER"
                }
                loop::patched_copy $patch $target
            }
            default {
                error "usage: tclsh bench/loop.tcl sweep|copy ..."
            }
        }
    } message]} {
        puts stderr "bench/loop.tcl: $message"
        exit 1
    }
}
