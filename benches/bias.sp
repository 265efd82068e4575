* Licta bias bench: leg and supply currents after one enable edge

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

Vdd   vdd 0 {vdd}
Ven   drive 0 pulse(0 {vdd} 1u 1n 1n 5u 50u)
Xbias vdd 0 drive ready iout0 iout1 iout2 iout3 licta_loaded

.control
save v(vdd) i(vdd) i(v.xbias.xload0.vsense) i(v.xbias.xload1.vsense) i(v.xbias.xload2.vsense) i(v.xbias.xload3.vsense) v(xbias.xdut.xmirror.x0) v(xbias.xdut.xready.cmp)
tran 2n 6u

* averages over the last 0.5 us of the enabled phase
meas tran leg0 avg i(v.xbias.xload0.vsense) from=5.4u to=5.9u
meas tran leg1 avg i(v.xbias.xload1.vsense) from=5.4u to=5.9u
meas tran leg2 avg i(v.xbias.xload2.vsense) from=5.4u to=5.9u
meas tran leg3 avg i(v.xbias.xload3.vsense) from=5.4u to=5.9u
meas tran supply avg i(vdd) from=5.4u to=5.9u
meas tran supply_v avg v(vdd) from=5.4u to=5.9u
meas tran node_x0 avg v(xbias.xdut.xmirror.x0) from=5.4u to=5.9u

let legs    = vector(4)
let legs[0] = leg0
let legs[1] = leg1
let legs[2] = leg2
let legs[3] = leg3
let ileg_ua     = mean(legs) * 1e6
let ileg_lo_ua  = vecmin(legs) * 1e6
let ileg_hi_ua  = vecmax(legs) * 1e6
let idd_core_ua = (-supply - leg0 - leg1 - leg2 - leg3) * 1e6
let vds_leg_v   = supply_v - node_x0
echo "ileg_ua = $&ileg_ua"
echo "ileg_lo_ua = $&ileg_lo_ua"
echo "ileg_hi_ua = $&ileg_hi_ua"
echo "idd_core_ua = $&idd_core_ua"
echo "vds_leg_v = $&vds_leg_v"
.endc

.end
