* bias bench without the leg average
.control
tran 2n 6u 0 10n
.endc
.end
