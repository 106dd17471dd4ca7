source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval yield {
    variable confidence 0.95

    # SAMPLES
    # A row's values at one corner in a values file of signoff sim, as sample
    # number -> values. Each sample must be there, numbered 1 to count, and
    # every line of the file must read, whichever row it holds.
    proc samples {path row corner count {unit ""}} {
        if {![string is integer -strict $count] || $count < 2} {
            error "yield: row '$row' asks for $count samples, and a yield needs 2 or more"
        }
        set result [dict create]
        foreach record [crossings::read_values $path] {
            lassign $record name where value given netlist
            if {$name ne $row} {
                continue
            }
            if {![regexp {^(\S+) sample ([0-9]+)$} $where -> place sample]} {
                if {[lindex [split $where] 0] eq $corner} {
                    error "yield: $path: row '$row' has a value at '$where', which is no sample"
                }
                continue
            }
            if {$place ne $corner} {
                continue
            }
            if {$unit ne "" && $given ne $unit} {
                error "yield: $path: row '$row' at $where is in '$given', its limit in '$unit'"
            }
            if {$netlist ne "layout"} {
                error "yield: $path: row '$row' at $where is from the $netlist netlist, not the layout netlist"
            }
            set sample [scan $sample %d]
            if {$sample < 1 || $sample > $count} {
                error "yield: $path: row '$row' has sample $sample at $corner, beyond the $count asked"
            }
            dict lappend result $sample $value
        }
        if {![dict size $result]} {
            error "yield: $path: row '$row' has no sample at $corner"
        }
        if {[dict size $result] != $count} {
            set missing {}
            for {set sample 1} {$sample <= $count} {incr sample} {
                if {![dict exists $result $sample]} {
                    lappend missing $sample
                }
            }
            if {[llength $missing] > 5} {
                set missing [concat [lrange $missing 0 4] ...]
            }
            error "yield: $path: row '$row' has [dict size $result] samples at $corner of the $count asked\
                (missing [join $missing {, }])"
        }
        return [lsort -integer -stride 2 -index 0 $result]
    }

    # BOUND
    # Chance of at most `failures` failures in n samples when each passes with
    # chance p, summed in logs so that 500 samples neither underflow nor overflow.
    proc at_most {n failures p} {
        set sum 0.0
        set choose 0.0
        for {set k 0} {$k <= $failures} {incr k} {
            if {$k > 0} {
                set choose [expr {$choose + log(double($n - $k + 1) / $k)}]
            }
            set term $choose
            if {$k > 0} {
                set term [expr {$term + $k * log(1.0 - $p)}]
            }
            if {$n > $k} {
                set term [expr {$term + ($n - $k) * log($p)}]
            }
            set sum [expr {$sum + exp($term)}]
        }
        return $sum
    }

    # One-sided lower bound of the yield by Clopper-Pearson: the p at which
    # n - failures passes or more would come with chance 1 - confidence, the
    # quantile of beta(n - failures, failures + 1). That chance rises with p,
    # so the root is found by bisection.
    proc lower_bound {n failures {level ""}} {
        variable confidence
        if {$level eq ""} {
            set level $confidence
        }
        if {$failures < 0 || $failures > $n || $n < 1} {
            error "yield: $failures failures in $n samples"
        }
        if {$failures == $n} {
            return 0.0
        }
        set alpha [expr {1.0 - $level}]
        set low 0.0
        set high 1.0
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {$middle <= $low || $middle >= $high} {
                break
            }
            if {[at_most $n $failures $middle] < $alpha} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return $low
    }

    # SUMMARY
    # Each sample is judged by its value of least margin. A value on a limit
    # passes.
    proc summary {spec samples} {
        set figures {}
        set failures 0
        set worst {}
        dict for {sample values} $samples {
            lassign [crossings::worst $spec $values] value margin
            lappend figures $value
            if {[lindex $margin 1] < 0} {
                incr failures
            }
            if {$worst eq "" || [lindex $margin 1] < [lindex $worst 2 1]} {
                set worst [list $sample $value $margin]
            }
        }
        set count [llength $figures]
        if {$count < 2} {
            error "yield: $count sample, and a yield needs 2 or more"
        }
        set mean [expr {[tcl::mathop::+ {*}$figures] / double($count)}]
        set squares 0.0
        foreach value $figures {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        lassign $worst sample value margin
        return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
            figures $figures worst $value worst_sample $sample worst_margin [lindex $margin 1] \
            failures $failures yield [expr {100.0 * ($count - $failures) / $count}] \
            bound [expr {100.0 * [lower_bound $count $failures]}]]
    }

    # REPORT
    proc table {specs measured} {
        variable confidence
        set lines [list [format "| Row | Limit | Unit | Corner | Samples | Mean | Sigma | Worst (sample) | Margin (%%) | Failures | Yield (%%) | %g %% lower bound (%%) |" \
            [expr {100 * $confidence}]] "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        foreach {row corner result} $measured {
            set spec [dict get $specs $row]
            lappend lines [format "| %s | %s | %s | %s | %d | %s | %s | %s (%d) | %.2f | %d | %.2f | %.2f |" \
                $row [crossings::limit_text $spec] [dict get $spec unit] $corner [dict get $result count] \
                [crossings::number [dict get $result mean]] [format %.3g [dict get $result sigma]] \
                [crossings::number [dict get $result worst]] [dict get $result worst_sample] \
                [dict get $result worst_margin] [dict get $result failures] [dict get $result yield] \
                [dict get $result bound]]
        }
        return [join $lines \n]
    }

    # Rows as {row corner count path ...}, with the values file's rows named
    # prefix + row.
    proc measure {specs rows {prefix ""}} {
        set measured {}
        foreach {row corner count path} $rows {
            if {![dict exists $specs $row]} {
                error "yield: row '$row' is in no limits file"
            }
            set spec [dict get $specs $row]
            set samples [samples $path $prefix$row $corner $count [dict get $spec unit]]
            lappend measured $row $corner [summary $spec $samples]
        }
        return $measured
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set limits {}
        set prefix ""
        while {[lindex $argv 0] in {-limits -prefix}} {
            if {[llength $argv] < 2} {
                error "[lindex $argv 0] needs a value"
            }
            if {[lindex $argv 0] eq "-limits"} {
                lappend limits [lindex $argv 1]
            } else {
                set prefix [lindex $argv 1]
            }
            set argv [lrange $argv 2 end]
        }
        if {![llength $limits] || ![llength $argv] || [llength $argv] % 4} {
            error "usage: tclsh check/yield.tcl -limits FILE ... \[-prefix TEXT\] ROW CORNER SAMPLES VALUES.csv ..."
        }
        set specs [crossings::read_specs $limits]
        puts [yield::table $specs [yield::measure $specs $argv $prefix]]
    } message]} {
        puts stderr "check/yield.tcl: $message"
        exit 1
    }
}
