Clock generator with switch loads
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclock clocksource clk 1k
vpd pd 0 pwl(0 {vdd} 1.55u {vdd} 1.551u 0)

xclockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clockgen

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

.options method=gear reltol=1e-4

* Power-down state of the generator's logic, as starting guesses. Without them Newton fails on
* the off stacks of the gates and ngspice falls back to gmin stepping.
.nodeset v(xclockgen.clockb)=0 v(xclockgen.clock)={vdd} v(xclockgen.enable1)=0 v(xclockgen.enable2)=0
.nodeset v(xclockgen.back1)=0 v(xclockgen.back2)=0 v(xclockgen.enable1b)={vdd} v(xclockgen.enable2b)={vdd}
.nodeset v(xclockgen.early1)=0 v(xclockgen.early2)=0 v(xclockgen.pre1e)={vdd} v(xclockgen.pre2e)={vdd}
.nodeset v(xclockgen.pre1eb)=0 v(xclockgen.pre2eb)=0 v(xclockgen.lead1a)={vdd} v(xclockgen.lead2a)={vdd}
.nodeset v(xclockgen.lead1c)={vdd} v(xclockgen.lead2c)={vdd} v(xclockgen.lead1b)=0 v(xclockgen.lead2b)=0
.nodeset v(xclockgen.lead1d)={vdd} v(xclockgen.lead2d)={vdd} v(xclockgen.late1)=0 v(xclockgen.late2)=0
.nodeset v(xclockgen.pre1)={vdd} v(xclockgen.pre2)={vdd} v(xclockgen.pre1b)=0 v(xclockgen.pre2b)=0
.nodeset v(xclockgen.back1a)={vdd} v(xclockgen.back2a)={vdd} v(xclockgen.back1c)={vdd} v(xclockgen.back2c)={vdd}
.nodeset v(xclockgen.strobe)=0 v(xclockgen.prec)={vdd}
.csparam supply={vdd}
.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(pc) i(vsupply)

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

* Each top plate leaves its summing node on the main phase and goes to vcm on the other early
* phase (p2 then p1e in the first integrator, p1 then p2e in the second). We preset the crossing
* times to -1 and print the gaps only when all four crossings were found.
let top1_open = -1
let top1_reset = -1
let top2_open = -1
let top2_reset = -1
meas tran top1_open when v(p2)=$&half fall=1 td=3u
meas tran top1_reset when v(p1e)=$&half rise=1 td=3u
meas tran top2_open when v(p1)=$&half fall=1 td=3u
meas tran top2_reset when v(p2e)=$&half rise=1 td=3u
compose crossings values $&top1_open $&top1_reset $&top2_open $&top2_reset
if vecmin(crossings) > 0
  let gap_p2_p1e_ns = (top1_reset - top1_open)*1e9
  let gap_p1_p2e_ns = (top2_reset - top2_open)*1e9
  echo "gap_p2_p1e_ns = $&gap_p2_p1e_ns"
  echo "gap_p1_p2e_ns = $&gap_p1_p2e_ns"
else
  echo "error: a phase did not cross mid-supply for the top-plate gaps"
end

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

* Strobe, from the sixth clock cycle: its lead on the fall of phi1, its width, how long after
* the rise of phi2 it falls (the summer's top reset must be fully on when the StrongARM's
* precharge kicks back) and how long before the end of phi2, which the top reset has to clear
* the kickback.
meas tran strobe_rise when v(pc)=$&half rise=1 td=3u
meas tran strobe_fall when v(pc)=$&half fall=1 td=strobe_rise
meas tran phase1_fall when v(p1)=$&half fall=1 td=3u
meas tran phase2_rise when v(p2)=$&half rise=1 td=strobe_rise
meas tran phase2_fall when v(p2)=$&half fall=1 td=strobe_fall
let strobe_lead_ns = (phase1_fall - strobe_rise)*1e9
let strobe_ns = (strobe_fall - strobe_rise)*1e9
let strobe_reset_ns = (strobe_fall - phase2_rise)*1e9
let strobe_margin_ns = (phase2_fall - strobe_fall)*1e9
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "strobe_ns = $&strobe_ns"
echo "strobe_reset_ns = $&strobe_reset_ns"
echo "strobe_margin_ns = $&strobe_margin_ns"

* two clock cycles running
meas tran run_a avg i(vsupply) from=3.1u to=4.1u
let power_uw = -run_a*supply*1e6
echo "power_uw = $&power_uw"
.endc
.end
