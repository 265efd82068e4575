# ==========================================================================
# distribution.test Statistics and inputs of the distribution run
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl distribution.tcl]
source [file join $root tcl stat_library.tcl]
set cases [file join $root tests cases distribution]

proc g {values} {
    return [lmap value $values {format %.5g $value}]
}

# --------------------------------------------------------------------------
# Mean, sigma and extremes
# --------------------------------------------------------------------------

# population sigma of this set is 2, the sample sigma sqrt(32/7)
test distribution-1.1 {mean and sample sigma of a known set} -body {
    set values {2 4 4 4 5 5 7 9}
    g [list [::licta::distribution::mean $values] [::licta::distribution::sigma $values]]
} -result {5 2.1381}

test distribution-1.2 {sigma of one value fails} -body {
    ::licta::distribution::sigma {9.8}
} -returnCodes error -result {sigma needs at least two values}

test distribution-1.3 {a value that is no number fails} -body {
    list [catch {::licta::distribution::mean {9.8 nan 10.1}} one] $one \
         [catch {::licta::distribution::sigma {9.8 0x10}} two] $two \
         [catch {::licta::distribution::mean {}} three] $three
} -result {1 {mean value 'nan' is not a number} 1 {sigma value '0x10' is not a number} 1 {no mean values}}

test distribution-1.4 {lowest and highest with their places, in both orders} -body {
    set forward  [::licta::distribution::extremes {9.5 10.2 10.9 8.7}]
    set backward [::licta::distribution::extremes {8.7 10.9 10.2 9.5}]
    list [dict get $forward lowest] [dict get $forward lowest_at] \
         [dict get $forward highest] [dict get $forward highest_at] \
         [dict get $backward lowest] [dict get $backward lowest_at] \
         [dict get $backward highest] [dict get $backward highest_at]
} -result {8.7 3 10.9 2 8.7 0 10.9 1}

test distribution-1.5 {3-sigma ends, the one further from zero taken on either side} -body {
    set up   [::licta::distribution::spread {0 1 2}]
    set down [::licta::distribution::spread {0 -1 -2}]
    g [list [dict get $up low] [dict get $up high] [dict get $up worst] \
            [dict get $down low] [dict get $down high] [dict get $down worst]]
} -result {-2 4 4 -4 2 -4}

# --------------------------------------------------------------------------
# Histogram
# --------------------------------------------------------------------------

test distribution-2.1 {bin widths of 1, 2 or 5 times a power of ten, never too few bins} -body {
    g [list [::licta::distribution::nice_width 4.34 20] [::licta::distribution::nice_width 1.0 10] \
            [::licta::distribution::nice_width 3.0 10] [::licta::distribution::nice_width 70 10] \
            [::licta::distribution::nice_width 0.0999 1]]
} -result {0.2 0.1 0.2 5 0.05}

test distribution-2.2 {counts and centres, a value on an edge in the upper bin} -body {
    set bins [::licta::distribution::histogram {1.0 1.1 1.25 1.3 1.5 2.0 1.9} 0.5]
    lmap bin $bins {list [format %.4g [lindex $bin 0]] [lindex $bin 1]}
} -result {{1.25 4} {1.75 2} {2.25 1}}

test distribution-2.3 {bins below zero and an empty bin between} -body {
    set bins [::licta::distribution::histogram {-0.3 1.2 -0.4} 0.5]
    lmap bin $bins {list [format %.4g [lindex $bin 0]] [lindex $bin 1]}
} -result {{-0.25 2} {0.25 0} {0.75 0} {1.25 1}}

test distribution-2.4 {no spread or no width fails} -body {
    list [catch {::licta::distribution::nice_width 0 20} one] $one \
         [catch {::licta::distribution::histogram {1 2} 0} two] $two
} -result {1 {no spread to bin} 1 {bin width must be positive}}

# --------------------------------------------------------------------------
# Leg pairs
# --------------------------------------------------------------------------

# only pair 01 moves: its sigma is 1, the pooled one sqrt(1/6); the population
# form would give 0.3333
test distribution-3.1 {pooled pair sigma, a fixed offset not counted} -body {
    set deltas {{1 5 0 0 0 0} {-1 5 0 0 0 0} {0 5 0 0 0 0}}
    set result [::licta::distribution::pair_sigma $deltas]
    list [g [dict get $result pooled]] [g [dict get $result each]]
} -result {0.40825 {1 0 0 0 0 0}}

