# ==========================================================================
# model_fit.test    Model bench fits on points with known answers
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]

proc rounded {values {digits 6}} {
    set out {}
    foreach value $values { lappend out [format "%.${digits}g" $value] }
    return $out
}

# VBE and R1 exactly quadratic about 27 C
proc core_of {temps} {
    set points {}
    foreach t $temps {
        set d [expr {$t - 27.0}]
        lappend points [dict create temp $t \
            vbe [expr {0.7 - 2e-3 * $d + 1e-6 * $d * $d}] \
            r1 [expr {70e3 * (1 + 1e-3 * $d + 2e-6 * $d * $d)}]]
    }
    return $points
}

proc mirror_of {ratios knees} {
    set points {}
    foreach ratio $ratios knee $knees { lappend points [dict create ratio $ratio knee $knee] }
    return $points
}

# settle in us, ready in us, legs and supplies in A
proc cycle_of {settle ready leg on off} {
    return [dict create settle_us $settle ready_us $ready leg $leg supply_on $on supply_off $off]
}

proc card_of {cycles} {
    lassign [::licta::fit::parameters [core_of {-25 0 50 100}] \
        [mirror_of {0.99 1.01} {0.3 0.3}] $cycles 27] card residuals
    return $card
}

# --------------------------------------------------------------------------
# Polynomials
# --------------------------------------------------------------------------

test fit-1.1 {a quadratic through four points is found exactly, about x0} -body {
    set fit [::licta::fit::polynomial {-25 0 50 100} {
        38.44 13.69 1.69 39.69} 2 27]
    list [rounded [dict get $fit coefficients] 4] [expr {[dict get $fit residual] < 1e-9}]
} -result {{1 -0.2 0.01} 1}

test fit-1.2 {least squares: a line through three points and its residual} -body {
    set fit [::licta::fit::polynomial {0 1 2} {0 1 0} 1]
    list [rounded [dict get $fit coefficients] 4] [rounded [dict get $fit residual] 4]
} -result {{0.3333 0} 0.6667}

test fit-1.3 {the same points in another order give the same fit} -body {
    set fit [::licta::fit::polynomial {2 0 1} {0 0 1} 1]
    rounded [dict get $fit coefficients] 4
} -result {0.3333 0}

test fit-1.4 {too few points fail} -body {
    ::licta::fit::polynomial {0 1} {1 2} 2
} -returnCodes error -result {2 points cannot fix a polynomial of degree 2}

test fit-1.5 {x and y of unequal length fail} -body {
    ::licta::fit::polynomial {0 1 2} {1 2} 1
} -returnCodes error -result {3 x values against 2 y values}

test fit-1.6 {a garbled value fails} -body {
    ::licta::fit::polynomial {0 1 2} {1 2 nan7} 1
} -returnCodes error -result {y holds 'nan7', which is not a number}

test fit-1.7 {repeated x cannot fix a line} -body {
    ::licta::fit::polynomial {1 1 1} {1 2 3} 1
} -returnCodes error -result {the x values cannot fix a polynomial of degree 1}

# --------------------------------------------------------------------------
# Crossings and spreads
# --------------------------------------------------------------------------

test fit-2.1 {a falling crossing is interpolated} -body {
    ::licta::fit::root {0 1 2} {3 1 -1}
} -result 1.5

test fit-2.2 {a rising crossing of a level is interpolated} -body {
    ::licta::fit::root {0 1 2} {0 2 4} 3
} -result 1.5

test fit-2.3 {no crossing fails} -body {
    ::licta::fit::root {0 1 2} {3 2 1}
} -returnCodes error -result {y never crosses 0.0 between x = 0 and 2}

test fit-2.4 {the largest deviation is found at either end} -body {
    list [rounded [dict values [::licta::fit::spread {10 10 13}]] 4] \
         [rounded [dict values [::licta::fit::spread {13 10 10}]] 4] \
         [rounded [dict values [::licta::fit::spread {9 11 11}]] 4]
} -result {{11 18.18} {11 18.18} {10.33 12.9}}

test fit-2.5 {no values fail} -body {
    ::licta::fit::spread {}
} -returnCodes error -result {no values to average}

# --------------------------------------------------------------------------
# Model card
# --------------------------------------------------------------------------

# settle 1% after ln(100) tau, ready after ln(2) tau_ready, leakage e-fold per 20 K
set cold [cycle_of [expr {0.1 * log(100)}] [expr {log(2)}] 10e-6 50e-6 1e-9]
set hot  [cycle_of [expr {0.3 * log(100)}] [expr {2 * log(2)}] 10e-6 50e-6 [expr {1e-9 * exp(5)}]]

test fit-3.1 {VBE, R1 and the mirror ratio from the block points} -body {
    set card [card_of [dict create 0 $cold 100 $hot]]
    rounded [list [dict get $card vbe0] [dict get $card a1] [dict get $card a2] \
        [dict get $card r10] [dict get $card b1] [dict get $card b2] [dict get $card k]] 5
} -result {0.7 -0.002 1e-06 70000 0.001 2e-06 1}

test fit-3.2 {time constants at 27 C and their slopes} -body {
    set card [card_of [dict create 0 $cold 100 $hot]]
    rounded [list [dict get $card tau] [dict get $card tau_tc] \
        [dict get $card tau_ready] [dict get $card tau_ready_tc]] 4
} -result {1.54e-07 0.01299 1.27e-06 0.007874}

test fit-3.3 {leakage and supply overhead} -body {
    set card [card_of [dict create 0 $cold 100 $hot]]
    rounded [list [dict get $card ioff_tk] [dict get $card ioff0] [dict get $card overhead]] 4
} -result {20 3.857e-09 1}

test fit-3.4 {the cycles may come in either order} -body {
    expr {[card_of [dict create 100 $hot 0 $cold]] eq [card_of [dict create 0 $cold 100 $hot]]}
} -result 1

test fit-3.5 {a leakage that falls with temperature fails} -body {
    card_of [dict create 0 $hot 100 $cold]
} -returnCodes error -match glob -result {off current * is not a rising leakage}

test fit-3.6 {one cycle is not enough} -body {
    card_of [dict create 0 $cold]
} -returnCodes error -result {settling and leakage need enable cycles at two temperatures, not 1}

test fit-3.7 {a cycle without its supply figure fails} -body {
    card_of [dict create 0 [dict remove $cold supply_on] 100 $hot]
} -returnCodes error -match glob -result {key "supply_on" not known in dictionary}

test fit-3.8 {the card holds every parameter as name=value} -body {
    ::licta::fit::card [dict create vbe0 0.7 k 0.99]
} -result {.model licta_card licta vbe0=0.7 k=0.99}

cleanupTests
