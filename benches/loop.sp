* Licta loop bench: return ratio of the core loop at its running point
*
* The loop closes inside licta_core, so it is not cut. Two copies of the
* circuit run side by side with an AC current into ng. In the open copy pg is
* held at AC ground, which breaks the loop at the mirror gate and leaves every
* load in place, so T = 1 - Z_open / Z_closed at ng.

.include $ROOT/benches/fixture.spice

* the top level's wiring and loads, with pg and ng brought out
.subckt licta_nodes vdd vss en pg ng iout0 iout1 iout2 iout3
Xpdn    vdd vss en en_b en_i off off_b pg ng       licta_pdn
Xcore   vdd vss pg ng off                          licta_core
Xstart  vdd vss pg ng off started                  licta_startup
Xmirror vdd vss pg off off_b iout0 iout1 iout2 iout3 licta_mirror
Xready  vdd vss pg en_b en_i off started ready     licta_ready
XCpg    pg      vss cparasitic C=50f
XCng    ng      vss cparasitic C=50f
XCenb   en_b    vss cparasitic C=20f
XCeni   en_i    vss cparasitic C=20f
XCoff   off     vss cparasitic C=20f
XCoffb  off_b   vss cparasitic C=20f
XCstart started vss cparasitic C=20f
XCen    en      vss cparasitic C=20f
XCready ready   vss cparasitic C=20f
Xload   ready vdd vss ready_load
.ends licta_nodes

Vdd vdd 0 {vdd}
Ren vdd en 1k

* closed loop
Xclosed vdd 0 en pg_closed ng_closed c0 c1 c2 c3 licta_nodes
Xc0 c0 0 leg_load
Xc1 c1 0 leg_load
Xc2 c2 0 leg_load
Xc3 c3 0 leg_load
Iclosed 0 ng_closed dc 0 ac 1

* loop opened at pg
Xopen vdd 0 en pg_open ng_open o0 o1 o2 o3 licta_nodes
Xo0 o0 0 leg_load
Xo1 o1 0 leg_load
Xo2 o2 0 leg_load
Xo3 o3 0 leg_load
Iopen 0 ng_open dc 0 ac 1
Cground pg_open vdd 1

* steer Newton to the running point; the post script refuses a point at zero current
.nodeset v(pg_closed)={vdd-1.2} v(ng_closed)=2.0 v(pg_open)={vdd-1.2} v(ng_open)=2.0
.nodeset v(xclosed.xstart.k)={vdd} v(xopen.xstart.k)={vdd}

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

.end
