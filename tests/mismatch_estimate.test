# ==========================================================================
# mismatch_estimate.test  Hand estimate terms on closed-form cases
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl mismatch_estimate.tcl]
set cases [file join $root tests cases mismatch_estimate]

proc case {name} { return [file join $::cases $name] }

# The case kit draws thresholds only (7 mV um NMOS, 4.5 mV um PMOS), 1% per R1
# unit and 10% of Q1's area. The case operating point has no gds and no body
# effect, so with V0 = 0.725 V across R1 and 1/(gm/I) of Q1 = 25 mV:
#   arm = [-V0 dR - 25m dQ + (25m + 1/aN)(dP1 - dP2) + (dN2 - dN1)/aN] / 0.7 V
#   leg = dM - dP2 + arm
proc estimate_of {netlist {edit {}}} {
    set kit [::licta::estimate::kit [case models]]
    set devices [::licta::estimate::sizes [case $netlist]]
    foreach {name size value} $edit {
        dict set devices parts $name given $size $value
    }
    set op [::licta::estimate::read_op [case op_good.txt] $devices $kit]
    return [::licta::estimate::estimate $devices $kit $op]
}
proc pct {value} { return [format %.4f $value] }

# --------------------------------------------------------------------------
# Expressions and kit libraries
# --------------------------------------------------------------------------

test estimate-1.1 {SPICE numbers, names and integer-looking division} -body {
    list [::licta::estimate::evaluate {(ng-1)/2 + 2u*1e6} {ng 2}] \
         [::licta::estimate::evaluate {(mm_ok != 1 ? 0 : 1)} {mm_ok 1}] \
         [format %.6g [::licta::estimate::evaluate {a/sqrt(m*l*w*1e12)} {a 0.0045 m 1 l 4e-6 w 10e-6}]]
} -result {2.5 1.0 0.000711512}

test estimate-1.2 {a name without a value fails} -body {
    ::licta::estimate::evaluate {w*scale} {w 1e-6}
} -returnCodes error -result {'scale' in 'w*scale' has no value}

test estimate-1.3 {call arguments split at the outer commas only} -body {
    ::licta::estimate::call {'agauss(0, a/sqrt(m*l*w), (mm_ok != 1 ? 0 : 1))'}
} -result {agauss {0 a/sqrt(m*l*w) {(mm_ok != 1 ? 0 : 1)}}}

test estimate-1.4 {PMOS draws scale with the area, size draws with the size} -body {
    set kit [::licta::estimate::mos_kit [case gain_draws.lib] \
        [case models/sg13g2_moshv_mod_mismatch.lib] sg13_hv_pmos]
    set one [::licta::estimate::device_sigmas $kit {w 10e-6 l 4e-6 m 1}]
    set two [::licta::estimate::device_sigmas $kit {w 10e-6 l 4e-6 m 2}]
    lmap value [concat [dict values $one] [dict get $two delvto]] {format %.5g $value}
} -result {0.00071151 0.00063246 0.0003 0.00075 0.00050312}

test estimate-1.5 {resistor draws on the element's size, not the drawn one} -body {
    set kit [::licta::estimate::resistor_kit [case size_draws.lib] rhigh]
    set sigmas [::licta::estimate::device_sigmas $kit {w 1e-6 l 9.5e-6 m 1 b 0}]
    list [format %.5f [expr {100 * [dict get $sigmas rsh]}]] \
         [format %.6f [dict get $sigmas w_um]] [format %.6f [dict get $sigmas l_um]]
} -result {1.65567 0.003244 0.010206}

test estimate-1.6 {the npn area draw, and only the exact subcircuit name} -body {
    set kit [::licta::estimate::hbt_kit [case models/sg13g2_hbt_mod_mismatch.lib] npn13G2]
    ::licta::estimate::device_sigmas $kit {nx 1}
} -result {area 0.1}

test estimate-1.7 {branches that disagree on a draw fail} -body {
    ::licta::estimate::mos_kit [case models/sg13g2_moshv_mismatch.lib] \
        [case branches_differ.lib] sg13_hv_nmos
} -returnCodes error -result {Nsg13_hv_nmos gives delvto differently in its branches}

test estimate-1.8 {a resistor card without its matching coefficient fails} -body {
    ::licta::estimate::resistor_kit [case card_incomplete.lib] rhigh
} -returnCodes error -result {rhigh: .model rhigh_card has no smm_rsh}

test estimate-1.9 {a missing kit library fails} -body {
    ::licta::estimate::kit [case no_such_folder]
} -returnCodes error -match glob -result {kit library */no_such_folder/sg13g2_moshv_mod_mismatch.lib is missing}

# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

