# ==========================================================================
# steps.test        Step check: tolerances, figures, points and forcing
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl steps.tcl]
set cases [file join $root tests cases steps]

set names {ileg_ua ileg_lo_ua drift_pct ripple_shift_pct settle_us ready_us ready_guard_ns
           guard_low_ns headroom_v node_above_vdd_v margin_mv margin_low_mv trim_dnl_lsb
           trim_dnl_high_lsb idd_off_na}

proc verdicts {names} {
    set committed [::licta::steps::figures [file join $::cases committed.log] case $names]
    set forced [::licta::steps::figures [file join $::cases forced.log] case $names]
    set run "tt temp=125"
    set out {}
    foreach name $names {
        set a [expr {[dict exists $committed $run $name] ? [dict get $committed $run $name] : "-"}]
        set b [expr {[dict exists $forced $run $name] ? [dict get $forced $run $name] : "-"}]
        lappend out $name [lindex [::licta::steps::judge $name $a $b] 2]
    }
    return $out
}

# --------------------------------------------------------------------------
# Tolerances by unit
# --------------------------------------------------------------------------

test steps-1.1 {current within 0.1% passes, 0.12% below misses} -body {
    verdicts {ileg_ua ileg_lo_ua}
} -result {ileg_ua ok ileg_lo_ua MISS}

test steps-1.2 {percent within 0.01 points passes, 0.0102 points misses} -body {
    verdicts {drift_pct ripple_shift_pct}
} -result {drift_pct ok ripple_shift_pct MISS}

test steps-1.3 {microseconds within 1 ns passes, 1.2 ns misses} -body {
    verdicts {settle_us ready_us}
} -result {settle_us ok ready_us MISS}

test steps-1.4 {nanoseconds within 1 ns passes, 1.2 ns below misses} -body {
    verdicts {ready_guard_ns guard_low_ns}
} -result {ready_guard_ns ok guard_low_ns MISS}

test steps-1.5 {volts within 1 mV passes, 1.2 mV misses} -body {
    verdicts {headroom_v node_above_vdd_v}
} -result {headroom_v ok node_above_vdd_v MISS}

test steps-1.6 {millivolts within 1 mV passes, 1.2 mV below misses} -body {
    verdicts {margin_mv margin_low_mv}
} -result {margin_mv ok margin_low_mv MISS}

test steps-1.7 {steps within 0.01 passes, 0.0112 misses} -body {
    verdicts {trim_dnl_lsb trim_dnl_high_lsb}
} -result {trim_dnl_lsb ok trim_dnl_high_lsb MISS}

test steps-1.8 {a miss is a miss in both orders, with the sign of the difference} -body {
    list [::licta::steps::judge ready_us 0.955 0.9562] [::licta::steps::judge ready_us 0.9562 0.955] \
         [::licta::steps::judge ileg_ua 10 9.988]
} -result {{{+0.0012 us} {0.001 us} MISS} {{-0.0012 us} {0.001 us} MISS} {{-0.12 %} {0.1 %} MISS}}

test steps-1.9 {a figure with no known unit fails} -body {
    ::licta::steps::judge loop_gain_peak 0.268 0.268
} -returnCodes error -result {figure loop_gain_peak has no unit suffix with a step tolerance}

# --------------------------------------------------------------------------
# Figures from the logs
# --------------------------------------------------------------------------

test steps-2.1 {only the bench's own lines are read, each run by its point, a samples' summary as three} -body {
    list [::licta::steps::figures [file join $cases committed.log] case {idd_off_na ileg_ua}] \
         [::licta::steps::figures [file join $cases samples.log] case {leg_delta_pct}]
} -result {{{tt temp=125} {ileg_ua 10 idd_off_na 5.6894}} {{tt sample=1} {leg_delta_pct 0.41} {tt sample=2} {leg_delta_pct -0.27} {tt mismatch least} {leg_delta_pct -0.978} {tt mismatch greatest} {leg_delta_pct -0.6479} {tt mismatch sigma} {leg_delta_pct 0.233}}}

test steps-2.2 {a figure missing on the forced side is MISSING} -body {
    verdicts {idd_off_na}
} -result {idd_off_na MISSING}

test steps-2.3 {a figure missing on the committed side is MISSING} -body {
    lindex [::licta::steps::judge settle_us - 0.405] 2
} -result MISSING

