if {[catch {
    crashbackups stop
    units internal
    snap internal
    addpath ../../leaf
    file mkdir ../lef
    foreach cell $env(CELLS) {
        load $cell
        select top cell
        set path [file join .. lef $cell.lef]
        file delete $path
        lef write [file rootname $path] -hide -pinonly
        if {![file exists $path]} {
            error "Magic wrote no LEF for $cell"
        }

        # The copy in views/ is committed, so the file says where it comes from.
        set handle [open $path]
        set text [read $handle]
        close $handle
        set handle [open $path w]
        puts $handle "# Generated from build/mag/$cell.mag by layout/lef.tcl (make views). Do not edit."
        puts -nonewline $handle $text
        close $handle
    }
} message]} {
    puts stderr "layout/lef.tcl: $message"
    exit 1
}
quit -noprompt
