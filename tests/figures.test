# ==========================================================================
# figures.test      Leg and drift figures on tables with known answers
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl figures.tcl]
set cases [file join $root tests cases]

proc legs_of {a b c d} {
    return [dict create leg0 $a leg1 $b leg2 $c leg3 $d]
}
proc fmt {figures names} {
    set out {}
    foreach name $names { lappend out [format "%.4g" [dict get $figures $name]] }
    return $out
}

test figures-1.1 {mean, lowest and highest leg in uA} -body {
    fmt [::licta::figures::legs [legs_of 9e-6 10e-6 11e-6 10e-6]] {ileg_ua ileg_lo_ua ileg_hi_ua}
} -result {10 9 11}

test figures-1.2 {lowest and highest found whichever leg holds them} -body {
    list [fmt [::licta::figures::legs [legs_of 9e-6 10e-6 10e-6 12e-6]] {ileg_lo_ua ileg_hi_ua}] \
         [fmt [::licta::figures::legs [legs_of 12e-6 10e-6 10e-6 9e-6]] {ileg_lo_ua ileg_hi_ua}]
} -result {{9 12} {9 12}}

test figures-1.3 {a missing leg fails} -body {
    ::licta::figures::legs [dict create leg0 1e-5 leg1 1e-5 leg2 1e-5]
} -returnCodes error -result {no value for leg3}

test figures-2.1 {drift is the largest deviation from 27 C} -body {
    fmt [::licta::figures::drift [dict create 27 10e-6 -40 9.8e-6 125 10.3e-6]] {drift_pct drift_worst_c}
} -result {3 125}

test figures-2.2 {a fall and a rise are both counted, either end worst} -body {
    list [fmt [::licta::figures::drift [dict create 27 10e-6 -40 9.6e-6 125 10.3e-6]] {drift_pct drift_worst_c}] \
         [fmt [::licta::figures::drift [dict create 27 10e-6 -40 10.3e-6 125 9.6e-6]] {drift_pct drift_worst_c}]
} -result {{4 -40} {4 125}}

test figures-2.3 {drift without a 27 C value fails} -body {
    ::licta::figures::drift [dict create -40 9.8e-6 125 10.3e-6]
} -returnCodes error -result {no 27 C value to refer the drift to}

test figures-3.1 {a missing table fails} -body {
    ::licta::figures::read_pairs [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*is missing}

test figures-3.2 {a value that is no number fails} -body {
    ::licta::figures::read_pairs [file join $cases pairs_garbled.txt]
} -returnCodes error -match glob -result {*is not a key and a number}

test figures-3.3 {a line with a third field fails} -body {
    ::licta::figures::read_pairs [file join $cases pairs_extra_field.txt]
} -returnCodes error -match glob -result {*is not a key and a number}

test figures-3.4 {a key given twice fails} -body {
    ::licta::figures::read_pairs [file join $cases pairs_duplicate.txt]
} -returnCodes error -match glob -result {*leg0 given twice}

test figures-3.5 {an empty table fails} -body {
    ::licta::figures::read_pairs [file join $cases pairs_empty.txt]
} -returnCodes error -match glob -result {*holds no figures}

test figures-5.1 {loop peak and its frequency, peak first or last} -body {
    set on [dict create ileg_closed 1e-5 ileg_open 1e-5]
    list [fmt [::licta::figures::loop_peak $on {1e3 1e6} {0.4 0.2}] {loop_gain_peak loop_peak_hz}] \
         [fmt [::licta::figures::loop_peak $on {1e3 1e6} {0.2 0.4}] {loop_gain_peak loop_peak_hz}]
} -result {{0.4 1000} {0.4 1e+06}}

test figures-5.2 {a loop gain at zero current fails} -body {
    ::licta::figures::loop_peak [dict create ileg_closed 1e-9 ileg_open 1e-5] {1e3} {0.1}
} -returnCodes error -match glob -result {operating point off: ileg_closed*}

# the post script as signoff runs it
proc post {bench} {
    global root cases
    set env_dir [file join $cases post]
    return [exec env SIGNOFF_DIR=$env_dir tclsh [file join $root tcl bench_post.tcl] $bench]
}

test figures-4.1 {bias post: supply less the legs, and the leg's Vds} -body {
    post bias
} -result {ileg_ua = 10
ileg_lo_ua = 9
ileg_hi_ua = 11
idd_core_ua = 50
vds_leg_v = 0.6}

test figures-4.2 {drift post} -body {
    post drift
} -result {drift_pct = 4
drift_worst_c = -40}

test figures-4.4 {a bench with no table fails} -body {
    post ramp
} -returnCodes error -match glob -result {*figure table*is missing}

test figures-6.1 {every leg pair, and the pair furthest apart with its sign} -body {
    set f [::licta::figures::leg_pairs [legs_of 10.1e-6 10e-6 9.8e-6 10e-6] 10e-6]
    list [lmap delta [dict get $f deltas] {format %.3g $delta}] [format %.3g [dict get $f worst]]
} -result {{1 3 1 2 0 -2} 3}

test figures-6.2 {the worst pair is found whichever legs hold it} -body {
    list [format %.3g [dict get [::licta::figures::leg_pairs [legs_of 9.8e-6 10e-6 10e-6 10.2e-6] 10e-6] worst]] \
         [format %.3g [dict get [::licta::figures::leg_pairs [legs_of 10.2e-6 10e-6 10e-6 9.8e-6] 10e-6] worst]]
} -result {-4 4}

test figures-6.3 {a missing leg fails} -body {
    ::licta::figures::leg_pairs [dict create leg0 1e-5 leg1 1e-5 leg2 1e-5] 10e-6
} -returnCodes error -result {no value for leg3}

test figures-7.1 {headroom and sink ratio from a known operating point} -body {
    set f [::licta::figures::operating [dict create vds 0.6 vdsat -0.35 leg0 1e-5 sink 5e-6]]
    fmt $f {vds_leg_v vdsat_leg_v headroom_v sink_copy_ratio}
} -result {0.6 0.35 0.25 0.25}

test figures-7.2 {an operating point with no leg current fails} -body {
    ::licta::figures::operating [dict create vds 0.6 vdsat 0.35 leg0 0 sink 5e-6]
} -returnCodes error -result {leg 0 carries no current}

test figures-7.3 {an operating point without the sink fails} -body {
    ::licta::figures::operating [dict create vds 0.6 vdsat 0.35 leg0 1e-5]
} -returnCodes error -result {no value for sink}

test figures-8.1 {worst signed value, found in either order} -body {
    list [::licta::figures::worst_signed {0.1 -0.25 0.2}] [::licta::figures::worst_signed {0.2 -0.25 0.1}] \
         [::licta::figures::worst_signed {-0.1 0.3}]
} -result {-0.25 -0.25 0.3}

test figures-8.2 {no values fail} -body {
    ::licta::figures::worst_signed {}
} -returnCodes error -result {no values to pick a worst from}

cleanupTests