test steps-2.4 {a garbled value fails} -body {
    ::licta::steps::figures [file join $cases garbled.log] case {ileg_ua settle_us}
} -returnCodes error -match glob -result {*garbled.log: settle_us in run tt is '0.4o5', not one number}

test steps-2.5 {a figure given twice in one run fails} -body {
    ::licta::steps::figures [file join $cases twice.log] case {ileg_ua}
} -returnCodes error -match glob -result {*twice.log: ileg_ua given twice in run tt}

test steps-2.6 {a field without a value fails; a range fails only where it is wanted} -body {
    list [catch {::licta::steps::figures [file join $cases garbled.log] case {drift_pct}} message] \
         [regsub {^.*/} $message {}] \
         [catch {::licta::steps::figures [file join $cases garbled.log] case {leg0}} message] \
         [regsub {^.*/} $message {}]
} -result {1 {garbled.log: 'leg1' in run tt drift is not a figure} 1 {garbled.log: leg0 in run tt drift is '9.8903e-06..1.0082e-05', not one number}}

test steps-2.7 {a missing output fails} -body {
    ::licta::steps::figures [file join $cases absent.log] case {ileg_ua}
} -returnCodes error -match glob -result {signoff sim output */absent.log is missing}

# --------------------------------------------------------------------------
# Points table
# --------------------------------------------------------------------------

test steps-3.1 {points with and without settings} -body {
    lmap point [::licta::steps::read_points [file join $cases points.txt]] {
        list [dict get $point bench] [dict get $point corner] [dict get $point settings] [dict get $point figures]
    }
} -result {{bias tt {} {ileg_ua idd_core_ua}} {enable fast_hot {vdd 3.6 temp 125} ready_guard_ns} {mismatch tt {samples 2} leg_delta_pct}}

test steps-3.2 {settings become signoff sim's arguments} -body {
    set point [lindex [::licta::steps::read_points [file join $cases points.txt]] 1]
    lrange [::licta::steps::arguments c.toml $point out] 3 end
} -result {enable --corner fast_hot -j 1 --out out --at vdd=3.6 --at temp=125 --samples 0}

test steps-3.3 {a setting after a figure, a sweep and a unitless figure fail} -body {
    lmap name {points_order.txt points_word.txt points_unit.txt} {
        list [catch {::licta::steps::read_points [file join $cases $name]} message] [regsub {^.*/} $message {}]
    }
} -result {{1 {points_order.txt line 1: setting vdd=3.6 after a figure}} {1 {points_word.txt line 1: 'vdd=3.6,3.0' is neither a setting nor a figure}} {1 {figure loop_gain_peak has no unit suffix with a step tolerance}}}

# --------------------------------------------------------------------------
# Forced steps
# --------------------------------------------------------------------------

test steps-4.1 {every tran line takes the forced step, braces and uic kept} -body {
    set text [::licta::steps::force [::licta::table::slurp [file join $cases deck.sp] deck] 2n]
    lsearch -all -inline -regexp [split $text \n] {^\s*\.?tran}
} -result {{.tran {tramp/2000} {tramp+32u} 0 2n} {  tran 2n 6u 0 2n} {tran 1n 2u 0 2n uic}}

test steps-4.2 {a transient with no largest step fails} -body {
    ::licta::steps::force [::licta::table::slurp [file join $cases deck_no_step.sp] deck] 2n
} -returnCodes error -result {line 3: 'tran 2n 40u' gives no largest step}

# --------------------------------------------------------------------------
# Table of a check
# --------------------------------------------------------------------------

test steps-5.1 {the table of runs already made: verdicts, times and a failing status} -body {
    set report [file join $cases report]
    ::licta::steps::main [list none.toml [file join $report points.txt] $report -report]
} -result 1 -match glob -output {bench*point*figure*committed*2n step*difference*tolerance*verdict
case*tt temp=125*ileg_ua*10*10.009*+0.09 %*0.1 %*ok
case*tt temp=125*settle_us*0.405*0.4059*+0.0009 us*0.001 us*ok
case*tt temp=125*idd_off_na*5.6894*-*-*0.1 %*MISSING
*case*tt temp=125*1*2
*steps: 1 figures missed or missing
}

cleanupTests
