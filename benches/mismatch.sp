* Licta mismatch bench: first against last leg, one sample a run

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

Vdd   vdd 0 {vdd}
Ven   drive 0 pulse(0 {vdd} 1u 1n 1n 5u 50u)
Xbias vdd 0 drive ready iout0 iout1 iout2 iout3 licta_loaded

.tran 2n 6u
.save i(v.xbias.xload0.vsense) i(v.xbias.xload3.vsense)
.meas tran leg0 avg i(v.xbias.xload0.vsense) from=5.4u to=5.9u
.meas tran leg3 avg i(v.xbias.xload3.vsense) from=5.4u to=5.9u
.meas tran leg_delta_pct param='100 * (leg0 - leg3) / 10u'

.end
