* Licta drift bench: leg current from -40 to 125 C against 27 C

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
save i(v.xload0.vsense) i(v.xload1.vsense) i(v.xload2.vsense) i(v.xload3.vsense)
let temps = vector(8)
let temps[0] = 27
let temps[1] = -40
let temps[2] = -15
let temps[3] = 10
let temps[4] = 50
let temps[5] = 75
let temps[6] = 100
let temps[7] = 125
let index = 0
while index < 8
  let celsius = temps[index]
  option temp = $&celsius
  tran 2n 6u 0 10n
  meas tran leg0 avg i(v.xload0.vsense) from=5.4u to=5.9u
  meas tran leg1 avg i(v.xload1.vsense) from=5.4u to=5.9u
  meas tran leg2 avg i(v.xload2.vsense) from=5.4u to=5.9u
  meas tran leg3 avg i(v.xload3.vsense) from=5.4u to=5.9u
  let current = (leg0 + leg1 + leg2 + leg3) / 4
  if index eq 0
    echo "$&celsius $&current" > drift.txt
  else
    echo "$&celsius $&current" >> drift.txt
  end
  destroy all
  let index = index + 1
end

.endc

.end
