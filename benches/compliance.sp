* Licta compliance bench: legs held at vss and at vdd - 1.4 V against the diode load

.include $ROOT/spice/licta.spice
.include $ROOT/benches/fixture.spice

Vdd     vdd   0 {vdd}
Vdd12   supply12 0 {vdd12}
Rdd12   supply12 vdd12 10
Ven     drive 0 pulse(0 {vdd} 1u 1n 1n 5u 50u)
Rsource drive en 1k
Xdut    vdd 0 en ready iout0 iout1 iout2 iout3 vdd12 0 0 0 0 0 0 licta

* leg 0 at the top of the range, leg 2 at vss, legs 1 and 3 on monitor loads
Vtop    iout0 0 {vdd - 1.4}
Xload1  iout1 0 leg_load
Vbottom iout2 0 0
Xload3  iout3 0 leg_load
Xready  ready vdd 0 ready_load

.control
save i(vtop) i(vbottom) i(v.xload1.vsense)
tran 2n 6u 0 10n
meas tran top avg i(vtop) from=5.4u to=5.9u
meas tran bottom avg i(vbottom) from=5.4u to=5.9u
meas tran diode avg i(v.xload1.vsense) from=5.4u to=5.9u
let top_pct = 100 * (top / diode - 1)
let bottom_pct = 100 * (bottom / diode - 1)
let worst_pct = top_pct
if abs(bottom_pct) > abs(top_pct)
  let worst_pct = bottom_pct
end
echo "compliance_top_pct = $&top_pct"
echo "compliance_bottom_pct = $&bottom_pct"
echo "compliance_pct = $&worst_pct"
.endc

.end
