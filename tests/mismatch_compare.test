# ==========================================================================
# mismatch_compare.test  Monte Carlo samples read against the estimate
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl mismatch_compare.tcl]
set cases [file join $root tests cases mismatch_compare]

proc case {name} { return [file join $::cases $name] }

# three samples: core arm 9.9, 10.0 and 10.1 uA (sigma 1%), leg 0 at 9.8,
# 10.0 and 10.2 uA (2%), leg pair 01 at -2, 0 and -1% (1%)
proc sigmas {rows} {
    lmap row $rows {format %.4f [lindex $row 2]}
}

# --------------------------------------------------------------------------
# Samples
# --------------------------------------------------------------------------

test compare-1.1 {sigma of every figure over three samples} -body {
    sigmas [::licta::compare::rows [::licta::compare::samples [case three] 3] \
                [::licta::compare::estimate [case estimate_good.txt]]]
} -result {1.0000 1.0000 2.6458 2.6458 3.0000 2.0000 2.6458 2.0000 1.7149 1.7321 1.0000}

test compare-1.2 {a sample whose bench failed stops the comparison} -body {
    ::licta::compare::samples [case failed_sample] 3
} -returnCodes error -match glob -result {sample 2 did not finish: no core_arm_ua in *tt_sample_2/command.log}

test compare-1.3 {a sample without one of its figures stops the comparison} -body {
    ::licta::compare::samples [case missing_figure] 3
} -returnCodes error -match glob -result {sample 3 did not finish: no leg_delta_23_pct in *}

test compare-1.4 {a missing sample stops the comparison} -body {
    ::licta::compare::samples [case missing_sample] 3
} -returnCodes error -match glob -result {*mismatch holds 2 samples, expected 3}

test compare-1.5 {fewer samples than asked for stop the comparison} -body {
    ::licta::compare::samples [case three] 200
} -returnCodes error -match glob -result {*mismatch holds 3 samples, expected 200}

test compare-1.6 {a run folder without samples fails} -body {
    ::licta::compare::samples [case no_such_run] 3
} -returnCodes error -match glob -result {no mismatch samples under *no_such_run*}

test compare-1.7 {an estimate without a leg pair fails} -body {
    ::licta::compare::estimate [case estimate_short.txt]
} -returnCodes error -result {no value for pair23_pct}

# --------------------------------------------------------------------------
# Sampling band and table
# --------------------------------------------------------------------------

test compare-2.1 {band of three samples: chi with 2 degrees of freedom in closed form} -body {
    lmap limit [::licta::compare::band 3] {format %.4f $limit}
} -result {0.1517 1.9450}

test compare-2.2 {band of 200 samples: near 1 +- 2 / sqrt(2 (n - 1))} -body {
    lassign [::licta::compare::band 200] low high
    set step [expr {2.0 / sqrt(2.0 * 199)}]
    list [expr {abs($low - (1 - $step)) < 0.002}] [expr {abs($high - (1 + $step)) < 0.002}] \
         [format %.4f $low] [format %.4f $high]
} -result {1 1 0.8998 1.1002}

test compare-2.3 {the ratio is Monte Carlo over estimate and is judged against the band} -body {
    set rows [::licta::compare::rows [::licta::compare::samples [case three] 3] \
                  [::licta::compare::estimate [case estimate_good.txt]]]
    set lines [split [::licta::compare::table run estimate 3 $rows] \n]
    list [lindex $lines 7] [lindex $lines 8]
} -result {{core arm (R1)        0.5000          1.0000   2.0000  outside} {leg pair 01          1.0000          1.0000   1.0000  within}}

test compare-2.4 {a single sample gives no sigma} -body {
    ::licta::compare::spread {10.0}
} -returnCodes error -result {a sigma needs two samples or more, got 1}

cleanupTests
