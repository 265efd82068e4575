# ==========================================================================
# antenna.tcl       Antenna report counts from the kit's deck
# ==========================================================================

namespace eval ::licta::antenna {}

# items of a KLayout report database, by category
proc ::licta::antenna::count {path} {
    if {![file readable $path]} {
        error "antenna report $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {<report-database>.*</report-database>} $text]} {
        error "$path is no report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
        error "$path has no item list"
    }
    set counts [dict create]
    if {[info exists items]} {
        foreach {whole item} [regexp -all -inline {<item>(.*?)</item>} $items] {
            if {![regexp {<category>'?([^<']+)'?</category>} $item -> category]} {
                error "$path holds an item with no category"
            }
            set multiplicity 1
            regexp {<multiplicity>(\d+)</multiplicity>} $item -> multiplicity
            dict incr counts $category $multiplicity
        }
    }
    return $counts
}

if {[info exists argv0] && [file tail $argv0] eq "antenna.tcl"} {
    if {[catch {
        set counts [::licta::antenna::count [lindex $argv 0]]
        set total 0
        dict for {category count} $counts {
            puts [format "%-24s %d" $category $count]
            incr total $count
        }
        puts "antenna_items = $total"
    } message]} {
        puts stderr "antenna.tcl: $message"
        exit 1
    }
}
