# ==========================================================================
# disable_bench.tcl  Node peaks on both edges and the disable pulse
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]

namespace eval ::licta::disable_bench {}

proc ::licta::disable_bench::indices {items} {
    set indices {}
    for {set index 0} {$index < [llength $items]} {incr index} { lappend indices $index }
    return $indices
}

# licta enabled at 1 us and 8.5 us for 3 us each, code 0 on the first edge
# pair and -1 on the second, so every trim bit is scanned in both states;
# the pins move at 7 us while disabled, apart from the edges. vdd12 has the
# 1 pF of the chip's wiring: without it the node was stiff, and the run at
# fast_hot, 125 C stopped on vdd12 after the code -1 edge (failure note 32)
proc ::licta::disable_bench::stimulus {} {
    set lines [list \
        "Vdd     vdd   0 {vdd}" \
        "Vdd12   supply12 0 {vdd12}" \
        "Rdd12   supply12 vdd12 10" \
        "Cdd12   vdd12 0 1p" \
        "Ven     drive 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0 8.5u 0 8.501u {vdd} 11.5u {vdd} 11.501u 0)" \
        "Rsource drive en 1k" \
        "Vcode   code  0 pwl(0 0 7u 0 7.001u {vdd12})"]
    for {set bit 0} {$bit < 6} {incr bit} { lappend lines "Rtrim$bit code trim$bit 1k" }
    lappend lines \
        "Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 licta" \
        ".include [file join $::licta::command::root benches loads.spice]"
    return $lines
}

::licta::command::report {
    set flat [::licta::command::flat_licta]
    set nets [::licta::netlist::junction_nets $flat]

    # peaks over the 2.5 us after each edge, then over the pin change; the
    # pulse on the first disable edge
    set windows {1u 3.5u 4u 6.5u 8.5u 11u 11.5u 14u 6.9u 8.4u}
    set lines [list ".control" "save v(vdd) i(v.xload0.vsense)"]
    foreach net $nets { lappend lines "save v(xdut.$net)" }

    # 10 ns steps at most, as every bench with an enable edge: at 40 ns Q1
    # stopped (timestep too small) 0.45 us after the code -1 edge at
    # fast_hot, -40 C (failure note 32)
    lappend lines "tran 1n 14u 0 10n" \
        "meas tran pulse_peak max i(v.xload0.vsense) from=4u to=4.5u" \
        "meas tran pulse_floor avg i(v.xload0.vsense) from=6u to=7u" \
        "meas tran pulse_charge integ i(v.xload0.vsense) from=4u to=5u" \
        "echo \"pulse_peak \$&pulse_peak\" > disable.txt" \
        "echo \"pulse_floor \$&pulse_floor\" >> disable.txt" \
        "echo \"pulse_charge \$&pulse_charge\" >> disable.txt"
    foreach net $nets index [::licta::disable_bench::indices $nets] {
        foreach {from to} $windows edge {0 1 2 3 4} {
            lappend lines "meas tran peak${index}_$edge max v(xdut.$net) from=$from to=$to" \
                "meas tran dip${index}_$edge min v(xdut.$net) from=$from to=$to" \
                "echo \"peak${index}_$edge \$&peak${index}_$edge\" >> disable.txt" \
                "echo \"dip${index}_$edge \$&dip${index}_$edge\" >> disable.txt"
        }
    }
    lappend lines ".endc"
    set table [::licta::command::simulate disable \
        [::licta::command::deck "Licta enable and disable edges" [::licta::netlist::text $flat licta] \
            "[join [::licta::disable_bench::stimulus] \n]\n[join $lines \n]"]]
    set pairs [::licta::figures::read_pairs $table]

    # the supply is flat, so a node's excursion is its peak against vdd
    set supply [::licta::command::setting SIGNOFF_VDD]
    set worst -1e99
    set lowest 1e99
    set pin_high -1e99
    set pin_low 1e99
    set report {}
    foreach net $nets index [::licta::disable_bench::indices $nets] {
        set peaks {}
        set dips {}
        foreach edge {0 1 2 3} {
            ::licta::figures::require $pairs [list peak${index}_$edge dip${index}_$edge]
            lappend peaks [dict get $pairs peak${index}_$edge]
            lappend dips [dict get $pairs dip${index}_$edge]
        }
        ::licta::figures::require $pairs [list peak${index}_4 dip${index}_4]
        set pin_high [expr {max($pin_high, [dict get $pairs peak${index}_4] - $supply)}]
        set pin_low [expr {min($pin_low, [dict get $pairs dip${index}_4])}]
        set above [expr {[tcl::mathfunc::max {*}$peaks] - $supply}]
        set below [tcl::mathfunc::min {*}$dips]
        lappend report [format "%-24s %8.4f %8.4f" $net $above $below]
        if {$above > $worst} { set worst $above; set worst_net $net }
        if {$below < $lowest} { set lowest $below; set lowest_net $net }
    }
    set fh [open [file join [::licta::command::setting SIGNOFF_DIR] nodes.txt] w]
    puts $fh "# net, peak above vdd (V), lowest (V), after both edges at codes 0 and -1"
    puts $fh [join $report \n]
    puts $fh "# highest $worst_net, lowest $lowest_net"
    close $fh

    ::licta::figures::require $pairs {pulse_peak pulse_floor pulse_charge}
    puts [format "node_above_vdd_v = %.6g" $worst]
    puts [format "node_below_vss_v = %.6g" [expr {-$lowest}]]
    puts [format "pin_change_above_vdd_v = %.6g" $pin_high]
    puts [format "pin_change_below_vss_v = %.6g" [expr {-$pin_low}]]
    puts [format "disable_pulse_ua = %.6g" [expr {1e6 * [dict get $pairs pulse_peak]}]]
    puts [format "disable_charge_fc = %.6g" [expr {1e15 * ([dict get $pairs pulse_charge] - 1e-6 * [dict get $pairs pulse_floor])}]]
}
