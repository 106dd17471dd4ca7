if {[catch {
    lappend auto_path [file join [pwd] lib]
    package require dogwood
    source design/primitives.tcl
    file mkdir build/mag
    cd build/mag
    addpath ../../leaf
    units internal
    snap internal
    dict for {name instance} $primitives {
        set built [dogwood::[dict get $instance proc] [dict get $instance parameters]]
        puts "built build/mag/[file tail $built]"
    }
} message]} {
    puts stderr "layout/primitives.tcl: $message"
    exit 1
}
quit -noprompt
