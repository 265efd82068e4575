* Licta ramp bench: start-up and ready on a supply ramp with enable tied high

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

Vdd     vdd 0 pwl(0 0 {tramp} {vdd})
Rsource vdd en 1k
Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 licta
.include $ROOT/benches/loads.spice

* the largest step follows the ramp: a 1 ms ramp at 1 ns would be a million steps
.tran {tramp/2000} {tramp+20u} 0 {min(tramp/500, 0.5u)}
.save v(vdd) v(ready) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense)

.control
run

* the last 10 us, which start 10 us after the ramp ends
let stop  = time[length(time) - 1]
let start = stop - 10u
meas tran leg0 avg i(v.xload0.vsense) from=$&start to=$&stop
meas tran leg1 avg i(v.xload1.vsense) from=$&start to=$&stop
meas tran leg2 avg i(v.xload2.vsense) from=$&start to=$&stop
meas tran leg3 avg i(v.xload3.vsense) from=$&start to=$&stop
echo "leg0 $&leg0" > ramp.txt
echo "leg1 $&leg1" >> ramp.txt
echo "leg2 $&leg2" >> ramp.txt
echo "leg3 $&leg3" >> ramp.txt

* waveform table for the ready score, columns supply ready leg0 to leg3
wrdata ramp_wave.txt v(vdd) v(ready) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense)
.endc

.end
