namespace eval balance {
    variable limit_ff 2.0
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # A SPICE value in F: a number with at most a scale suffix.
    proc value {text} {
        variable number
        variable scales
        if {![regexp -nocase "^($number)(t|g|meg|k|m|u|n|p|f|a)?\$" $text -> mantissa suffix]} {
            error "'$text' is not a capacitance"
        }
        set result [expr {double($mantissa)}]
        if {$suffix ne ""} {
            set result [expr {$result * [dict get $scales [string tolower $suffix]]}]
        }
        return $result
    }

    # The net of an extracted node: the part before the first '__', or the
    # whole name of a bare net.
    proc net_of {node} {
        set cut [string first __ $node]
        if {$cut < 0} {
            return $node
        }
        return [string range $node 0 [expr {$cut - 1}]]
    }

    # NETLIST
    # Ports of the first subcircuit, the nets seen on any element, and every
    # wiring capacitor as {a b farad}.
    proc read_netlist {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "balance: no netlist at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle

        # continuation lines joined to theirs, with the number of the first
        set lines {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {[string index $line 0] eq "+" && [llength $lines]} {
                lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            } else {
                lappend lines [list $number $line]
            }
        }

        set ports {}
        set found_subcircuit 0
        set nets [dict create]
        set capacitors {}
        set resistors {}
        foreach entry $lines {
            lassign $entry number line
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $fields 0]]
            if {$head eq ".subckt"} {
                if {!$found_subcircuit} {
                    set ports [lrange $fields 2 end]
                    set found_subcircuit 1
                }
                foreach node [lrange $fields 2 end] {
                    dict set nets [string tolower [net_of $node]] 1
                }
                continue
            }
            if {[string index $head 0] eq "."} {
                continue
            }
            set nodes {}
            switch -glob -- $head {
                cw* {
                    if {[llength $fields] != 4} {
                        error "balance: $path line $number: a wiring capacitor needs two nodes and a value: '$line'"
                    }
                    lassign $fields name a b text
                    if {[catch {value $text} farad]} {
                        error "balance: $path line $number: $farad"
                    }
                    if {$farad < 0} {
                        error "balance: $path line $number: negative capacitance $text"
                    }
                    lappend capacitors [list $a $b $farad]
                    set nodes [list $a $b]
                }
                r* - c* {
                    set nodes [lrange $fields 1 2]
                }
                x* {
                    set words [lsearch -all -inline -not $fields *=*]
                    set nodes [lrange $words 1 end-1]
                    # a kit resistor: two ends and its body
                    if {[string match -nocase *__res_* [lindex $words end]]} {
                        if {[llength $nodes] != 3} {
                            error "balance: $path line $number: a resistor needs two ends and a body: '$line'"
                        }
                        lappend resistors [lmap node [lrange $nodes 0 1] {string tolower [net_of $node]}]
                    }
                }
                default {
                    # a continuation or another element could hide a capacitor
                    error "balance: $path line $number: line not understood: '$line'"
                }
            }
            foreach node $nodes {
                dict set nets [string tolower [net_of $node]] 1
            }
        }
        if {![llength $capacitors]} {
            error "balance: $path has no wiring capacitor (Cw), so it was not extracted with capacitance"
        }
        return [dict create path $path ports $ports subcircuit $found_subcircuit \
            nets $nets capacitors $capacitors resistors $resistors]
    }

    # Wiring capacitance of a net in fF: every Cw with one end on the net and
    # the other end off it.
    proc wiring {netlist net} {
        set path [dict get $netlist path]
        set key [string tolower $net]
        if {![dict exists $netlist nets $key]} {
            error "balance: $path has no node of net $net"
        }
        set total 0.0
        set count 0
        foreach capacitor [dict get $netlist capacitors] {
            lassign $capacitor a b farad
            set on_a [string equal -nocase [net_of $a] $net]
            set on_b [string equal -nocase [net_of $b] $net]
            if {$on_a != $on_b} {
                set total [expr {$total + $farad}]
                incr count
            }
        }
        if {$count == 0} {
            error "balance: $path has no wiring capacitor from net $net to another net"
        }
        return [expr {$total * 1e15}]
    }

    # The top plate of Cref is the first port of its netlist's subcircuit.
    proc top_net {netlist} {
        if {![dict get $netlist subcircuit] || ![llength [dict get $netlist ports]]} {
            error "balance: [dict get $netlist path] has no .subckt line with ports, so Cref's top plate is unknown"
        }
        return [lindex [dict get $netlist ports] 0]
    }

    # REF wiring less Cref's own, SENSE wiring, and their difference, in fF.
    # An empty cref_path measures the two nets as they are.
    proc measure {bridge_path cref_path {ref REF} {sense SENSE}} {
        variable limit_ff
        if {[string equal -nocase $ref $sense]} {
            error "balance: the two nets are both $ref"
        }
        set bridge [read_netlist $bridge_path]
        set result [dict create ref $ref sense $sense bridge $bridge_path \
            ref_ff [wiring $bridge $ref] sense_ff [wiring $bridge $sense]]
        set own 0.0
        if {$cref_path ne ""} {
            set cref [read_netlist $cref_path]
            set top [top_net $cref]
            set own [wiring $cref $top]
            dict set result cref $cref_path
            dict set result cref_top $top
            dict set result cref_own_ff $own
        }
        # rounded to 1 zF, so a sum that lands exactly on the limit is not
        # pushed over it by the last bit of a double
        set difference [expr {round(([dict get $result ref_ff] - $own - [dict get $result sense_ff]) * 1e6) / 1e6}]
        dict set result difference_ff $difference
        dict set result limit_ff $limit_ff
        dict set result verdict [expr {abs($difference) <= $limit_ff ? "PASS" : "FAIL"}]
        return $result
    }

    # ARMS
    # The nets inside an arm, from its start to its end: the arm is walked from
    # its end through one kit resistor at a time. A segment with both ends on one
    # net is a dummy and is passed over.
    proc arm_nets {netlist start end} {
        set path [dict get $netlist path]
        set goal [string tolower $start]
        set here [string tolower $end]
        set segments [lsearch -all -inline -not -exact [dict get $netlist resistors] {}]
        set live [lmap segment $segments {
            if {[lindex $segment 0] eq [lindex $segment 1]} continue
            set segment
        }]
        set inside {}
        set used {}
        while {$here ne $goal} {
            set next {}
            set index 0
            foreach segment $live {
                if {$index ni $used && $here in $segment} {
                    lappend next $index
                }
                incr index
            }
            if {[llength $next] == 0} {
                error "balance: $path: the arm from $end stops at net $here before it reaches $start"
            }
            if {[llength $next] > 1} {
                error "balance: $path: the arm from $end branches at net $here into [llength $next] segments"
            }
            set index [lindex $next 0]
            lappend used $index
            set segment [lindex $live $index]
            set here [lindex $segment [expr {[lindex $segment 0] eq $here}]]
            if {$here ne $goal} {
                set inside [linsert $inside 0 $here]
            }
        }
        return $inside
    }

    # The wiring capacitance of every net inside the two arms, as a table of
    # {node fF}, nodes named as in the schematic (A_1 next to EXC on the REF arm,
    # B_1 on the SENSE arm).
    proc arm_table {netlist {ref REF} {sense SENSE} {exc EXC}} {
        set table {}
        foreach arm {A B} end [list $ref $sense] {
            set k 0
            foreach net [arm_nets $netlist $exc $end] {
                lappend table [list ${arm}_[incr k] [wiring $netlist $net]]
            }
        }
        if {![llength $table]} {
            error "balance: [dict get $netlist path]: neither arm has a node inside, each is one segment"
        }
        return $table
    }

    # A table file: a node and its capacitance in fF on each line, '#' begins a
    # comment.
    proc read_table {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "balance: no arm table at $path"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set table {}
        set number 0
        foreach line $lines {
            incr number
            set line [string trim [regsub {#.*$} $line {}]]
            if {$line eq ""} continue
            if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
                error "balance: $path line $number: a node and its capacitance in fF are needed: '$line'"
            }
            lappend table $line
        }
        return $table
    }

    # Each node of the A arm against the node at its place in the B arm, and the
    # two arms' sums, each within the limit.
    proc judge_arms {table} {
        variable limit_ff
        if {![llength $table]} {
            error "balance: the arm table holds no node"
        }
        set values [dict create]
        foreach row $table {
            lassign $row node ff
            if {![regexp {^([AB])_([1-9][0-9]*)$} $node -> arm k]} {
                error "balance: arm node '$node' is not A_k or B_k"
            }
            if {![string is double -strict $ff] || $ff < 0} {
                error "balance: arm node $node has capacitance '$ff'"
            }
            if {[dict exists $values $arm $k]} {
                error "balance: arm node $node is given twice"
            }
            dict set values $arm $k $ff
        }
        foreach {arm other} {A B B A} {
            if {![dict exists $values $arm]} {
                error "balance: the arm table holds no node of arm $arm"
            }
            foreach k [dict keys [dict get $values $arm]] {
                if {![dict exists $values $other $k]} {
                    error "balance: arm node ${arm}_$k has no mirror node ${other}_$k"
                }
            }
        }
        set pairs {}
        set sum_a 0.0
        set sum_b 0.0
        set worst {}
        foreach k [lsort -integer [dict keys [dict get $values A]]] {
            set a [dict get $values A $k]
            set b [dict get $values B $k]
            set difference [expr {round(($b - $a) * 1e6) / 1e6}]
            lappend pairs [list $k $a $b $difference]
            set sum_a [expr {$sum_a + $a}]
            set sum_b [expr {$sum_b + $b}]
            if {$worst eq "" || abs($difference) > abs([lindex $worst 1])} {
                set worst [list $k $difference]
            }
        }
        set total [expr {round(($sum_b - $sum_a) * 1e6) / 1e6}]
        set verdict [expr {abs($total) <= $limit_ff && abs([lindex $worst 1]) <= $limit_ff ? "PASS" : "FAIL"}]
        return [dict create pairs $pairs sum_a $sum_a sum_b $sum_b total $total worst $worst \
            limit_ff $limit_ff verdict $verdict]
    }

    proc report_arms {arms} {
        set lines {}
        foreach pair [dict get $arms pairs] {
            lassign $pair k a b difference
            lappend lines [format "arm_node %d: A_%d = %.4f B_%d = %.4f difference_ff = %.4f" $k $k $a $k $b $difference]
        }
        lappend lines [format "arms_ff = %.4f %.4f (A, B: every node inside)" [dict get $arms sum_a] [dict get $arms sum_b]]
        lassign [dict get $arms worst] k worst
        set limit [dict get $arms limit_ff]
        set total [dict get $arms total]
        if {[dict get $arms verdict] eq "PASS"} {
            lappend lines [format "PASS arms: B less A is %.3f fF in all and %.3f fF at node %d, the worst, each within %g fF" \
                $total $worst $k $limit]
        } else {
            lappend lines [format "FAIL arms: B less A is %.3f fF in all and %.3f fF at node %d, the worst, against %g fF each" \
                $total $worst $k $limit]
        }
        return [join $lines \n]
    }

    proc report {result} {
        set ref [dict get $result ref]
        set sense [dict get $result sense]
        set bridge [dict get $result bridge]
        set lines [list [format "ref_ff = %.4f (%s in %s)" [dict get $result ref_ff] $ref $bridge]]
        if {[dict exists $result cref_own_ff]} {
            lappend lines [format "cref_own_ff = %.4f (%s in %s)" [dict get $result cref_own_ff] \
                [dict get $result cref_top] [dict get $result cref]]
            set about "$ref less Cref's own, less $sense"
        } else {
            set about "$ref less $sense, no Cref netlist"
        }
        set difference [dict get $result difference_ff]
        set limit [dict get $result limit_ff]
        lappend lines [format "sense_ff = %.4f (%s in %s)" [dict get $result sense_ff] $sense $bridge] \
            [format "difference_ff = %.4f (%s)" $difference $about]
        if {[dict get $result verdict] eq "PASS"} {
            lappend lines [format "PASS balance: |difference| %.3f fF is within %g fF" [expr {abs($difference)}] $limit]
        } else {
            lappend lines [format "FAIL balance: |difference| %.3f fF is over %g fF" [expr {abs($difference)}] $limit]
        }
        return [join $lines \n]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "balance.tcl"} {
    set usage [join [list \
        "usage: tclsh check/balance.tcl \[-ref NET\] \[-sense NET\] BRIDGE.spice CREF.spice" \
        "       tclsh check/balance.tcl \[-ref NET\] \[-sense NET\] -nocref NETLIST.spice" \
        "       tclsh check/balance.tcl -table BRIDGE.spice" \
        "       tclsh check/balance.tcl -arms TABLE"] \n]
    set ref REF
    set sense SENSE
    set mode bridge
    set files {}
    set status [catch {
        for {set k 0} {$k < [llength $argv]} {incr k} {
            set word [lindex $argv $k]
            switch -- $word {
                -ref - -sense {
                    if {$k + 1 >= [llength $argv]} {
                        error "balance: $word needs a net name\n$usage"
                    }
                    set [string range $word 1 end] [lindex $argv [incr k]]
                }
                -nocref - -table - -arms {
                    if {$mode ne "bridge"} {
                        error "balance: $mode and $word do not go together\n$usage"
                    }
                    set mode [string range $word 1 end]
                }
                default {
                    if {[string index $word 0] eq "-"} {
                        error "balance: unknown option $word\n$usage"
                    }
                    lappend files $word
                }
            }
        }
        if {[llength $files] != ($mode eq "bridge" ? 2 : 1)} {
            error "balance: wrong number of files\n$usage"
        }
        set verdict PASS
        switch $mode {
            bridge {
                set result [balance::measure [lindex $files 0] [lindex $files 1] $ref $sense]
                set text [balance::report $result]
                set verdict [dict get $result verdict]
                if {[catch {balance::judge_arms [balance::arm_table \
                        [balance::read_netlist [lindex $files 0]] $ref $sense]} arms]} {
                    append text "\nFAIL arms: [regsub {^balance: } $arms {}]"
                    set verdict FAIL
                } else {
                    append text \n[balance::report_arms $arms]
                    if {[dict get $arms verdict] ne "PASS"} {
                        set verdict FAIL
                    }
                }
            }
            nocref {
                set result [balance::measure [lindex $files 0] "" $ref $sense]
                set text [balance::report $result]
                set verdict [dict get $result verdict]
            }
            table {
                set rows [balance::arm_table [balance::read_netlist [lindex $files 0]] $ref $sense]
                set text [join [lmap row $rows {format "%s %.4f" {*}$row}] \n]
            }
            arms {
                set arms [balance::judge_arms [balance::read_table [lindex $files 0]]]
                set text [balance::report_arms $arms]
                set verdict [dict get $arms verdict]
            }
        }
    } message]
    if {$status} {
        if {![string match "balance: *" $message]} {
            set message "balance: $message"
        }
        puts "FAIL $message"
        exit 1
    }
    puts $text
    if {$mode eq "bridge"} {
        puts $verdict
    }
    exit [expr {$verdict ne "PASS"}]
}
