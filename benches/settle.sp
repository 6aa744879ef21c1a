Magrest first integrator settling for its largest step
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice

.options method=gear reltol=1e-5

* summer plate as a load: reads u in phi1, reset to vcm in phi2
.subckt summerload u vcm p1 p1b p2 p2b vdd vss params: side=11.5u rest=23.8u
XCread top bottom cap_cmim w={side} l={side}
XCrest top vcm cap_cmim w={rest} l={rest}
Xread u bottom p1 p1b vdd vss tgate w=2u
Xclear bottom vcm p2 p2b vdd vss tgate w=2u
Xreset top vcm p2 p2b vdd vss tgate w=1u
Xcomparator top vss cparasitic c=10f
.ends summerload

* supplies and references
vdd vdd 0 {vdd}
vcmsource vcmsource 0 0.6
rcm vcmsource vcm 50
vrefpsource vrefpsource 0 0.85
rrefp vrefpsource vrefp 50
vrefnsource vrefnsource 0 0.35
rrefn vrefnsource vrefn 50
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias, as in the modulator
xbias ibias1 ibias2 pd pdb vdd 0 bias

* input, X = +0.4 V, through 1 kohm
vinpsource vinpsource 0 0.8
rinp vinpsource vinp 1k
vinnsource vinnsource 0 0.4
rinn vinnsource vinn 1k

* non-overlapping clocks: phi1 then phi2, 500 ns period
vp1 p1s 0 pulse({vdd} 0 242n 1n 1n 257n 500n)
vp1b p1bs 0 pulse(0 {vdd} 242n 1n 1n 257n 500n)
vp1e p1es 0 pulse({vdd} 0 239n 1n 1n 260n 500n)
vp1eb p1ebs 0 pulse(0 {vdd} 239n 1n 1n 260n 500n)
vp2 p2s 0 pulse(0 {vdd} 248n 1n 1n 246n 500n)
vp2b p2bs 0 pulse({vdd} 0 248n 1n 1n 246n 500n)
vp2e p2es 0 pulse(0 {vdd} 248n 1n 1n 243n 500n)
vp2eb p2ebs 0 pulse({vdd} 0 248n 1n 1n 243n 500n)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100

* Bit = 0 (Y < 0), so dn follows phi2 5 ns late, as from the latch.
vdn dns 0 pulse(0 {vdd} 253n 1n 1n 241n 500n)
vdnb dnbs 0 pulse({vdd} 0 253n 1n 1n 241n 500n)
vdp dps 0 0
vdpb dpbs 0 {vdd}
rdn dns dn 100
rdnb dnbs dnb 100
rdp dps dp 100
rdpb dpbs dpb 100

* reset for two cycles, released between phi2 and phi1
vrst rsts 0 pwl(0 {vdd} 996n {vdd} 997n 0)
vrstb rstbs 0 pwl(0 0 996n 0 997n {vdd})
rrst rsts rst 100
rrstb rstbs rstb 100

Xint1 vinp vinn vrefp vrefn vcm u1p u1n p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb ibias1 pd pdb vdd 0 integrator1
Xint2 u1p u1n vcm u2p u2n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb ibias2 pd pdb vdd 0 integrator2

* summer loads
Xreadu1p u1p vcm p1 p1b p2 p2b vdd 0 summerload side=11.5u rest=23.8u
Xreadu1n u1n vcm p1 p1b p2 p2b vdd 0 summerload side=11.5u rest=23.8u
Xreadu2p u2p vcm p1 p1b p2 p2b vdd 0 summerload side=23.07u rest=12.85u
Xreadu2n u2n vcm p1 p1b p2 p2b vdd 0 summerload side=23.07u rest=12.85u

* The switched-capacitor CMFB leaves vctl with no DC path. For the operating
* point only, we hold each vctl at the CMFB's settled level through a 1 kH
* inductor, far too slow to carry any charge during the run.
bsettled1 settled1 0 v=v(xint1.vbcm) + (v(u1p) + v(u1n)) / 2 - v(vcm)
lsettled1 settled1 xint1.vctl 1e3
bsettled2 settled2 0 v=v(xint2.vbcm) + (v(u2p) + v(u2n)) / 2 - v(vcm)
lsettled2 settled2 xint2.vctl 1e3

.save v(u1p) v(u1n)
.control
tran 0.5n 1500n 0 2n
let u1 = v(u1p) - v(u1n)

* Integration starts when phi2 rises at 1248 ns. The final value is read late in
* the same phase, 242 ns in. We avoid the next hold phase because U1 shifts by
* about 0.03% there when Cs1 leaves the summing node (finite OTA gain).
meas tran u1_before find u1 at=1240n
meas tran u1_230 find u1 at=1478n
meas tran u1_final find u1 at=1490n
let cm = (v(u1p) + v(u1n)) / 2
meas tran cm_final find cm at=1490n
let step_v = u1_final - u1_before
let error_pct = abs(u1_230 - u1_final) / 0.225 * 100
echo "step_v = $&step_v"
echo "cm_v = $&cm_final"
echo "error_pct = $&error_pct"
.endc
.end
