# ==========================================================================
# antenna.test      Antenna report counts on small report files
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl antenna.tcl]
set cases [file join $root tests cases antenna]

test antenna-1.1 {a report with no items counts nothing} -body {
    dict size [::licta::antenna::count [file join $cases clean.lyrdb]]
} -result 0

test antenna-1.2 {items counted by category, with their multiplicity} -body {
    ::licta::antenna::count [file join $cases three.lyrdb]
} -result {Ant.b_Metal2 1 Ant.b_Metal3 2}

test antenna-1.3 {a missing report fails} -body {
    ::licta::antenna::count [file join $cases no_such.lyrdb]
} -returnCodes error -match glob -result {*is missing}

test antenna-1.4 {a cut-off report fails} -body {
    ::licta::antenna::count [file join $cases garbled.lyrdb]
} -returnCodes error -match glob -result {*is no report database}

test antenna-1.5 {an item with no category fails} -body {
    ::licta::antenna::count [file join $cases no_category.lyrdb]
} -returnCodes error -match glob -result {*no category}

cleanupTests
