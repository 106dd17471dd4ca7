if {[catch {
    crashbackups stop
    units internal
    snap internal
    addpath ../../leaf
    file mkdir ../gds
    foreach cell $env(CELLS) {
        load $cell
        select top cell
        gds write [file join .. gds $cell.gds]
    }
} message]} {
    puts stderr "layout/gds.tcl: $message"
    exit 1
}
quit -noprompt
