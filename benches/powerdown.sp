Magrest power-down current with the clock running
.include macro.inc

vpd pd_src 0 {dvdd}
vstart start_src 0 0
vin vindiff 0 0.3

.control
tran 10n 20u uic
meas tran analog avg i(vsupply) from=10u to=20u
meas tran logic avg i(vdsupply) from=10u to=20u
meas tran refp avg i(vrefpsrc) from=10u to=20u
meas tran refn avg i(vrefnsrc) from=10u to=20u
meas tran common avg i(vcmsrc) from=10u to=20u
let current_ua = (abs(analog) + abs(logic) + abs(refp) + abs(refn) + abs(common)) * 1e6
echo "current_ua = $&current_ua"
rusage traniter tranpoints accept rejected
.endc
.end
