Clock generator with switch loads
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclock clocksource clk 1k
vpd pd 0 pwl(0 {vdd} 1.55u {vdd} 1.551u 0)

xclockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pc pcb vdd 0 clockgen

* 0.5 pF of switch gates and wiring on each phase line, 0.1 pF on the strobe
xload1 p1 0 cap_cmim w=18u l=18u
xload1b p1b 0 cap_cmim w=18u l=18u
xload1e p1e 0 cap_cmim w=18u l=18u
xload1eb p1eb 0 cap_cmim w=18u l=18u
xload2 p2 0 cap_cmim w=18u l=18u
xload2b p2b 0 cap_cmim w=18u l=18u
xload2e p2e 0 cap_cmim w=18u l=18u
xload2eb p2eb 0 cap_cmim w=18u l=18u
xloadc pc 0 cap_cmim w=8u l=8u
xloadcb pcb 0 cap_cmim w=8u l=8u

.options method=gear reltol=1e-4
.csparam supply={vdd}
.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(pc) v(pcb) i(vsupply)

.control
set num_threads=1
tran 1n 4.15u

* power down with the clock running
meas tran down_a avg i(vsupply) from=0.6u to=1.5u
let pd_na = -down_a*1e9
echo "pd_na = $&pd_na"

* gaps at mid-supply, both orders
let half = supply/2
meas tran gap_a trig v(p1) val=$&half fall=1 td=3u targ v(p2) val=$&half rise=1 td=3u
meas tran gap_b trig v(p2) val=$&half fall=1 td=3u targ v(p1) val=$&half rise=1 td=3u
let nonoverlap_ns = min(gap_a, gap_b)*1e9
echo "nonoverlap_ns = $&nonoverlap_ns"

* lead of the early phases
meas tran lead_a trig v(p1e) val=$&half fall=1 td=3u targ v(p1) val=$&half fall=1 td=3u
meas tran lead_b trig v(p2e) val=$&half fall=1 td=3u targ v(p2) val=$&half fall=1 td=3u
let early_ns = min(lead_a, lead_b)*1e9
echo "early_ns = $&early_ns"

* slowest edge, 10 to 90%
let low = 0.1*supply
let high = 0.9*supply
meas tran rise_a trig v(p1) val=$&low rise=1 td=3u targ v(p1) val=$&high rise=1 td=3u
meas tran fall_a trig v(p1) val=$&high fall=1 td=3u targ v(p1) val=$&low fall=1 td=3u
meas tran rise_b trig v(p1b) val=$&low rise=1 td=3u targ v(p1b) val=$&high rise=1 td=3u
meas tran fall_b trig v(p1b) val=$&high fall=1 td=3u targ v(p1b) val=$&low fall=1 td=3u
meas tran rise_c trig v(p1e) val=$&low rise=1 td=3u targ v(p1e) val=$&high rise=1 td=3u
meas tran fall_c trig v(p1e) val=$&high fall=1 td=3u targ v(p1e) val=$&low fall=1 td=3u
meas tran rise_d trig v(p1eb) val=$&low rise=1 td=3u targ v(p1eb) val=$&high rise=1 td=3u
meas tran fall_d trig v(p1eb) val=$&high fall=1 td=3u targ v(p1eb) val=$&low fall=1 td=3u
let edge_ns = max(max(max(rise_a, fall_a), max(rise_b, fall_b)), max(max(rise_c, fall_c), max(rise_d, fall_d)))*1e9
echo "edge_ns = $&edge_ns"

* two clock cycles running
meas tran run_a avg i(vsupply) from=3.1u to=4.1u
let power_uw = -run_a*supply*1e6
echo "power_uw = $&power_uw"
.endc
.end
