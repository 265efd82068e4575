# ==========================================================================
# distribution.tcl  Leg current distribution under process and mismatch
# ==========================================================================

source [file join [file dirname [info script]] command.tcl]

namespace eval ::licta::distribution {
    namespace export numbers mean sigma extremes spread nice_width histogram \
        pair_sigma read_sample read_blocks spice_options row_limits bias_window \
        log_error fallback gather describe check main
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable legs {leg0 leg1 leg2 leg3}
    variable pairs {01 02 03 12 13 23}
    variable nominal 10e-6
}

# --------------------------------------------------------------------------
# Statistics
# --------------------------------------------------------------------------

proc ::licta::distribution::numbers {values what} {
    if {![llength $values]} {
        error "no $what values"
    }
    foreach value $values {
        if {![::licta::table::is_number $value]} {
            error "$what value '$value' is not a number"
        }
    }
    return $values
}

proc ::licta::distribution::mean {values} {
    numbers $values mean
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation, n - 1 in the denominator
proc ::licta::distribution::sigma {values} {
    numbers $values sigma
    if {[llength $values] < 2} {
        error "sigma needs at least two values"
    }
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# lowest and highest value with the index of each, first one on a tie
proc ::licta::distribution::extremes {values} {
    numbers $values extreme
    set lowest 0
    set highest 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {$value < [lindex $values $lowest]} { set lowest $index }
        if {$value > [lindex $values $highest]} { set highest $index }
    }
    return [dict create lowest [lindex $values $lowest] lowest_at $lowest \
                        highest [lindex $values $highest] highest_at $highest]
}

# mean with its lower and upper 3-sigma ends, and the end further from zero
proc ::licta::distribution::spread {values} {
    set centre [mean $values]
    set deviation [sigma $values]
    set low [expr {$centre - 3.0 * $deviation}]
    set high [expr {$centre + 3.0 * $deviation}]
    return [dict create mean $centre sigma $deviation low $low high $high \
                worst [expr {abs($low) > abs($high) ? $low : $high}]]
}

# --------------------------------------------------------------------------
# Histogram
# --------------------------------------------------------------------------

# the largest 1, 2 or 5 times a power of ten that gives at least count bins
proc ::licta::distribution::nice_width {span count} {
    if {!($span > 0) || $count < 1} {
        error "no spread to bin"
    }
    set raw [expr {double($span) / $count}]
    set decade [expr {10.0 ** floor(log10($raw) + 1e-9)}]
    foreach step {5 2 1} {
        if {$step * $decade <= $raw * (1 + 1e-9)} {
            return [expr {$step * $decade}]
        }
    }
}

# {centre count} a bin; bins hold [edge, edge + width) from a multiple of width
proc ::licta::distribution::histogram {values width} {
    numbers $values histogram
    if {!($width > 0)} {
        error "bin width must be positive"
    }
    set range [extremes $values]

    # a small guard keeps values that sit on an edge in the upper bin
    set origin [expr {floor([dict get $range lowest] / $width + 1e-9) * $width}]
    set last [expr {int(floor(([dict get $range highest] - $origin) / $width + 1e-9))}]
    set counts [lrepeat [expr {$last + 1}] 0]
    foreach value $values {
        set index [expr {int(floor(($value - $origin) / $width + 1e-9))}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    set bins {}
    for {set index 0} {$index <= $last} {incr index} {
        lappend bins [list [expr {$origin + ($index + 0.5) * $width}] [lindex $counts $index]]
    }
    return $bins
}

# --------------------------------------------------------------------------
# Leg pairs
# --------------------------------------------------------------------------

# deltas: one list of six pair differences a sample, pairs 01 02 03 12 13 23.
# Each pair's sigma is taken over the samples, about its own mean, so a fixed
# offset between two legs is not counted as mismatch; the six are pooled in
# quadrature.
proc ::licta::distribution::pair_sigma {deltas} {
    variable pairs
    if {[llength $deltas] < 2} {
        error "pair sigma needs at least two samples"
    }
    set each {}
    for {set pair 0} {$pair < [llength $pairs]} {incr pair} {
        set column {}
        foreach sample $deltas {
            if {[llength $sample] != [llength $pairs]} {
                error "a sample holds [llength $sample] pair differences, not [llength $pairs]"
            }
            lappend column [lindex $sample $pair]
        }
        lappend each [sigma $column]
    }
    set squares 0.0
    foreach value $each { set squares [expr {$squares + $value ** 2}] }
    return [dict create pooled [expr {sqrt($squares / [llength $each])}] each $each]
}

# --------------------------------------------------------------------------
# Input files
# --------------------------------------------------------------------------

# the four leg currents of one sample's table, in A
proc ::licta::distribution::read_sample {path} {
    variable legs
    set table [::licta::figures::read_pairs $path]
    ::licta::figures::require $table $legs
    if {[dict size $table] != [llength $legs]} {
        error "$path holds [lsort [dict keys $table]], not exactly $legs"
    }
    return $table
}

# {header {key raw-value ...}} for each [table] or [[array]] of a TOML file;
# the keys ahead of the first header go under ""
proc ::licta::distribution::read_blocks {path} {
    set blocks {}
    set header ""
    set keys {}
    foreach row [::licta::table::rows $path "configuration"] {
        lassign $row number fields
        set line [string trim [join $fields]]
        if {[string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[?\s*([A-Za-z0-9_.-]+)\s*\]\]?$} $line -> name]} {
            lappend blocks [list $header $keys]
            set header $name
            set keys {}
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key value]} {
            lappend keys $key [string trim $value]
        } else {
            error "$path line $number: '$line' is neither a header nor a key"
        }
    }
    lappend blocks [list $header $keys]
    return $blocks
}

