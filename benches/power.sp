Magrest analog supply power while converting
.include macro.inc

vpd pd_src 0 0
vstart start_src 0 {dvdd}
vin vindiff 0 0.2

.control
tran 10n 45u uic
meas tran supply_current avg i(vsupply) from=13u to=45u
let analog_uw = -supply_current * vecmax(v(vdd)) * 1e6
echo "analog_uw = $&analog_uw"
rusage traniter tranpoints accept rejected
.endc
.end
