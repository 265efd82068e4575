* ==========================================================================
* fixture.spice     Monitor-input and ready loads for the Licta benches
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
