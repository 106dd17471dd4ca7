set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require dogwood
package require flatten
source [file join $here .. design front_end.tcl]
source [file join $here .. design corners.tcl]

namespace eval loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder build/loop
    variable exponents {0 6.3 0.1}   ;# decades above 1 pA: first, last, step

    # NETLIST
    # Ports and flat elements of cell top, as {ports elements}.
    proc flatten {text top} {
        return [::flatten::cell $text $top]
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
