# ==========================================================================
# trim.tcl          Trim code levels and trim search figures
# ==========================================================================

namespace eval ::licta::trim {
    variable lowest  -32
    variable highest 31
}

# trim0 to trim5 of a signed code, 1 for high; trim5 is the sign
proc ::licta::trim::bits {code} {
    variable lowest
    variable highest
    if {![string is integer -strict $code] || $code < $lowest || $code > $highest} {
        error "trim code '$code' lies outside $lowest to $highest"
    }
    set word [expr {$code & 0x3f}]
    set levels {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend levels [expr {($word >> $bit) & 1}]
    }
    return $levels
}

proc ::licta::trim::codes {} {
    variable lowest
    variable highest
    set codes {}
    for {set code $lowest} {$code <= $highest} {incr code} { lappend codes $code }
    return $codes
}

proc ::licta::trim::indices {items} {
    set indices {}
    for {set index 0} {$index < [llength $items]} {incr index} { lappend indices $index }
    return $indices
}

# the value of largest magnitude, with its sign
proc ::licta::trim::worst {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

proc ::licta::trim::check {codes currents} {
    if {[llength $codes] < 2 || [llength $codes] != [llength $currents]} {
        error "expected one current for each of at least two codes, got [llength $currents] for [llength $codes]"
    }
    foreach code $codes current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "code $code carries no current ('$current')"
        }
    }
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        if {$b != $a + 1} {
            error "codes must be consecutive, found $a then $b"
        }
    }
}

# --------------------------------------------------------------------------
# Search figures
# --------------------------------------------------------------------------

# The leg current is k VBE / R1(c), and R1 is linear in the code, so DNL and
# monotonicity are judged on 1/I, in steps of the end-point line.
proc ::licta::trim::search {codes currents target} {
    check $codes $currents

    set best [lindex $codes 0]
    set best_error 1e99
    foreach code $codes current $currents {
        set error [expr {$current / $target - 1}]
        if {abs($error) < abs($best_error)} {
            set best $code
            set best_error $error
        }
    }

    set inverse {}
    foreach current $currents { lappend inverse [expr {1.0 / $current}] }
    set step [expr {([lindex $inverse end] - [lindex $inverse 0]) / ([llength $inverse] - 1)}]
    if {$step <= 0} {
        error "the current does not fall from the lowest code to the highest"
    }
    set dnl {}
    set monotonic 1
    set half 0.0
    foreach a [lrange $inverse 0 end-1] b [lrange $inverse 1 end] \
            low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        lappend dnl [expr {($b - $a) / $step - 1}]
        if {$b <= $a} { set monotonic 0 }
        set half [expr {max($half, 50.0 * abs($high - $low) / $low)}]
    }
    return [dict create code $best error_pct [expr {100 * $best_error}] \
                dnl_lsb [worst $dnl] monotonic $monotonic half_step_pct $half]
}

# signed worst deviation from target, in percent
proc ::licta::trim::window {currents target} {
    if {![llength $currents]} {
        error "no currents for the window"
    }
    set deviations {}
    foreach current $currents { lappend deviations [expr {100 * ($current / $target - 1)}] }
    return [worst $deviations]
}

# signed worst deviation from the reference temperature's current, in percent
proc ::licta::trim::drift {reference currents} {
    if {$reference <= 0 || ![llength $currents]} {
        error "no reference or no currents for the drift"
    }
    set deviations {}
    foreach current $currents { lappend deviations [expr {100 * ($current / $reference - 1)}] }
    return [worst $deviations]
}

# --------------------------------------------------------------------------
# Carries
# --------------------------------------------------------------------------

# c = 2^k - 33 and the code above it, where bit k of c + 32 carries
proc ::licta::trim::carries {} {
    set pairs {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set low [expr {(1 << $bit) - 33}]
        lappend pairs [list $low [expr {$low + 1}]]
    }
    return $pairs
}

# mean step of 1/I, from the end codes of a dict of code and leg current
proc ::licta::trim::end_step {currents} {
    variable lowest
    variable highest
    set step [expr {(1.0 / [dict get $currents $highest] - 1.0 / [dict get $currents $lowest]) \
                    / ($highest - $lowest)}]
    if {$step <= 0} {
        error "the current does not fall from the lowest code to the highest"
    }
    return $step
}

# DNL of 1/I at each carry, bit 0 first, from a dict of code and leg current.
# The step is the cell's own: the end-point line of 1/I from -32 to +31.
proc ::licta::trim::carry_dnl {currents} {
    variable lowest
    variable highest
    foreach code [lsort -integer -unique [list $lowest $highest {*}[join [carries]]]] {
        if {![dict exists $currents $code]} {
            error "no current for code $code"
        }
        set current [dict get $currents $code]
        if {![string is double -strict $current] || $current <= 0} {
            error "code $code carries no current ('$current')"
        }
    }
    set step [end_step $currents]
    set dnl {}
    foreach pair [carries] {
        lassign $pair low high
        lappend dnl [expr {(1.0 / [dict get $currents $high] - 1.0 / [dict get $currents $low]) / $step - 1}]
    }
    return $dnl
}
