# ==========================================================================
# wide_space.test   Space beside wide metal lines, on small drawn cases
# ==========================================================================

package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wide_space]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build tests wide_space]
file mkdir $scratch

# the check on a layout: its exit status and its count per rule (non-zero)
proc wide_space {layout cell} {
    global root python
    set status 0
    if {[catch {exec $python [file join $root layout wide_space.py] $layout $cell 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
    }
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^(M[1-5]\.[ef])\s+\S+\s+(\d+)} $line -> rule count] && $count > 0} {
            lappend counts $rule $count
        }
    }
    regexp {wide_space_items = (\d+)} $output -> total
    if {$status == 2} {
        return [list 2 $output]
    }
    return [list $status $counts $total]
}

# a case file drawn as a GDS, then checked
proc wide_case {name} {
    global root python cases scratch
    set gds [file join $scratch $name.gds]
    exec $python [file join $root tests boxes_gds.py] [file join $cases $name.txt] $gds
    wide_space $gds case
}

test wide_space-1.1 {two wide lines 0.20 um apart break M1.e} -body {
    wide_case m1_close
} -result {1 {M1.e 1} 1}

test wide_space-1.2 {the same lines at 0.22 um pass} -body {
    wide_case m1_at_rule
} -result {0 {} 0}

test wide_space-1.3 {the same lines at 0.21 um break M1.e} -body {
    wide_case m1_under
} -result {1 {M1.e 1} 1}

test wide_space-1.4 {lines 0.30 um wide are not wide} -body {
    wide_case m1_narrow
} -result {0 {} 0}

test wide_space-1.5 {a wide line below a narrow one breaks M1.e} -body {
    wide_case m1_wide_below
} -result {1 {M1.e 1} 1}

test wide_space-1.6 {a wide line above a narrow one breaks M1.e} -body {
    wide_case m1_wide_above
} -result {1 {M1.e 1} 1}

test wide_space-1.7 {a run of 1.0 um side by side passes} -body {
    wide_case m1_run_at_rule
} -result {0 {} 0}

test wide_space-1.8 {a run of 1.2 um side by side breaks M1.e} -body {
    wide_case m1_run_over
} -result {1 {M1.e 1} 1}

test wide_space-1.9 {Metal2 lines 0.23 um apart break M2.e} -body {
    wide_case m2_close
} -result {1 {M2.e 1} 1}

test wide_space-1.10 {Metal2 lines 0.24 um apart pass} -body {
    wide_case m2_at_rule
} -result {0 {} 0}

test wide_space-1.11 {Metal5 lines 0.23 um apart break M5.e} -body {
    wide_case m5_close
} -result {1 {M5.e 1} 1}

test wide_space-1.12 {a sheet 0.5 um beside a line breaks M1.f} -body {
    wide_case m1_sheet
} -result {1 {M1.f 1} 1}

test wide_space-1.13 {lines on two metals are not checked against each other} -body {
    wide_case layers_apart
} -result {0 {} 0}

test wide_space-2.1 {a missing layout can't be checked} -body {
    wide_space [file join $cases no_such.gds] case
} -match glob -result {2 {*no layout*}}

test wide_space-2.2 {a garbled layout can't be checked} -body {
    wide_space [file join $cases garbled.gds.txt] case
} -match glob -result {2 {*can't read*}}

test wide_space-2.3 {a cell not in the layout can't be checked} -body {
    wide_case m1_at_rule
    wide_space [file join $scratch m1_at_rule.gds] licta
} -match glob -result {2 {*has no cell licta*}}

test wide_space-2.4 {without the kit's rule table nothing is checked} -body {
    wide_case m1_at_rule
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
    try {
        wide_space [file join $scratch m1_at_rule.gds] case
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result {2 {*can't read the kit's rule table*}}

cleanupTests