test estimate-2.1 {devices, blocks and R1 units are found} -body {
    set devices [::licta::estimate::sizes [case good.spice]]
    list [dict get $devices blocks] [dict get $devices units] \
         [dict get $devices parts XN2 nodes] [format %.3g [dict get $devices parts XP1 given w]]
} -result {{licta_core xcore licta_mirror xmirror} {XRH1 XRP1 XRH2 XRP2} {pg ng r1t vss} 1e-05}

test estimate-2.2 {a missing device fails} -body {
    ::licta::estimate::sizes [case missing_device.spice]
} -returnCodes error -result {licta_core holds 0 devices named XN2}

test estimate-2.3 {an unreadable size fails} -body {
    ::licta::estimate::sizes [case unparsed_size.spice]
} -returnCodes error -result {XP1: w=10x is not a number}

test estimate-2.4 {a size left out fails} -body {
    ::licta::estimate::sizes [case no_length.spice]
} -returnCodes error -result {licta_mirror XM2 has no l}

test estimate-2.5 {a cascode on another leg's mirror fails} -body {
    ::licta::estimate::sizes [case crossed_cascode.spice]
} -returnCodes error -result {XC1 source x2 is not the drain x1 of XM1}

test estimate-2.6 {a garbled netlist fails} -body {
    ::licta::estimate::sizes [case no_subckt.spice]
} -returnCodes error -match glob -result {*.ends without .subckt}

# --------------------------------------------------------------------------
# Operating point table
# --------------------------------------------------------------------------

test estimate-3.1 {a quantity missing from the table fails} -body {
    set kit [::licta::estimate::kit [case models]]
    set devices [::licta::estimate::sizes [case good.spice]]
    ::licta::estimate::read_op [case op_missing.txt] $devices $kit
} -returnCodes error -result {no value for XN2_gm}

test estimate-3.2 {a value that is not a number fails} -body {
    set kit [::licta::estimate::kit [case models]]
    set devices [::licta::estimate::sizes [case good.spice]]
    ::licta::estimate::read_op [case op_garbled.txt] $devices $kit
} -returnCodes error -match glob -result {*op_garbled.txt line *: 'XP1_gm nan' is not a key and a number}

test estimate-3.3 {R1 units that do not carry the arm current fail} -body {
    set kit [::licta::estimate::kit [case models]]
    set devices [::licta::estimate::sizes [case good.spice]]
    set op [::licta::estimate::read_op [case op_good.txt] $devices $kit]
    dict set op r1t_v 0.5
    ::licta::estimate::estimate $devices $kit $op
} -returnCodes error -match glob -result {the R1 units add up to 7.25e+04 ohm, which does not carry*}

# --------------------------------------------------------------------------
# Terms with known answers
# --------------------------------------------------------------------------

test estimate-4.1 {core terms: N pair 1.75 mV over 0.7 V, P pair, R1, Q1} -body {
    set result [estimate_of good.spice]
    concat [lmap group {N1/N2 P1/P2 R1 Q1} {pct [dict get $result core terms $group]}] \
           [pct [dict get $result core sigma]]
} -result {0.2500 0.0898 0.5179 0.3571 0.6829}

test estimate-4.2 {a leg pair is the two mirrors in quadrature; the core cancels} -body {
    set result [estimate_of good.spice]
    set terms [dict get $result pair01 terms]
    list [pct [dict get $result pair01 sigma]] [pct [expr {abs([dict get $terms XM0])}]] \
         [pct [expr {abs([dict get $terms XN2]) + abs([dict get $terms XP2]) + abs([dict get $terms XRH1])}]]
} -result {0.5031 0.3558 0.0000}

test estimate-4.3 {one leg counts P2 once, with its core and copy paths summed} -body {
    set result [estimate_of good.spice]
    set terms [dict get $result leg2 terms]
    list [pct [expr {abs([dict get $terms XP2])}]] [pct [expr {abs([dict get $terms XP1])}]] \
         [pct [dict get $result leg2 sigma]]
} -result {0.4193 0.0635 0.8744}

# --------------------------------------------------------------------------
# Widest leg pair
# --------------------------------------------------------------------------

test estimate-5.1 {the widest pair is found with the small mirrors last} -body {
    set result [estimate_of good.spice {XM2 w 5e-6 XM3 w 2.5e-6}]
    list [dict get $result worst_pair] [pct [dict get $result pair23 sigma]] \
         [pct [dict get $result pair03 sigma]] [pct [dict get $result pair01 sigma]]
} -result {23 0.8714 0.7955 0.5031}

test estimate-5.2 {the widest pair is found with the small mirrors first} -body {
    set result [estimate_of good.spice {XM0 w 2.5e-6 XM1 w 5e-6}]
    list [dict get $result worst_pair] [pct [dict get $result pair01 sigma]] \
         [pct [dict get $result pair03 sigma]] [pct [dict get $result pair23 sigma]]
} -result {01 0.8714 0.7955 0.5031}

cleanupTests
