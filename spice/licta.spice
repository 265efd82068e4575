* ==========================================================================
* licta.spice       Licta top level, five leaf cells
* ==========================================================================

.subckt licta vdd vss en ready iout0 iout1 iout2 iout3

* leaf cells
Xpdn    vdd vss en en_b en_i off off_b pg ng       licta_pdn
Xcore   vdd vss pg ng off                          licta_core
Xstart  vdd vss pg ng off started                  licta_startup
Xmirror vdd vss pg off off_b pc iout0 iout1 iout2 iout3 licta_mirror
Xready  vdd vss pg pc ng en_b en_i off off_b started ready licta_ready

.ends licta
