# Stands in for signoff's lvs on a guard ring alone, which holds no device: every
# segment of the ring must be merged into the net of the ring's port.
# Usage: tclsh check/ring_net.tcl CELL.ext PORT ...

namespace eval ring_net {

    proc find {parents node} {
        while {[dict exists $parents $node] && [dict get $parents $node] ne $node} {
            set node [dict get $parents $node]
        }
        return $node
    }

    # Returns {verdict message}; the verdict is PASS or FAIL.
    proc check {path port} {
        if {![file readable $path]} {
            return [list FAIL "$path: no extraction file"]
        }
        set handle [open $path]
        set text [read $handle]
        close $handle

        set known {timestamp version tech style scale resistclasses node substrate
            port merge use cap equiv killnode attr parameters}
        set parents [dict create]
        set instances {}
        set ports {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            if {[catch {lindex $line 0} keyword] || $keyword ni $known} {
                return [list FAIL "$path:$number: line not understood: [string range $line 0 60]"]
            }
            switch $keyword {
                use {
                    if {[llength $line] < 3} {
                        return [list FAIL "$path:$number: use line without an instance"]
                    }
                    lappend instances [lindex $line 2]
                }
                port {
                    lappend ports [lindex $line 1]
                }
                node - substrate {
                    dict set parents [lindex $line 1] [lindex $line 1]
                }
                merge {
                    if {[llength $line] < 3} {
                        return [list FAIL "$path:$number: merge line without two nodes"]
                    }
                    foreach node [lrange $line 1 2] {
                        if {![dict exists $parents $node]} {
                            dict set parents $node $node
                        }
                    }
                    set a [find $parents [lindex $line 1]]
                    set b [find $parents [lindex $line 2]]
                    if {$a ne $b} {
                        dict set parents $a $b
                    }
                }
            }
        }

        if {$port ni $ports} {
            return [list FAIL "$path: no port named $port"]
        }
        if {[llength $instances] == 0} {
            return [list FAIL "$path: no ring segment placed"]
        }
        set net [find $parents $port]
        set loose {}
        foreach instance $instances {
            set joined 0
            dict for {node -} $parents {
                if {[string match "$instance/*" $node] && [find $parents $node] eq $net} {
                    set joined 1
                    break
                }
            }
            if {!$joined} {
                lappend loose $instance
            }
        }
        if {[llength $loose]} {
            return [list FAIL "$path: [llength $loose] of [llength $instances] segments are off $port: [lrange $loose 0 4]"]
        }
        return [list PASS "$path: [llength $instances] segments, all on $port"]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "ring_net.tcl"} {
    if {[llength $argv] == 0 || [llength $argv] % 2} {
        puts "usage: tclsh check/ring_net.tcl CELL.ext PORT ..."
        puts FAIL
        exit 1
    }
    set verdict PASS
    foreach {path port} $argv {
        lassign [ring_net::check $path $port] result message
        puts "$result $message"
        if {$result ne "PASS"} {
            set verdict FAIL
        }
    }
    puts $verdict
    exit [expr {$verdict ne "PASS"}]
}
