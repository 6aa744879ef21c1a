Magrest DC error at N = 64: zero, -0.3, +0.15 and +0.3 V
.include macro.inc

* start held high, so conversions run back to back, 33.5 us apart; the first reset ends at 18.6 us
vpd pd_src 0 0
vstart start_src 0 {dvdd}
vin vindiff 0 pwl(0 0 51.35u 0 51.36u -0.3 84.85u -0.3 84.86u 0.15 118.35u 0.15 118.36u 0.3)

.control
tran 10n 151.6u uic
* a bare "0 -0.3" would be read as one difference
compose inputs values 0 (-0.3) 0.15 0.3
let decisions = 64
.include conversions.inc
.endc
.end
