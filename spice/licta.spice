* ==========================================================================
* licta.spice       Licta top level, six leaf cells
* ==========================================================================

.subckt licta vdd vss en ready iout0 iout1 iout2 iout3 vdd12 trim0 trim1 trim2 trim3 trim4 trim5

* leaf cells
Xpdn    vdd vss en en_b en_i off off_b pg ng       licta_pdn
Xshift  vdd vss vdd12 en_b en_i started trim0 trim1 trim2 trim3 trim4 trim5
+       tb0 tb1 tb2 tb3 tb4 tb5                    licta_shift
Xcore   vdd vss pg ng off tb0 tb1 tb2 tb3 tb4 tb5  licta_core
Xstart  vdd vss pg ng off started                  licta_startup
Xmirror vdd vss pg off off_b pc iout0 iout1 iout2 iout3 licta_mirror
Xready  vdd vss pg pc ng en_b en_i off off_b started ready licta_ready

.ends licta
