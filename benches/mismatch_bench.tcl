# ==========================================================================
# mismatch_bench.tcl  Leg pairs and core arm current of one sample
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]

::licta::command::report {
    set flat [::licta::command::flat_licta]

    # ammeter at the top of R1, which carries the core arm current
    set top [concat [::licta::netlist::find_device $flat rhigh xcore_r1t] \
                    [::licta::netlist::find_device $flat rppd xcore_r1t]]
    if {[llength $top] != 1} {
        error "expected one R1 unit on xcore_r1t, found [llength $top]"
    }
    set flat [::licta::netlist::split_terminal $flat [lindex $top 0] xcore_r1t Vr1]

    set body {
.control
save i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense) i(v.xdut.vr1)
tran 2n 6u 0 10n
meas tran leg0 avg i(v.xload0.vsense) from=5.4u to=5.9u
meas tran leg1 avg i(v.xload1.vsense) from=5.4u to=5.9u
meas tran leg2 avg i(v.xload2.vsense) from=5.4u to=5.9u
meas tran leg3 avg i(v.xload3.vsense) from=5.4u to=5.9u
meas tran arm avg i(v.xdut.vr1) from=5.4u to=5.9u
echo "leg0 $&leg0" > mismatch.txt
echo "leg1 $&leg1" >> mismatch.txt
echo "leg2 $&leg2" >> mismatch.txt
echo "leg3 $&leg3" >> mismatch.txt
echo "arm $&arm" >> mismatch.txt
.endc
}
    set table [::licta::command::simulate mismatch \
        [::licta::command::deck "Licta mismatch sample" [::licta::netlist::text $flat licta] \
            "[::licta::command::enabled_licta]\n$body"]]
    set pairs [::licta::figures::read_pairs $table]
    set figures [::licta::figures::leg_pairs $pairs 10e-6]

    # the row takes one value a sample: the pair furthest apart, with its sign
    puts [format "leg_delta_pct = %.6g" [dict get $figures worst]]
    foreach pair {01 02 03 12 13 23} delta [dict get $figures deltas] {
        puts [format "leg_delta_%s_pct = %.6g" $pair $delta]
    }
    puts [format "core_arm_ua = %.6g" [expr {1e6 * abs([dict get $pairs arm])}]]

    # systematic copy error of the drawn legs against P2's arm
    set ratios {}
    foreach leg {leg0 leg1 leg2 leg3} {
        lappend ratios [expr {100 * ([dict get $pairs $leg] / abs([dict get $pairs arm]) - 1)}]
    }
    puts [format "leg_core_ratio_pct = %.6g" [::licta::figures::worst_signed $ratios]]
}
