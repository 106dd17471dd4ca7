source [file join [file dirname [file normalize [info script]]] .. check y11.tcl]

if {[catch {
    lassign $argv input output
    set labels [lrange $argv 2 end]
    if {![file readable $input] || [llength $labels] == 0} {
        error "usage: tclsh bench/sweep.tcl IN.dat OUT.dat LABEL ..."
    }
    set handle [open $input]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "frequency"} {
        error "$input: first column is not frequency"
    }
    set out [open $output w]
    puts $out "# frequency [join [lmap label $labels {string cat "c_$label r_$label q_$label"}]]"
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$input: line has [llength $line] values, not [llength $names]"
        }
        set row [dict create]
        foreach name $names value $line {
            dict set row $name $value
        }
        set frequency [dict get $row frequency]
        set fields [list $frequency]
        foreach label $labels {
            set real [dict get $row ${label}_re]
            set imag [dict get $row ${label}_im]
            if {[catch {y11::capacitance $real $imag $frequency} c]} {
                set c NaN
            }
            if {[catch {y11::series $real $imag $frequency} rq]} {
                set rq {NaN NaN}
            }
            lappend fields $c {*}$rq
        }
        puts $out [join $fields " "]
        incr count
    }
    close $out
    if {$count == 0} {
        error "$input: no points"
    }
} message]} {
    puts stderr "bench/sweep.tcl: $message"
    exit 1
}
