# ==========================================================================
# detector.test     Replica flip points, margins and spread
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl detector.tcl]
set cases [file join $root tests cases detector]

# vdd12 ramps 0.2 V/us; sb falls through 1.65 V at 2.717 us, ry rises at 3.575 us
proc ramp {} {
    ::licta::wave::read_table [file join $::cases ramp.txt] {vdd12 sb ry}
}

test detector-1.1 {a falling node reads the supply at its crossing} -body {
    format %.4f [::licta::detector::flip [ramp] sb 1.65 fall]
} -result 0.5435

test detector-1.2 {a rising node reads the supply at its crossing} -body {
    format %.4f [::licta::detector::flip [ramp] ry 1.65 rise]
} -result 0.7150

test detector-1.3 {the wrong direction finds no crossing and fails} -body {
    ::licta::detector::flip [ramp] sb 1.65 rise
} -returnCodes error -result {sb never crosses 1.65 V (rise)}

test detector-1.4 {a missing column fails} -body {
    ::licta::detector::flip [ramp] s3 1.65 fall
} -returnCodes error -result {the table has no column s3}

test detector-1.5 {a garbled table fails} -body {
    ::licta::wave::read_table [file join $::cases garbled.txt] {vdd12 sb}
} -returnCodes error -match glob -result {*is not a number*}

test detector-2.1 {margins take the highest shifter, in either order} -body {
    set a [::licta::detector::margins {0.74 0.76 0.75} 0.86 1.08]
    set b [::licta::detector::margins {0.76 0.74 0.75} 0.86 1.08]
    list [format %.1f [dict get $a above_mv]] [format %.1f [dict get $a below_mv]] \
         [format %.1f [dict get $b above_mv]] [format %.1f [dict get $b below_mv]]
} -result {100.0 220.0 100.0 220.0}

test detector-2.2 {a replica below the shifters gives a negative margin} -body {
    format %.1f [dict get [::licta::detector::margins {0.74 0.80} 0.78 1.08] above_mv]
} -result -20.0

test detector-2.3 {no shifters fails} -body {
    ::licta::detector::margins {} 0.86 1.08
} -returnCodes error -result {no shifter flips given}

test detector-3.1 {sample sigma of a known set} -body {
    set s [::licta::detector::spread {2 4 4 4 5 5 7 9}]
    list [format %.3f [dict get $s mean]] [format %.4f [dict get $s sigma]]
} -result {5.000 2.1381}

test detector-3.2 {guarded margin: the lower of nominal and mean, less k sigma} -body {
    list [format %.3f [::licta::detector::guarded 6.0 {2 4 4 4 5 5 7 9} 1.0]] \
         [format %.3f [::licta::detector::guarded 4.0 {2 4 4 4 5 5 7 9} 1.0]]
} -result {2.862 1.862}

test detector-3.3 {one sample is no spread} -body {
    ::licta::detector::spread {5}
} -returnCodes error -result {a spread needs at least two values, got 1}

cleanupTests