proc ::licta::distribution::quoted {path key value} {
    if {![regexp {^"([^"]*)"$} $value -> text]} {
        error "$path: $key is not a quoted string"
    }
    return $text
}

# the [spice] options of a sign-off configuration
proc ::licta::distribution::spice_options {path} {
    foreach block [read_blocks $path] {
        lassign $block header keys
        if {$header eq "spice" && [dict exists $keys options]} {
            return [quoted $path options [dict get $keys options]]
        }
    }
    error "$path has no \[spice\] options"
}

# min, max and samples of one [[spec]] row
proc ::licta::distribution::row_limits {path name} {
    foreach block [read_blocks $path] {
        lassign $block header keys
        if {$header ne "spec" || ![dict exists $keys name]} { continue }
        if {[quoted $path name [dict get $keys name]] ne $name} { continue }
        set limits [dict create]
        foreach key {min max samples} {
            if {![dict exists $keys $key] || ![::licta::table::is_number [dict get $keys $key]]} {
                error "$path: row $name has no numeric $key"
            }
            dict set limits $key [dict get $keys $key]
        }
        return $limits
    }
    error "$path has no row $name"
}

# transient and averaging window of the bias bench, so that the two agree
proc ::licta::distribution::bias_window {path} {
    set window [dict create]
    foreach row [::licta::table::rows $path "bias bench"] {
        lassign $row number fields
        set line [join $fields]
        if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step stop largest]} {
            dict set window step $step
            dict set window stop $stop
            dict set window largest $largest
        }
        if {[regexp {^meas tran leg0 avg \S+ from=(\S+) to=(\S+)$} $line -> from to]} {
            dict set window from $from
            dict set window to $to
        }
    }
    foreach key {step stop largest from to} {
        if {![dict exists $window $key]} {
            error "$path: no $key for the leg average"
        }
    }
    return $window
}

# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

proc ::licta::distribution::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}

proc ::licta::distribution::require_file {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    return $path
}

