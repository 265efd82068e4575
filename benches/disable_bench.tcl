# ==========================================================================
# disable_bench.tcl  Node peaks and leg pulse on the disable edge
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]

namespace eval ::licta::disable_bench {}

proc ::licta::disable_bench::indices {items} {
    set indices {}
    for {set index 0} {$index < [llength $items]} {incr index} { lappend indices $index }
    return $indices
}

# every net inside the flat licta, less its ports
proc ::licta::disable_bench::inner_nets {flat} {
    set nets {}
    foreach device [::licta::netlist::devices $flat] {
        foreach net [lindex $device 1] {
            if {$net ni [dict get $flat ports] && $net ni $nets && ![string is double -strict $net]} {
                lappend nets $net
            }
        }
    }
    if {![llength $nets]} {
        error "the flat licta holds no inner net"
    }
    return [lsort $nets]
}

::licta::command::report {
    set flat [::licta::command::flat_licta]
    set nets [::licta::disable_bench::inner_nets $flat]

    # the disable edge is at 6 us; peaks over the 3 us after it
    set lines [list ".control" "save v(vdd) i(v.xload0.vsense)"]
    foreach net $nets { lappend lines "save v(xdut.$net)" }
    lappend lines "tran 1n 9u" \
        "meas tran pulse_peak max i(v.xload0.vsense) from=6u to=6.5u" \
        "meas tran pulse_floor avg i(v.xload0.vsense) from=8u to=9u" \
        "meas tran pulse_charge integ i(v.xload0.vsense) from=6u to=7u" \
        "echo \"pulse_peak \$&pulse_peak\" > disable.txt" \
        "echo \"pulse_floor \$&pulse_floor\" >> disable.txt" \
        "echo \"pulse_charge \$&pulse_charge\" >> disable.txt"
    foreach net $nets index [::licta::disable_bench::indices $nets] {
        lappend lines "meas tran peak$index max v(xdut.$net) from=6u to=9u" \
            "meas tran dip$index min v(xdut.$net) from=6u to=9u" \
            "echo \"peak$index \$&peak$index\" >> disable.txt" \
            "echo \"dip$index \$&dip$index\" >> disable.txt"
    }
    lappend lines ".endc"
    set table [::licta::command::simulate disable \
        [::licta::command::deck "Licta disable edge" [::licta::netlist::text $flat licta] \
            "[::licta::command::enabled_licta]\n[join $lines \n]"]]
    set pairs [::licta::figures::read_pairs $table]

    # the supply is flat, so a node's excursion is its peak against vdd
    set supply [::licta::command::setting SIGNOFF_VDD]
    set worst -1e99
    set lowest 1e99
    set report {}
    foreach net $nets index [::licta::disable_bench::indices $nets] {
        ::licta::figures::require $pairs [list peak$index dip$index]
        set above [expr {[dict get $pairs peak$index] - $supply}]
        set below [dict get $pairs dip$index]
        lappend report [format "%-24s %8.4f %8.4f" $net $above $below]
        if {$above > $worst} { set worst $above; set worst_net $net }
        set lowest [expr {min($lowest, $below)}]
    }
    set fh [open [file join [::licta::command::setting SIGNOFF_DIR] nodes.txt] w]
    puts $fh "# net, peak above vdd (V), lowest (V), 6 to 9 us"
    puts $fh [join $report \n]
    puts $fh "# worst $worst_net"
    close $fh

    ::licta::figures::require $pairs {pulse_peak pulse_floor pulse_charge}
    puts [format "node_above_vdd_v = %.6g" $worst]
    puts [format "node_below_vss_v = %.6g" [expr {-$lowest}]]
    puts [format "disable_pulse_ua = %.6g" [expr {1e6 * [dict get $pairs pulse_peak]}]]
    puts [format "disable_charge_fc = %.6g" [expr {1e15 * ([dict get $pairs pulse_charge] - 1e-6 * [dict get $pairs pulse_floor])}]]
}
