* Licta bias bench: leg and supply currents after one enable edge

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
save v(vdd) i(vdd) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense) v(xdut.xmirror.x0)
tran 2n 6u 0 10n

* averages over the last 0.5 us of the enabled phase
meas tran leg0 avg i(v.xload0.vsense) from=5.4u to=5.9u
meas tran leg1 avg i(v.xload1.vsense) from=5.4u to=5.9u
meas tran leg2 avg i(v.xload2.vsense) from=5.4u to=5.9u
meas tran leg3 avg i(v.xload3.vsense) from=5.4u to=5.9u
meas tran supply avg i(vdd) from=5.4u to=5.9u
meas tran supply_v avg v(vdd) from=5.4u to=5.9u
meas tran node_x0 avg v(xdut.xmirror.x0) from=5.4u to=5.9u

* table for the post script, which forms the figures
echo "leg0 $&leg0" > bias.txt
echo "leg1 $&leg1" >> bias.txt
echo "leg2 $&leg2" >> bias.txt
echo "leg3 $&leg3" >> bias.txt
echo "supply $&supply" >> bias.txt
echo "supply_v $&supply_v" >> bias.txt
echo "node_x0 $&node_x0" >> bias.txt
.endc

.end
