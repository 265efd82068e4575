# ==========================================================================
# trim_bench.tcl    Trim search of the flat licta at one corner
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]
source [file join [file dirname [info script]] .. tcl trim_deck.tcl]

namespace eval ::licta::trim_bench {
    variable target  10e-6
    variable period  1.2e-6
    variable slot    200e-9
    # range points: temperature and supply
    variable range   {{27 3.3} {-40 3.0} {-40 3.6} {125 3.0} {125 3.6}}
    variable drift   {{27 3.3} {-40 3.3} {125 3.3}}
}

# licta_shift and R1 with its segments and switches, from the schematic, at
# 3.3 V: every code is captured through the pins and the latch, and R1 is read
# with VBE across it. I = k VBE / R1 in the core, so R1 sets DNL.
proc ::licta::trim_bench::ladder_body {codes} {
    variable slot
    set circuits [::licta::netlist::read [file join $::licta::command::root build netlist licta.spice]]
    set body [list [::licta::netlist::r1_string $circuits r1_string] \
        [::licta::netlist::text [::licta::netlist::subckt $circuits licta_shift] licta_shift] \
        "Vdd     vdd   0 3.3" \
        "Vdd12   supply12 0 {vdd12}" \
        "Rdd12   supply12 vdd12 10" \
        "Ven     en_i  0 3.3" \
        "Xshift  vdd 0 vdd12 0 en_i started t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 licta_shift" \
        "Xr1     r1t 0 tb0 tb1 tb2 tb3 tb4 tb5 r1_string" \
        "Vr1     r1t 0 0.72"]

    # the window opens for 100 ns in each slot, after the pins have moved
    set points {0 3.3}
    foreach index [::licta::trim::indices $codes] {
        set start [expr {$index * $slot}]
        lappend points [format %.6g [expr {$start + 20e-9}]] 3.3 [format %.6g [expr {$start + 21e-9}]] 0 \
            [format %.6g [expr {$start + 120e-9}]] 0 [format %.6g [expr {$start + 121e-9}]] 3.3
    }
    lappend body "Vstart started 0 pwl([join $points])"
    lappend body {*}[::licta::trim_deck::pin_sources $codes $slot 0]

    lappend body ".control" "option temp=27" "save i(vr1)" \
        "tran 1n [format %.6g [expr {[llength $codes] * $slot}]] 0 20n"
    foreach index [::licta::trim::indices $codes] {
        set start [expr {$index * $slot}]
        lappend body [format "meas tran code%d avg i(vr1) from=%.6g to=%.6g" $index \
            [expr {$start + 0.75 * $slot}] [expr {$start + 0.95 * $slot}]]
        lappend body "let code$index = -0.72 / code$index" \
            "echo \"code$index \$&code$index\" [expr {$index ? ">>" : ">"}] ladder.txt"
    }
    lappend body ".endc"
    return [join $body \n]
}

# the same string with its switch gates driven at 3.3 V, one operating
# point a code, for the mismatch samples
proc ::licta::trim_bench::string_body {codes} {
    set circuits [::licta::netlist::read [file join $::licta::command::root build netlist licta.spice]]
    set body [list [::licta::netlist::r1_string $circuits r1_string] "Vr1 r1t 0 0.72" "Xr1 r1t 0 g0 g1 g2 g3 g4 g5 r1_string"]
    foreach bit {0 1 2 3 4 5} { lappend body "Vg$bit g$bit 0 0" }
    lappend body ".control" "option temp=27"
    foreach code $codes index [::licta::trim::indices $codes] {
        # a switch is on while its bit of the offset code c + 32 is low
        foreach bit {0 1 2 3 4 5} level [::licta::trim::bits $code] {
            set on [expr {$bit == 5 ? $level : !$level}]
            lappend body "alter vg$bit dc = [expr {$on ? 3.3 : 0}]"
        }
        lappend body "op" "let code$index = 0.72 / (-i(vr1))" \
            "echo \"code$index \$&code$index\" [expr {$index ? ">>" : ">"}] ladder.txt" "destroy all"
    }
    lappend body ".endc"
    return [join $body \n]
}

