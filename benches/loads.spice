* ==========================================================================
* loads.spice       Top-level loads on the pins of Xdut
* ==========================================================================

Xload0 iout0 0 leg_load
Xload1 iout1 0 leg_load
Xload2 iout2 0 leg_load
Xload3 iout3 0 leg_load
Xready ready vdd 0 ready_load
