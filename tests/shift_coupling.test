# ==========================================================================
# shift_coupling.test  Coupling onto shifter nodes on small netlists
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl shift_coupling.tcl]
set cases [file join $root tests cases shift_coupling]

proc rounded {rows} {
    lmap row $rows {lassign $row a b value; list $a $b [format %.3f $value]}
}

foreach {name file} {forward three_bits.spice reversed three_bits_reversed.spice
                     good good_latch.spice good_reversed good_latch_reversed.spice} {
    set caps($name) [::licta::shift_coupling::read_caps [file join $cases $file]]
}

test shift_coupling-1.1 {weak-node rows largest first, a pair in both orders summed, supplies left out} -body {
    rounded [::licta::shift_coupling::weak $caps(forward)]
} -result {{xshift_tkb2 trim2 3.000} {xshift_tkb2 trim3 2.300} {xshift_sb1 xshift_w 0.050}}

test shift_coupling-1.2 {the same rows from the file in reverse order} -body {
    rounded [::licta::shift_coupling::weak $caps(reversed)]
} -result {{xshift_tkb2 trim2 3.000} {xshift_tkb2 trim3 2.300} {xshift_sb1 xshift_w 0.050}}

test shift_coupling-1.3 {the worst foreign aggressor passes over a larger one of the same bit} -body {
    list [rounded [list [::licta::shift_coupling::worst_foreign [::licta::shift_coupling::weak $caps(forward)]]]] \
         [rounded [list [::licta::shift_coupling::worst_foreign [::licta::shift_coupling::weak $caps(reversed)]]]]
} -result {{{xshift_tkb2 trim3 2.300}} {{xshift_tkb2 trim3 2.300}}}

test shift_coupling-1.4 {trim pairs of different bits, largest first in both orders} -body {
    list [rounded [::licta::shift_coupling::trims $caps(forward)]] \
         [rounded [::licta::shift_coupling::trims $caps(reversed)]]
} -result {{{trim1 trim2 3.700} {trim2 trim3 1.200}} {{trim1 trim2 3.700} {trim2 trim3 1.200}}}

test shift_coupling-1.5 {bits of slice nets, none for the shared ones} -body {
    lmap net {xshift_sb3 xshift_tkb0 trim5 tb4 xshift_w xshift_mgb xshift_rgb} {
        ::licta::shift_coupling::bit $net
    }
} -result {3 0 5 4 {} {} {}}

test shift_coupling-1.6 {a missing netlist fails} -body {
    ::licta::shift_coupling::read_caps [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*is missing}

test shift_coupling-1.7 {a capacitor line without its value fails} -body {
    ::licta::shift_coupling::read_caps [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*line 3 is no capacitor*}

test shift_coupling-1.8 {a netlist without capacitors fails} -body {
    ::licta::shift_coupling::read_caps [file join $cases no_capacitor.spice]
} -returnCodes error -match glob -result {*holds no capacitor}

test shift_coupling-1.9 {good-latch rows largest first, pairs summed, supplies and other nets left out} -body {
    list [rounded [::licta::shift_coupling::good $caps(good)]] \
         [rounded [::licta::shift_coupling::good $caps(good_reversed)]]
} -result [lrepeat 2 {{xshift_mg xshift_mgb 1.300} {xshift_mgb xshift_mg 1.300} {xshift_mg xshift_wb 0.300} {xshift_op5 tb5 0.280} {xshift_good xshift_rgb 0.190} {xshift_mg xshift_w 0.100} {xshift_hpg xshift_w 0.012}}]

test shift_coupling-1.10 {the worst window row passes over a larger other aggressor and a smaller clock} -body {
    list [rounded [list [::licta::shift_coupling::worst_window [::licta::shift_coupling::good $caps(good)]]]] \
         [rounded [list [::licta::shift_coupling::worst_window [::licta::shift_coupling::good $caps(good_reversed)]]]]
} -result {{{xshift_mg xshift_wb 0.300}} {{xshift_mg xshift_wb 0.300}}}

test shift_coupling-1.11 {no window row gives an empty row} -body {
    ::licta::shift_coupling::worst_window {{xshift_mg xshift_mgb 1.3} {xshift_op5 tb5 0.28}}
} -result {}

test shift_coupling-1.12 {no good-latch node in the slice netlist} -body {
    ::licta::shift_coupling::good $caps(forward)
} -result {}

cleanupTests