test distribution-3.2 {a sample without six pair differences fails} -body {
    ::licta::distribution::pair_sigma {{1 0 0 0 0 0} {1 0 0 0 0}}
} -returnCodes error -result {a sample holds 5 pair differences, not 6}

test distribution-3.3 {pair sigma of one sample fails} -body {
    ::licta::distribution::pair_sigma {{1 0 0 0 0 0}}
} -returnCodes error -result {pair sigma needs at least two samples}

# --------------------------------------------------------------------------
# Per-sample tables
# --------------------------------------------------------------------------

test distribution-4.1 {two samples: legs, mean and worst pair} -body {
    set samples [::licta::distribution::gather [file join $cases runs] process 2]
    lmap sample $samples {
        list [dict get $sample seed] [g [dict get $sample legs]] [g [dict get $sample mean]] \
             [g [dict get $sample deltas]] [g [dict get $sample worst]]
    }
} -result {{1 {10 10.2 9.9 10} 10.025 {-2 1 0 3 2 -1} 3} {2 {9 9 9.1 8.8} 8.975 {0 -1 2 -1 2 3} 3}}

# pair columns 01 02 03 12 13 23 hold sums of squares 2 2 2 8 0 8
test distribution-4.2 {figures of two samples, extremes with seed and leg} -body {
    set f [::licta::distribution::describe [::licta::distribution::gather [file join $cases runs] process 2]]
    list [g [list [dict get $f mean_mean] [dict get $f mean_low] [dict get $f mean_high]]] \
         [dict get $f mean_low_at] [dict get $f mean_high_at] \
         [g [list [dict get $f leg_low] [dict get $f leg_high]]] \
         [dict get $f leg_low_at] [dict get $f leg_high_at] \
         [g [dict get $f pair pooled]] [g [dict get $f smallest]] [dict get $f fallbacks]
} -result {{9.5 8.975 10.025} 2 1 {8.8 10.2} {2 leg3} {1 leg1} 1.9149 0 1}

test distribution-4.3 {a missing sample table fails} -body {
    ::licta::distribution::gather [file join $cases runs] process 3
} -returnCodes error -match glob -result {*process_3.txt is missing}

test distribution-4.4 {a garbled, unset, short, long or empty table fails} -body {
    lmap name {sample_garbled sample_unset sample_missing_leg sample_extra sample_empty} {
        list [catch {::licta::distribution::read_sample [file join $cases $name.txt]} message] \
             [regsub {^.*/} $message {}]
    }
} -result {{1 {sample_garbled.txt line 3: 'leg2 1.1E-05x' is not a key and a number}} {1 {sample_unset.txt line 3: 'leg2 {$&leg2}' is not a key and a number}} {1 {no value for leg3}} {1 {sample_extra.txt holds arm leg0 leg1 leg2 leg3, not exactly leg0 leg1 leg2 leg3}} {1 {sample_empty.txt holds no figures}}}

test distribution-4.5 {two equal legs or no process spread fail the check} -body {
    set process   [dict create smallest 0 pair [dict create pooled 1.0] mean_sigma 0.1]
    set reference [dict create pair [dict create pooled 1.0] mean_sigma 0.09]
    ::licta::distribution::check $process $reference
} -result {{two legs of one sample are equal: no mismatch} {mean leg sigma is only 1.11 times the mismatch-only one: no process variation}}

test distribution-4.6 {a pair sigma far from the mismatch-only one fails the check} -body {
    set process   [dict create smallest 0.01 pair [dict create pooled 0.4] mean_sigma 0.9]
    set reference [dict create pair [dict create pooled 1.0] mean_sigma 0.09]
    ::licta::distribution::check $process $reference
} -result {{leg pair sigma is 0.40 times the mismatch-only one}}

# --------------------------------------------------------------------------
# Logs, configuration and bench
# --------------------------------------------------------------------------

test distribution-5.1 {error lines in a log are found, warnings are not} -body {
    list [::licta::distribution::log_error [file join $cases clean.log]] \
         [::licta::distribution::log_error [file join $cases failed.log]] \
         [::licta::distribution::log_error [file join $cases stopped.log]]
} -result {{} {Error: measure  leg2  AVG : no such vector.} {doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node xcore_qb}}

