Quantizer testbench: clock generator, summer, StrongARM, SR latch and DAC gating
* rshunt ties every node to ground through 1 Tohm. At the slow corner the stack nodes of the gates
* and the StrongARM's tail float on femtoamps of leakage. Without it 6 to 8 of the 15 operating
* points there needed gmin stepping, and one went to NaN. It moves the printed figures by 0.4 % at
* most.
.options method=gear reltol=1e-4 itl1=1000 rshunt=1e12

* supplies, the StrongARM and latch on their own source for power
vvdd vdd 0 {vdd}
vvdd_comp vdd_comp 0 {vdd}
vvss vss 0 0

* common mode, 1 kohm source
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 1k

* Test inputs. X, U1 and U2 follow their cycle patterns while mode is 1. trim, and overdrive
* times the delay pattern, are added to all three pairs for the trip search and the delay cycles.
vmode mode 0 1
vtrim trim 0 0
voverdrive overdrive 0 0
vpattern_x pattern_x 0 pwl(0 0.05 600n 0.05 601n -0.05 1100n -0.05 1101n 0.001 1600n 0.001
+ 1601n -0.001 2100n -0.001 2101n 0.001 2600n 0.001 2601n 0.4 3600n 0.4 3601n -0.4 4600n -0.4 4601n 0.05)
vpattern_u1 pattern_u1 0 pwl(0 0.05 600n 0.05 601n -0.05 1100n -0.05 1101n 0.001 1600n 0.001
+ 1601n -0.001 2100n -0.001 2101n 0.001 2600n 0.001 2601n -0.12 3100n -0.12 3101n -0.08 3600n -0.08 3601n 0
+ 4600n 0 4601n 0.05)
vpattern_u2 pattern_u2 0 pwl(0 0.05 600n 0.05 601n -0.05 1100n -0.05 1101n 0.001 1600n 0.001
+ 1601n -0.001 2100n -0.001 2101n 0.001 2600n 0.001 2601n 0 3600n 0 3601n 0.02 4100n 0.02 4101n 0.03
+ 4600n 0.03 4601n 0.05)
vdelay_pattern delay_pattern 0 pwl(0 50 600n 50 601n -1 1100n -1 1101n 1)

* input pins, each through 1 kohm
bxp xp_source 0 v = 0.6 + 0.5*(v(mode)*v(pattern_x) + v(overdrive)*v(delay_pattern) + v(trim))
bxn xn_source 0 v = 0.6 - 0.5*(v(mode)*v(pattern_x) + v(overdrive)*v(delay_pattern) + v(trim))
bu1p u1p_source 0 v = 0.6 + 0.5*(v(mode)*v(pattern_u1) + v(overdrive)*v(delay_pattern) + v(trim))
bu1n u1n_source 0 v = 0.6 - 0.5*(v(mode)*v(pattern_u1) + v(overdrive)*v(delay_pattern) + v(trim))
bu2p u2p_source 0 v = 0.6 + 0.5*(v(mode)*v(pattern_u2) + v(overdrive)*v(delay_pattern) + v(trim))
bu2n u2n_source 0 v = 0.6 - 0.5*(v(mode)*v(pattern_u2) + v(overdrive)*v(delay_pattern) + v(trim))
rxp xp_source vinp 1k
rxn xn_source vinn 1k
ru1p u1p_source u1p 1k
ru1n u1n_source u1n 1k
ru2p u2p_source u2p 1k
ru2n u2n_source u2n 1k

* Clocks from the clock generator, fed with a bench clock through 1 kohm. Every run starts in
* phi2 so the summer begins reset. clk is high from 240 to 480 ns of each 500 ns period, so
* phi1 is about 250 to 484 ns; the strobe rises about 3 ns before phi1 falls and falls again
* about 8 ns into phi2, while the summer's top reset is on.
vclock clock_source 0 pulse(0 {vdd} 240n 1n 1n 239n 500n)
rclock clock_source clk 1k
vpd pd 0 0
xclockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd vss clockgen

