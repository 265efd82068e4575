* bias bench whose transient has no largest step
.control
tran 2n 6u
meas tran leg0 avg i(v.xload0.vsense) from=5.4u to=5.9u
.endc
.end
