* ==========================================================================
* licta.spice       Licta top level, five leaf cells and wire loads
* ==========================================================================

.subckt licta vdd vss en ready iout0 iout1 iout2 iout3

* leaf cells
Xpdn    vdd vss en en_b en_i off off_b pg ng       licta_pdn
Xcore   vdd vss pg ng off                          licta_core
Xstart  vdd vss pg ng off started                  licta_startup
Xmirror vdd vss pg off off_b pc iout0 iout1 iout2 iout3 licta_mirror
Xready  vdd vss pg pc ng en_b en_i off off_b started ready licta_ready

* inter-cell wire loads, estimated until the top level is drawn
XCpg    pg      vss cparasitic C=50f
XCng    ng      vss cparasitic C=50f
XCpc    pc      vss cparasitic C=50f
XCenb   en_b    vss cparasitic C=20f
XCeni   en_i    vss cparasitic C=20f
XCoff   off     vss cparasitic C=20f
XCoffb  off_b   vss cparasitic C=20f
XCstart started vss cparasitic C=20f

* pin wires; an en pin with nothing but a gate on it stalled the solver
XCen    en      vss cparasitic C=20f
XCready ready   vss cparasitic C=20f

.ends licta
