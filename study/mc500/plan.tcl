source [file join [file dirname [file normalize [info script]]] .. .. check crossings.tcl]

namespace eval mc500 {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limits [list signoff/bridge_fe.limits.toml signoff/bridge_fe.toml]
    variable typical tt
    variable wide {offset psrr imbalance_mismatch}
    variable prefix mc500_
    # Figures of the null of imbalance_mismatch, which no row holds
    variable null {null_pf {imbalance.null_pf pF} cref_pf {imbalance.cref_pf pF}}

    proc paths {{paths ""}} {
        variable root
        variable limits
        if {$paths ne ""} {
            return $paths
        }
        return [lmap path $limits {file join $root $path}]
    }

    proc bench_of {specs row benches} {
        set figure [dict get $specs $row figure]
        set bench [lindex [split $figure .] 0]
        if {$bench ni $benches} {
            error "mc500: row '$row' has figure '$figure', which no bench prints"
        }
        return $bench
    }

    # CORNERS
    # Every binding row outside the wide set, with the corner where the latest
    # run gives it the least margin, as row -> {corner value margin}.
    proc choose {specs corners latest} {
        variable wide
        set rows [dict filter [crossings::binding $specs] script {name spec} {expr {$name ni $wide}}]
        set records {}
        foreach record [crossings::read_values $latest] {
            set row [lindex $record 0]
            if {![dict exists $specs $row]} {
                error "mc500: row '$row' of $latest is in no limits file"
            }
            if {[dict exists $rows $row]} {
                lappend records $record
            }
        }
        lassign [crossings::collect $rows $records] places table
        foreach place $places {
            if {$place ni $corners} {
                error "mc500: $latest has values at '$place', which is no corner of the limits"
            }
        }
        return [crossings::least $rows $places $table]
    }

    # RUNS
    # The wide set at the typical corner, then each other row at its corner.
    # A row whose bench already runs at its corner is read from that run, so a
    # bench serving several rows runs once at each corner chosen. Returns
    # {runs rows}: runs as name -> {corner samples benches}, rows as
    # row -> {corner samples run}.
    proc plan {specs benches chosen samples corner_samples} {
        variable typical
        variable wide
        set runs [dict create]
        set rows [dict create]
        foreach row $wide {
            if {![dict exists $specs $row]} {
                error "mc500: row '$row' is in no limits file"
            }
            set runs [add_bench $runs $typical $samples [bench_of $specs $row $benches]]
            dict set rows $row [list $typical $samples ${typical}_$samples]
        }
        dict for {row entry} $chosen {
            set corner [lindex $entry 0]
            set bench [bench_of $specs $row $benches]
            set name ""
            dict for {run settings} $runs {
                if {[lindex $settings 0] eq $corner && $bench in [lindex $settings 2]} {
                    set name $run
                    break
                }
            }
            if {$name eq ""} {
                set runs [add_bench $runs $corner $corner_samples $bench]
                set name ${corner}_$corner_samples
            }
            dict set rows $row [list $corner [lindex [dict get $runs $name] 1] $name]
        }
        return [list $runs $rows]
    }

    proc add_bench {runs corner samples bench} {
        set name ${corner}_$samples
        if {![dict exists $runs $name]} {
            dict set runs $name [list $corner $samples {}]
        }
        set benches [lindex [dict get $runs $name] 2]
        if {$bench ni $benches} {
            lappend benches $bench
        }
        dict set runs $name [list $corner $samples $benches]
        return $runs
    }

    # STUDY CONFIGURATION
    # Each row again under the prefix, with its figure and no limit, so that
    # signoff writes every sample into values.csv. The sign-off rows come
    # along by the include, and share the runs.
    proc config {specs rows samples} {
        variable prefix
        variable null
        set lines [list "# Study rows of make mc500, written by study/mc500/plan.tcl. Not a sign-off" \
            "# configuration: every row gates nothing and takes its limits from the" \
            "# locked files, through check/yield.tcl." "include = \"signoff/bridge_fe.toml\""]
        set entries {}
        dict for {row entry} $rows {
            lappend entries $row [dict get $specs $row figure] [dict get $specs $row unit] [lindex $entry 1]
        }
        foreach {name entry} $null {
            lappend entries $name {*}$entry $samples
        }
        foreach {name figure unit count} $entries {
            lappend lines "" {[[spec]]} "name = \"$prefix$name\"" "figure = \"$figure\"" \
                "unit = \"$unit\"" "samples = $count" "stretch = true"
        }
        return [join $lines \n]\n
    }

