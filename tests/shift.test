# ==========================================================================
# shift.test        Thin-oxide nets, capture and peak figures
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl shift.tcl]
set cases [file join $root tests cases shift]

proc circuit {name} {
    ::licta::netlist::subckt [::licta::netlist::read [file join $::cases $name]] licta
}

test shift-1.1 {nets of the thin-oxide devices only, without vss} -body {
    ::licta::shift::thin_nets [circuit thin.spice]
} -result {trim0 trim1 vdd12 xshift_tkb0 xshift_tkb1}

test shift-1.2 {a circuit without thin oxide fails} -body {
    ::licta::shift::thin_nets [circuit no_thin.spice]
} -returnCodes error -result {the circuit holds no thin-oxide device}

test shift-2.1 {the nearer reference wins, in either order} -body {
    list [format %.3f [::licta::shift::nearer_pct 12.0e-6 10.0e-6 12.1e-6]] \
         [format %.3f [::licta::shift::nearer_pct 12.0e-6 12.1e-6 10.0e-6]] \
         [format %.3f [::licta::shift::nearer_pct 10.05e-6 10.0e-6 12.1e-6]]
} -result {-0.826 -0.826 0.500}

test shift-2.2 {a value halfway between is far from both} -body {
    format %.2f [::licta::shift::nearer_pct 11.0e-6 10.0e-6 12.0e-6]
} -result -8.33

test shift-2.3 {a missing reference fails} -body {
    ::licta::shift::nearer_pct 11.0e-6 10.0e-6 {}
} -returnCodes error -result {reference '' is no nonzero number}

test shift-3.1 {the highest peak, in either order, less the allowance} -body {
    lassign [::licta::shift::highest {a 1.30 b 1.45 c 1.20} 1.32] first first_net
    lassign [::licta::shift::highest {c 1.20 b 1.45 a 1.30} 1.32] second second_net
    list [format %.3f $first] $first_net [format %.3f $second] $second_net
} -result {0.130 b 0.130 b}

test shift-3.2 {no peaks fails} -body {
    ::licta::shift::highest {} 1.2
} -returnCodes error -result {no peaks given}

test shift-4.1 {gate levels of code 0 and code -22, tb0 first} -body {
    list [::licta::shift::gates 0] [::licta::shift::gates -22]
} -result {{1 1 1 1 1 0} {1 0 1 0 1 1}}

test shift-4.2 {either legal capture has no wrong bit} -body {
    list [::licta::shift::wrong_bits {1 1 1 1 1 0} -22] [::licta::shift::wrong_bits {1 0 1 0 1 1} -22]
} -result {0 0}

test shift-4.3 {a split capture counts against the nearer code} -body {
    list [::licta::shift::wrong_bits {1 0 1 1 1 0} -22] [::licta::shift::wrong_bits {1 1 1 1 1 1} -22] \
         [::licta::shift::wrong_bits {0 0 0 0 0 0} 0]
} -result {1 1 5}

test shift-4.4 {a level that is no bit, or a short list, fails} -body {
    list [catch {::licta::shift::wrong_bits {1 1 1 1 1 0.5} 0} a] $a \
         [catch {::licta::shift::wrong_bits {1 1 1} 0} b] $b
} -result {1 {gate level '0.5' is no bit} 1 {six gate levels expected, got 3}}

cleanupTests
