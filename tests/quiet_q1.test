# ==========================================================================
# quiet_q1.test     Self-heating flag on the extracted Q1
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl quiet_q1.tcl]

test quiet-1.1 {selft=0 is added to npn13G2 only} -body {
    quiet_q1 "X1 a b vss vss sg13_hv_nmos w=1u l=1u\nXcore_XQ1 qb qb vss vss npn13g2 nx=1"
} -result "X1 a b vss vss sg13_hv_nmos w=1u l=1u\nXcore_XQ1 qb qb vss vss npn13g2 nx=1 selft=0"

test quiet-1.2 {a flag already given is kept} -body {
    quiet_q1 "XQ1 qb qb vss vss npn13G2 Nx=1 selft=1"
} -result "XQ1 qb qb vss vss npn13G2 Nx=1 selft=1"

test quiet-1.3 {a netlist without Q1 fails} -body {
    quiet_q1 "X1 a b vss vss sg13_hv_nmos w=1u l=1u"
} -returnCodes error -result {no npn13G2 instance in the netlist}
