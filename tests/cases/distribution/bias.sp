* bias bench with the leg average
.control
tran 2n 6u 0 10n
meas tran leg0 avg i(v.xload0.vsense) from=5.4u to=5.9u
.endc
.end