# model lines of a process-plus-mismatch sample or of a mismatch-only one
proc ::licta::distribution::models {kind library} {
    set models [file join [kit] models]
    switch -- $kind {
        process {
            # cmim keeps its process-only _stat section; it does not set the
            # leg current in the averaging window
            return [list \
                ".lib $library mos_tt_process_mismatch" \
                ".lib $library res_typ_process_mismatch" \
                ".lib $library hbt_typ_process_mismatch" \
                ".lib [file join $models cornerCAP.lib] cap_typ_stat" \
                ".lib [file join $models cornerDIO.lib] dio_tt" \
                ".include [file join $models sg13g2_bondpad.lib]"]
        }
        mismatch {
            # the sign-off's own sample header, for the mismatch-only reference
            return [list \
                ".lib [file join $models cornerMOSlv.lib] mos_tt_mismatch" \
                ".lib [file join $models cornerMOShv.lib] mos_tt_mismatch" \
                ".lib [file join $models cornerRES.lib] res_typ_mismatch" \
                ".lib [file join $models cornerCAP.lib] cap_typ_mismatch" \
                ".lib [file join $models cornerHBT.lib] hbt_typ_mismatch" \
                ".lib [file join $models cornerDIO.lib] dio_tt" \
                ".include [file join $models sg13g2_bondpad.lib]"]
        }
    }
    error "no model set $kind"
}

