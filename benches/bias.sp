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
