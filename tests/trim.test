# ==========================================================================
# trim.test         Trim code levels and search figures
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

# an ideal ladder: R = 1 + 0.01 c, I = 10 uA / R at c = 0
proc ladder {codes {step 0.01} {bend {}}} {
    set currents {}
    foreach code $codes {
        set r [expr {1 + $step * $code}]
        if {[dict exists $bend $code]} { set r [expr {$r + $step * [dict get $bend $code]}] }
        lappend currents [expr {10e-6 / $r}]
    }
    return $currents
}

test trim-1.1 {levels of signed codes, trim5 the sign} -body {
    list [::licta::trim::bits 0] [::licta::trim::bits 5] [::licta::trim::bits -1] \
         [::licta::trim::bits -32] [::licta::trim::bits 31]
} -result {{0 0 0 0 0 0} {1 0 1 0 0 0} {1 1 1 1 1 1} {0 0 0 0 0 1} {1 1 1 1 1 0}}

test trim-1.2 {a code outside the range fails} -body {
    ::licta::trim::bits 32
} -returnCodes error -result {trim code '32' lies outside -32 to 31}

test trim-1.3 {a code that is no integer fails} -body {
    ::licta::trim::bits 1.5
} -returnCodes error -match glob -result {*lies outside*}

test trim-2.1 {ideal ladder: code 0 nearest 10 uA, no DNL, monotonic} -body {
    set codes [::licta::trim::codes]
    set f [::licta::trim::search $codes [ladder $codes] 10e-6]
    list [dict get $f code] [format %.3f [dict get $f error_pct]] [expr {abs([dict get $f dnl_lsb]) < 1e-9}] \
        [dict get $f monotonic] [format %.4f [dict get $f half_step_pct]]
} -result {0 0.000 1 1 0.7246}

test trim-2.2 {a low die trims to a negative code} -body {
    # 8.5 uA at c = 0 needs R at 0.85, c = -15
    set codes [::licta::trim::codes]
    set currents {}
    foreach current [ladder $codes] { lappend currents [expr {0.85 * $current}] }
    set f [::licta::trim::search $codes $currents 10e-6]
    format "%d %.3f" [dict get $f code] [dict get $f error_pct]
} -result {-15 0.000}

test trim-2.3 {a carry half a step long gives DNL -0.5, at either end of the range} -body {
    set codes [::licta::trim::codes]
    # every code from 0 up sits half a step lower, so the step into 0 is
    # half long; the end-point line moves with it
    set bend {}
    foreach code $codes { if {$code >= 0} { dict set bend $code -0.5 } }
    set up [::licta::trim::search $codes [ladder $codes 0.01 $bend] 10e-6]
    set bend {}
    foreach code $codes { if {$code >= -31} { dict set bend $code 0.5 } }
    set down [::licta::trim::search $codes [ladder $codes 0.01 $bend] 10e-6]
    list [format %.3f [dict get $up dnl_lsb]] [format %.3f [dict get $down dnl_lsb]]
} -result {-0.496 0.488}

test trim-2.4 {two bits crossed are caught as non-monotonic} -body {
    set codes [::licta::trim::codes]
    # bits 1 and 2 exchanged in the ladder
    set currents {}
    foreach code $codes {
        set u [expr {$code + 32}]
        set swapped [expr {($u & ~6) | (($u & 2) << 1) | (($u & 4) >> 1)}]
        lappend currents [expr {10e-6 / (1 + 0.01 * ($swapped - 32))}]
    }
    set f [::licta::trim::search $codes $currents 10e-6]
    list [dict get $f monotonic] [expr {abs([dict get $f dnl_lsb]) > 0.5}]
} -result {0 1}

test trim-2.5 {a missing current fails} -body {
    ::licta::trim::search {0 1 2} {10e-6 9.9e-6} 10e-6
} -returnCodes error -match glob -result {expected one current*}

test trim-2.6 {a zero or garbled current fails} -body {
    list [catch {::licta::trim::search {0 1 2} {10e-6 0 9.8e-6} 10e-6} a] $a \
         [catch {::licta::trim::search {0 1 2} {10e-6 abc 9.8e-6} 10e-6} b] $b
} -result {1 {code 1 carries no current ('0')} 1 {code 1 carries no current ('abc')}}

test trim-2.7 {a ladder that rises with the code fails} -body {
    ::licta::trim::search {0 1 2} {9.8e-6 9.9e-6 10e-6} 10e-6
} -returnCodes error -result {the current does not fall from the lowest code to the highest}

test trim-2.8 {codes out of order fail} -body {
    ::licta::trim::search {0 2 1} {10e-6 9.9e-6 9.8e-6} 10e-6
} -returnCodes error -result {codes must be consecutive, found 0 then 2}

test trim-3.1 {window: worst deviation with its sign, in either order} -body {
    list [format %.3f [::licta::trim::window {10.2e-6 9.6e-6 10.1e-6} 10e-6]] \
         [format %.3f [::licta::trim::window {10.1e-6 9.6e-6 10.2e-6} 10e-6]] \
         [format %.3f [::licta::trim::window {10.5e-6 9.6e-6} 10e-6]]
} -result {-4.000 -4.000 5.000}

test trim-3.2 {drift against the reference, and no currents fail} -body {
    list [format %.3f [::licta::trim::drift 10e-6 {10.2e-6 9.7e-6}]] \
         [catch {::licta::trim::drift 10e-6 {}}]
} -result {-3.000 1}

cleanupTests
