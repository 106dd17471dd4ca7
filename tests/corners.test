package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design corners.tcl]

proc parse_case {name} {
    set handle [open [file join $::root tests cases corners $name.toml]]
    set text [read $handle]
    close $handle
    corners::parse $text $name.toml
}

# LIMITS FILE
test corners-lock {the locked limits file gives the five corners, in its order} -body {
    corners::names
} -result {tt ss_hot ff_cold ff_hot ss_cold}

test corners-ff-hot {ff_hot is ff, 125 C, resistors and capacitors low} -body {
    list [corners::get ff_hot process] [corners::get ff_hot temp] [corners::get ff_hot rescap]
} -result {ff 125 res_low__cap_low}

test corners-typical {a corner with no res or cap key is nominal, named typical in the kit's file} -body {
    list [corners::get tt res] [corners::get tt rescap]
} -result {nom res_typical__cap_typical}

test corners-other-tables {entries other than [[corner]] are passed over} -body {
    dict keys [parse_case five]
} -result {tt ff_hot}

# GARBLED AND MISSING
test corners-garbled {a temperature that is not a number fails naming the line} -body {
    parse_case garbled
} -returnCodes error -result {corners: garbled.toml line 5: cannot read 'temp = twenty-seven'}

test corners-twice {a corner named twice fails} -body {
    parse_case twice
} -returnCodes error -result {corners: twice.toml: corner 'tt' given twice}

test corners-process {a process the kit does not have fails} -body {
    parse_case nokit
} -returnCodes error -result {corners: nokit.toml: corner 'nokit_corner' has an unknown process 'nokit'}

test corners-no-temp {a corner without a temperature fails} -body {
    parse_case notemp
} -returnCodes error -result {corners: notemp.toml: a corner has no temp}

test corners-empty {a file with no corner fails} -body {
    corners::parse "kind = \"analog\"\n" empty.toml
} -returnCodes error -result {corners: empty.toml has no corner}

test corners-missing-file {a limits file that is not there fails naming it} -body {
    set saved $corners::limits
    set corners::table {}
    set corners::limits [file join $root build tests nokit.limits.toml]
    set status [catch {corners::names} message]
    set corners::limits $saved
    set corners::table {}
    list $status $message
} -match glob -result {1 {corners: no limits file at */build/tests/nokit.limits.toml}}

cleanupTests
