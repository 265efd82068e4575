* Licta ramp bench: start-up on a supply ramp with enable tied high

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

Vdd   vdd 0 pwl(0 0 {tramp} {vdd})
Xbias vdd 0 vdd ready iout0 iout1 iout2 iout3 licta_loaded

* the largest step follows the ramp: a 1 ms ramp at 1 ns would be a million steps
.tran {tramp/2000} {tramp+20u} 0 {min(tramp/500, 0.5u)}
.save i(v.xbias.xload0.vsense) i(v.xbias.xload1.vsense) i(v.xbias.xload2.vsense) i(v.xbias.xload3.vsense)
.meas tran leg0 avg i(v.xbias.xload0.vsense) from={tramp+10u} to={tramp+20u}
.meas tran leg1 avg i(v.xbias.xload1.vsense) from={tramp+10u} to={tramp+20u}
.meas tran leg2 avg i(v.xbias.xload2.vsense) from={tramp+10u} to={tramp+20u}
.meas tran leg3 avg i(v.xbias.xload3.vsense) from={tramp+10u} to={tramp+20u}
.meas tran ileg_lo_ua param='min(min(leg0, leg1), min(leg2, leg3)) * 1e6'

.end
