Magrest first conversion after power-down release, start held high
.include macro.inc

* pd falls at 5 us; the first conversion is at +0.3 V and the second, for the zero code, at 0 V
vpd pd_src 0 pwl(0 {dvdd} 5u {dvdd} 5.001u 0)
vstart start_src 0 {dvdd}
vin vindiff 0 pwl(0 0.3 55.85u 0.3 55.86u 0)

.control
tran 10n 89.2u uic
meas tran started when v(xmacro.rst)=0.6 fall=1
let start_us = (started - 5u) * 1e6
echo "start_us = $&start_us"
compose inputs values 0.3 0
let decisions = 64
.include conversions.inc
.endc
.end
