# ==========================================================================
# shift.tcl         Capture figures of the trim level shifters
# ==========================================================================

source [file join [file dirname [info script]] netlist.tcl]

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
