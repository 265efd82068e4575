* ==========================================================================
* fixture.spice     Monitor-input loads for the Licta benches
* ==========================================================================

* leg load: sensed at the pin, ahead of the wire load
.subckt leg_load pin vss
Vsense pin node 0
XMload node node vss vss sg13_hv_nmos w=5u l=1u ng=1
XCwire node vss cparasitic C=1p
.ends leg_load

* ready pin load: one hv inverter and 50 fF
.subckt ready_load in vdd vss
XMp out in vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMn out in vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XCout out vss cparasitic C=50f
.ends ready_load

* Licta with its loads, en driven through 1 kohm
.subckt licta_loaded vdd vss drive ready iout0 iout1 iout2 iout3
Rsource drive en 1k
Xdut vdd vss en ready iout0 iout1 iout2 iout3 licta
Xload0 iout0 vss leg_load
Xload1 iout1 vss leg_load
Xload2 iout2 vss leg_load
Xload3 iout3 vss leg_load
Xready ready vdd vss ready_load
.ends licta_loaded
