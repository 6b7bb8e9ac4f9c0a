* a deck whose control block calls a command that ngspice does not have
V1 a 0 1
R1 a 0 1k
.control
op
transfer_curve a
.endc
.end