* the integrators' switch gates on every phase, as in the clock generator's bench
xload1 p1 vss cap_cmim w=18u l=18u
xload1b p1b vss cap_cmim w=18u l=18u
xload1e p1e vss cap_cmim w=18u l=18u
xload1eb p1eb vss cap_cmim w=18u l=18u
xload2 p2 vss cap_cmim w=18u l=18u
xload2b p2b vss cap_cmim w=18u l=18u
xload2e p2e vss cap_cmim w=18u l=18u
xload2eb p2eb vss cap_cmim w=18u l=18u
xwirepc pc vss cparasitic c=10f

vclr clr_source 0 pwl(0 0 4600n 0 4601n {vdd} 5100n {vdd} 5101n 0)
rclr clr_source clr 1k

* Starting guesses: the clock generator in phi2, the latch at q = 0 and the DAC gates to match.
* The StrongARM's precharge leaves the latch undecided, and without these ngspice fell back to gmin
* stepping at slow and settled the latch at 0.53 V on both sides.
.nodeset v(xclockgen.clockb)={vdd} v(xclockgen.clock)=0 v(xclockgen.enable1)=0 v(xclockgen.enable2)={vdd}
.nodeset v(xclockgen.back1)=0 v(xclockgen.back2)={vdd} v(xclockgen.enable1b)={vdd} v(xclockgen.enable2b)=0
.nodeset v(xclockgen.early1)=0 v(xclockgen.early2)={vdd} v(xclockgen.pre1e)={vdd} v(xclockgen.pre2e)=0
.nodeset v(xclockgen.pre1eb)=0 v(xclockgen.pre2eb)={vdd} v(xclockgen.lead1a)={vdd} v(xclockgen.lead2a)=0
.nodeset v(xclockgen.lead1c)={vdd} v(xclockgen.lead2c)=0 v(xclockgen.lead1b)=0 v(xclockgen.lead2b)={vdd}
.nodeset v(xclockgen.lead1d)={vdd} v(xclockgen.lead2d)=0 v(xclockgen.late1)=0 v(xclockgen.late2)={vdd}
.nodeset v(xclockgen.pre1)={vdd} v(xclockgen.pre2)=0 v(xclockgen.pre1b)=0 v(xclockgen.pre2b)={vdd}
.nodeset v(xclockgen.back1a)={vdd} v(xclockgen.back2a)=0 v(xclockgen.back1c)={vdd} v(xclockgen.back2c)=0
.nodeset v(xclockgen.strobe)=0 v(xclockgen.prec)={vdd}
.nodeset v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(p2)={vdd} v(p2b)=0 v(p2e)={vdd} v(p2eb)=0
.nodeset v(pc)=0 v(q)=0 v(qb)={vdd}
.nodeset v(xgate.nandp)={vdd} v(xgate.andp)=0 v(xgate.nandn)=0 v(xgate.andn)={vdd}
.nodeset v(dp)=0 v(dpb)={vdd} v(dn)={vdd} v(dnb)=0

* quantizer
xsummer vinp vinn u1p u1n u2p u2n vcm outp outn p1 p1b p2 p2b vdd vss summer
xcomparator outp outn pc strongarm_p strongarm_n vdd_comp vss strongarm
xlatch strongarm_n strongarm_p clr q qb vdd_comp vss srlatch
xgate q qb p2 dp dpb dn dnb vdd vss dacgate

* DAC switch gates, 0.2 pF each
xloaddp dp vss cap_cmim w=11.5u l=11.5u
xloaddpb dpb vss cap_cmim w=11.5u l=11.5u
xloaddn dn vss cap_cmim w=11.5u l=11.5u
xloaddnb dnb vss cap_cmim w=11.5u l=11.5u

.control
save v(vdd) v(pc) v(outp) v(outn) v(q) v(dp) v(dpb) v(dn) v(dnb) i(vvdd_comp)
set failed = 0

* sign cycles, then a set under clear
tran 1n 5.6u
let supply = v(vdd)[0]
let level_high = 0.9*supply
let level_low = 0.1*supply
set supply = "$&supply"

* DAC gate edges, 10 to 90 %
let edges = vector(8)
let index = 0
foreach node dp dpb dn dnb
  let edge_rise = -1
  let edge_fall = -1
  meas tran edge_rise trig v($node) val=$&level_low rise=1 td=450n targ v($node) val=$&level_high rise=1 td=450n
  meas tran edge_fall trig v($node) val=$&level_high fall=1 td=450n targ v($node) val=$&level_low fall=1 td=450n
  let edges[index] = edge_rise*1e9
  let edges[index + 1] = edge_fall*1e9
  let index = index + 2