# a few codes on the whole circuit, each captured at its own enable edge
proc ::licta::trim_bench::cycles_body {codes} {
    variable period
    set lines [::licta::trim_deck::whole "pulse(0 3.3 $period 1n 1n [expr {0.6 * $period}] $period)"]
    lappend lines {*}[::licta::trim_deck::pin_sources $codes $period [expr {0.8 * $period}]]
    lappend lines ".control" "option temp=27" "save i(v.xload0.vsense)" \
        "tran 2n [format %.6g [expr {([llength $codes] + 1) * $period}]] 0 $::licta::trim_deck::step"
    foreach index [::licta::trim::indices $codes] {
        set edge [expr {($index + 1) * $period}]
        lappend lines [format "meas tran code%d avg i(v.xload0.vsense) from=%.6g to=%.6g" $index \
            [expr {$edge + 0.45 * $period}] [expr {$edge + 0.58 * $period}]] \
            "echo \"code$index \$&code$index\" [expr {$index ? ">>" : ">"}] cycles.txt"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# one code at each temperature and supply, one enable edge each
proc ::licta::trim_bench::points_body {name code points} {
    set lines [::licta::trim_deck::whole "pulse(0 3.3 0.5u 1n 1n 5u 50u)"]
    foreach bit {0 1 2 3 4 5} level [::licta::trim::bits $code] {
        lappend lines "Vtrim$bit p$bit 0 {[expr {$level ? "vdd12" : "0"}]}" "Rtrim$bit p$bit t$bit 1k"
    }
    lappend lines ".control" "save i(v.xload0.vsense)"
    foreach point $points index [::licta::trim::indices $points] {
        lassign $point temp supply
        lappend lines "option temp=$temp" "alter vdd dc = $supply" "alter @ven\[pulse\] = \[ 0 $supply 0.5u 1n 1n 5u 50u \]" \
            "tran 2n 2u 0 $::licta::trim_deck::step" \
            "meas tran point$index avg i(v.xload0.vsense) from=1.5u to=1.9u" \
            "echo \"point$index \$&point$index\" [expr {$index ? ">>" : ">"}] $name.txt" \
            "destroy all"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

::licta::command::report {
    set codes [::licta::trim::codes]
    set flat [::licta::command::flat_licta]
    foreach net {tb0 tb1 tb2 tb3 tb4 tb5} {
        if {![llength [::licta::netlist::find_device $flat sg13_hv_nmos $net]]} {
            error "the flat licta has no switch on $net"
        }
    }

    # A mismatch sample reads the string with its gates driven directly,
    # since the capture through the pins costs over a minute a run.
    set sample [expr {[::licta::command::optional SIGNOFF_SEED] ne ""}]
    set body [expr {$sample ? [::licta::trim_bench::string_body $codes] : [::licta::trim_bench::ladder_body $codes]}]
    set path [::licta::command::simulate ladder [::licta::command::deck "Licta trim ladder" "" $body]]
    set ladder [::licta::trim_deck::currents $path code [llength $codes]]
    set conductance {}
    foreach resistance $ladder { lappend conductance [expr {1.0 / $resistance}] }
    set search [::licta::trim::search $codes $conductance [expr {1.0 / [lindex $ladder [lsearch $codes 0]]}]]
    puts [format "trim_dnl_lsb = %.6g" [dict get $search dnl_lsb]]
    puts [format "trim_monotonic = %d" [dict get $search monotonic]]
    puts [format "trim_step_pct = %.6g" [expr {100 * ([lindex $ladder end] - [lindex $ladder 0]) / 63.0 / [lindex $ladder [lsearch $codes 0]]}]]

    if {$sample} {
        exit 0
    }

    # the untrimmed circuit, then the codes on either side of the ladder's
    # prediction, then the nearest over supply and temperature
    set circuit [::licta::netlist::text $flat licta]
    set drift $::licta::trim_bench::drift
    set range $::licta::trim_bench::range
    set path [::licta::command::simulate untrimmed [::licta::command::deck "Licta untrimmed points" $circuit \
        [::licta::trim_bench::points_body untrimmed 0 $drift]]]
    set untrimmed [::licta::trim_deck::currents $path point [llength $drift]]

    set target $::licta::trim_bench::target
    set wanted [expr {[lindex $ladder [lsearch $codes 0]] * [lindex $untrimmed 0] / $target}]
    set predicted 0
    foreach code $codes resistance $ladder {
        if {abs($resistance - $wanted) < abs([lindex $ladder [lsearch $codes $predicted]] - $wanted)} {
            set predicted $code
        }
    }
    set near [lsort -integer -unique [lmap code [list [expr {$predicted - 1}] $predicted [expr {$predicted + 1}]] {
        expr {min(max($code, -32), 31)}
    }]]
    set path [::licta::command::simulate cycles [::licta::command::deck "Licta trim cycles" $circuit \
        [::licta::trim_bench::cycles_body $near]]]
    set currents [::licta::trim_deck::currents $path code [llength $near]]
    set code [lindex $near 0]
    set best 1e99
    foreach candidate $near current $currents {
        if {abs($current / $target - 1) < $best} {
            set best [expr {abs($current / $target - 1)}]
            set code $candidate
            set error [expr {100 * ($current / $target - 1)}]
        }
    }

    set path [::licta::command::simulate points [::licta::command::deck "Licta trimmed points" $circuit \
        [::licta::trim_bench::points_body points $code [concat $range $drift]]]]
    set trimmed [::licta::trim_deck::currents $path point [expr {[llength $range] + [llength $drift]}]]
    set window [::licta::trim::window [lrange $trimmed 0 [llength $range]-1] $target]
    set trimmed_drift [lrange $trimmed [llength $range] end]
    set drift_trimmed [::licta::trim::drift [lindex $trimmed_drift 0] [lrange $trimmed_drift 1 end]]
    set drift_untrimmed [::licta::trim::drift [lindex $untrimmed 0] [lrange $untrimmed 1 end]]

    # worst half-step of the leg over the whole code range, from the ladder
    set half 0.0
    foreach low [lrange $ladder 0 end-1] high [lrange $ladder 1 end] {
        set half [expr {max($half, 50.0 * ($high - $low) / $high)}]
    }

    puts [format "trim_code = %d" $code]
    puts [format "trim_predicted_code = %d" $predicted]
    puts [format "trim_error_pct = %.6g" $error]
    puts [format "trim_window_pct = %.6g" $window]
    puts [format "trim_half_step_pct = %.6g" $half]
    puts [format "trim_drift_pct = %.6g" $drift_trimmed]
    puts [format "untrimmed_drift_pct = %.6g" $drift_untrimmed]
    puts [format "trim_drift_delta_pct = %.6g" [expr {abs($drift_trimmed) - abs($drift_untrimmed)}]]
    puts [format "untrimmed_ua = %.6g" [expr {1e6 * [lindex $untrimmed 0]}]]
}
