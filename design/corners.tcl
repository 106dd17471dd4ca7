# Model headers of the specification's corners for the design scripts' own
# ngspice runs, in the form signoff writes for its benches.

namespace eval corners {
    # name: fet process, temperature, resistor and capacitor corner
    variable table {
        tt {process tt temp 27 res nom cap nom rescap res_typical__cap_typical}
        ss_hot {process ss temp 125 res high cap high rescap res_high__cap_high}
        ff_cold {process ff temp -40 res low cap low rescap res_low__cap_low}
    }
    variable vdd 3.3

    proc names {} {
        variable table
        return [dict keys $table]
    }

    proc get {corner key} {
        variable table
        if {![dict exists $table $corner]} {
            error "corners: no corner named '$corner'"
        }
        return [dict get $table $corner $key]
    }

    proc root {} {
        global env
        set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
        return [file join $pdk sky130A libs.tech combined]
    }

    proc header {corner} {
        variable vdd
        set root [root]
        set process [get $corner process]
        set lines [list "* $corner: $process, $vdd V, [get $corner temp] C, res [get $corner res], cap [get $corner cap]"]
        foreach name {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
            lappend lines ".param $name"
        }
        foreach file [list \
                continuous/parameters_fet_$process.spice \
                continuous/parameters_res_[get $corner res].spice \
                continuous/parameters_cap_[get $corner cap].spice \
                continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice \
                continuous/models_diodes.spice continuous/models_resistors.spice \
                continuous/models_capacitors.spice corners/$process.spice \
                corners/$process/specialized_cells.spice \
                rescap/[get $corner rescap].spice rescap/[get $corner rescap]__lin.spice] {
            set path [file join $root $file]
            if {![file readable $path]} {
                error "corners: no model file $path"
            }
            lappend lines ".include $path"
        }
        lappend lines ".temp [get $corner temp]" ".param vdd=$vdd" ".options num_threads=1"
        return [join $lines \n]
    }
}