test distribution-5.2 {limits of one row and the solver options} -body {
    list [::licta::distribution::row_limits [file join $cases limits.toml] leg_mismatch] \
         [::licta::distribution::spice_options [file join $cases config.toml]]
} -result {{min -3 max 3 samples 40} {method=gear reltol=1e-4}}

test distribution-5.3 {a missing row, key, table or garbled line fails} -body {
    lmap call [list \
        [list row_limits [file join $cases limits.toml] leg_drift] \
        [list row_limits [file join $cases limits_no_samples.toml] leg_mismatch] \
        [list spice_options [file join $cases config_no_spice.toml]] \
        [list spice_options [file join $cases config_garbled.toml]]] {
        set command ::licta::distribution::[lindex $call 0]
        list [catch {$command {*}[lrange $call 1 end]} message] [regsub {^.*/} $message {}]
    }
} -result {{1 {limits.toml has no row leg_drift}} {1 {limits_no_samples.toml: row leg_mismatch has no numeric samples}} {1 {config_no_spice.toml has no [spice] options}} {1 {config_garbled.toml line 2: 'options "method=gear"' is neither a header nor a key}}}

test distribution-5.4 {transient and averaging window of the bias bench} -body {
    ::licta::distribution::bias_window [file join $cases bias.sp]
} -result {step 2n stop 6u largest 10n from 5.4u to 5.9u}

test distribution-5.5 {a bias bench without the leg average fails} -body {
    ::licta::distribution::bias_window [file join $cases bias_no_window.sp]
} -returnCodes error -match glob -result {*no from for the leg average}

test distribution-5.7 {a bias transient without its largest step fails} -body {
    ::licta::distribution::bias_window [file join $cases bias_no_largest.sp]
} -returnCodes error -match glob -result {*no step for the leg average}

test distribution-5.6 {a transient-op fallback is found, and a missing log fails} -body {
    list [::licta::distribution::fallback [file join $cases runs process_1.log]] \
         [::licta::distribution::fallback [file join $cases runs process_2.log]] \
         [catch {::licta::distribution::fallback [file join $cases runs process_3.log]} message] \
         [regsub {^.*/} $message {}]
} -result {0 1 1 {process_3.log is missing}}

# --------------------------------------------------------------------------
# Statistics library
# --------------------------------------------------------------------------

test distribution-6.1 {stat section with the mismatch models in place of its own} -body {
    ::licta::stat_library::merge [file join $cases kit] cornerRES.lib res_typ_stat res_typ_mismatch \
        {resistors_stat.lib} {resistors_mod.lib} {resistors_mod_mismatch.lib}
} -result [list {.param rsh_a_norm = 100} \
    ".include [file join $cases kit resistors_stat.lib]" \
    ".include [file join $cases kit resistors_mod_mismatch.lib]"]

test distribution-6.2 {a missing or unclosed section fails} -body {
    set kit [file join $cases kit]
    list [catch {::licta::stat_library::section [file join $kit cornerRES.lib] res_wcs_stat} one] \
         [regsub {^.*/} $one {}] \
         [catch {::licta::stat_library::section [file join $kit cornerRES.lib] res_unclosed} two] \
         [regsub {^.*/} $two {}]
} -result {1 {cornerRES.lib: no section res_wcs_stat} 1 {cornerRES.lib: section res_unclosed has no .ENDL}}

test distribution-6.3 {an include the library does not expect fails} -body {
    ::licta::stat_library::merge [file join $cases kit] cornerHBT.lib hbt_typ_stat hbt_typ_mismatch \
        {sg13g2_hbt_stat.lib} {sg13g2_hbt_mod.lib} {sg13g2_hbt_mod_mismatch.lib}
} -returnCodes error -result {cornerHBT.lib hbt_typ_stat includes {sg13g2_hbt_stat.lib sg13g2_hbt_extra.lib sg13g2_hbt_mod.lib}, expected {sg13g2_hbt_stat.lib sg13g2_hbt_mod.lib}}

test distribution-6.4 {a mismatch model file missing from the kit fails} -body {
    ::licta::stat_library::merge [file join $cases kit] cornerCAP.lib cap_typ_stat cap_typ_mismatch \
        {capacitors_stat.lib} {capacitors_mod.lib} {capacitors_mod_mismatch.lib}
} -returnCodes error -match glob -result {kit file */capacitors_mod_mismatch.lib is missing}

cleanupTests
