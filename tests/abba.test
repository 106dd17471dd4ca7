package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwood

proc rows_for {fingers} {
    expr {$fingers % 2 ? 2 : 1}
}

# ORDER
test abba-pattern-2 {two fingers a side give ABBA between dummies} -body {
    dogwood::abba_rows 2 1
} -result {{D A B B A D}}

test abba-pattern-4 {four fingers a side repeat ABBA} -body {
    dogwood::abba_rows 4 1
} -result {{D A B B A A B B A D}}

test abba-pattern-1 {one finger a side takes two rows, the second swapped} -body {
    dogwood::abba_rows 1 2
} -result {{D A B D} {D B A D}}

test abba-pattern-3 {three fingers a side over two rows} -body {
    dogwood::abba_rows 3 2
} -result {{D A B B A A B D} {D B A A B B A D}}

for {set fingers 1} {$fingers <= 8} {incr fingers} {
    set rows [rows_for $fingers]

    test abba-centroid-$fingers "A and B share a centroid with $fingers fingers a side" -body {
        set layout [dogwood::abba_rows $fingers $rows]
        expr {[dogwood::centroid $layout A] eq [dogwood::centroid $layout B]}
    } -result 1

    test abba-count-$fingers "each row holds $fingers A and $fingers B" -body {
        set counts {}
        foreach row [dogwood::abba_rows $fingers $rows] {
            lappend counts [llength [lsearch -all $row A]] [llength [lsearch -all $row B]]
        }
        lsort -unique $counts
    } -result $fingers

    test abba-dummies-$fingers "a dummy at each row end and nowhere else, $fingers a side" -body {
        set places {}
        foreach row [dogwood::abba_rows $fingers $rows] {
            lappend places [lsearch -all $row D] [expr {[llength $row] - 1}]
        }
        set places
    } -result [lrepeat $rows [list 0 [expr {2 * $fingers + 1}]] [expr {2 * $fingers + 1}]]
}

test abba-centroid-both-orders {centroid is the mean slot whichever token comes first} -body {
    list [dogwood::centroid {{A B B B}} A] [dogwood::centroid {{B B B A}} A]
} -result {{0.0 0.0} {3.0 0.0}}

# LIMITS
test abba-zero-fingers {a zero finger count is refused} -body {
    dogwood::abba_rows 0 1
} -returnCodes error -result {abba_rows: fingers must be a whole number of at least 1, got '0'}

test abba-odd-one-row {an odd count in one row cannot share a centroid} -body {
    dogwood::abba_rows 3 1
} -returnCodes error -match glob -result {*need an even number of rows*}

test abba-odd-two-rows {the same count over two rows is accepted} -body {
    llength [dogwood::abba_rows 3 2]
} -result 2

test abba-garbled-fingers {a finger count that is not a number names the parameter} -body {
    dogwood::abba_rows four 1
} -returnCodes error -result {abba_rows: fingers must be a whole number of at least 1, got 'four'}

test abba-missing-token {a centroid of a token that is not placed is an error} -body {
    dogwood::centroid {{D A B D}} C
} -returnCodes error -result {centroid: no slot holds 'C'}

cleanupTests
