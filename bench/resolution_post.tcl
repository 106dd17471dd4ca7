set here [file dirname [file normalize [info script]]]
source [file join $here .. check y11.tcl]
source [file join $here .. check measures.tcl]

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set values [y11::read_log [file join $env(SIGNOFF_DIR) run.log] \
        {exc_peak excitation_hz cref_pf per_af_uv vn_nv}]
    set result [measures::resolution [expr {1e-9 * [dict get $values vn_nv]}] \
        [expr {1e-6 * [dict get $values per_af_uv]}] [expr {1e-12 * [dict get $values cref_pf]}] \
        $env(SIGNOFF_TEMP) [dict get $values excitation_hz] [dict get $values exc_peak]]
    puts "resolution = [format %.4g [dict get $result resolution]]"
    puts "limit = [format %.4g [dict get $result limit]]"
    puts "resolution_excess = [format %.4g [dict get $result excess]]"
    puts "amplifier_share_pct = [format %.4g [expr {100 * [dict get $result share]}]]"
} message]} {
    puts stderr "bench/resolution_post.tcl: $message"
    exit 1
}
