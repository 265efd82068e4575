* Licta ripple bench: leg ripple and mean shift with 100 mV on vdd, enabled

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

* the ripple starts 2 us after the enable edge, once the legs have settled
.param tripple=3u
Vdd     vdd   0 sin({vdd} 0.05 {fripple} {tripple} 0 0)
Vdd12   supply12 0 {vdd12}
Rdd12   supply12 vdd12 10
Ven     drive 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
Rsource drive en 1k
Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 0 0 licta
.include $ROOT/benches/loads.spice

.tran 2n {tripple+3/fripple} 0 {min(20n, 0.02/fripple)}
.save i(v.xload0.vsense)

* reference before the ripple; mean and swing over two whole periods
.meas tran still avg i(v.xload0.vsense) from=2u to=3u
.meas tran mean avg i(v.xload0.vsense) from={tripple+1/fripple} to={tripple+3/fripple}
.meas tran high max i(v.xload0.vsense) from={tripple+1/fripple} to={tripple+3/fripple}
.meas tran low min i(v.xload0.vsense) from={tripple+1/fripple} to={tripple+3/fripple}
.meas tran ripple_pct param='100 * (high - low) / still'
.meas tran ripple_shift_pct param='100 * (mean / still - 1)'

.end
