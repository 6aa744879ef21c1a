Magrest first integrator settling for its largest step
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice

* The core's neighbours. A configuration that lists these cells replaces them with its own.
.include ../cells/tgate.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice

.options method=gear reltol=1e-5 itl1=1000 rshunt=1e12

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

* Non-overlapping clocks: phi1 then phi2, 500 ns period, two reset cycles, then one hold phase
* and one integration phase held for 2 us, long enough that U1 reaches its final value.
vp1 p1s 0 pwl(0 {vdd} 242n {vdd} 243n 0 500n 0 501n {vdd} 742n {vdd} 743n 0 1000n 0 1001n {vdd} 1242n {vdd} 1243n 0)
vp1b p1bs 0 pwl(0 0 242n 0 243n {vdd} 500n {vdd} 501n 0 742n 0 743n {vdd} 1000n {vdd} 1001n 0 1242n 0 1243n {vdd})
vp1e p1es 0 pwl(0 {vdd} 239n {vdd} 240n 0 500n 0 501n {vdd} 739n {vdd} 740n 0 1000n 0 1001n {vdd} 1239n {vdd} 1240n 0)
vp1eb p1ebs 0 pwl(0 0 239n 0 240n {vdd} 500n {vdd} 501n 0 739n 0 740n {vdd} 1000n {vdd} 1001n 0 1239n 0 1240n {vdd})
vp2 p2s 0 pwl(0 0 248n 0 249n {vdd} 495n {vdd} 496n 0 748n 0 749n {vdd} 995n {vdd} 996n 0 1248n 0 1249n {vdd} 3249n {vdd} 3250n 0)
vp2b p2bs 0 pwl(0 {vdd} 248n {vdd} 249n 0 495n 0 496n {vdd} 748n {vdd} 749n 0 995n 0 996n {vdd} 1248n {vdd} 1249n 0 3249n 0 3250n {vdd})
vp2e p2es 0 pwl(0 0 248n 0 249n {vdd} 492n {vdd} 493n 0 748n 0 749n {vdd} 992n {vdd} 993n 0 1248n 0 1249n {vdd} 3246n {vdd} 3247n 0)
vp2eb p2ebs 0 pwl(0 {vdd} 248n {vdd} 249n 0 492n 0 493n {vdd} 748n {vdd} 749n 0 992n 0 993n {vdd} 1248n {vdd} 1249n 0 3246n 0 3247n {vdd})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100

* Bit = 0 (Y < 0), so dn follows phi2 5 ns late, as from the latch. With X = +0.4 V this is
* the largest step the loop makes, (X + Vref)/4 = 0.225 V on U1.
vdn dns 0 pwl(0 0 253n 0 254n {vdd} 495n {vdd} 496n 0 753n 0 754n {vdd} 995n {vdd} 996n 0 1253n 0 1254n {vdd} 3249n {vdd} 3250n 0)
vdnb dnbs 0 pwl(0 {vdd} 253n {vdd} 254n 0 495n 0 496n {vdd} 753n {vdd} 754n 0 995n 0 996n {vdd} 1253n {vdd} 1254n 0 3249n 0 3250n {vdd})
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
bsettled1 settled1 0 v=v(xint1.xcore.vbcm) + (v(u1p) + v(u1n)) / 2 - v(vcm)
lsettled1 settled1 xint1.xcore.vctl 1e3
bsettled2 settled2 0 v=v(xint2.vbcm) + (v(u2p) + v(u2n)) / 2 - v(vcm)
lsettled2 settled2 xint2.vctl 1e3

* Starting guesses, with which the operating point converges directly at every corner and
* crossing, on the schematic and on the extracted core. Newton is marginal here: dropping or
* adding a line brought back gmin stepping at one corner or another.
.nodeset v(u1p)=0.6 v(u1n)=0.6 v(xint1.sump)=0.6 v(xint1.sumn)=0.6 v(xint1.xcore.vctl)=0.25 v(xint1.xcore.vbcm)=0.25
.nodeset v(u2p)=0.6 v(u2n)=0.6 v(xint2.sump)=0.6 v(xint2.sumn)=0.6 v(xint2.vctl)=0.25 v(xint2.vbcm)=0.25
.nodeset v(xreplica.foldp)=0.95 v(xreplica.foldn)=0.95 v(xreplica.tail)=0.3 v(vbcmreplica)=0.25
.nodeset v(xreplica2.foldp)=0.95 v(xreplica2.foldn)=0.95 v(xreplica2.tail)=0.35 v(vbcmreplica2)=0.25
.nodeset v(xint2.xota.foldp)={vdd-0.2} v(xint2.xota.foldn)={vdd-0.2} v(xint2.xota.sinkp)=0.2 v(xint2.xota.sinkn)=0.2
.nodeset v(xint2.xota.tail)=0.35 v(xint2.xota.vcp)={vdd-0.7} v(xint2.xota.vcn)=0.5 v(xint2.xota.vbn)=0.3
.nodeset v(xint2.xota.vbp)={vdd-0.45}

* Replica of the first OTA for its swing limits, on a bias block of its own, inputs and outputs
* at vcm and its sinks mirrored from vbcm. The core's own devices are not reachable by name once
* it is extracted.
xbiasreplica ibiasreplica ibiasreplica2 pd pdb vdd 0 bias
vreplicap replicap vcm 0
vreplican replican vcm 0
xreplica vcm vcm replicap replican vbcmreplica vbcmreplica ibiasreplica pd pdb vdd 0 ota k=1

