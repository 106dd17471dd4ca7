package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mag]
set script [file join $root check mag.sh]
set rcfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech magic sky130A.magicrc]

# Runs check/mag.sh; returns its exit status and its lines.
proc mag_check {args} {
    global script
    set output [exec bash -c {"$0" "$@" 2>&1; echo "exit $?"} $script {*}$args]
    set lines [split [string trim $output] \n]
    return [list [lindex [lindex $lines end] 1] [lrange $lines 0 end-1]]
}

# Name, size and time of every file in a folder.
proc listing {folder} {
    lmap path [lsort [glob -nocomplain -directory $folder *]] {
        list [file tail $path] [file size $path] [file mtime $path]
    }
}

# SCRATCH
set work [file join $root build tests mag_check]
set temporary [file join $work tmp]
file delete -force $work
file mkdir [file join $work cells] [file join $work other] $temporary
set env(TMPDIR) $temporary

# A device row drawn the way a user would, in a folder of its own.
set here [pwd]
cd [file join $work cells]
set handle [open row.tcl w]
puts $handle [list lappend auto_path [file join $root lib]]
puts $handle "package require dogwood"
puts $handle [list addpath [file join $root leaf]]
puts $handle "units internal"
puts $handle "snap internal"
puts $handle {if {[catch {dogwood::device_row {name my_row kind n fingers 2}} message]} {puts stderr $message; exit 1}}
puts $handle "quit -noprompt"
close $handle
set drawn [catch {exec magic -dnull -noconsole -rcfile $rcfile row.tcl </dev/null >/dev/null 2>@1}]
cd $here
file copy [file join $cases finger_bare.mag] [file join $work other]
set row [file join $work cells my_row.mag]
set cells_before [listing [file join $work cells]]
set cases_before [listing $cases]

test mag-drawn {the device row is drawn} -body {
    list $drawn [file exists $row]
} -result {0 1}

test mag-pass {a drawn device row passes every rule} -body {
    lassign [mag_check $row] status lines
    list $status [lsearch -all -inline -glob $lines "* my_row: *"] [lindex $lines end]
} -match glob -result {0 {{PASS rings my_row: *} {PASS shields my_row: *} {PASS rows my_row: *} {PASS centroids my_row: *}} PASS}

test mag-ring {a finger with no ring fails the ring rule, and the check fails} -body {
    lassign [mag_check [file join $cases finger_bare.mag]] status lines
    list $status [lsearch -inline -glob $lines "* rings finger_bare: *"] [lindex $lines end]
} -match glob -result {1 {FAIL rings finger_bare: *} FAIL}

test mag-folders {cells from two folders are judged together, and one failing cell fails the check} -body {
    lassign [mag_check $row [file join $work other finger_bare.mag]] status lines
    list $status [llength [lsearch -all -glob $lines "PASS * my_row: *"]] \
        [lsearch -inline -glob $lines "FAIL rings finger_bare: *"] [lindex $lines end]
} -match glob -result {1 4 {FAIL rings finger_bare: *} FAIL}

test mag-missing {a .mag that is not there fails before Magic runs} -body {
    lassign [mag_check [file join $cases missing.mag]] status lines
    list $status $lines
} -match glob -result {1 {{FAIL read missing: no file */missing.mag} FAIL}}

test mag-not-mag {a file that is not a .mag fails} -body {
    lassign [mag_check [file join $work cells row.tcl]] status lines
    list $status [lindex $lines end]
} -result {1 FAIL}

test mag-none {no argument fails} -body {
    lassign [mag_check] status lines
    list $status [lindex $lines end]
} -result {1 FAIL}

test mag-twice {one cell name from two folders fails} -body {
    lassign [mag_check [file join $cases finger_bare.mag] [file join $work other finger_bare.mag]] status lines
    list $status [lindex $lines 0] [lindex $lines end]
} -match glob -result {1 {FAIL read finger_bare: given twice, *} FAIL}

test mag-garbled {a cell that Magic reads only in part fails, with Magic's own message} -body {
    lassign [mag_check [file join $cases garbled.mag]] status lines
    list $status [lsearch -inline -glob $lines "FAIL flatten garbled: *"] \
        [lsearch -inline -glob $lines "*format error*"] [lindex $lines end]
} -match glob -result {1 {FAIL flatten garbled: Magic could not read every cell whole; *} {File garbled contained format error} FAIL}

test mag-subcell {a subcell that is not found fails} -body {
    lassign [mag_check [file join $cases orphan.mag]] status lines
    list $status [lsearch -inline -glob $lines "*no_such_leaf*not found*"] [lindex $lines end]
} -match glob -result {1 {check/flatten.tcl: orphan: subcell no_such_leaf was not found} FAIL}

test mag-nokit {a kit that is not there stops Magic's step, and the check fails} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) /nokit
} -body {
    lassign [mag_check $row] status lines
    list $status [lsearch -inline -glob $lines "FAIL flatten my_row: *"] [lindex $lines end]
} -cleanup {
    if {$saved eq ""} { unset env(PDK_ROOT) } else { set env(PDK_ROOT) $saved }
} -match glob -result {1 {FAIL flatten my_row: *} FAIL}

test mag-kept {with CHECK_DIR the flattened copies and extraction stay there} -setup {
    set env(CHECK_DIR) [file join $work kept]
} -body {
    lassign [mag_check $row] status lines
    list $status [lmap name {my_row_flat.mag my_row_flat.ext my_row_flat.nodes} {
        file exists [file join $work kept $name]
    }]
} -cleanup {
    unset env(CHECK_DIR)
} -result {0 {1 1 1}}

test mag-in-place {nothing in the cells' folders was written or removed, and no scratch folder is left} -body {
    list [expr {[listing [file join $work cells]] eq $cells_before}] \
        [expr {[listing $cases] eq $cases_before}] [glob -nocomplain -directory $temporary *]
} -result {1 1 {}}

unset env(TMPDIR)
cleanupTests
