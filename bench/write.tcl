# Writes the characterisation decks of the passive primitives under build/bench,
# from the test instances in design/primitives.tcl and the leaves' sizes, so each
# deck holds the kit devices of the same count and size as the primitive.
# Usage: tclsh bench/write.tcl ?sweep?
# With sweep it writes the 10 kHz to 1 GHz decks of make passives-report instead,
# which load the kit's models at tt and signoff's extracted netlists themselves.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require dogwood
source [file join $here .. design primitives.tcl]

proc instance {name} {
    global primitives
    return [dict get $primitives $name parameters]
}

proc write_deck {name title lines} {
    file mkdir build/bench
    set handle [open build/bench/$name.sp w]
    puts $handle $title
    puts $handle "* written by bench/write.tcl from design/primitives.tcl"
    puts $handle [join $lines \n]
    puts $handle ".end"
    close $handle
}

set sweep [expr {[lindex $argv 0] eq "sweep"}]

# Prints the admittance into each named source as NAME_re and NAME_im, or at a
# sweep writes them with the frequency to build/bench/DECK.dat.
proc admittances {sources start stop points {data ""}} {
    if {$data ne ""} {
        set lines [list .control "set wr_singlescale" "set wr_vecnames" "ac dec $points $start $stop"]
        set vectors {}
        foreach {label source} $sources {
            lappend lines "let ${label}_re = real(-i($source))" "let ${label}_im = imag(-i($source))"
            lappend vectors ${label}_re ${label}_im
        }
        lappend lines "wrdata $data $vectors"
        return $lines
    }
    set lines [list .control "ac lin 1 $start $stop"]
    lappend lines "let freq = real(frequency)" "print freq"
    foreach {label source} $sources {
        lappend lines "let $label = -i($source)" "let ${label}_re = real($label)" \
            "let ${label}_im = imag($label)" "print ${label}_re ${label}_im"
    }
    return $lines
}

if {[catch {
    # MIM ARRAY
    set mim [dogwood::mim_check [instance mim_array]]
    set units [expr {[dict get $mim rows] * [dict get $mim columns]}]
    set model "[dogwood::leaf mim_unit model] w=[dogwood::leaf mim_unit w] l=[dogwood::leaf mim_unit l]"
    set dut [list "vtop top 0 dc 0 ac 1" "xdut top 0 [dict get $mim name]"]
    set kit [list "vkit kit 0 dc 0 ac 1"]
    for {set k 1} {$k <= $units} {incr k} {
        lappend kit "xkit$k kit 0 $model"
    }
    if {$sweep} {
        set header [list ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
            ".include build/extracted/[dict get $mim name].spice" ".temp 27" ".options num_threads=1"]
        write_deck sweep_mim "sweep_mim: MiM array Y11 from 10 kHz to 1 GHz, extracted and kit, tt" \
            [concat $header $dut $kit [admittances {ydut vtop ykit vkit} 10k 1g 10 build/bench/sweep_mim.dat] .endc]
    } else {
        write_deck mimchar "mimchar: MiM array C at 100 kHz from Y11, against $units kit units" \
            [concat $dut $kit [admittances {ydut vtop ykit vkit} 100k 100k 1] .endc]
        write_deck mimq "mimq: MiM array series R and Q at 100 kHz from Y11" \
            [concat $dut [admittances {ydut vtop} 100k 100k 1] .endc]
    }

    # RATIO ARRAY
    set res [dogwood::res_check [instance res_ratio]]
    lassign [dict get $res ratio] arm_b arm_a
    set count_a [expr {$arm_a * [dict get $res units]}]
    set count_b [expr {$arm_b * [dict get $res units]}]
    set model "[dogwood::leaf rhpo_segment model] l=[dogwood::leaf rhpo_segment l]"
    set lines [list \
        "* Rb arm driven at REF and nr*Rb arm at SENSE, EXC and VSS grounded" \
        "va ref_a 0 dc 0 ac 1" "xduta 0 ref_a sense_a 0 [dict get $res name]" \
        "vb sense_b 0 dc 0 ac 1" "xdutb 0 ref_b sense_b 0 [dict get $res name]"]
    foreach {arm count} [list a $count_a b $count_b] {
        lappend lines "vk$arm k${arm}0 0 dc 0 ac 1"
        for {set k 1} {$k <= $count} {incr k} {
            set next [expr {$k == $count ? 0 : "k$arm$k"}]
            lappend lines "xk$arm$k k$arm[expr {$k - 1}] $next 0 $model"
        }
    }
    if {$sweep} {
        set header [list ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
            ".include build/extracted/[dict get $res name].spice" ".temp 27" ".options num_threads=1"]
        write_deck sweep_res "sweep_res: ratio array arms' Y11 from 10 kHz to 1 GHz, extracted and kit, tt" \
            [concat $header $lines [admittances {ya va yb vb yka vka ykb vkb} 10k 1g 10 build/bench/sweep_res.dat] .endc]
    } else {
        lappend lines ".control" "let nr = $arm_b / $arm_a" "print nr"
        write_deck reschar "reschar: ratio array arms' series R at 100 kHz from Y11, against kit segments" \
            [concat $lines [lrange [admittances {ya va yb vb yka vka ykb vkb} 100k 100k 1] 1 end] .endc]
    }
} message]} {
    puts stderr "bench/write.tcl: $message"
    exit 1
}
