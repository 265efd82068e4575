* Licta absent bench: supply current with enable low after a power-up
* with vdd12 held at 0 V from the start (the trim domain never up)

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

* vdd from 0 V in 10 us; vdd12 (with the 1 pF of the chip's wiring), en and
* the trim pins held at 0 V
Vdd     vdd   0 pwl(0 0 10u {vdd})
Vdd12   supply12 0 0
Rdd12   supply12 vdd12 10
Cdd12   vdd12 0 1p
Ven     drive 0 0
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

* no enable edge, but at 50 ns Q1 stopped the solver 2.78 us into the ramp
* at fast_hot, -40 C, 3.6 V (failure note 27); read 20 to 25 us after the
* ramp, once the cell has settled
.tran 10n 35u 0 40n
.save i(vdd) i(vdd12) i(ven) i(vtrim)
.meas tran supply   avg i(vdd)   from=30u to=35u
.meas tran supply12 avg i(vdd12) from=30u to=35u
.meas tran pin_en   avg i(ven)   from=30u to=35u
.meas tran pin_trim avg i(vtrim) from=30u to=35u
* every source's current counts, whichever way it flows
.meas tran idd_absent_na param='(abs(supply) + abs(supply12) + abs(pin_en) + abs(pin_trim)) * 1e9'
.meas tran idd_vdd_na param='-supply * 1e9'

.end
