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

# the ladder at the codes the carry bench runs, as a dict of code and current
proc carry_ladder {{short {}} {scale 1.0}} {
    set currents {}
    foreach code [::licta::trim::codes] {
        set u [expr {$code + 32}]
        set r [expr {$u - 32}]
        dict for {bit steps} $short {
            if {($u >> $bit) & 1} { set r [expr {$r - $steps}] }
        }
        dict set currents $code [expr {$scale * 10e-6 / (1 + 0.01 * $r)}]
    }
    return $currents
}

proc rounded {values} { lmap value $values { format %.4f [expr {abs($value) < 5e-5 ? 0.0 : $value}] } }

test trim-4.1 {carries: c = 2^k - 33 and the code above} -body {
    ::licta::trim::carries
} -result {{-32 -31} {-31 -30} {-29 -28} {-25 -24} {-17 -16} {-1 0}}

test trim-4.2 {an ideal ladder has no DNL at any carry, at any scale} -body {
    list [rounded [::licta::trim::carry_dnl [carry_ladder]]] \
         [rounded [::licta::trim::carry_dnl [carry_ladder {} 0.8]]]
} -result {{0.0000 0.0000 0.0000 0.0000 0.0000 0.0000} {0.0000 0.0000 0.0000 0.0000 0.0000 0.0000}}

test trim-4.3 {a 16-step segment 1.12 steps short: DNL -1.12 into bit 4, +1.16 into bit 5} -body {
    # the end-point line spans 61.88 steps of the ideal ladder
    rounded [::licta::trim::carry_dnl [carry_ladder {4 1.12}]]
} -result {0.0181 0.0181 0.0181 0.0181 -1.1222 1.1584}

test trim-4.4 {a 2-step segment 0.3 steps long: +0.29 into bit 1, -0.30 out of it above} -body {
    rounded [::licta::trim::carry_dnl [carry_ladder {1 -0.3}]]
} -result {-0.0047 0.2938 -0.3033 -0.3033 -0.3033 -0.3033}

test trim-4.5 {the two codes of a carry swapped are caught} -body {
    set currents [carry_ladder]
    set low [dict get $currents -17]
    dict set currents -17 [dict get $currents -16]
    dict set currents -16 $low
    rounded [::licta::trim::carry_dnl $currents]
} -result {0.0000 0.0000 0.0000 0.0000 -2.0000 0.0000}

test trim-4.6 {a missing code fails} -body {
    ::licta::trim::carry_dnl [dict remove [carry_ladder] -24]
} -returnCodes error -result {no current for code -24}

test trim-4.7 {a garbled or zero current fails} -body {
    list [catch {::licta::trim::carry_dnl [dict replace [carry_ladder] 0 1.0e-6x]} a] $a \
         [catch {::licta::trim::carry_dnl [dict replace [carry_ladder] 31 0]} b] $b
} -result {1 {code 0 carries no current ('1.0e-6x')} 1 {code 31 carries no current ('0')}}

test trim-4.8 {end codes swapped: the current rises, which fails} -body {
    set currents [carry_ladder]
    set low [dict get $currents -32]
    dict set currents -32 [dict get $currents 31]
    dict set currents 31 $low
    ::licta::trim::carry_dnl $currents
} -returnCodes error -result {the current does not fall from the lowest code to the highest}

test trim-4.9 {end step: 1% of R1 in 1/I, in either end's scale} -body {
    list [format %.4f [::licta::trim::end_step [carry_ladder]]] \
         [format %.4f [expr {100 * 10e-6 * [::licta::trim::end_step [carry_ladder]]}]] \
         [format %.4f [::licta::trim::end_step [carry_ladder {} 0.5]]]
} -result {1000.0000 1.0000 2000.0000}

cleanupTests
