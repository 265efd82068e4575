# ==========================================================================
# all.tcl           Runs every tcltest file under tests/
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose e

# each file's cleanupTests would zero the counts before they are read
rename ::tcltest::cleanupTests ::tcltest::report
proc ::tcltest::cleanupTests {args} {}

set total 0
set failed 0
foreach file [lsort [glob -directory [configure -testdir] *.test]] {
    source $file
    incr total  $::tcltest::numTests(Total)
    incr failed $::tcltest::numTests(Failed)
    ::tcltest::report
}

puts "tests: [expr {$total - $failed}] passed, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
