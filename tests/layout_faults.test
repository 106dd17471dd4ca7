package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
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

# Runs a Magic script in a folder; returns its exit status.
proc magic_in {folder script} {
    global rcfile
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null >magic.log 2>@1}]
    cd $here
    return $status
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The sources that build the primitives, copied with a fault patch applied, and
# the primitives built in the copy's build/mag.
proc patched_build {patch target} {
    global root
    file delete -force $target
    file mkdir $target
    foreach item {lib leaf layout design} {
        file copy [file join $root $item] $target
    }
    exec patch -s -p1 -d $target -i [file join $root tests faults $patch] 2>@1
    return [magic_in $target [file join $target layout primitives.tcl]]
}

# SCRATCH
set work [file join $root build tests layout_faults]
file delete -force $work
file mkdir [file join $work cells]

# The built cells of the project, which the intact cases and the label case read.
set made [catch {exec make -s -C $root layouts 2>@1}]

test faults-made {the project's cells are built} -body {
    set made
} -result 0

# BODY RENAMED
# The array as a new user draws it, with its body on NODE_1 and no VSS at all.
write_file [file join $work cells c07.tcl] [join [list \
    [list lappend auto_path [file join $root lib]] \
    "package require dogwood" \
    [list addpath [file join $root leaf]] \
    "snap internal" \
    {if {[catch {dogwood::mim_array {name c07 rows 3 columns 4 ports {body NODE_1}}} message]} {puts stderr $message; exit 1}} \
    "quit -noprompt"] \n]
set drawn [magic_in [file join $work cells] c07.tcl]

test faults-c07 {a MiM array with its body renamed passes, its shield on the bottom plates' net} -body {
    lassign [mag_check [file join $work cells c07.mag]] status lines
    list $drawn $status [lsearch -inline -glob $lines "* shields c07: *"] \
        [lsearch -inline -glob $lines "* rows c07: *"] [lindex $lines end]
} -result {0 0 {PASS shields c07: 30 MiM units over a shield on their bottom plate's net} {PASS rows c07: 3 rows with a dummy at each end, 0 of them matched and mirror-symmetric, 12 live MiM units with a unit on each side} PASS}

# INTACT MIM ARRAYS
test faults-mim-intact {mim_array, mim_single and fe_cref pass, every live unit with a unit on each side} -body {
    lassign [mag_check {*}[lmap cell {mim_array mim_single fe_cref} {file join $root build mag $cell.mag}]] status lines
    list $status [lsearch -all -inline -glob $lines "* rows *"] [lindex $lines end]
} -result {0 {{PASS rows mim_array: 5 rows with a dummy at each end, 0 of them matched and mirror-symmetric, 40 live MiM units with a unit on each side} {PASS rows mim_single: 1 rows with a dummy at each end, 0 of them matched and mirror-symmetric, 1 live MiM units with a unit on each side} {PASS rows fe_cref: 8 rows with a dummy at each end, 0 of them matched and mirror-symmetric, 40 live MiM units with a unit on each side}} PASS}

# DUMMY REMOVED
# The left dummy of the second live row goes, at 0..12 um by 24..36 um, so the
# live unit beside it, centred at 18 30 um, has nothing at its left. Taken out
# with its metal, it leaves only the two corners of the gap to KLayout's capm.2b;
# with metal3 painted in its place, it leaves signoff's drc and lvs and the other
# rules nothing to see.
foreach patch {mim_dummy_removed mim_dummy_filled} {
    test faults-$patch "$patch fails the rows rule alone, and names the unit beside the gap" -body {
        set copy [file join $work $patch]
        set status [patched_build $patch.patch $copy]
        lassign [mag_check [file join $copy build mag mim_array.mag]] checked lines
        list $status $checked [lmap line [lsearch -all -inline -glob $lines "* mim_array: *"] {lrange $line 0 1}] \
            [lsearch -inline -glob $lines "FAIL rows *"] [lindex $lines end]
    } -result {0 1 {{PASS rings} {PASS shields} {FAIL rows} {PASS centroids}} {FAIL rows mim_array: MiM unit at 18.0 30.0 has no unit at its left} FAIL}
}

# LABEL DELETED
# A copy of the built cells in a folder of its own, with the label and port of
# one net of one cell erased. Magic would write the edited cell's subcells with
# a path to build/mag were it saved elsewhere, so the copy is whole.
proc erased_copy {folder cell net} {
    global root
    file mkdir $folder
    foreach path [glob -directory [file join $root build mag] *.mag] {
        file copy $path $folder
    }
    write_file [file join $folder unlabel.tcl] [string map [list @LEAF@ [file join $root leaf] \
            @CELL@ $cell @NET@ $net] {
addpath @LEAF@
units internal
snap internal
if {[catch {
    load @CELL@
    select top cell
    findlabel @NET@
    erase labels
    save @CELL@
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
}]
    return [magic_in $folder unlabel.tcl]
}

# bridge_fe without EXC. EXC then joins the first segments of the two arms and
# nothing else, and the arms would be taken as one.
set erased [erased_copy [file join $work label] bridge_fe EXC]

# Port labels of a saved cell, sorted, and its count of port lines.
proc port_labels {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set labels [lmap line [regexp -all -line -inline {^rlabel .*$} $text] {lindex $line end}]
    list [lsort $labels] [regexp -all -line {^port } $text]
}

test faults-label-erased {the copy of bridge_fe keeps its other ports and loses EXC} -body {
    lassign [port_labels [file join $root build mag bridge_fe.mag]] built ports
    lassign [port_labels [file join $work label bridge_fe.mag]] labels kept
    set exc [llength [lsearch -all -exact $built EXC]]
    list $erased [expr {$exc > 0}] [string equal $labels [lsearch -all -inline -not -exact $built EXC]] \
        [expr {$ports - $kept}] [lsearch -exact $labels EXC]
} -result {0 1 1 1 -1}

test faults-label {bridge_fe without EXC fails: the rows and centroids rules say they judge one matched row and two groups fewer} -body {
    lassign [mag_check [file join $work label bridge_fe.mag]] status lines
    set counts {}
    foreach rule {rows centroids} {
        set line [lsearch -inline -glob $lines "* $rule bridge_fe: *"]
        if {[regexp {^FAIL \S+ bridge_fe: judges (\d+) of (\d+) matched \S+: the arms that meet at fe_bridge_arms_0\.EXC,} $line -> found held]} {
            lappend counts $rule [expr {$held - $found}]
        } else {
            lappend counts $rule $line
        }
    }
    list $status [lmap line [lsearch -all -inline -glob $lines "* bridge_fe: *"] {lrange $line 0 1}] $counts [lindex $lines end]
} -result {1 {{PASS rings} {PASS shields} {FAIL rows} {FAIL centroids}} {rows 1 centroids 2} FAIL}

# The same label erased in res_ratio itself leaves no port of a subcell at the
# join, and the cell is then one string from REF to SENSE.
set erased_primitive [erased_copy [file join $work primitive] res_ratio EXC]

test faults-label-primitive {res_ratio without EXC fails, since it holds two arms and judges none} -body {
    lassign [mag_check [file join $work primitive res_ratio.mag]] status lines
    list $erased_primitive $status [lindex $lines end]
} -result {0 1 FAIL}

cleanupTests