proc ::licta::distribution::deck {kind seed library netlist options window} {
    variable root
    variable legs
    set name ${kind}_$seed
    set lines [list "* Licta $kind sample, seed $seed" {*}[models $kind $library] \
        ".option seed=$seed $options" \
        ".temp 27" \
        ".param vdd=3.3" \
        ".include [file join $root benches fixture.spice]" \
        ".include $netlist" \
        [::licta::command::enabled_licta] \
        "" ".control"]
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "pre_osdi [file join [kit] osdi $module.osdi]"
    }

    # ngspice starts two OpenMP threads unless told otherwise
    lappend lines "set num_threads=1"

    set probes {}
    foreach leg $legs { lappend probes "i(v.xload[string index $leg end].vsense)" }
    lappend lines "save [join $probes]" \
        "tran [dict get $window step] [dict get $window stop] 0 [dict get $window largest]"
    foreach leg $legs probe $probes {
        lappend lines "meas tran $leg avg $probe from=[dict get $window from] to=[dict get $window to]"
    }
    set redirect >
    foreach leg $legs {
        lappend lines "echo \"$leg \$&$leg\" $redirect $name.txt"
        set redirect >>
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# --------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------

# ngspice's exit status says little, so the log is scanned as well
proc ::licta::distribution::log_error {path} {
    set fh [open $path r]
    set output [read $fh]
    close $fh
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|no such vector} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# gmin and source stepping both failed and ngspice took the transient op
proc ::licta::distribution::fallback {path} {
    require_file $path "ngspice log"
    set fh [open $path r]
    set output [read $fh]
    close $fh
    return [regexp -line {^\s*Note: Transient op started} $output]
}

proc ::licta::distribution::collect {channel name log} {
    variable running
    variable failures
    append running($name) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set fh [open $log w]
    puts -nonewline $fh $running($name)
    close $fh
    unset running($name)
    if {$failed} {
        lappend failures "$name: ngspice exited with '[lindex [split $message \n] 0]'"
    } elseif {[set line [log_error $log]] ne ""} {
        lappend failures "$name: $line"
    }
    incr ::licta::distribution::finished
}

# every deck in directory, at most jobs at a time; a failed one is an error
proc ::licta::distribution::run_decks {directory names jobs} {
    variable running
    variable failures {}
    variable finished 0
    array unset running
    set queue $names
    while {$finished < [llength $names]} {
        while {[array size running] < $jobs && [llength $queue]} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set here [pwd]
            cd $directory
            set channel [open |[list ngspice -b $name.sp 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            set running($name) ""
            fileevent $channel readable [list ::licta::distribution::collect \
                $channel $name [file join $directory $name.log]]
        }
        vwait ::licta::distribution::finished
    }
    if {[llength $failures]} {
        error "[llength $failures] of [llength $names] samples stopped:\n[join [lsort -dictionary $failures] \n]"
    }
}

# --------------------------------------------------------------------------
# Figures of a set of samples
# --------------------------------------------------------------------------

# per seed: legs in uA, their mean, pair differences in % of nominal, worst pair
proc ::licta::distribution::gather {directory kind count} {
    variable legs
    variable nominal
    set samples {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set table [read_sample [file join $directory ${kind}_$seed.txt]]
        set currents {}
        foreach leg $legs { lappend currents [expr {1e6 * [dict get $table $leg]}] }
        set figures [::licta::figures::leg_pairs $table $nominal]
        set log [file join $directory ${kind}_$seed.log]
        lappend samples [dict create seed $seed legs $currents mean [mean $currents] \
            deltas [dict get $figures deltas] worst [dict get $figures worst] \
            fallback [fallback $log]]
    }
    return $samples
}

proc ::licta::distribution::column {samples key} {
    set values {}
    foreach sample $samples { lappend values [dict get $sample $key] }
    return $values
}

proc ::licta::distribution::describe {samples} {
    set means [column $samples mean]
    set singles {}
    set where {}
    foreach sample $samples {
        foreach current [dict get $sample legs] leg {0 1 2 3} {
            lappend singles $current
            lappend where "[dict get $sample seed] leg$leg"
        }
    }
    set smallest {}
    foreach sample $samples {
        foreach delta [dict get $sample deltas] {
            if {$smallest eq "" || abs($delta) < $smallest} { set smallest [expr {abs($delta)}] }
        }
    }
    set mean_range [extremes $means]
    set single_range [extremes $singles]
    return [dict create \
        mean_mean    [mean $means] \
        mean_sigma   [sigma $means] \
        mean_low     [dict get $mean_range lowest] \
        mean_low_at  [dict get [lindex $samples [dict get $mean_range lowest_at]] seed] \
        mean_high    [dict get $mean_range highest] \
        mean_high_at [dict get [lindex $samples [dict get $mean_range highest_at]] seed] \
        leg_mean     [mean $singles] \
        leg_sigma    [sigma $singles] \
        leg_low      [dict get $single_range lowest] \
        leg_low_at   [lindex $where [dict get $single_range lowest_at]] \
        leg_high     [dict get $single_range highest] \
        leg_high_at  [lindex $where [dict get $single_range highest_at]] \
        pair         [pair_sigma [column $samples deltas]] \
        worst        [spread [column $samples worst]] \
        smallest     $smallest \
        fallbacks    [tcl::mathop::+ 0 {*}[column $samples fallback]]]
}

proc ::licta::distribution::write_table {path header rows} {
    set fh [open $path.tmp w]
    puts $fh $header
    foreach row $rows { puts $fh [join $row] }
    close $fh
    file rename -force $path.tmp $path
}

proc ::licta::distribution::sample_rows {samples} {
    set rows {}
    foreach sample $samples {
        set row [list [format %4d [dict get $sample seed]]]
        foreach current [dict get $sample legs] { lappend row [format %9.5f $current] }
        lappend row [format %9.5f [dict get $sample mean]]
        lappend rows $row
    }
    return $rows
}

# --------------------------------------------------------------------------
# Summary
# --------------------------------------------------------------------------

proc ::licta::distribution::summary {both alone limits library count reference_count problems} {
    set line {%-44s %12s %14s}
    set lines [list \
        "Licta leg current under process and mismatch" \
        "Extracted licta, 27 C, vdd 3.3 V, tt statistics" \
        "" \
        [format {%-22s %7s  %-10s %s} Run samples seeds models] \
        [format {%-22s %7d  %-10s %s} "process and mismatch" $count "1 to $count" \
            "$library, cmim from cap_typ_stat"] \
        [format {%-22s %7d  %-10s %s} "mismatch only" $reference_count "1 to $reference_count" \
            "kit _mismatch sections, as the sign-off's mismatch bench"] \
        [format {%-31s %d of %d and %d of %d samples} "operating point from tran op" \
            [dict get $both fallbacks] $count [dict get $alone fallbacks] $reference_count] \
        "" \
        [format {%-34s %9s %9s %9s %-12s %9s %-12s} "Leg current (uA)" mean sigma lowest at highest at]]
    foreach {label figures key} [list "mean of four legs" $both mean "single legs" $both leg \
                                      "mean of four legs, mismatch only" $alone mean] {
        set low_at [dict get $figures ${key}_low_at]
        set high_at [dict get $figures ${key}_high_at]
        lappend lines [format {%-34s %9.4f %9.4f %9.4f %-12s %9.4f %-12s} $label \
            [dict get $figures ${key}_mean] [dict get $figures ${key}_sigma] \
            [dict get $figures ${key}_low] "seed $low_at" \
            [dict get $figures ${key}_high] "seed $high_at"]
    }

    set mismatch {}
    set present {}
    foreach figures [list $both $alone] {
        set pooled [dict get $figures pair pooled]
        lappend mismatch [list [expr {3.0 * $pooled}] [expr {3.0 * $pooled / sqrt(2)}] \
            [dict get $figures worst low] [dict get $figures worst high] [dict get $figures worst worst]]
        lappend present [list [expr {0.1 * $pooled}] [expr {0.1 * [dict get $figures smallest]}] \
            [dict get $figures mean_sigma]]
    }

    lappend lines "" [format $line "Leg mismatch (% of 10 uA, 3 sigma)" "both kinds" "mismatch only"]
    foreach label {
        "leg pair difference, six pairs pooled"
        "single leg, pair difference / sqrt 2"
        "worst pair of a sample, mean - 3 sigma"
        "worst pair of a sample, mean + 3 sigma"
        "leg_mismatch, the end further from zero"
    } first [lindex $mismatch 0] second [lindex $mismatch 1] {
        lappend lines [format $line $label [format %.3f $first] [format %.3f $second]]
    }
    lappend lines [format {%-44s %s to %s} "leg_mismatch limit" [dict get $limits min] [dict get $limits max]]

    lappend lines "" [format $line "Variation present" "both kinds" "mismatch only"]
    foreach label {
        "leg pair sigma (uA)"
        "smallest |pair difference| in a sample (uA)"
        "sigma of the mean of four legs (uA)"
    } first [lindex $present 0] second [lindex $present 1] {
        lappend lines [format $line $label [format %.4f $first] [format %.4f $second]]
    }
    lappend lines [format $line "ratio of the sigmas of the mean" \
        [format %.2f [expr {[dict get $both mean_sigma] / [dict get $alone mean_sigma]}]] ""]
    lappend lines [format $line "ratio of the leg pair sigmas" \
        [format %.2f [expr {[dict get $both pair pooled] / [dict get $alone pair pooled]}]] ""]

    lappend lines ""
    if {[llength $problems]} {
        lappend lines "Check failed:" {*}[lmap problem $problems {string cat "  " $problem}]
    } else {
        lappend lines "Check passed: two legs of one sample differ in every sample, and the mean" \
                      "of four legs spreads more than under mismatch alone."
    }
    return [join [lmap text $lines {string trimright $text}] \n]
}

# mismatch is present when no sample has two equal legs and the pair sigma is
# within a factor of 2 of the mismatch-only run; process is present when the
# mean leg spreads at least twice as wide as under mismatch alone
proc ::licta::distribution::check {both alone} {
    set problems {}
    if {!([dict get $both smallest] > 0)} {
        lappend problems "two legs of one sample are equal: no mismatch"
    }
    set pair_ratio [expr {[dict get $both pair pooled] / [dict get $alone pair pooled]}]
    if {$pair_ratio < 0.5 || $pair_ratio > 2.0} {
        lappend problems [format "leg pair sigma is %.2f times the mismatch-only one" $pair_ratio]
    }
    set ratio [expr {[dict get $both mean_sigma] / [dict get $alone mean_sigma]}]
    if {$ratio < 2.0} {
        lappend problems [format "mean leg sigma is only %.2f times the mismatch-only one: no process variation" $ratio]
    }
    return $problems
}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

proc ::licta::distribution::main {arguments} {
    variable root
    set settings [dict create -samples 300 -jobs 2 -reference "" \
        -out [file join $root build distribution] -library "" \
        -netlist [file join $root build pex licta.spice]]
    if {[llength $arguments] % 2} {
        error "usage: tclsh tcl/distribution.tcl ?-samples N? ?-jobs N? ?-reference N? ?-out DIR? ?-library FILE? ?-netlist FILE?"
    }
    foreach {key value} $arguments {
        if {![dict exists $settings $key]} {
            error "unknown option $key"
        }
        dict set settings $key $value
    }
    foreach {key least} {-samples 2 -jobs 1} {
        if {![string is integer -strict [dict get $settings $key]] || [dict get $settings $key] < $least} {
            error "$key must be a whole number of at least $least"
        }
    }
    set out [file normalize [dict get $settings -out]]
    set library [dict get $settings -library]
    if {$library eq ""} { set library [file join $out statistics.lib] }
    set library [require_file [file normalize $library] "statistics library"]
    set netlist [require_file [file normalize [dict get $settings -netlist]] "extracted netlist"]
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        require_file [file join [kit] osdi $module.osdi] "OSDI file"
    }

    set options [spice_options [file join $root signoff licta.toml]]
    set limits [row_limits [file join $root signoff licta.limits.toml] leg_mismatch]
    set window [bias_window [file join $root benches bias.sp]]
    set count [dict get $settings -samples]
    set reference_count [dict get $settings -reference]
    if {$reference_count eq ""} {
        set reference_count [expr {int([dict get $limits samples])}]
    }
    if {![string is integer -strict $reference_count] || $reference_count < 2} {
        error "-reference must be a whole number of at least 2"
    }

    # decks, logs and figures of an earlier run are removed, never reused
    set runs [file join $out runs]
    file delete -force $runs {*}[lmap name {samples.txt reference.txt histogram.txt summary.txt summary.failed.txt} {
        file join $out $name
    }]
    file mkdir $runs
    set names {}
    foreach {kind number} [list process $count mismatch $reference_count] {
        for {set seed 1} {$seed <= $number} {incr seed} {
            set fh [open [file join $runs ${kind}_$seed.sp] w]
            puts $fh [deck $kind $seed $library $netlist $options $window]
            close $fh
            lappend names ${kind}_$seed
        }
    }
    set ::env(OMP_NUM_THREADS) 1
    run_decks $runs $names [dict get $settings -jobs]

    set process [gather $runs process $count]
    set reference [gather $runs mismatch $reference_count]
    set process_figures [describe $process]
    set reference_figures [describe $reference]

    set header "# seed  leg0_ua   leg1_ua   leg2_ua   leg3_ua   mean_ua"
    write_table [file join $out samples.txt] $header [sample_rows $process]
    write_table [file join $out reference.txt] $header [sample_rows $reference]
    set means [column $process mean]
    set range [expr {[dict get $process_figures mean_high] - [dict get $process_figures mean_low]}]
    set rows {}
    foreach bin [histogram $means [nice_width $range 20]] {
        lappend rows [list [format %9.4f [lindex $bin 0]] [format %4d [lindex $bin 1]]]
    }
    write_table [file join $out histogram.txt] "# centre_ua count  (mean of four legs, $count samples)" $rows

    set problems [check $process_figures $reference_figures]
    set shown $library
    if {[string first $root/ $library] == 0} {
        set shown [string range $library [string length $root/] end]
    }
    set text [summary $process_figures $reference_figures $limits $shown $count $reference_count $problems]

    # summary.txt is the make target, so a failed check leaves it absent
    set fh [open [file join $out summary.txt.tmp] w]
    puts $fh $text
    close $fh
    puts $text
    if {[llength $problems]} {
        file rename -force [file join $out summary.txt.tmp] [file join $out summary.failed.txt]
        error "variation check failed"
    }
    file rename -force [file join $out summary.txt.tmp] [file join $out summary.txt]
}

if {[info script] eq $::argv0} {
    if {[catch {::licta::distribution::main $argv} message]} {
        puts stderr "distribution: $message"
        exit 1
    }
}
