source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval loop_hand {

    # Loop gain T = I2/I of the reference in weak inversion, the nfet mirror
    # taken as 1:1. MP1 carries I, MP2 (K times MP1, DIBL gain g) carries
    #     I2 = K*g*I*exp(-I2*RB/(n*UT)),
    # whose one root lies between 0 and K*g*I; it is found by bisection.
    proc gain {ratio dibl current resistance slope thermal} {
        foreach {name value} [list K $ratio g $dibl I $current RB $resistance n $slope UT $thermal] {
            numbers::require loop_hand $name $value
            if {$value <= 0} {
                error "loop_hand: $name must be positive, got $value"
            }
        }
        set low 0.0
        set high [expr {$ratio * $dibl * $current}]
        set scale [expr {$resistance / ($slope * $thermal)}]
        for {set k 0} {$k < 200} {incr k} {
            set middle [expr {($low + $high) / 2}]
            if {$middle - $ratio * $dibl * $current * exp(-$middle * $scale) > 0} {
                set high $middle
            } else {
                set low $middle
            }
        }
        return [expr {($low + $high) / 2 / $current}]
    }

    # The hand gain at a corner and branch current, with n and g from the kit as
    # design/sizing.tcl takes them; drain is MP2's drain level (NG) in V.
    proc at {corner current drain} {
        set design [front_end::load]
        set kit [sizing::bias $corner [dict create iref [expr {$current * 1e6}] mp2_drain $drain]]
        set temperature [expr {[corners::get $corner temp] + 273.15}]
        set thermal [expr {$sizing::boltzmann * $temperature / $sizing::charge}]
        set resistance [expr {[front_end::value $design bias rb] * [dict get [hand::leaf_values $corner] segment]}]
        set ratio [expr {double([front_end::value $design bias mp2]) / [front_end::value $design bias mp1]}]
        set slope [dict get $kit reference_slope]
        set dibl [dict get $kit dibl]
        return [dict create slope $slope dibl $dibl resistance $resistance ratio $ratio thermal $thermal \
            gain [gain $ratio $dibl $current $resistance $slope $thermal]]
    }
}
