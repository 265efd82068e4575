* Licta absent-on bench: supply current with enable high, less the four
* legs, after a power-up with vdd12 held at 0 V from the start

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

* vdd from 0 V in 10 us, enable 2 us later; vdd12 (with the 1 pF of the
* chip's wiring) and the trim pins at 0 V
Vdd     vdd   0 pwl(0 0 10u {vdd})
Vdd12   supply12 0 0
Rdd12   supply12 vdd12 10
Cdd12   vdd12 0 1p
Ven     drive 0 pwl(0 0 12u 0 12.001u {vdd})
Rsource drive en 1k
Vtrim   pins 0 0
Rtrim0  pins trim0 1k
Rtrim1  pins trim1 1k
Rtrim2  pins trim2 1k
Rtrim3  pins trim3 1k
Rtrim4  pins trim4 1k
Rtrim5  pins trim5 1k
Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 licta
.include $ROOT/benches/loads.spice

* 10 ns: Q1 stalls near an enable edge at larger steps (failure note 27);
* averages over the same 0.5 us after the edge as the bias bench
.tran 2n 17u 0 10n
.save i(vdd) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense)
.meas tran supply avg i(vdd) from=16.4u to=16.9u
.meas tran leg0 avg i(v.xload0.vsense) from=16.4u to=16.9u
.meas tran leg1 avg i(v.xload1.vsense) from=16.4u to=16.9u
.meas tran leg2 avg i(v.xload2.vsense) from=16.4u to=16.9u
.meas tran leg3 avg i(v.xload3.vsense) from=16.4u to=16.9u
.meas tran idd_core_ua param='(-supply - leg0 - leg1 - leg2 - leg3) * 1e6'

.end
