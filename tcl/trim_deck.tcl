# ==========================================================================
# trim_deck.tcl     Trim pins, enable edges and leg readings
# ==========================================================================

source [file join [file dirname [info script]] trim.tcl]

# Largest step of the whole circuit's transients. At 50 ns Q1's model
# stopped (timestep too small) in the start-up after an enable edge at tt
# and fast_hot; 10 ns gave the 2 ns run's figures in 80% of its time.
namespace eval ::licta::trim_deck {
    variable step 10n
}

# trim pins through 1 kohm, each code set at offset + its index times slot
proc ::licta::trim_deck::pin_sources {codes slot offset} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set points {0 0}
        set level 0
        foreach code $codes index [::licta::trim::indices $codes] {
            set edge [expr {$offset + $index * $slot}]
            set next [lindex [::licta::trim::bits $code] $bit]
            if {$next != $level} {
                lappend points [format %.6g $edge] "{[expr {$level ? "vdd12" : "0"}]}" \
                    [format %.6g [expr {$edge + 1e-9}]] "{[expr {$next ? "vdd12" : "0"}]}"
                set level $next
            }
        }
        lappend lines "Vtrim$bit p$bit 0 pwl([join $points])" "Rtrim$bit p$bit t$bit 1k"
    }
    return $lines
}

# licta at 3.3 V with its pins t0 to t5 and the leg loads
proc ::licta::trim_deck::whole {enable} {
    return [list \
        "Vdd     vdd   0 3.3" \
        "Vdd12   supply12 0 {vdd12}" \
        "Rdd12   supply12 vdd12 10" \
        "Ven     drive 0 $enable" \
        "Rsource drive en 1k" \
        "Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 t0 t1 t2 t3 t4 t5 licta" \
        ".include [file join $::licta::command::root benches loads.spice]"]
}

# the values that a deck echoed as prefix0, prefix1, ...
proc ::licta::trim_deck::currents {path prefix count} {
    set pairs [::licta::figures::read_pairs $path]
    set currents {}
    for {set index 0} {$index < $count} {incr index} {
        ::licta::figures::require $pairs $prefix$index
        lappend currents [dict get $pairs $prefix$index]
    }
    return $currents
}
