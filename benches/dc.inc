* Sources and measurements of the dc deck (zero, -0.3, +0.15 and +0.3 V); dc.sp runs them with the decks' options
* and dc_tight.sp with the tight reference (make accuracy).

* start held high, so conversions run back to back, 33.5 us apart; the first reset ends at 12.6 us
vpd pd_src 0 0
vstart start_src 0 {dvdd}
vin vindiff 0 pwl(0 0 45.35u 0 45.36u -0.3 78.85u -0.3 78.86u 0.15 112.35u 0.15 112.36u 0.3)

.control
tran 10n 145.6u uic
* a bare "0 -0.3" would be read as one difference
compose inputs values 0 (-0.3) 0.15 0.3
let decisions = 64
.include conversions.inc
rusage traniter tranpoints accept rejected
.endc
