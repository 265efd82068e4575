# ==========================================================================
# mismatch_compare.tcl  Mismatch estimate against the Monte Carlo samples
# ==========================================================================

package require math::statistics
package require math::special

source [file join [file dirname [info script]] figures.tcl]

namespace eval ::licta::compare {
    variable pairs {01 02 03 12 13 23}
}

# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

# "name = value" figures of one sample's command log
proc ::licta::compare::figures {path} {
    set figures [dict create]
    foreach row [::licta::table::rows $path "command log"] {
        lassign $row number fields
        if {[llength $fields] == 3 && [lindex $fields 1] eq "="
                && [::licta::table::is_number [lindex $fields 2]]} {
            dict set figures [lindex $fields 0] [lindex $fields 2]
        }
    }
    return $figures
}

# per-sample figures of a run: core arm in uA, legs in A, pairs in %
proc ::licta::compare::samples {run count {corner tt}} {
    variable pairs
    set folder [file join $run spec mismatch]
    if {![file isdirectory $folder]} {
        error "no mismatch samples under $run (expected $folder)"
    }
    set found [glob -nocomplain -tails -directory $folder -type d ${corner}_sample_*]
    if {[llength $found] != $count} {
        error "$folder holds [llength $found] samples, expected $count"
    }
    set samples {}
    for {set index 1} {$index <= $count} {incr index} {
        set sample [file join $folder ${corner}_sample_$index]
        if {![file isdirectory $sample]} {
            error "sample $index is missing from $folder"
        }
        set log [file join $sample command.log]
        if {![file readable $log]} {
            error "sample $index did not finish: no [file tail $log]"
        }
        set figures [figures $log]
        set names [concat core_arm_ua [lmap pair $pairs {string cat leg_delta_ ${pair} _pct}]]
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "sample $index did not finish: no $name in $log"
            }
        }
        set legs [::licta::figures::read_pairs [file join $sample mismatch.txt]]
        ::licta::figures::require $legs {leg0 leg1 leg2 leg3}
        set row [dict create core [dict get $figures core_arm_ua]]
        foreach leg {0 1 2 3} { dict set row leg$leg [dict get $legs leg$leg] }
        foreach pair $pairs { dict set row pair$pair [dict get $figures leg_delta_${pair}_pct] }
        lappend samples $row
    }
    return $samples
}

# key value lines of the estimate; # lines are comments
proc ::licta::compare::estimate {path} {
    variable pairs
    set values [dict create]
    foreach row [::licta::table::rows $path "estimate table"] {
        lassign $row number fields
        if {[string index [lindex $fields 0] 0] eq "#"} { continue }
        if {[llength $fields] != 2 || ![::licta::table::is_number [lindex $fields 1]]} {
            error "$path line $number: '$fields' is not a key and a number"
        }
        dict set values {*}$fields
    }
    ::licta::figures::require $values [concat core_pct leg0_pct leg1_pct leg2_pct leg3_pct \
        [lmap pair $pairs {string cat pair ${pair} _pct}]]
    return $values
}

# --------------------------------------------------------------------------
# Statistics
# --------------------------------------------------------------------------

# mean and sample standard deviation (n - 1)
proc ::licta::compare::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two samples or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# band of s / sigma for $count samples at +-2 sigma of a normal figure:
# (n - 1) s^2 / sigma^2 follows chi-square with n - 1 degrees of freedom,
# whose quantiles are found by bisection on its distribution function
proc ::licta::compare::band {count} {
    if {$count < 2} {
        error "a sampling band needs two samples or more, got $count"
    }
    set freedom [expr {$count - 1}]
    set tail [expr {0.5 * [::math::special::erfc [expr {2.0 / sqrt(2.0)}]]}]
    set limits {}
    foreach probability [list $tail [expr {1.0 - $tail}]] {
        set low 0.0
        set high [expr {$freedom + 20.0 * sqrt(2.0 * $freedom) + 20.0}]
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[::math::statistics::cdf-chisquare $freedom $middle] < $probability} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend limits [expr {sqrt(0.5 * ($low + $high) / $freedom)}]
    }
    return $limits
}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

proc ::licta::compare::rows {samples estimate} {
    variable pairs
    set rows {}
    lassign [spread [lmap row $samples {dict get $row core}]] mean sigma
    lappend rows [list "core arm (R1)" [dict get $estimate core_pct] [expr {100.0 * $sigma / $mean}]]
    foreach pair $pairs {
        lassign [spread [lmap row $samples {dict get $row pair$pair}]] mean sigma
        lappend rows [list "leg pair $pair" [dict get $estimate pair${pair}_pct] $sigma]
    }
    foreach leg {0 1 2 3} {
        lassign [spread [lmap row $samples {dict get $row leg$leg}]] mean sigma
        lappend rows [list "leg $leg alone" [dict get $estimate leg${leg}_pct] [expr {100.0 * $sigma / abs($mean)}]]
    }
    return $rows
}

proc ::licta::compare::table {run estimate_path count rows} {
    lassign [band $count] low high
    set lines [list "Generated by tcl/mismatch_compare.tcl from $run and $estimate_path." ""]
    lappend lines "Licta mismatch at tt, 27 C, 3.3 V: hand estimate against $count Monte Carlo samples."
    lappend lines [format "A %d-sample sigma lies within %.4f to %.4f of the true sigma at +-2 sigma\
        (chi distribution, %d degrees of freedom)." $count $low $high [expr {$count - 1}]]
    lappend lines "Core arm and single legs are in % of their own mean, leg pairs in % of 10 uA." ""
    lappend lines [format "%-14s %12s %15s %8s  %s" figure estimate_pct monte_carlo_pct ratio "2-sigma band"]
    foreach row $rows {
        lassign $row name estimate measured
        if {$estimate <= 0} {
            error "the estimate for $name is not positive"
        }
        set ratio [expr {$measured / $estimate}]
        set verdict [expr {$ratio >= $low && $ratio <= $high ? "within" : "outside"}]
        lappend lines [format "%-14s %12.4f %15.4f %8.4f  %s" $name $estimate $measured $ratio $verdict]
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh tcl/mismatch_compare.tcl RUN ESTIMATE ?SAMPLES?"
        exit 1
    }
    lassign $argv run estimate_path count
    if {$count eq ""} { set count 200 }
    if {[catch {
        set samples [::licta::compare::samples $run $count]
        set estimate [::licta::compare::estimate $estimate_path]
        puts [::licta::compare::table $run $estimate_path $count \
            [::licta::compare::rows $samples $estimate]]
    } message]} {
        puts stderr "mismatch_compare: $message"
        exit 1
    }
}
