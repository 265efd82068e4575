# ==========================================================================
# waveform.test     Enable-edge figures on tables with known answers
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl waveform.tcl]
set cases [file join $root tests cases]

# piecewise-linear signals on one shared time grid
proc pwl_sample {points t} {
    set t0 [lindex $points 0]
    set y0 [lindex $points 1]
    if {$t <= $t0} { return $y0 }
    foreach {t1 y1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $y0
}

proc pwl_table {signals} {
    set grid {}
    foreach {name points} $signals {
        foreach {t y} $points { lappend grid $t }
    }
    set grid [lsort -real -unique $grid]
    set table [dict create time $grid]
    foreach {name points} $signals {
        set column {}
        foreach t $grid { lappend column [pwl_sample $points $t] }
        dict set table $name $column
    }
    return $table
}

# one enable cycle: rise at 1.0005 us, fall at 6.0005 us
set drive {0 0 1.0e-6 0 1.001e-6 3.3 6.0e-6 3.3 6.001e-6 0 20e-6 0}
set ready {0 0 1.5e-6 0 1.502e-6 3.3 6.001e-6 3.3 6.003e-6 0 20e-6 0}
# overshoot to 10.8 uA: 5% band left at 1.24 us, 1% band at 1.29333 us;
# after the disable edge the leg leaves 5% at 6.0025 us
set slow {0 0 1.001e-6 0 1.2e-6 10.8e-6 1.3e-6 10.05e-6 1.4e-6 10e-6 6.002e-6 10e-6 6.012e-6 0 20e-6 0}
set fast {0 0 1.001e-6 0 1.1e-6 10e-6 6.002e-6 10e-6 6.012e-6 0 20e-6 0}

test wave-1.1 {known settle, ready and guard on one cycle} -body {
    set table [pwl_table [list drive $drive ready $ready leg0 $slow leg1 $fast]]
    set f [::licta::wave::ready_figures $table {leg0 leg1}]
    format "%.4f %.4f %.3f %d" [dict get $f settle_us] [dict get $f ready_us] \
        [dict get $f ready_guard_ns] [dict get $f cycles]
} -result {0.2928 0.5005 0.500 1}

test wave-1.2 {worst leg is found in either order} -body {
    set table [pwl_table [list drive $drive ready $ready leg0 $slow leg1 $fast]]
    set a [dict get [::licta::wave::ready_figures $table {leg0 leg1}] settle_us]
    set b [dict get [::licta::wave::ready_figures $table {leg1 leg0}] settle_us]
    format "%.4f %.4f" $a $b
} -result {0.2928 0.2928}

test wave-1.3 {ready before the legs settle gives a negative guard} -body {
    set early {0 0 1.1e-6 0 1.102e-6 3.3 6.001e-6 3.3 6.003e-6 0 20e-6 0}
    set table [pwl_table [list drive $drive ready $early leg0 $slow leg1 $fast]]
    # rising guard is 1.101 us - 1.24 us
    format "%.1f" [dict get [::licta::wave::ready_figures $table {leg0 leg1}] ready_guard_ns]
} -result {-139.0}

test wave-1.4 {ready falling late on the disable edge is caught} -body {
    set late {0 0 1.5e-6 0 1.502e-6 3.3 6.004e-6 3.3 6.006e-6 0 20e-6 0}
    set table [pwl_table [list drive $drive ready $late leg0 $slow leg1 $fast]]
    # ready low at 6.005 us, leg out of 5% at 6.0025 us
    format "%.2f" [dict get [::licta::wave::ready_figures $table {leg0 leg1}] ready_guard_ns]
} -result {-2.50}

test wave-1.5 {worst cycle is found whichever cycle holds it} -body {
    set period 50e-6
    proc shifted {points offset} {
        set out {}
        foreach {t y} $points { lappend out [expr {$t + $offset}] $y }
        return $out
    }
    proc two_cycles {first second} {
        set out $first
        foreach {t y} [shifted $second 50e-6] { if {$t > 20e-6} { lappend out $t $y } }
        return $out
    }
    set d [two_cycles $drive $drive]
    set r [two_cycles $ready $ready]
    set one [pwl_table [list drive $d ready $r leg0 [two_cycles $slow $fast]]]
    set two [pwl_table [list drive $d ready $r leg0 [two_cycles $fast $slow]]]
    set a [::licta::wave::ready_figures $one {leg0}]
    set b [::licta::wave::ready_figures $two {leg0}]
    format "%.4f %.4f %d %d" [dict get $a settle_us] [dict get $b settle_us] \
        [dict get $a cycles] [dict get $b cycles]
} -result {0.2928 0.2928 2 2}

test wave-1.6 {a leg with no current fails} -body {
    set table [pwl_table [list drive $drive ready $ready leg0 {0 0 20e-6 0}]]
    ::licta::wave::ready_figures $table {leg0}
} -returnCodes error -match glob -result {*carries no current*}

test wave-1.7 {ready that never rises fails} -body {
    set table [pwl_table [list drive $drive ready {0 0 20e-6 0} leg0 $slow]]
    ::licta::wave::ready_figures $table {leg0}
} -returnCodes error -match glob -result {ready never rises*}

test wave-2.1 {a wrdata table is read by column} -body {
    set table [::licta::wave::read_table [file join $cases wrdata_good.txt] {drive leg0}]
    set out {}
    foreach t [dict get $table time] y [dict get $table leg0] {
        lappend out [format "%.3g %.3g" $t $y]
    }
    set out
} -result {{0 0} {1e-06 5e-06} {2e-06 1e-05}}

test wave-2.2 {a missing table fails} -body {
    ::licta::wave::read_table [file join $cases no_such_table.txt] {drive}
} -returnCodes error -match glob -result {*is missing}

test wave-2.3 {a field that is no number fails} -body {
    ::licta::wave::read_table [file join $cases wrdata_garbled.txt] {drive leg0}
} -returnCodes error -match glob -result {*is not a number}

test wave-2.4 {a short line fails} -body {
    ::licta::wave::read_table [file join $cases wrdata_short.txt] {drive leg0}
} -returnCodes error -match glob -result {*fields, expected 4}

test wave-2.5 {an empty table fails} -body {
    ::licta::wave::read_table [file join $cases wrdata_empty.txt] {drive leg0}
} -returnCodes error -match glob -result {*holds no waveform}

# supply ramp 0 to 3.3 V over 10 us, then flat to 30 us; the leg reaches
# 9.5 uA (5% band) at 8 us and 10 uA at 9 us; ready is scored on the
# samples, and the first with the supply above 1 V is at 5 us
set supply {0 0 10e-6 3.3 30e-6 3.3}
set late   {0 0 7e-6 0 8e-6 9.5e-6 9e-6 10e-6 30e-6 10e-6}
set early  {0 0 5e-6 0 6e-6 10e-6 30e-6 10e-6}

test wave-5.1 {ramp guard: ready rising 2 us after the last leg settles} -body {
    set ready {0 0 10e-6 0 10.001e-6 3.3 30e-6 3.3}
    set table [pwl_table [list supply $supply ready $ready leg0 $late leg1 $early]]
    set f [::licta::wave::ramp_figures $table {leg0 leg1}]
    format "%.1f %.2f %.2f" [dict get $f ready_guard_ns] [dict get $f ready_supply_v] [dict get $f legs_settled_us]
} -result {2001.0 3.30 8.00}

test wave-5.2 {ramp guard: ready following the supply is negative, either leg order} -body {
    set ready {0 0 10e-6 3.3 30e-6 3.3}
    set table [pwl_table [list supply $supply ready $ready leg0 $late leg1 $early]]
    set a [dict get [::licta::wave::ramp_figures $table {leg0 leg1}] ready_guard_ns]
    set b [dict get [::licta::wave::ramp_figures $table {leg1 leg0}] ready_guard_ns]
    list [format %.0f $a] [expr {$a == $b}]
} -result {-3000 1}

test wave-5.3 {ramp guard: a glitch of ready before the legs settle counts} -body {
    set ready {0 0 7.0e-6 0 7.001e-6 3.3 7.5e-6 3.3 7.501e-6 0 12e-6 0 12.001e-6 3.3 30e-6 3.3}
    set table [pwl_table [list supply $supply ready $ready leg0 $late]]
    format %.0f [dict get [::licta::wave::ramp_figures $table {leg0}] ready_guard_ns]
} -result {-999}

test wave-5.4 {ramp guard: ready low at the end fails} -body {
    set ready {0 0 30e-6 0}
    set table [pwl_table [list supply $supply ready $ready leg0 $late]]
    ::licta::wave::ramp_figures $table {leg0}
} -returnCodes error -result {ready is not high at the end of the ramp}

# the same ramp, then a dip at 30 us: the leg leaves its band at 30.01 us
# and is back at 30.58 us
set dip_supply {0 0 10e-6 3.3 30e-6 3.3 30.1e-6 1.0 30.3e-6 1.0 30.4e-6 3.3 45e-6 3.3}
set dip_leg    {0 0 7e-6 0 8e-6 9.5e-6 9e-6 10e-6 30e-6 10e-6 30.1e-6 5e-6 30.4e-6 5e-6 30.6e-6 10e-6 45e-6 10e-6}
set dip_flat   {0 0 5e-6 0 6e-6 10e-6 45e-6 10e-6}

test wave-5.5 {dip: ready back 1 us after the legs, fall lag reported} -body {
    set ready {0 0 10e-6 0 10.001e-6 3.3 30.049e-6 3.3 30.05e-6 0 31.579e-6 0 31.58e-6 3.3 45e-6 3.3}
    set table [pwl_table [list supply $dip_supply ready $ready leg0 $dip_leg leg1 $dip_flat]]
    set f [::licta::wave::ramp_figures $table {leg0 leg1} 5e-6 30e-6]
    format "%.1f %.1f %.1f %.1f" [dict get $f ready_guard_ns] [dict get $f ramp_guard_ns] \
        [dict get $f dip_guard_ns] [dict get $f dip_fall_lag_ns]
} -result {1000.0 2001.0 1000.0 40.0}

test wave-5.6 {dip: ready high through the dip is negative, either leg order} -body {
    set ready {0 0 10e-6 0 10.001e-6 3.3 45e-6 3.3}
    set table [pwl_table [list supply $dip_supply ready $ready leg0 $dip_leg leg1 $dip_flat]]
    set a [::licta::wave::ramp_figures $table {leg0 leg1} 5e-6 30e-6]
    set b [::licta::wave::ramp_figures $table {leg1 leg0} 5e-6 30e-6]
    list [format %.1f [dict get $a ready_guard_ns]] [format %.1f [dict get $a dip_fall_lag_ns]] \
        [expr {[dict get $a ready_guard_ns] == [dict get $b ready_guard_ns]}]
} -result {-570.0 570.0 1}

test wave-5.7 {dip: ready back before the legs recover is negative} -body {
    set ready {0 0 10e-6 0 10.001e-6 3.3 30.049e-6 3.3 30.05e-6 0 30.499e-6 0 30.5e-6 3.3 45e-6 3.3}
    set table [pwl_table [list supply $dip_supply ready $ready leg0 $dip_leg]]
    format %.1f [dict get [::licta::wave::ramp_figures $table {leg0} 5e-6 30e-6] ready_guard_ns]
} -result {-80.0}

test wave-5.8 {dip: a dip inside the final window fails} -body {
    set ready {0 0 10e-6 0 10.001e-6 3.3 45e-6 3.3}
    set table [pwl_table [list supply $dip_supply ready $ready leg0 $dip_leg]]
    ::licta::wave::ramp_figures $table {leg0} 5e-6 41e-6
} -returnCodes error -result {the dip starts inside the final window}

test wave-5.9 {dip: legs that never leave their band fail} -body {
    set ready {0 0 10e-6 0 10.001e-6 3.3 45e-6 3.3}
    set table [pwl_table [list supply $dip_supply ready $ready leg0 $dip_flat]]
    ::licta::wave::ramp_figures $table {leg0} 5e-6 30e-6
} -returnCodes error -result {no leg leaves its band in the dip}

cleanupTests
