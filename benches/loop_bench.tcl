# ==========================================================================
# loop_bench.tcl    Return ratio of the core loop on the flat licta
# ==========================================================================

# The loop closes inside the core, so it is not cut. Two copies run side by
# side with an AC current into ng; in the open copy pg is held at AC ground,
# which breaks the loop at the mirror gate and keeps every load, so
# T = 1 - Z_open / Z_closed at ng.

source [file join [file dirname [info script]] .. tcl command.tcl]
source [file join [file dirname [info script]] .. tcl waveform.tcl]

::licta::command::report {
    set flat [::licta::netlist::expose [::licta::command::flat_licta] {pg ng}]

    set body {
Vdd vdd 0 {vdd}
Vdd12 supply12 0 {vdd12}
Rdd12 supply12 vdd12 10
Ren vdd en 1k

* closed loop
Xclosed vdd 0 en ready_closed c0 c1 c2 c3 vdd12 0 0 0 0 0 0 pg_closed ng_closed licta_nodes
Xc0 c0 0 leg_load
Xc1 c1 0 leg_load
Xc2 c2 0 leg_load
Xc3 c3 0 leg_load
Xrc ready_closed vdd 0 ready_load
Iclosed 0 ng_closed dc 0 ac 1

* loop opened at pg
Xopen vdd 0 en ready_open o0 o1 o2 o3 vdd12 0 0 0 0 0 0 pg_open ng_open licta_nodes
Xo0 o0 0 leg_load
Xo1 o1 0 leg_load
Xo2 o2 0 leg_load
Xo3 o3 0 leg_load
Xro ready_open vdd 0 ready_load
Iopen 0 ng_open dc 0 ac 1
Cground pg_open vdd 1

* steer Newton to the running point; a point at zero current is refused below
.nodeset v(pg_closed)={vdd-1.2} v(ng_closed)=2.0 v(pg_open)={vdd-1.2} v(ng_open)=2.0
.nodeset v(xclosed.xstart_k)={vdd} v(xopen.xstart_k)={vdd}

* the trim latch holds code 0, which an operating point alone cannot choose
.nodeset v(xclosed.tb0)={vdd} v(xclosed.tb1)={vdd} v(xclosed.tb2)={vdd} v(xclosed.tb3)={vdd} v(xclosed.tb4)={vdd} v(xclosed.tb5)=0
.nodeset v(xopen.tb0)={vdd} v(xopen.tb1)={vdd} v(xopen.tb2)={vdd} v(xopen.tb3)={vdd} v(xopen.tb4)={vdd} v(xopen.tb5)=0

.control
op
let ileg_closed = i(v.xc0.vsense)
let ileg_open = i(v.xo0.vsense)
echo "ileg_closed $&ileg_closed" > loop.txt
echo "ileg_open $&ileg_open" >> loop.txt
ac dec 20 1k 10g
let gain = 1 - v(ng_open) / v(ng_closed)
let magnitude = abs(gain)
wrdata loop_gain.txt magnitude
.endc
}
    set table [::licta::command::simulate loop \
        [::licta::command::deck "Licta core loop" [::licta::netlist::text $flat licta_nodes] $body]]
    set pairs [::licta::figures::read_pairs $table]
    set gain [::licta::wave::read_table [file join [::licta::command::setting SIGNOFF_DIR] loop_gain.txt] {magnitude}]
    set figures [::licta::figures::loop_peak $pairs [dict get $gain time] [dict get $gain magnitude]]
    foreach name {ileg_ua loop_gain_peak loop_peak_hz} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