* the second integrator's OTA, on the bias block's second output as in the modulator
vreplica2p replica2p vcm 0
vreplica2n replica2n vcm 0
xreplica2 vcm vcm replica2p replica2n vbcmreplica2 vbcmreplica2 ibiasreplica2 pd pdb vdd 0 ota k=0.25

.save v(u1p) v(u1n) v(xreplica.foldp) v(xreplica.foldn) v(xreplica.sinkp) v(xreplica.sinkn)
.save v(xreplica2.foldp) v(xreplica2.foldn) v(xreplica2.sinkp) v(xreplica2.sinkn)

.control
* Swing limits: an output may rise to its folding node less the PMOS cascode's saturation
* voltage and fall to its sink's drain plus the NMOS cascode's.
op
let cm_op = (v(u1p) + v(u1n)) / 2
let vdsat_top = max(@n.xreplica.xmcasp.nsg13_lv_pmos[vdss], @n.xreplica.xmcasn.nsg13_lv_pmos[vdss])
let vdsat_bottom = max(@n.xreplica.xmcnp.nsg13_lv_nmos[vdss], @n.xreplica.xmcnn.nsg13_lv_nmos[vdss])
let limit_high = min(v(xreplica.foldp), v(xreplica.foldn)) - vdsat_top
let limit_low = max(v(xreplica.sinkp), v(xreplica.sinkn)) + vdsat_bottom
let tail_op = @n.xreplica.xmtail.nsg13_lv_nmos[ids] * 1e6
let sink_margin = min(v(xreplica.sinkp) - @n.xreplica.xmsinkp.nsg13_lv_nmos[vdss], v(xreplica.sinkn) - @n.xreplica.xmsinkn.nsg13_lv_nmos[vdss])
let vdsat2_top = max(@n.xreplica2.xmcasp.nsg13_lv_pmos[vdss], @n.xreplica2.xmcasn.nsg13_lv_pmos[vdss])
let vdsat2_bottom = max(@n.xreplica2.xmcnp.nsg13_lv_nmos[vdss], @n.xreplica2.xmcnn.nsg13_lv_nmos[vdss])
let limit2_high = min(v(xreplica2.foldp), v(xreplica2.foldn)) - vdsat2_top
let limit2_low = max(v(xreplica2.sinkp), v(xreplica2.sinkn)) + vdsat2_bottom
let sink2_margin = min(v(xreplica2.sinkp) - @n.xreplica2.xmsinkp.nsg13_lv_nmos[vdss], v(xreplica2.sinkn) - @n.xreplica2.xmsinkn.nsg13_lv_nmos[vdss])
set op_figures = ( "$&cm_op" "$&tail_op" "$&vdsat_top" "$&vdsat_bottom" "$&limit_high" "$&limit_low" "$&sink_margin" "$&limit2_high" "$&limit2_low" "$&sink2_margin" )

tran 0.5n 3250n 0 2n
let u1 = v(u1p) - v(u1n)

* Integration starts when phi2 rises at 1248 ns and is read 230 ns in. The final value is
* read 2 us in, just before phi2 ends.
meas tran u1_before find u1 at=1240n
meas tran u1_230 find u1 at=1478n
meas tran u1_final find u1 at=3240n
let cm = (v(u1p) + v(u1n)) / 2
meas tran cm_final find cm at=3240n
let step_v = u1_final - u1_before
let error_pct = abs(u1_230 - u1_final) / abs(step_v) * 100

* peaks and troughs from the release of reset to the end
meas tran u1p_peak max v(u1p) from=1000n to=3250n
meas tran u1p_trough min v(u1p) from=1000n to=3250n
meas tran u1n_peak max v(u1n) from=1000n to=3250n
meas tran u1n_trough min v(u1n) from=1000n to=3250n
meas tran u1_peak max u1 from=1000n to=3250n
meas tran u1_trough min u1 from=1000n to=3250n

* headroom of the outputs to the OTA's swing limits
let headroom_high_mv = ($op_figures[5] - max(u1p_peak, u1n_peak)) * 1000
let headroom_low_mv = (min(u1p_trough, u1n_trough) - $op_figures[6]) * 1000

echo "error_pct = $&error_pct"
echo "u1_final_v = $&u1_final"
echo "step_v = $&step_v"
echo "u1_230_v = $&u1_230"
echo "cm_final_v = $&cm_final"
echo "u1p_peak_v = $&u1p_peak"
echo "u1p_trough_v = $&u1p_trough"
echo "u1n_peak_v = $&u1n_peak"
echo "u1n_trough_v = $&u1n_trough"
echo "u1_peak_v = $&u1_peak"
echo "u1_trough_v = $&u1_trough"
echo "op_cm_v = $op_figures[1]"
echo "replica_tail_ua = $op_figures[2]"
echo "cascode_vdsat_top_v = $op_figures[3]"
echo "cascode_vdsat_bottom_v = $op_figures[4]"
echo "swing_high_v = $op_figures[5]"
echo "swing_low_v = $op_figures[6]"
echo "headroom_high_mv = $&headroom_high_mv"
echo "headroom_low_mv = $&headroom_low_mv"
echo "sink_margin_v = $op_figures[7]"
echo "swing2_high_v = $op_figures[8]"
echo "swing2_low_v = $op_figures[9]"
echo "sink2_margin_v = $op_figures[10]"
.endc
.end
