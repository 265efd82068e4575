# ==========================================================================
# shift.tcl         Capture figures of the trim level shifters
# ==========================================================================

source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval ::licta::shift {}

# every net on a terminal of a thin-oxide device, less the ground nets
proc ::licta::shift::thin_nets {circuit {grounds {vss 0}}} {
    set nets {}
    foreach device [::licta::netlist::devices $circuit] {
        lassign $device name nodes model
        if {![string match -nocase sg13_lv_* $model]} { continue }
        foreach net $nodes {
            if {$net ni $grounds && $net ni $nets} { lappend nets $net }
        }
    }
    if {![llength $nets]} {
        error "the circuit holds no thin-oxide device"
    }
    return [lsort $nets]
}

# percent from the nearer of two legal results, with its sign
proc ::licta::shift::nearer_pct {value first second} {
    foreach reference [list $first $second] {
        if {![string is double -strict $reference] || $reference == 0} {
            error "reference '$reference' is no nonzero number"
        }
    }
    set a [expr {100.0 * ($value / $first - 1)}]
    set b [expr {100.0 * ($value / $second - 1)}]
    return [expr {abs($a) <= abs($b) ? $a : $b}]
}

# the highest of named peaks against an allowance, with its net
proc ::licta::shift::highest {peaks allowance} {
    if {![dict size $peaks]} {
        error "no peaks given"
    }
    set worst ""
    dict for {net peak} $peaks {
        if {$worst eq "" || $peak > [dict get $peaks $worst]} { set worst $net }
    }
    return [list [expr {[dict get $peaks $worst] - $allowance}] $worst]
}

# switch gate levels tb0..tb5 that a code gives: tb is high where a
# segment is shorted, that is where bit k of c + 32 is low
proc ::licta::shift::gates {code} {
    set levels {}
    foreach bit {0 1 2 3 4 5} level [::licta::trim::bits $code] {
        lappend levels [expr {$bit == 5 ? $level : !$level}]
    }
    return $levels
}

# captured gate levels against code 0 or the pins' code, whichever is
# nearer: the count of bits that match neither
proc ::licta::shift::wrong_bits {levels code} {
    if {[llength $levels] != 6} {
        error "six gate levels expected, got [llength $levels]"
    }
    set best 6
    foreach legal [list [gates 0] [gates $code]] {
        set count 0
        foreach got $levels want $legal {
            if {$got ni {0 1}} { error "gate level '$got' is no bit" }
            incr count [expr {$got != $want}]
        }
        set best [expr {min($best, $count)}]
    }
    return $best
}
