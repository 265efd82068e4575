# ==========================================================================
# bench_post.tcl    Figures of the bias, ramp and drift benches
# ==========================================================================

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] waveform.tcl]

set bench [lindex $argv 0]
set path  [file join $env(SIGNOFF_DIR) $bench.txt]

if {[catch {
    set pairs [::licta::figures::read_pairs $path]
    switch -- $bench {
        bias {
            set figures [::licta::figures::legs $pairs]
            ::licta::figures::require $pairs {supply supply_v node_x0}
            dict set figures idd_core_ua \
                [expr {-1e6 * [dict get $pairs supply] - [dict get $figures legs_ua]}]
            dict set figures vds_leg_v \
                [expr {[dict get $pairs supply_v] - [dict get $pairs node_x0]}]
            set names {ileg_ua ileg_lo_ua ileg_hi_ua idd_core_ua vds_leg_v}
        }
        ramp {
            set figures [::licta::figures::legs $pairs]
            ::licta::figures::require $pairs {dip_start}
            set table [::licta::wave::read_table [file join $env(SIGNOFF_DIR) ramp_wave.txt] \
                {supply ready leg0 leg1 leg2 leg3}]
            set figures [dict merge $figures [::licta::wave::ramp_figures $table \
                {leg0 leg1 leg2 leg3} 5e-6 [dict get $pairs dip_start]]]
            set names {ileg_lo_ua ready_guard_ns ramp_guard_ns dip_guard_ns dip_fall_lag_ns
                       ready_supply_v legs_settled_us}
        }
        drift {
            set figures [::licta::figures::drift $pairs]
            set names {drift_pct drift_worst_c}
        }
        default {
            error "no figures are defined for bench '$bench'"
        }
    }
} message]} {
    puts stderr "bench_post: $message"
    exit 1
}

foreach name $names {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
