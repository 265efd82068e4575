# ==========================================================================
# steps.tcl         Bench figures at committed and 2 ns largest steps
# ==========================================================================

source [file join [file dirname [info script]] table.tcl]

namespace eval ::licta::steps {
    namespace export force tolerance judge figures read_points
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable forced 2n
}

# --------------------------------------------------------------------------
# Forced steps
# --------------------------------------------------------------------------

# every tran line of a deck with its largest step replaced; a tran line that
# gives none fails, because it already steps at its print step
proc ::licta::steps::force {text step} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^(\s*\.?tran)\s+(.*)$} $line -> keyword arguments]} {
            # a braced expression may hold spaces
            set words [regexp -all -inline {(?:\{[^\{\}]*\}|[^\s\{])+} $arguments]
            set uic {}
            if {[string equal -nocase [lindex $words end] uic]} {
                set uic " uic"
                set words [lrange $words 0 end-1]
            }
            if {[llength $words] != 4} {
                error "line $number: '[string trim $line]' gives no largest step"
            }
            set line "$keyword [join [lrange $words 0 2]] $step$uic"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# a configuration whose benches run at the forced step: deck copies under
# $folder, and command benches told through LICTA_LARGEST_STEP
proc ::licta::steps::force_config {config folder step} {
    variable root
    set decks [file join $folder decks]
    file mkdir $decks
    set lines {}
    foreach line [split [::licta::table::slurp $config configuration] \n] {
        if {[regexp {^(\s*deck\s*=\s*)"([^"]+)"(.*)$} $line -> head deck tail]} {
            set copy [file join $decks [file tail $deck]]
            set fh [open $copy w]
            puts -nonewline $fh [force [::licta::table::slurp [file join $root $deck] deck] $step]
            close $fh
            set line "$head\"$copy\"$tail"
        } elseif {[regexp {^(\s*command\s*=\s*)"(.*)$} $line -> head tail]} {
            set line "$head\"LICTA_LARGEST_STEP=$step $tail"
        }
        lappend lines $line
    }
    set path [file join $folder [file tail $config]]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# --------------------------------------------------------------------------
# Tolerances
# --------------------------------------------------------------------------

# {kind amount unit} from the figure's unit suffix; a current is relative
proc ::licta::steps::tolerance {figure} {
    set units {
        _ua  {relative 0.1 %}
        _na  {relative 0.1 %}
        _pct {absolute 0.01 points}
        _us  {absolute 0.001 us}
        _ns  {absolute 1 ns}
        _v   {absolute 0.001 V}
        _mv  {absolute 1 mV}
        _lsb {absolute 0.01 step}
    }
    dict for {suffix rule} $units {
        if {[string match *$suffix $figure]} {
            return $rule
        }
    }
    error "figure $figure has no unit suffix with a step tolerance"
}

# {difference tolerance verdict}; the difference of a current is in percent
proc ::licta::steps::judge {figure committed forced} {
    lassign [tolerance $figure] kind amount unit
    foreach value [list $committed $forced] {
        if {![::licta::table::is_number $value]} {
            return [list - "$amount $unit" MISSING]
        }
    }
    if {$kind eq "relative"} {
        if {$committed == 0} {
            error "figure $figure is zero, so it has no relative difference"
        }
        set difference [expr {100.0 * ($forced / double($committed) - 1)}]
    } else {
        set difference [expr {double($forced) - $committed}]
    }
    set verdict [expr {abs($difference) <= $amount ? "ok" : "MISS"}]
    return [list [format "%+.4g %s" $difference $unit] "$amount $unit" $verdict]
}

# --------------------------------------------------------------------------
# Figures of a signoff sim
# --------------------------------------------------------------------------

# the wanted figures of each run, by its point, from the lines in which
# signoff sim prints what it took from a bench ("bias tt temp=-40: a=1, b=2");
# a garbled field, or a wanted figure given twice or as a range, fails
proc ::licta::steps::figures {path bench names} {
    set found [dict create]
    set seen {}
    foreach line [split [::licta::table::slurp $path "signoff sim output"] \n] {
        if {![regexp "^[string map {. \\.} $bench] (\[^:\]+): (.*)$" $line -> where fields]} { continue }
        if {$where in $seen} {
            error "$path: run $where printed twice"
        }
        lappend seen $where
        foreach field [split $fields ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(.+?)\s*$} $field -> name value]} {
                error "$path: '[string trim $field]' in run $where is not a figure"
            }
            if {$name ni $names} { continue }
            if {[dict exists $found $where $name]} {
                error "$path: $name given twice in run $where"
            }

            # the samples' summary counts as three runs: least, greatest, sigma
            if {[::licta::table::is_number $value]} {
                dict set found $where $name $value
            } elseif {[string match "* mismatch" $where]
                      && [regexp {^(\S+?)\.\.(\S+)\(sigma (\S+)\)$} $value -> least greatest sigma]
                      && [::licta::table::is_number $least] && [::licta::table::is_number $greatest]
                      && [::licta::table::is_number $sigma]} {
                dict set found "$where least" $name $least
                dict set found "$where greatest" $name $greatest
                dict set found "$where sigma" $name $sigma
            } else {
                error "$path: $name in run $where is '$value', not one number"
            }
        }
    }
    return $found
}

# --------------------------------------------------------------------------
# Points table
# --------------------------------------------------------------------------

# one dict a line: bench, corner, settings (NAME=VALUE words) and figures
proc ::licta::steps::read_points {path} {
    set points {}
    foreach row [::licta::table::rows $path "steps table"] {
        lassign $row number fields
        if {[string index [lindex $fields 0] 0] eq "#"} { continue }
        set settings {}
        set names {}
        foreach word [lrange $fields 2 end] {
            if {[regexp {^([a-z][a-z0-9_]*)=([^=,\s]+)$} $word -> key value]} {
                if {[llength $names]} {
                    error "$path line $number: setting $word after a figure"
                }
                lappend settings $key $value
            } elseif {[regexp {^[a-z][a-z0-9_]*$} $word]} {
                tolerance $word
                lappend names $word
            } else {
                error "$path line $number: '$word' is neither a setting nor a figure"
            }
        }
        if {[llength $fields] < 3 || ![llength $names]} {
            error "$path line $number: a bench, a corner and at least one figure are needed"
        }
        lappend points [dict create bench [lindex $fields 0] corner [lindex $fields 1] \
            settings $settings figures $names line $number]
    }
    if {![llength $points]} {
        error "$path lists no point"
    }
    return $points
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

proc ::licta::steps::arguments {config point out} {
    set words [list signoff sim $config [dict get $point bench] \
        --corner [dict get $point corner] -j 1 --out $out]
    set samples 0
    foreach {key value} [dict get $point settings] {
        if {$key eq "samples"} {
            set samples $value
        } else {
            lappend words --at $key=$value
        }
    }
    lappend words --samples $samples
    return $words
}

# jobs two at a time, each timed; a job is {out words}
proc ::licta::steps::run_all {jobs width} {
    variable running 0
    variable finished 0
    set queue $jobs
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $width} {
            set queue [lassign $queue job]
            lassign $job out words
            file delete -force $out $out.log $out.time
            file mkdir [file dirname $out]
            set timing $out.time
            set channel [open |[list /usr/bin/time -f "%U %S" -o $timing {*}$words 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::licta::steps::drain $channel $out.log]
            incr running
        }
        vwait ::licta::steps::finished
    }
}

proc ::licta::steps::drain {channel log} {
    variable running
    set fh [open $log a]
    puts -nonewline $fh [read $channel]
    close $fh
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr running -1
        incr ::licta::steps::finished
    }
}

# user plus system time of a run; time's last line, after any exit note
proc ::licta::steps::seconds {path} {
    if {[catch {lassign [lindex [split [string trim [::licta::table::slurp $path timing]] \n] end] user system}] ||
            ![::licta::table::is_number $user] || ![::licta::table::is_number $system]} {
        return -
    }
    return [format %.0f [expr {$user + $system}]]
}

proc ::licta::steps::main {arguments} {
    variable forced
    if {[llength $arguments] < 3} {
        error "usage: steps.tcl CONFIG TABLE OUT \[-jobs N\] \[-report\] \[-side committed|forced\] \[BENCH ...\]"
    }
    set arguments [lassign $arguments config table out]
    set width 2
    set simulate 1
    set sides {committed forced}
    while {[string index [lindex $arguments 0] 0] eq "-"} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -jobs {
                set arguments [lassign $arguments width]
                if {![string is integer -strict $width] || $width < 1} {
                    error "-jobs takes a count of runs, not '$width'"
                }
            }
            -report { set simulate 0 }
            -side {
                set arguments [lassign $arguments sides]
                if {$sides ni {committed forced}} {
                    error "-side takes committed or forced, not '$sides'"
                }
            }
            default { error "unknown option $option" }
        }
    }
    set points [read_points $table]
    if {[llength $arguments]} {
        set chosen {}
        foreach point $points {
            if {[dict get $point bench] in $arguments} { lappend chosen $point }
        }
        set points $chosen
    }
    # -report tables the runs already in OUT and -side reruns one side, for a
    # check run in parts
    if {$simulate} {
        file mkdir $out
        set forced_config [force_config $config [file join $out forced] $forced]
        set jobs {}
        foreach point $points {
            set name [format "line%03d_%s" [dict get $point line] [dict get $point bench]]
            foreach side {committed forced} side_config [list $config $forced_config] {
                if {$side ni $sides} { continue }
                set folder [file join $out $side $name]
                lappend jobs [list $folder [arguments $side_config $point $folder]]
            }
        }
        run_all $jobs $width
    }

    set rows [list [list bench point figure committed "$forced step" difference tolerance verdict]]
    set times [list [list bench point "committed s" "$forced step s"]]
    set misses 0
    set problems {}
    foreach point $points {
        set name [format "line%03d_%s" [dict get $point line] [dict get $point bench]]
        foreach side {committed stepped} folder {committed forced} {
            if {[catch {figures [file join $out $folder $name].log [dict get $point bench] [dict get $point figures]} $side]} {
                lappend problems [set $side]
                set $side {}
            }
        }
        set where [join [concat [dict get $point corner] [lmap {key value} [dict get $point settings] {string cat $key=$value}]]]
        lappend times [list [dict get $point bench] $where \
            [seconds [file join $out committed $name].time] [seconds [file join $out forced $name].time]]
        set runs [lsort -unique [concat [dict keys $committed] [dict keys $stepped]]]
        if {![llength $runs]} {
            set runs [list $where]
        }
        foreach run $runs {
            foreach figure [dict get $point figures] {
                set a [expr {[dict exists $committed $run $figure] ? [dict get $committed $run $figure] : "-"}]
                set b [expr {[dict exists $stepped $run $figure] ? [dict get $stepped $run $figure] : "-"}]
                lassign [judge $figure $a $b] difference tolerance verdict
                if {$verdict ne "ok"} { incr misses }
                lappend rows [list [dict get $point bench] $run $figure $a $b $difference $tolerance $verdict]
            }
        }
    }
    puts [columns $rows]
    puts ""
    puts [columns $times]
    puts ""
    foreach problem $problems { puts "steps: $problem" }
    puts [expr {$misses ? "steps: $misses figures missed or missing" : "steps: every figure within its tolerance"}]
    return [expr {$misses > 0 || [llength $problems] > 0}]
}

# left-aligned columns
proc ::licta::steps::columns {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach cell $row {
            set width [string length $cell]
            if {$index >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $index]} {
                lset widths $index $width
            }
            incr index
        }
    }
    set lines {}
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths { lappend cells [format "%-*s" $width $cell] }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::licta::steps::main $::argv} status]} {
        puts stderr "steps: $status"
        exit 1
    }
    exit $status
}
