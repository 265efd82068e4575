* Licta ramp bench: start-up and ready on a supply ramp with enable tied high, then a dip

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

* ramp, 20 us at vdd, then a dip to 1.0 V for 200 ns with 100 ns edges
.param tdip={tramp+20u} tedge=100n
Vdd     vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+tedge} 1.0 {tdip+tedge+200n} 1.0 {tdip+2*tedge+200n} {vdd})
Vdd12   supply12 0 {vdd12}
Rdd12   supply12 vdd12 10
* the 1 pF of the chip's vdd12 wiring: without it the 1 ms ramp at tt stopped
* on vdd12 (timestep too small, failure note 32)
Cdd12   vdd12 0 1p
Rsource vdd en 1k
Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 0 0 licta
.include $ROOT/benches/loads.spice

* the largest step follows the ramp: a 1 ms ramp at 1 ns would be a million steps
.tran {tramp/2000} {tramp+32u} 0 {min(tramp/500, 0.5u)}

* A tick from the end of the ramp, meant to set breakpoints every 5 ns: at
* 0.5 us ready's return after the dip moved by 30 ns. With no pulse width
* ngspice 45 sets its breakpoints in the first period only (pending list).
Vtick   tick 0 pulse(0 1 {tramp} 5n 5n 0 10n)
Rtick   tick 0 1k
.save v(vdd) v(ready) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense)

.control
run

* legs from 10 to 20 us after the ramp ends, ahead of the dip
let dip   = time[length(time) - 1] - 12u
let stop  = dip
let start = stop - 10u
meas tran leg0 avg i(v.xload0.vsense) from=$&start to=$&stop
meas tran leg1 avg i(v.xload1.vsense) from=$&start to=$&stop
meas tran leg2 avg i(v.xload2.vsense) from=$&start to=$&stop
meas tran leg3 avg i(v.xload3.vsense) from=$&start to=$&stop
echo "leg0 $&leg0" > ramp.txt
echo "leg1 $&leg1" >> ramp.txt
echo "leg2 $&leg2" >> ramp.txt
echo "leg3 $&leg3" >> ramp.txt
echo "dip_start $&dip" >> ramp.txt

* waveform table for the ready score, columns supply ready leg0 to leg3
wrdata ramp_wave.txt v(vdd) v(ready) i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense)
.endc

.end
