# ==========================================================================
# figures.tcl       Leg and drift figures from the benches' tables
# ==========================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval ::licta::figures {
    namespace export read_pairs legs drift loop_peak
}

# --------------------------------------------------------------------------
# Table reading
# --------------------------------------------------------------------------

# one "key value" pair a line, as the decks echo them
proc ::licta::figures::read_pairs {path} {
    set pairs [dict create]
    foreach row [::licta::table::rows $path "figure table"] {
        lassign $row number fields
        if {[llength $fields] != 2 || ![::licta::table::is_number [lindex $fields 1]]} {
            error "$path line $number: '$fields' is not a key and a number"
        }
        lassign $fields key value
        if {[dict exists $pairs $key]} {
            error "$path line $number: $key given twice"
        }
        dict set pairs $key $value
    }
    if {![dict size $pairs]} {
        error "$path holds no figures"
    }
    return $pairs
}

proc ::licta::figures::require {pairs keys} {
    foreach key $keys {
        if {![dict exists $pairs $key]} {
            error "no value for $key"
        }
    }
}

# --------------------------------------------------------------------------
# Leg currents
# --------------------------------------------------------------------------

# mean, lowest and highest of leg0 to leg3, in uA
proc ::licta::figures::legs {pairs} {
    set names {leg0 leg1 leg2 leg3}
    require $pairs $names
    set currents {}
    foreach name $names { lappend currents [dict get $pairs $name] }
    set sum [tcl::mathop::+ {*}$currents]
    return [dict create \
        ileg_ua    [expr {1e6 * $sum / [llength $currents]}] \
        ileg_lo_ua [expr {1e6 * [tcl::mathfunc::min {*}$currents]}] \
        ileg_hi_ua [expr {1e6 * [tcl::mathfunc::max {*}$currents]}] \
        legs_ua    [expr {1e6 * $sum}]]
}

# --------------------------------------------------------------------------
# Temperature drift
# --------------------------------------------------------------------------

# keys are temperatures in C; largest deviation from the 27 C value, in %
proc ::licta::figures::drift {pairs} {
    set room {}
    dict for {celsius current} $pairs {
        if {$celsius == 27} { set room $current }
    }
    if {$room eq ""} {
        error "no 27 C value to refer the drift to"
    }
    if {$room == 0} {
        error "the 27 C current is zero"
    }
    set worst 0.0
    set worst_at 27
    dict for {celsius current} $pairs {
        set deviation [expr {100.0 * abs($current / $room - 1.0)}]
        if {$deviation > $worst} {
            set worst $deviation
            set worst_at $celsius
        }
    }
    return [dict create drift_pct $worst drift_worst_c $worst_at]
}

# --------------------------------------------------------------------------
# Core loop
# --------------------------------------------------------------------------

# peak return ratio over frequency, valid only where the core carries current
proc ::licta::figures::loop_peak {pairs frequency magnitude} {
    require $pairs {ileg_closed ileg_open}
    foreach key {ileg_closed ileg_open} {
        set current [dict get $pairs $key]
        if {$current < 5e-6} {
            error "operating point off: $key is [format %.3g $current] A"
        }
    }
    if {![llength $magnitude]} {
        error "no loop gain values"
    }
    set peak [tcl::mathfunc::max {*}$magnitude]
    set at [lindex $frequency [lsearch -exact -real $magnitude $peak]]
    return [dict create loop_gain_peak $peak loop_peak_hz $at \
                ileg_ua [expr {1e6 * [dict get $pairs ileg_closed]}]]
}

# --------------------------------------------------------------------------
# Leg pairs
# --------------------------------------------------------------------------

# difference of every pair of the four legs, in % of the nominal current
# the value of largest magnitude, with its sign
proc ::licta::figures::worst_signed {values} {
    if {![llength $values]} {
        error "no values to pick a worst from"
    }
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

proc ::licta::figures::leg_pairs {pairs nominal} {
    set names {leg0 leg1 leg2 leg3}
    require $pairs $names
    if {$nominal <= 0} {
        error "nominal current must be positive"
    }
    set deltas {}
    set worst 0.0
    foreach first [lrange $names 0 end-1] index {1 2 3} {
        foreach second [lrange $names $index end] {
            set delta [expr {100.0 * ([dict get $pairs $first] - [dict get $pairs $second]) / $nominal}]
            lappend deltas $delta
            if {abs($delta) > abs($worst)} { set worst $delta }
        }
    }
    return [dict create deltas $deltas worst $worst]
}

# --------------------------------------------------------------------------
# Operating point
# --------------------------------------------------------------------------

# leg mirror vds - vdsat, and the sink against the two copies' full current
proc ::licta::figures::operating {pairs} {
    require $pairs {vds vdsat leg0 sink}
    set leg [expr {abs([dict get $pairs leg0])}]
    if {$leg == 0} {
        error "leg 0 carries no current"
    }
    set vds [dict get $pairs vds]
    set vdsat [expr {abs([dict get $pairs vdsat])}]
    return [dict create vds_leg_v $vds vdsat_leg_v $vdsat \
                headroom_v [expr {$vds - $vdsat}] \
                sink_copy_ratio [expr {abs([dict get $pairs sink]) / (2.0 * $leg)}]]
}
