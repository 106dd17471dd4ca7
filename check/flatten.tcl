if {[catch {
    set out [expr {[info exists env(FLAT_DIR)] && $env(FLAT_DIR) ne "" ? $env(FLAT_DIR) : "../check"}]
    file mkdir $out
    addpath [file join [file dirname [file normalize [info script]]] .. leaf]
    foreach cell $env(CELLS) {
        # Magic makes an empty cell of a file it cannot read, and goes on
        if {![file readable $cell.mag]} {
            error "no file $cell.mag in [pwd]"
        }
        load $cell
        select top cell
        expand
        flatten ${cell}_flat

        # Magic marks a subcell it could not read only once it has looked for it
        set seen [dict create]
        set pending [list $cell]
        while {[llength $pending]} {
            set pending [lassign $pending name]
            if {[dict exists $seen $name]} continue
            dict set seen $name 1
            if {"not-found" in [cellname list flags $name]} {
                error "$cell: subcell $name was not found"
            }
            lappend pending {*}[cellname list children $name]
        }

        load ${cell}_flat
        select top cell
        select area
        if {[join [what -list] ""] eq ""} {
            error "$cell: nothing was read from $cell.mag"
        }
        save [file join $out ${cell}_flat]
    }
} message]} {
    puts stderr "check/flatten.tcl: $message"
    exit 1
}
quit -noprompt