    # SOURCES
    # The commit, and the files that differ from it as the run starts, other
    # than the note and pictures that the run rewrites.
    proc sources {} {
        variable root
        set commit [exec git -C $root rev-parse --short HEAD]
        set changed {}
        foreach line [split [exec git -C $root status --porcelain] \n] {
            set path [lindex [string range $line 3 end] end]
            if {$path ne "" && ![string match doc/mc500* $path]} {
                lappend changed $path
            }
        }
        return [list $commit $changed]
    }

    # WRITING
    proc write {folder latest samples corner_samples {paths ""}} {
        foreach {name count} [list samples $samples corner_samples $corner_samples] {
            if {![string is integer -strict $count] || $count < 2} {
                error "mc500: $name is '$count', not a whole number of 2 or more"
            }
        }
        set paths [paths $paths]
        set specs [crossings::read_specs $paths]
        set benches [crossings::read_benches $paths]
        set corners [lmap {path entry} [crossings::read_entries $paths corner name] {dict get $entry name}]
        set chosen [choose $specs $corners $latest]
        lassign [plan $specs $benches $chosen $samples $corner_samples] runs rows

        file mkdir $folder
        file copy -force $latest [file join $folder latest.csv]
        set report [file join [file dirname [file dirname $latest]] report.json]
        set verdict ""
        if {[file isfile $report]} {
            set handle [open $report]
            set text [read $handle]
            close $handle
            if {![regexp {"verdict":\s*"([A-Z]+)"} $text -> verdict]} {
                error "mc500: $report names no verdict"
            }
        }
        lassign [sources] commit changed
        set lines [list "latest $latest" "modified [file mtime $latest]" "verdict $verdict" \
            "samples $samples" "corner_samples $corner_samples" "commit $commit" "changed [join $changed]"]
        put [file join $folder study.txt] [join $lines \n]\n
        put [file join $folder mc500.toml] [config $specs $rows $samples]
        set lines {}
        dict for {name settings} $runs {
            lappend lines [join [concat $name [lrange $settings 0 1] [lindex $settings 2]]]
        }
        put [file join $folder runs.txt] [join $lines \n]\n
        set lines {}
        dict for {row entry} $rows {
            lassign $entry corner count run
            lappend lines [join [list $row $corner $count [file join $folder $run spec values.csv]]]
        }
        put [file join $folder rows.txt] [join $lines \n]\n
        return [list $runs $rows $chosen]
    }

    proc put {path text} {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            write {
                if {[llength $argv] != 5} {
                    error "write needs FOLDER LATEST SAMPLES CORNER_SAMPLES"
                }
                lassign [mc500::write {*}[lrange $argv 1 end]] runs rows chosen
                dict for {row entry} $rows {
                    lassign $entry corner count run
                    set why [expr {[dict exists $chosen $row]
                        ? "least margin in the latest run, [format %.1f [lindex [dict get $chosen $row] 2 1]] %"
                        : "the wide set"}]
                    puts "$row: $count samples at $corner, run $run ($why)"
                }
                dict for {name settings} $runs {
                    puts "run $name: [lindex $settings 2] at [lindex $settings 0], [lindex $settings 1] samples"
                }
            }
            prefix {puts $mc500::prefix}
            default {
                error "usage: tclsh study/mc500/plan.tcl write FOLDER LATEST SAMPLES CORNER_SAMPLES | prefix"
            }
        }
    } message]} {
        puts stderr "study/mc500/plan.tcl: $message"
        exit 1
    }
}
