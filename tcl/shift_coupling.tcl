# ==========================================================================
# shift_coupling.tcl  Wiring coupling onto licta_shift's weakly held nodes
# ==========================================================================

namespace eval ::licta::shift_coupling {
    variable supplies {vdd vss vdd12 0}
}

# coupling capacitors of a flat netlist: sorted net pair -> farads
proc ::licta::shift_coupling::read_caps {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path]
    set caps [dict create]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]
                || ![string is double -strict $value]} {
            close $handle
            error "$path line $number is no capacitor: $line"
        }
        set pair [lsort [list $a $b]]
        if {![dict exists $caps $pair]} {
            dict set caps $pair 0.0
        }
        dict set caps $pair [expr {[dict get $caps $pair] + $value}]
    }
    close $handle
    if {[dict size $caps] == 0} {
        error "$path holds no capacitor"
    }
    return $caps
}

# the trim bit a net belongs to, or "" for a net shared by every slice
proc ::licta::shift_coupling::bit {net} {
    if {[regexp {^(?:xshift_[a-z]+|trim|tb)([0-5])$} $net -> k]} {
        return $k
    }
    return ""
}

# {victim aggressor fF} onto every net matching pattern, largest first
proc ::licta::shift_coupling::onto {caps pattern} {
    variable supplies
    set rows {}
    dict for {pair value} $caps {
        foreach {victim aggressor} [list {*}$pair {*}[lreverse $pair]] {
            if {[regexp $pattern $victim] && $aggressor ni $supplies} {
                lappend rows [list $victim $aggressor [expr {$value * 1e15}]]
            }
        }
    }
    return [lsort -real -decreasing -index 2 $rows]
}

# every sb, s and tkb
proc ::licta::shift_coupling::weak {caps} {
    onto $caps {^xshift_(sb|s|tkb)[0-5]$}
}

# the good latch's nodes and the bit 5 NOR's middle node
proc ::licta::shift_coupling::good {caps} {
    onto $caps {^xshift_(mg|mgb|hpg|good|op5)$}
}

# the largest row whose aggressor is a window clock
proc ::licta::shift_coupling::worst_window {rows} {
    foreach row $rows {
        if {[lindex $row 1] in {xshift_w xshift_wb}} {
            return $row
        }
    }
    return {}
}

# {trim trim fF} between different bits, largest first
proc ::licta::shift_coupling::trims {caps} {
    set rows {}
    dict for {pair value} $caps {
        lassign $pair a b
        if {[regexp {^trim[0-5]$} $a] && [regexp {^trim[0-5]$} $b] && $a ne $b} {
            lappend rows [list $a $b [expr {$value * 1e15}]]
        }
    }
    return [lsort -real -decreasing -index 2 $rows]
}

# the largest row whose aggressor is not of the victim's own bit
proc ::licta::shift_coupling::worst_foreign {rows} {
    foreach row $rows {
        lassign $row victim aggressor
        if {[bit $aggressor] ne [bit $victim]} {
            return $row
        }
    }
    return {}
}

if {[info exists argv0] && [file tail $argv0] eq "shift_coupling.tcl"} {
    if {[catch {
        set caps [::licta::shift_coupling::read_caps [lindex $argv 0]]
        set weak [::licta::shift_coupling::weak $caps]
        if {![llength $weak]} {
            error "no coupling onto xshift_sb, xshift_s or xshift_tkb"
        }
        foreach row $weak {
            puts [format "%-12s %-18s %8.4f fF" {*}$row]
        }
        set good [::licta::shift_coupling::good $caps]
        if {![llength $good]} {
            error "no coupling onto the good latch's nodes"
        }
        foreach row $good {
            puts [format "%-12s %-18s %8.4f fF" {*}$row]
        }
        set trims [::licta::shift_coupling::trims $caps]
        foreach row $trims {
            puts [format "%-12s %-18s %8.4f fF" {*}$row]
        }
        set foreign [::licta::shift_coupling::worst_foreign $weak]
        puts [format "weak_worst_fF = %.4f (%s from %s)" [lindex $weak 0 2] {*}[lrange [lindex $weak 0] 0 1]]
        if {[llength $foreign]} {
            puts [format "weak_worst_foreign_fF = %.4f (%s from %s)" [lindex $foreign 2] {*}[lrange $foreign 0 1]]
        } else {
            puts "weak_worst_foreign_fF = 0"
        }
        puts [format "good_worst_fF = %.4f (%s from %s)" [lindex $good 0 2] {*}[lrange [lindex $good 0] 0 1]]
        set window [::licta::shift_coupling::worst_window $good]
        if {[llength $window]} {
            puts [format "good_worst_window_fF = %.4f (%s from %s)" [lindex $window 2] {*}[lrange $window 0 1]]
        } else {
            puts "good_worst_window_fF = 0"
        }
        if {[llength $trims]} {
            puts [format "trim_worst_fF = %.4f (%s, %s)" [lindex $trims 0 2] {*}[lrange [lindex $trims 0] 0 1]]
        } else {
            puts "trim_worst_fF = 0"
        }
    } message]} {
        puts stderr "shift_coupling.tcl: $message"
        exit 1
    }
}
