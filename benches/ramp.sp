* Licta ramp bench: start-up on a supply ramp with enable tied high

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

Vdd   vdd 0 pwl(0 0 {tramp} {vdd})
Xbias vdd 0 vdd ready iout0 iout1 iout2 iout3 licta_loaded

* the largest step follows the ramp: a 1 ms ramp at 1 ns would be a million steps
.tran {tramp/2000} {tramp+20u} 0 {min(tramp/500, 0.5u)}
.save i(v.xbias.xload0.vsense) i(v.xbias.xload1.vsense) i(v.xbias.xload2.vsense) i(v.xbias.xload3.vsense)

.control
run

* the last 10 us, which start 10 us after the ramp ends
let stop  = time[length(time) - 1]
let start = stop - 10u
meas tran leg0 avg i(v.xbias.xload0.vsense) from=$&start to=$&stop
meas tran leg1 avg i(v.xbias.xload1.vsense) from=$&start to=$&stop
meas tran leg2 avg i(v.xbias.xload2.vsense) from=$&start to=$&stop
meas tran leg3 avg i(v.xbias.xload3.vsense) from=$&start to=$&stop
echo "leg0 $&leg0" > ramp.txt
echo "leg1 $&leg1" >> ramp.txt
echo "leg2 $&leg2" >> ramp.txt
echo "leg3 $&leg3" >> ramp.txt
.endc

.end
