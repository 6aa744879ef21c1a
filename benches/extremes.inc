* Sources and measurements of the extremes deck (zero, +0.395 and -0.395 V); extremes.sp runs them with the decks' options
* and extremes_tight.sp with the tight reference (make accuracy).

* start held high, so conversions run back to back, 33.5 us apart; the first reset ends at 12.6 us
vpd pd_src 0 0
vstart start_src 0 {dvdd}
vin vindiff 0 pwl(0 0 45.35u 0 45.36u 0.395 78.85u 0.395 78.86u -0.395)

.control
tran 10n 112.1u uic
compose inputs values 0 0.395 (-0.395)
let decisions = 64
.include conversions.inc
rusage traniter tranpoints accept rejected
.endc
