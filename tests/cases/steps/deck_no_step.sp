* deck whose transient steps at its print step
.control
tran 2n 40u
.endc
