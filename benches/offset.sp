Magrest input-referred offset from the first integrator's drift at zero input
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice

* cells around the core, which a configuration that lists them replaces with its own
.include ../cells/tgate.spice
.include ../cells/inv.spice
.include ../cells/nor2.spice
.include ../cells/nor3.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/clockgen.spice
.include ../cells/dacgate.spice

.options method=gear reltol=1e-4 itl1=1000 rshunt=1e12

* summer plate as a load: reads u in phi1, reset to vcm in phi2
.subckt summerload u vcm p1 p1b p2 p2b vdd vss params: side=11.5u rest=23.8u
XCread top bottom cap_cmim w={side} l={side}
XCrest top vcm cap_cmim w={rest} l={rest}
Xread u bottom p1 p1b vdd vss tgate w=2u
Xclear bottom vcm p2 p2b vdd vss tgate w=2u
Xreset top vcm p2 p2b vdd vss tgate w=1u
Xcomparator top vss cparasitic c=10f
* DC path for the operating point, when phi1 leaves the top plate floating
lfloat top vcm 1e6
.ends summerload

* supplies and references
vdd vdd 0 {vdd}
vcmsource vcmsource 0 0.6
rcm vcmsource vcm 10
vrefpsource vrefpsource 0 0.85
rrefp vrefpsource vrefp 10
vrefnsource vrefnsource 0 0.35
rrefn vrefnsource vrefn 10
vpd pd 0 0
vpdb pdb 0 {vdd}

* zero input, 1 kohm a side
rinp vcmsource vinp 1k
rinn vcmsource vinn 1k

* 2 MHz clock, low first, so the operating point is taken in phi2. Its edges cross mid-supply at
* whole multiples of 250 ns.
vclock clocksource 0 pulse(0 {vdd} 249.95n 0.1n 0.1n 249.9n 500n)
rclock clocksource clk 100
xclockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clockgen

* Bits 1, 0, 0, 1 from 500 ns, each set 125 ns into the phi1 before its phi2. Each pair of
* cycles holds one bit of each sign, so the DAC's charge cancels over it and U1 returns to its
* reset level.
vq qsource 0 pulse({vdd} 0 874.5n 1n 1n 999n 2000n)
vqb qbsource 0 pulse(0 {vdd} 874.5n 1n 1n 999n 2000n)
rq qsource q 100
rqb qbsource qb 100
xdac q qb p2 dp dpb dn dnb vdd 0 dacgate

* reset through the first phi2 and 50 ns into the first phi1
vrst rstsource 0 pwl(0 {vdd} 299.5n {vdd} 300.5n 0)
vrstb rstbsource 0 pwl(0 0 299.5n 0 300.5n {vdd})
rrst rstsource rst 100
rrstb rstbsource rstb 100

* bias and both integrators, as in the modulator
xbias ibias1 ibias2 pd pdb vdd 0 bias
Xint1 vinp vinn vrefp vrefn vcm u1p u1n p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb ibias1 pd pdb vdd 0 integrator1
Xint2 u1p u1n vcm u2p u2n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb ibias2 pd pdb vdd 0 integrator2
xwireu1p u1p 0 cparasitic c=15f
xwireu1n u1n 0 cparasitic c=15f
xwireu2p u2p 0 cparasitic c=15f
xwireu2n u2n 0 cparasitic c=15f

* summer loads
Xreadu1p u1p vcm p1 p1b p2 p2b vdd 0 summerload side=11.5u rest=23.8u
Xreadu1n u1n vcm p1 p1b p2 p2b vdd 0 summerload side=11.5u rest=23.8u
Xreadu2p u2p vcm p1 p1b p2 p2b vdd 0 summerload side=23.07u rest=12.85u
Xreadu2n u2n vcm p1 p1b p2 p2b vdd 0 summerload side=23.07u rest=12.85u

* The switched-capacitor CMFB leaves vctl with no DC path. For the operating
* point only, we hold each vctl at the CMFB's settled level through a 1 kH
* inductor, far too slow to carry any charge during the run.
bsettled1 settled1 0 v=v(xint1.xcore.vbcm) + (v(u1p) + v(u1n)) / 2 - v(vcm)
lsettled1 settled1 xint1.xcore.vctl 1e3
bsettled2 settled2 0 v=v(xint2.vbcm) + (v(u2p) + v(u2n)) / 2 - v(vcm)
lsettled2 settled2 xint2.vctl 1e3

* starting guesses, with the clock generator in phi2
.nodeset v(u1p)=0.6 v(u1n)=0.6 v(xint1.sump)=0.6 v(xint1.sumn)=0.6 v(xint1.xcore.vctl)=0.25 v(xint1.xcore.vbcm)=0.25
.nodeset v(u2p)=0.6 v(u2n)=0.6 v(xint2.sump)=0.6 v(xint2.sumn)=0.6 v(xint2.vctl)=0.25 v(xint2.vbcm)=0.25
.nodeset v(xint2.xota.foldp)={vdd-0.2} v(xint2.xota.foldn)={vdd-0.2} v(xint2.xota.sinkp)=0.2 v(xint2.xota.sinkn)=0.2
.nodeset v(xint2.xota.tail)=0.35 v(xint2.xota.vcp)={vdd-0.7} v(xint2.xota.vcn)=0.5 v(xint2.xota.vbn)=0.3
.nodeset v(xint2.xota.vbp)={vdd-0.45}
.nodeset v(xclockgen.clockb)={vdd} v(xclockgen.clock)=0 v(xclockgen.enable1)=0 v(xclockgen.enable2)={vdd}
.nodeset v(xclockgen.early1)=0 v(xclockgen.early2)={vdd} v(xclockgen.late1)=0 v(xclockgen.late2)={vdd}
.nodeset v(xclockgen.back1)=0 v(xclockgen.back2)={vdd}

.save v(u1p) v(u1n)

.control
tran 5n 2.495u
let u1 = v(u1p) - v(u1n)

* U1 at the end of phi1 after the release of reset and four cycles later, 10 ns before the
* clock falls. Each phi2 moves U1 by (X - V + offset)/4, so with X = 0 and the DAC cancelling,
* U1's change over the four cycles is the input-referred offset itself, with the code's sign.
* The error that depends on U1's level cancels too, because U1 swings down in the first pair
* and up in the second; a window of one pair would keep it.
let u1_start = 1e3
let u1_end = 1e3
meas tran u1_start find u1 at=490n
meas tran u1_end find u1 at=2490n

if abs(u1_start) > 10 or abs(u1_end) > 10
  echo "error: U1 not found at the end of phi1"
else
  let offset_mv = (u1_end - u1_start) * 1000
  let u1_reset_mv = u1_start * 1000
  echo "offset_mv = $&offset_mv"
  echo "u1_reset_mv = $&u1_reset_mv"
end
.endc
.end
