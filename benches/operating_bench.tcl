# ==========================================================================
# operating_bench.tcl  Leg mirror headroom and comparator sink ratio
# ==========================================================================

source [file join [file dirname [info script]] .. tcl command.tcl]

# the first of $count devices found, as the leg's units are alike
proc pick {found what count} {
    if {[llength $found] != $count} {
        error "expected $count $what, found [llength $found] ([join $found])"
    }
    return [string tolower [lindex [lsort $found] 0]]
}

::licta::command::report {
    set flat [::licta::command::flat_licta]
    set mirror [pick [::licta::netlist::find_mos $flat sg13_hv_pmos {xmirror_x0 vdd} {off_b}] \
        "units of the leg 0 mirror PMOS" 2]
    set sink [pick [::licta::netlist::find_mos $flat sg13_hv_nmos {xready_cmp vss} {off}] \
        "comparator sink NMOS" 1]
    set psp "n.xdut.$mirror.nsg13_hv_pmos"
    set nsink "n.xdut.$sink.nsg13_hv_nmos"

    set body [string map [list @PSP@ $psp @SINK@ $nsink] {
.control
save v(vdd) v(xdut.xmirror_x0) i(v.xload0.vsense) @@PSP@[vdss] @@SINK@[ids]
tran 2n 6u 0 10n
let vds = v(vdd) - v(xdut.xmirror_x0)
meas tran vds avg vds from=5.4u to=5.9u
meas tran vdsat avg @@PSP@[vdss] from=5.4u to=5.9u
meas tran leg0 avg i(v.xload0.vsense) from=5.4u to=5.9u
meas tran sink avg @@SINK@[ids] from=5.4u to=5.9u
echo "vds $&vds" > operating.txt
echo "vdsat $&vdsat" >> operating.txt
echo "leg0 $&leg0" >> operating.txt
echo "sink $&sink" >> operating.txt
.endc
}]
    set table [::licta::command::simulate operating \
        [::licta::command::deck "Licta operating point" [::licta::netlist::text $flat licta] \
            "[::licta::command::enabled_licta]\n$body"]]
    set pairs [::licta::figures::read_pairs $table]
    set figures [::licta::figures::operating $pairs]
    foreach name {vds_leg_v vdsat_leg_v headroom_v sink_copy_ratio} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
