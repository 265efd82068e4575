* deck with three transients
.tran {tramp/2000} {tramp+32u} 0 {min(tramp/500, 0.5u)}
.control
  tran 2n 6u 0 50n
meas tran leg0 avg i(v.xload0.vsense) from=5.4u to=5.9u
tran 1n 2u 0 5n uic
.endc
