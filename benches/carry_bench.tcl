# ==========================================================================
# carry_bench.tcl   DNL of the extracted licta at each bit's carry
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]
source [file join [file dirname [info script]] .. tcl trim_deck.tcl]

namespace eval ::licta::carry_bench {
    variable low     0.5e-6
    variable high    1.0e-6
    variable window  0.3e-6
}

# Each code is set on the pins while en is low and captured at the next
# rising edge. The leg settles within 5 ppm 0.5 us after the edge (tt), so
# it is read over the last 0.3 us of the high time.
proc ::licta::carry_bench::body {codes} {
    variable low
    variable high
    variable window
    set slot [expr {$low + $high}]

    set points {0 0}
    foreach index [::licta::trim::indices $codes] {
        set edge [expr {$index * $slot + $low}]
        foreach {time level} [list $edge 0 [expr {$edge + 1e-9}] 3.3 \
                                  [expr {$edge + $high}] 3.3 [expr {$edge + $high + 1e-9}] 0] {
            lappend points [format %.6g $time] $level
        }
    }
    set lines [::licta::trim_deck::whole "pwl([join $points])"]
    lappend lines {*}[::licta::trim_deck::pin_sources $codes $slot [expr {$low / 2}]]

    lappend lines ".control" "option temp=27" "save i(v.xload0.vsense)" \
        "tran 2n [format %.6g [expr {[llength $codes] * $slot}]] 0 $::licta::trim_deck::step"
    foreach index [::licta::trim::indices $codes] {
        set fall [expr {($index + 1) * $slot}]
        lappend lines [format "meas tran code%d avg i(v.xload0.vsense) from=%.6g to=%.6g" $index \
            [expr {$fall - $window}] [expr {$fall - 5e-9}]] \
            "echo \"code$index \$&code$index\" [expr {$index ? ">>" : ">"}] carry.txt"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

::licta::command::report {
    set codes [lsort -integer -unique [list $::licta::trim::lowest $::licta::trim::highest \
        {*}[join [::licta::trim::carries]]]]
    set circuit [::licta::netlist::text [::licta::command::flat_licta] licta]
    set path [::licta::command::simulate carry [::licta::command::deck "Licta trim carries" $circuit \
        [::licta::carry_bench::body $codes]]]

    set currents {}
    foreach code $codes current [::licta::trim_deck::currents $path code [llength $codes]] {
        dict set currents $code $current
    }
    set dnl [::licta::trim::carry_dnl $currents]
    foreach value $dnl bit [::licta::trim::indices $dnl] {
        puts [format "carry_dnl_bit%d = %.6g" $bit $value]
    }
    puts [format "carry_dnl_lsb = %.6g" [::licta::trim::worst $dnl]]
    puts [format "carry_step_pct = %.6g" [expr {100 * [dict get $currents 0] * [::licta::trim::end_step $currents]}]]
}
