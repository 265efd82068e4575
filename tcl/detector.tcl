# ==========================================================================
# detector.tcl      vdd12 replica margins from slow supply ramps
# ==========================================================================

source [file join [file dirname [info script]] waveform.tcl]

namespace eval ::licta::detector {}

# the supply where a node first crosses level in the given direction
proc ::licta::detector::flip {table node level direction {supply vdd12}} {
    foreach name [list $node $supply] {
        if {![dict exists $table $name]} {
            error "the table has no column $name"
        }
    }
    set time [dict get $table time]
    set crossings [::licta::wave::edges $time [dict get $table $node] $level $direction]
    if {![llength $crossings]} {
        error "$node never crosses [format %.4g $level] V ($direction)"
    }
    set t [lindex $crossings 0]
    set values [dict get $table $supply]
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t >= $t0 && $t <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
        }
    }
    error "crossing of $node lies outside the table"
}

# replica flip above the highest shifter flip, and below the floor, in mV
proc ::licta::detector::margins {shifters replica floor} {
    if {![llength $shifters]} {
        error "no shifter flips given"
    }
    set highest [lindex [lsort -real -decreasing $shifters] 0]
    return [dict create above_mv [expr {1e3 * ($replica - $highest)}] \
                        below_mv [expr {1e3 * ($floor - $replica)}] highest $highest]
}

# mean and sample standard deviation
proc ::licta::detector::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values, got $count"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# the lower of nominal and sample mean, less k sigma of the samples
proc ::licta::detector::guarded {nominal values k} {
    set spread [spread $values]
    return [expr {min($nominal, [dict get $spread mean]) - $k * [dict get $spread sigma]}]
}
