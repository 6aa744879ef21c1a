Magrest conversion of +0.2 V and zero at N = 64
.include macro.inc

vpd pd_src 0 0
vstart start_src 0 {dvdd}
vin vindiff 0 pwl(0 0.2 45.35u 0.2 45.36u 0)

.control
tran 10n 78.6u uic
compose inputs values 0.2 0
let decisions = 64
.include conversions.inc
rusage traniter tranpoints accept rejected
.endc
.end
