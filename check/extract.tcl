# Run in Magic from build/mag: extracts each cell named in CELLS into ../ext.

if {[catch {
    file mkdir ../ext
    extract path ../ext
    foreach cell $env(CELLS) {
        load $cell
        extract all
    }
} message]} {
    puts stderr "check/extract.tcl: $message"
    exit 1
}
quit -noprompt
