if {[catch {
    set out [expr {[info exists env(FLAT_DIR)] && $env(FLAT_DIR) ne "" ? $env(FLAT_DIR) : "../check"}]
    file mkdir $out
    foreach cell $env(CELLS) {
        load $cell
        select top cell
        flatten ${cell}_flat
        load ${cell}_flat
        save [file join $out ${cell}_flat]
    }
} message]} {
    puts stderr "check/flatten.tcl: $message"
    exit 1
}
quit -noprompt
