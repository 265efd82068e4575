* Licta enable bench: settling and ready over four enable cycles

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

Vdd     vdd   0 {vdd}
Vdd12   supply12 0 {vdd12}
Rdd12   supply12 vdd12 10
Ven     drive 0 pulse(0 {vdd} 1u 1n 1n 5u 50u)
Rsource drive en 1k
Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 0 0 licta
.include $ROOT/benches/loads.spice

.control
save v(drive) v(ready) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense)
* at most 10 ns a step: at 20 and 50 ns Q1 stopped with a timestep too small
* at fast_hot, -40 C, 3.6 V
tran 1n 200u 0 10n

* table for the post script, columns drive ready leg0 to leg3
wrdata enable.txt v(drive) v(ready) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense)
.endc

.end
