# ==========================================================================
# waveform.tcl      Enable-edge figures from ngspice wrdata tables
# ==========================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval ::licta::wave {
    namespace export read_table edges settle_time ready_figures
}

# --------------------------------------------------------------------------
# Table reading
# --------------------------------------------------------------------------

# wrdata writes "t v1 t v2 ..." per line; every pair must share its time
proc ::licta::wave::read_table {path names} {
    set columns [llength $names]
    set time {}
    foreach name $names { set data($name) {} }
    foreach row [::licta::table::rows $path "waveform table"] {
        lassign $row number fields
        if {[llength $fields] != 2 * $columns} {
            error "$path line $number: [llength $fields] fields, expected [expr {2 * $columns}]"
        }
        foreach field $fields {
            if {![::licta::table::is_number $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        set t [lindex $fields 0]
        if {[llength $time] && $t < [lindex $time end]} {
            error "$path line $number: time runs backwards"
        }
        lappend time $t
        set index 1
        foreach name $names {
            lappend data($name) [lindex $fields $index]
            incr index 2
        }
    }
    if {[llength $time] < 2} {
        error "$path holds no waveform"
    }
    set table [dict create time $time]
    foreach name $names { dict set table $name $data($name) }
    return $table
}

# --------------------------------------------------------------------------
# Crossings
# --------------------------------------------------------------------------

# times where y crosses level, interpolated; direction rise or fall
proc ::licta::wave::edges {time y level direction} {
    set found {}
    set previous_t [lindex $time 0]
    set previous_y [lindex $y 0]
    foreach t [lrange $time 1 end] value [lrange $y 1 end] {
        set up   [expr {$previous_y < $level && $value >= $level}]
        set down [expr {$previous_y > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $previous_y) / double($value - $previous_y)}]
            lappend found [expr {$previous_t + $share * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_y $value
    }
    return $found
}

# time-weighted mean of y over [from, to]
proc ::licta::wave::mean {time y from to} {
    set area 0.0
    set span 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
            y0 [lrange $y 0 end-1] y1 [lrange $y 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} { continue }
        set area [expr {$area + ($b - $a) * ($y0 + $y1) / 2.0}]
        set span [expr {$span + $b - $a}]
    }
    if {$span <= 0} {
        error "no samples between $from and $to"
    }
    return [expr {$area / $span}]
}

# --------------------------------------------------------------------------
# Band checks
# --------------------------------------------------------------------------

# last time in (from, to) at which y is outside final +- share; from if never
proc ::licta::wave::last_outside {time y from to final share} {
    set band [expr {abs($final) * $share}]
    set last $from
    set previous_t {}
    foreach t $time value $y {
        if {$t > $from && $t <= $to} {
            if {abs($value - $final) > $band} {
                set last $t
                set outside 1
            } elseif {[info exists outside] && $outside} {
                # re-entry between two samples, interpolated on the band edge
                set edge [expr {$previous_y > $final ? $final + $band : $final - $band}]
                set share_t [expr {($edge - $previous_y) / double($value - $previous_y)}]
                set last [expr {$previous_t + $share_t * ($t - $previous_t)}]
                set outside 0
            }
        }
        set previous_t $t
        set previous_y $value
    }
    return $last
}

# first time after from at which y leaves final +- share; {} if never
proc ::licta::wave::first_outside {time y from to final share} {
    set band [expr {abs($final) * $share}]
    set previous_t {}
    foreach t $time value $y {
        if {$t > $from && $t <= $to && abs($value - $final) > $band} {
            if {$previous_t eq "" || $previous_t < $from} {
                return $t
            }
            set edge [expr {$value > $final ? $final + $band : $final - $band}]
            set share_t [expr {($edge - $previous_y) / double($value - $previous_y)}]
            return [expr {$previous_t + $share_t * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_y $value
    }
    return {}
}

# time from an enable edge until y stays within final +- share
proc ::licta::wave::settle_time {time y edge end final share} {
    return [expr {[last_outside $time $y $edge $end $final $share] - $edge}]
}

# --------------------------------------------------------------------------
# Enable cycle figures
# --------------------------------------------------------------------------

# settle_us, ready_us and ready_guard_ns, worst over every enable cycle
proc ::licta::wave::ready_figures {table legs {supply_name drive} {ready_name ready}} {
    set time  [dict get $table time]
    set drive [dict get $table $supply_name]
    set ready [dict get $table $ready_name]
    set high  [tcl::mathfunc::max {*}$drive]
    set level [expr {$high / 2.0}]
    if {$high <= 0} {
        error "enable drive never rises"
    }
    set rises [edges $time $drive $level rise]
    set falls [edges $time $drive $level fall]
    if {![llength $rises]} {
        error "no enable edge in the table"
    }
    set stop [lindex $time end]

    set settle -1e99
    set ready_delay -1e99
    set guard 1e99
    set cycles 0
    foreach rise $rises {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} { set fall $candidate; break }
        }
        if {$fall eq ""} {
            error "enable edge at $rise has no falling edge"
        }
        set next $stop
        foreach candidate $rises {
            if {$candidate > $fall} { set next $candidate; break }
        }

        # ready rising after the enable edge
        set ready_rise {}
        foreach candidate [edges $time $ready $level rise] {
            if {$candidate > $rise && $candidate < $fall} { set ready_rise $candidate; break }
        }
        if {$ready_rise eq ""} {
            error "ready never rises in the cycle from $rise"
        }
        set ready_fall {}
        foreach candidate [edges $time $ready $level fall] {
            if {$candidate > $fall} { set ready_fall $candidate; break }
        }
        if {$ready_fall eq ""} {
            error "ready never falls after the disable edge at $fall"
        }
        set high_again {}
        foreach candidate [edges $time $ready $level rise] {
            if {$candidate > $ready_fall && $candidate < $next} { set high_again $candidate }
        }

        set ready_delay [expr {max($ready_delay, $ready_rise - $rise)}]
        set window [expr {min(0.5e-6, ($fall - $rise) / 4.0)}]
        foreach leg $legs {
            set y [dict get $table $leg]
            set final [mean $time $y [expr {$fall - $window}] $fall]
            if {$final == 0} {
                error "$leg carries no current before the edge at $fall"
            }
            set settle [expr {max($settle, [settle_time $time $y $rise $fall $final 0.01])}]

            # rising edge: ready must come after the last 5% excursion
            set bad [last_outside $time $y $rise $fall $final 0.05]
            set guard [expr {min($guard, $ready_rise - $bad)}]

            # falling edge: ready must be low before the first 5% excursion
            set leaves [first_outside $time $y $fall $next $final 0.05]
            if {$leaves eq ""} {
                error "$leg never leaves its final value after the edge at $fall"
            }
            set guard [expr {min($guard, $leaves - $ready_fall)}]
            if {$high_again ne "" && $high_again > $leaves} {
                set guard [expr {min($guard, $leaves - $high_again)}]
            }
        }
        incr cycles
    }
    return [dict create settle_us [expr {$settle * 1e6}] ready_us [expr {$ready_delay * 1e6}] \
                ready_guard_ns [expr {$guard * 1e9}] cycles $cycles]
}

# --------------------------------------------------------------------------
# Supply ramp figures
# --------------------------------------------------------------------------

# ready counts as high above half the supply once the supply can hold logic
proc ::licta::wave::ready_high {supply ready {floor 1.0}} {
    return [expr {$supply >= $floor && $ready > $supply / 2.0}]
}

# ready_guard_ns over every rise of ready against the last 5% excursion of any
# leg before it, and the supply at the last rise; final values from the last
# window. With dip_start, the rises after it are scored against the legs'
# recovery from the dip, and a ready that never falls through a dip scores
# minus the time that it stayed high with a leg outside the band.
proc ::licta::wave::ramp_figures {table legs {window 5e-6} {dip_start {}}} {
    set time   [dict get $table time]
    set supply [dict get $table supply]
    set ready  [dict get $table ready]
    set stop   [lindex $time end]
    set start  [expr {$stop - $window}]
    if {$start <= [lindex $time 0]} {
        error "the table is shorter than its final window"
    }
    set ramp_end [expr {$dip_start eq "" ? $stop : $dip_start}]
    if {$dip_start ne "" && $dip_start >= $start} {
        error "the dip starts inside the final window"
    }

    set last_bad [lindex $time 0]
    set dip_first {}
    set dip_last {}
    foreach leg $legs {
        set y [dict get $table $leg]
        set final [mean $time $y $start $stop]
        if {$final == 0} {
            error "$leg carries no current at the end of the ramp"
        }
        set last_bad [expr {max($last_bad, [last_outside $time $y [lindex $time 0] $ramp_end $final 0.05])}]
        if {$dip_start ne ""} {
            set first [first_outside $time $y $dip_start $stop $final 0.05]
            if {$first ne ""} {
                set dip_first [expr {$dip_first eq "" ? $first : min($dip_first, $first)}]
                set last [last_outside $time $y $dip_start $stop $final 0.05]
                set dip_last [expr {$dip_last eq "" ? $last : max($dip_last, $last)}]
            }
        }
    }

    set rises {}
    set falls {}
    set previous 0
    foreach t $time v $supply r $ready {
        set high [ready_high $v $r]
        if {$high && !$previous} { lappend rises [list $t $v] }
        if {!$high && $previous} { lappend falls $t }
        set previous $high
    }
    if {!$previous} {
        error "ready is not high at the end of the ramp"
    }
    set guard 1e99
    foreach rise $rises {
        if {[lindex $rise 0] < $ramp_end} {
            set guard [expr {min($guard, [lindex $rise 0] - $last_bad)}]
        }
    }
    set figures [dict create ramp_guard_ns [expr {$guard * 1e9}] \
                     ready_supply_v [lindex $rises end 1] legs_settled_us [expr {$last_bad * 1e6}]]

    if {$dip_start ne ""} {
        if {$dip_first eq ""} {
            error "no leg leaves its band in the dip"
        }
        set dip_guard 1e99
        set recovered 0
        foreach rise $rises {
            if {[lindex $rise 0] > $dip_start} {
                set dip_guard [expr {min($dip_guard, [lindex $rise 0] - $dip_last)}]
                set recovered 1
            }
        }
        if {!$recovered} {
            set dip_guard [expr {$dip_first - $dip_last}]
        }
        # the fall is only reported: ready lags a supply that falls faster
        # than pg can follow
        set fall {}
        foreach t $falls {
            if {$t > $dip_start} { set fall $t; break }
        }
        set lag [expr {$fall eq "" ? $dip_last - $dip_first : $fall - $dip_first}]
        dict set figures dip_guard_ns [expr {$dip_guard * 1e9}]
        dict set figures dip_fall_lag_ns [expr {$lag * 1e9}]
        set guard [expr {min($guard, $dip_guard)}]
    }
    dict set figures ready_guard_ns [expr {$guard * 1e9}]
    return $figures
}
