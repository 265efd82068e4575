* Licta off bench: supply current with enable low, after an enable cycle

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

Vdd     vdd   0 {vdd}
Vdd12   supply12 0 {vdd12}
Rdd12   supply12 vdd12 10
Ven     drive 0 pulse(0 {vdd} 1u 1n 1n 5u 50u)
Rsource drive en 1k
Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 0 0 licta
.include $ROOT/benches/loads.spice

* taken well after the disable edge, once Ck, Cd and the legs have discharged
.tran 2n 40u 0 10n
.save i(vdd) i(vdd12)
.meas tran supply avg i(vdd) from=30u to=40u
.meas tran supply12 avg i(vdd12) from=30u to=40u
.meas tran idd_off_na param='-supply * 1e9'
.meas tran idd12_off_na param='-supply12 * 1e9'

.end
