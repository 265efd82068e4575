* bias bench without the leg average
.control
tran 2n 6u
.endc
.end