end
if vecmin(edges) <= 0
  echo "error: a DAC gate output did not switch"
  set failed = 1
end
let edge = vecmax(edges)
set edge = "$&edge"

* supply charge, then every waveform on a 1 ns grid
let charge = integ(i(vvdd_comp))
linearize v(q) v(outp) v(outn) charge
let summed = v(outp) - v(outn)

* decisions, 75 ns after each strobe
compose expect values 1 0 1 0 1 0 1 0 1 0 1
let sign_errors = 0
let clear_errors = 0
let k = 0
repeat 11
  let qk = v(q)[500*k + 555]
  let bit = -1
  if qk > 0.9*$supply
    let bit = 1
  end
  if qk < 0.1*$supply
    let bit = 0
  end
  if bit ne expect[k]
    if k eq 9
      let clear_errors = clear_errors + 1
    else
      let sign_errors = sign_errors + 1
    end
  end
  let k = k + 1
end
set sign_errors = "$&sign_errors"
set clear_errors = "$&clear_errors"

* summer gain from the 50 mV cycles, just before the strobe
let gain = (summed[479] - summed[979])/0.1
if gain < 0.5
  echo "error: summer gain $&gain, the 50 mV cycles did not reach the comparator"
  set failed = 1
end
if gain > 1.01
  echo "error: summer gain $&gain, the 50 mV cycles did not reach the comparator"
  set failed = 1
end
set gain = "$&gain"

* power over eight periods
let power = -(charge[4500] - charge[500])/4e-6*$supply*1e6
set power = "$&power"
destroy all

* trip point by bisection, one strobe from reset a run
alter @vmode[dc] = 0
set low = -0.15
set high = 0.15
repeat 13
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter @vtrim[dc] = $middle
  tran 1n 560n
  let supply = v(vdd)[0]
  let qend = v(q)[length(v(q)) - 1]
  if qend > 0.9*supply
    set high = "$middle"
  else
    if qend < 0.1*supply
      set low = "$middle"
    else
      echo "error: no decision at a trip search input of $middle V"
      set failed = 1
    end
  end
  destroy all
end
let trip = ($low + $high)/2
if abs(trip) > 0.149
  echo "error: the trip point lies outside the search range"
  set failed = 1
end
let offset = trip*$gain*1000
set trip = "$&trip"
set offset = "$&offset"

* 1 mV beyond the trip point, after a large decision of the other sign
let step = 0.001/$gain
alter @vtrim[dc] = $trip
alter @voverdrive[dc] = $&step
tran 1n 1.6u
let supply = v(vdd)[0]
let level_high = 0.9*supply
let level_low = 0.1*supply
let level_half = 0.5*supply
let strobe_fall = 1
let strobe_rise = 1
let settle_fall = 0
let settle_rise = 0
meas tran strobe_fall when v(pc)=$&level_half rise=2
meas tran strobe_rise when v(pc)=$&level_half rise=3
meas tran settle_fall when v(q)=$&level_low fall=1 td=900n
meas tran settle_rise when v(q)=$&level_high rise=1 td=1400n
let delay_fall = (settle_fall - strobe_fall)*1e9
let delay_rise = (settle_rise - strobe_rise)*1e9
compose delays values $&delay_fall $&delay_rise
let delay = vecmax(delays)
set delay = "$&delay"
if vecmin(delays) <= 0
  echo "error: q did not follow a 1 mV decision"
  set failed = 1
end
if delay > 100
  echo "error: q did not follow a 1 mV decision"
  set failed = 1
end

* overdrive actually seen at the comparator
linearize v(outp) v(outn)
let summed = (v(outp) - v(outn))*1000 - $offset
let overdrive_fall = summed[979]
let overdrive_rise = summed[1479]
compose overdrives values $&overdrive_fall $&overdrive_rise
let seen = vecmin(abs(overdrives))

if $failed eq 0
  echo "sign_errors = $sign_errors"
  echo "clear_errors = $clear_errors"
  echo "summer_gain = $gain"
  echo "power_uw = $power"
  echo "dac_edge_ns = $edge"
  echo "offset_mv = $offset"
  echo "delay_ns = $delay"
  echo "overdrive_mv = $&seen"
end
.endc
.end
