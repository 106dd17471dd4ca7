set here [file dirname [file normalize [info script]]]
source [file join $here plan.tcl]
source [file join $here .. .. check yield.tcl]

namespace eval note {
    variable bins {5 30}

    proc read_file {path} {
        if {![file isfile $path]} {
            error "note: no file at $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }

    # name -> value from lines "name value"
    proc read_settings {path} {
        set result [dict create]
        foreach line [split [read_file $path] \n] {
            if {[string trim $line] eq ""} {
                continue
            }
            dict set result [lindex $line 0] [join [lrange $line 1 end]]
        }
        return $result
    }

    proc read_lines {path} {
        set result {}
        foreach line [split [read_file $path] \n] {
            if {[string trim $line] ne ""} {
                lappend result $line
            }
        }
        return $result
    }

    proc stamp {seconds} {
        return [clock format $seconds -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    }

    proc number {value} {
        return [crossings::number $value]
    }

    proc mean_sigma {values} {
        set count [llength $values]
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        return [list $mean [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]]
    }

    # Wall time of each sampled run of each bench, from the run folders that
    # signoff sim leaves: run.sp is written as ngspice starts, run.log and
    # post.log are the last files written. Whole seconds.
    proc timings {folder runs} {
        set result {}
        dict for {name settings} $runs {
            lassign $settings corner samples benches
            foreach bench $benches {
                set times {}
                foreach run [glob -nocomplain -type d [file join $folder $name spec $bench *_sample_*]] {
                    set deck [file join $run run.sp]
                    if {![file isfile $deck]} {
                        continue
                    }
                    set last [file mtime $deck]
                    foreach log {run.log post.log} {
                        if {[file isfile [file join $run $log]]} {
                            set last [expr {max($last, [file mtime [file join $run $log]])}]
                        }
                    }
                    lappend times [expr {$last - [file mtime $deck]}]
                }
                lappend result $name $bench $corner $samples $times
            }
        }
        return $result
    }

    # Lines of the printouts that say a run failed
    proc failed_runs {folder runs} {
        set result {}
        foreach name [dict keys $runs] {
            set path [file join $folder $name.txt]
            if {![file isfile $path]} {
                lappend result "$name: no printout at $path"
                continue
            }
            foreach line [split [read_file $path] \n] {
                if {[regexp {runs failed|^SIGNOFF ERROR|Traceback} $line]} {
                    lappend result "$name: [string range $line 0 300]"
                }
            }
        }
        return $result
    }

    # HISTOGRAMS
    proc histogram {values} {
        variable bins
        lassign $bins least most
        set count [expr {min($most, max($least, int(round(sqrt([llength $values])))))}]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$high == $low} {
            set spread [expr {$low == 0 ? 1e-3 : abs($low) * 1e-3}]
            set low [expr {$low - $spread}]
            set high [expr {$high + $spread}]
        }
        set width [expr {($high - $low) / $count}]
        set counts [lrepeat $count 0]
        foreach value $values {
            set bin [expr {min($count - 1, int(($value - $low) / $width))}]
            lset counts $bin [expr {[lindex $counts $bin] + 1}]
        }
        set lines {}
        for {set bin 0} {$bin < $count} {incr bin} {
            lappend lines "[expr {$low + ($bin + 0.5) * $width}] [lindex $counts $bin]"
        }
        return [list $low $high $width [join $lines \n]\n]
    }

    proc plot_lines {row spec corner count data picture low high width} {
        set lines [list "" "set output \"$picture\"" "unset arrow" \
            "set title \"$row at $corner, $count samples\" noenhanced" \
            "set xlabel \"[dict get $spec figure] ([dict get $spec unit]), each sample at its value of least margin\" noenhanced" \
            "set xrange \[[expr {$low - $width}]:[expr {$high + $width}]\]" "set boxwidth $width absolute"]
        foreach key {min max} {
            if {[dict exists $spec $key]} {
                set limit [dict get $spec $key]
                if {$limit >= $low - $width && $limit <= $high + $width} {
                    lappend lines "set arrow from $limit, graph 0 to $limit, graph 1 nohead front lc rgb \"#d62728\" dt 2 lw 2"
                }
            }
        }
        lappend lines "plot \"$data\" using 1:2 with boxes lc rgb \"#1f77b4\" notitle"
        return $lines
    }

    # NOTE
    proc write {folder note cores command} {
        set root $mc500::root
        set paths [mc500::paths]
        set specs [crossings::read_specs $paths]
        set statistics [dict create]
        foreach {path entry} [crossings::read_entries $paths spec {name statistic}] {
            if {[dict exists $entry statistic]} {
                dict set statistics [dict get $entry name] [dict get $entry statistic]
            }
        }
        set corners [lmap {path entry} [crossings::read_entries $paths corner name] {dict get $entry name}]
        set latest [file join $folder latest.csv]
        set study [read_settings [file join $folder study.txt]]
        set chosen [mc500::choose $specs $corners $latest]
        set runs [dict create]
        foreach line [read_lines [file join $folder runs.txt]] {
            dict set runs [lindex $line 0] [list [lindex $line 1] [lindex $line 2] [lrange $line 3 end]]
        }
        set rows [dict create]
        foreach line [read_lines [file join $folder rows.txt]] {
            lassign $line row corner count path
            dict set rows $row [list $corner $count $path]
        }
        set start [string trim [read_file [file join $folder start]]]
        set end [string trim [read_file [file join $folder end]]]
        set commit [dict get $study commit]
        set changed [dict get $study changed]

        # measures
        set measured [dict create]
        set missed [dict create]
        dict for {row entry} $rows {
            lassign $entry corner count path
            if {[catch {yield::measure $specs [list $row $corner $count $path] $mc500::prefix} result]} {
                dict set missed $row $result
            } else {
                dict set measured $row [lindex $result 2]
            }
        }

        set wide [dict get $study samples]
        set wide_values [lindex [dict get $rows [lindex $mc500::wide 0]] 2]
        set typical $mc500::typical
        set signoff_samples [dict get $specs [lindex $mc500::wide 0] samples]

        set lines [list "# Mismatch yield of the front end" ""]
        lappend lines "We ran the mismatch samples of bridge_fe and fe_amp on their RC extractions with\
            `signoff sim`, to put a yield and its confidence on each binding row. The offset, psrr and\
            imbalance_mismatch benches took $wide samples at $typical. Every other binding row took\
            [dict get $study corner_samples] samples at the corner where the latest signoff run gave it the least\
            margin in % of its limit, as check/crossings.tcl computes it. A row whose bench already ran at that\
            corner was read from that run, with its count of samples. Each sample is judged by its value of\
            least margin against the row's limits in signoff/bridge_fe.limits.toml and signoff/bridge_fe.toml, and a value on a\
            limit passes. The lower bound of the yield is the one-sided 95 % Clopper-Pearson bound\
            (check/yield.tcl, tests/mc500.test). Rows that are stretch in the sign-off are judged against\
            their limits here as well." ""

        lappend lines "## Run" ""
        set modified [dict get $study modified]
        set verdict [dict get $study verdict]
        set verdict [expr {$verdict eq "" ? "with no report.json beside it" : "verdict $verdict"}]
        set among [expr {$wide >= $signoff_samples
            ? "so the sign-off's $signoff_samples samples (seeds 1 to $signoff_samples) are among them"
            : "the first $wide of the sign-off's $signoff_samples"}]
        lappend lines "- Command: `$command`, from the project's root." \
            "- Commit: $commit[expr {[llength $changed] ? ", with uncommitted changes in [join $changed {, }]" : ""}]." \
            "- Started [stamp $start], ended [stamp $end], [format %.1f [expr {($end - $start) / 60.0}]] minutes of wall time\
            on $cores cores (`signoff sim -j $cores`, one ngspice thread a run)." \
            "- Seeds: signoff's own. Sample k of a run is drawn with `.option seed=k` (signoff sim's default\
            --seed 0). The $wide samples at $typical use seeds 1 to $wide, $among, and every other run uses\
            seeds 1 to its own count of samples at its corner." \
            "- Corners chosen from [dict get $study latest] as it stood at the start (modified [stamp $modified],\
            $verdict), copied to $latest." \
            "- Values: spec/values.csv of each run under $folder, where each row is repeated with the prefix\
            $mc500::prefix as a study row that keeps every sample ($folder/mc500.toml, written by\
            study/mc500/plan.tcl)." ""

        lappend lines "| Run | Corner | Samples | Benches |" "|---|---|---|---|"
        dict for {name settings} $runs {
            lassign $settings corner count benches
            lappend lines "| $name | $corner | $count | [join $benches {, }] |"
        }
        lappend lines "" "Wall time of one sample, with $cores runs sharing the cores:" "" \
            "| Bench | Corner | Samples run | Mean (s) | Longest (s) |" "|---|---|---|---|---|"
        foreach {name bench corner count times} [timings $folder $runs] {
            if {![llength $times]} {
                lappend lines "| $bench | $corner | 0 | | |"
                continue
            }
            lappend lines [format "| %s | %s | %d | %.0f | %d |" $bench $corner [llength $times] \
                [lindex [mean_sigma $times] 0] [tcl::mathfunc::max {*}$times]]
        }
        lappend lines ""

        # yield table
        lappend lines "## Yield" "" \
            "| Row | Limit | Unit | Corner | Chosen by | Samples | Mean | Sigma | Worst (sample) | Failures | Yield (%) | 95 % lower bound (%) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|"
        dict for {row entry} $rows {
            lassign $entry corner count path
            set spec [dict get $specs $row]
            set why [expr {[dict exists $chosen $row]
                ? "least margin, [number [lindex [dict get $chosen $row] 1]] ([format %.1f [lindex [dict get $chosen $row] 2 1]] %)"
                : "fixed at $typical"}]
            set head "| $row | [crossings::limit_text $spec] | [dict get $spec unit] | $corner | $why"
            if {[dict exists $missed $row]} {
                lappend lines "$head | $count | not measured | | | | | |"
                continue
            }
            set result [dict get $measured $row]
            lappend lines [format "%s | %d | %s | %s | %s (%d) | %d | %.2f | %.2f |" $head [dict get $result count] \
                [number [dict get $result mean]] [format %.3g [dict get $result sigma]] \
                [number [dict get $result worst]] [dict get $result worst_sample] [dict get $result failures] \
                [dict get $result yield] [dict get $result bound]]
        }
        set counts [lsort -unique -integer -decreasing [lmap {row entry} $rows {lindex $entry 1}]]
        set bounds [lmap count $counts {format "%.2f %% for %d samples" [expr {100 * pow(0.05, 1.0 / $count)}] $count}]
        lappend lines "" "With no failure in n samples the bound is 0.05^(1/n), [join $bounds { and }]."
        if {[dict size $missed]} {
            lappend lines "" "Rows not measured, each of which fails the study:" ""
            dict for {row message} $missed {
                lappend lines "- $row: $message"
            }
        }
        set failed [failed_runs $folder $runs]
        if {[llength $failed]} {
            lappend lines "" "Runs that failed, from the printouts of signoff sim:" ""
            foreach line $failed {
                lappend lines "- $line"
            }
        }
        lappend lines ""

        # against the sign-off's 40 samples
        lappend lines "## Against the sign-off's samples" "" \
            "The sign-off row's figure from $latest beside the same figure of this run." "" \
            "| Row | Figure | Sign-off | This run |" "|---|---|---|---|"
        foreach row $mc500::wide {
            set spec [dict get $specs $row]
            set statistic [expr {[dict exists $statistics $row] ? [dict get $statistics $row] : "worst"}]
            set count [dict get $spec samples]
            if {$statistic eq "3sigma"} {
                set values [lmap record [crossings::read_values $latest] {
                    lassign $record name where value
                    expr {$name eq $row && $where eq $typical ? $value : [continue]}
                }]
                if {[llength $values] != 2} {
                    error "note: row '$row' has [llength $values] values at $typical in $latest, not the two of mean -3 and +3 sigma"
                }
                lassign [lsort -real $values] low high
                set signed "[number $low] to [number $high] (mean [number [expr {($low + $high) / 2}]],\
                    sigma [format %.3g [expr {($high - $low) / 6}]], $count samples)"
                set figure "mean -3 sigma to mean +3 sigma ([dict get $spec unit])"
            } elseif {$statistic eq "worst"} {
                set signoff [yield::summary $spec [yield::samples $latest $row $typical $count [dict get $spec unit]]]
                set signed "[number [dict get $signoff worst]] (sample [dict get $signoff worst_sample] of $count;\
                    mean [number [dict get $signoff mean]], sigma [format %.3g [dict get $signoff sigma]])"
                set figure "worst sample ([dict get $spec unit])"
            } else {
                error "note: row '$row' has statistic '$statistic', for which no figure is written"
            }
            if {![dict exists $measured $row]} {
                lappend lines "| $row | $figure | $signed | not measured |"
                continue
            }
            set result [dict get $measured $row]
            lassign [list [dict get $result mean] [dict get $result sigma]] mean sigma
            if {$statistic eq "3sigma"} {
                set ours "[number [expr {$mean - 3 * $sigma}]] to [number [expr {$mean + 3 * $sigma}]]\
                    (mean [number $mean], sigma [format %.3g $sigma], [dict get $result count] samples)"
            } else {
                set ours "[number [dict get $result worst]] (sample [dict get $result worst_sample] of\
                    [dict get $result count]; mean [number $mean], sigma [format %.3g $sigma])"
            }
            lappend lines "| $row | $figure | $signed | $ours |"
        }
        lappend lines ""

        # null of the imbalance bench
        lappend lines "## Null of the imbalance bench" ""
        if {[catch {
            set nulls [yield::samples $wide_values ${mc500::prefix}null_pf $typical $wide pF]
            set probes [yield::samples $wide_values ${mc500::prefix}cref_pf $typical $wide pF]
        } message]} {
            lappend lines "Not measured: $message" ""
        } else {
            set shifts [lmap {sample null} $nulls {
                expr {100.0 * ([lindex $null 0] / [lindex [dict get $probes $sample] 0] - 1)}
            }]
            set probed [lsort -unique -real [concat {*}[dict values $probes]]]
            lassign [mean_sigma $shifts] mean sigma
            lappend lines "The imbalance post script prints the sensor at the null (null_pf) and the probed Cref\
                (cref_pf). The null's shift is null_pf/cref_pf - 1, in % of Cref. Over the $wide samples at $typical\
                its mean is [format %.4f $mean] % and its sigma [format %.4f $sigma] %, from\
                [format %.4f [tcl::mathfunc::min {*}$shifts]] % to [format %.4f [tcl::mathfunc::max {*}$shifts]] %." ""
            if {[llength $probed] == 1} {
                lappend lines "The probe read [format %.6g $probed] pF in every sample, the nominal Cref, so the spread\
                    is that of the bridge alone." ""
            } else {
                lappend lines "The probe read from [format %.6g [lindex $probed 0]] to [format %.6g [lindex $probed end]] pF,\
                    so its own mismatch is in the shift as well." ""
            }
        }

        # histograms
        lappend lines "## Histograms" "" "Each sample at its value of least margin, with the limits dashed where they fall in the range." ""
        set plot [list "# Written by study/mc500/note.tcl" \
            "set terminal pngcairo size 480,300 font \"sans,8\"" "set style fill solid 0.6 border -1" \
            "set ylabel \"samples\"" "set yrange \[0:*\]" "set grid ytics"]
        dict for {row result} $measured {
            lassign [dict get $rows $row] corner count
            lassign [histogram [dict get $result figures]] low high width data
            set data_path [file join $folder histogram_$row.dat]
            mc500::put $data_path $data
            set picture [file join [file dirname $note] mc500_$row.png]
            lappend plot {*}[plot_lines $row [dict get $specs $row] $corner $count $data_path $picture $low $high $width]
            lappend lines "!\[$row at $corner\](mc500_$row.png)" ""
        }
        set script [file join $folder histograms.gp]
        mc500::put $script [join $plot \n]\n
        exec gnuplot $script

        mc500::put $note [join $lines \n]
        return [dict size $missed]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 4} {
            error "usage: tclsh study/mc500/note.tcl FOLDER NOTE CORES COMMAND"
        }
        set missed [note::write {*}$argv]
        if {$missed} {
            error "rows not measured: $missed; see [lindex $argv 1]"
        }
    } message]} {
        puts stderr "study/mc500/note.tcl: $message"
        exit 1
    }
}
