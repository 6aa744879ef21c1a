Magrest integrator loop gains in both switch phases
.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000

* Each loop is rebuilt here from the integrators' cells and values with its
* switches held in one phase, because the loops must be broken at the OTA
* inputs and at vctl, which are inside the integrator circuits. Keep it in step
* with the first and second integrator circuits.

* Differential loop: voltage injection between the summing node and the OTA
* gate. The summing node (about 5 pF) drives a gate of about 0.1 pF, so
* voltage injection alone is accurate. Common-mode loop: Middlebrook's double
* injection at vctl, where the CMFB capacitors and the sink gates are of
* similar size. In AC the CMFB is its capacitor network in the held phase.

* summer plate as a load, reading u in phi1
.subckt summerload u vcm read readb clear clearb vdd vss params: side=11.5u rest=23.8u
XCread top bottom cap_cmim w={side} l={side}
XCrest top vcm cap_cmim w={rest} l={rest}
Xread u bottom read readb vdd vss tgate w=2u
Xclear bottom vcm clear clearb vdd vss tgate w=2u
Xreset top vcm clear clearb vdd vss tgate w=1u
Xcomparator top vss cparasitic c=10f
lfloat top vcm 1e6
.ends summerload

* first integrator, ph2 high when integrating
.subckt loop1 vin vcm vref ibias vdd vss params: ph2=0 dm=0 cmv=0 cmi=0
.param ph1={1-ph2}
vph1 p1 0 {ph1*vdd}
vph1b p1b 0 {ph2*vdd}
vph2 p2 0 {ph2*vdd}
vph2b p2b 0 {ph1*vdd}
vlow low 0 0
vhigh high 0 {vdd}
XCsp1 topp botp cap_cmim w=18.2u l=18.2u
XCsp2 topp botp cap_cmim w=18.2u l=18.2u
XCsn1 topn botn cap_cmim w=18.2u l=18.2u
XCsn2 topn botn cap_cmim w=18.2u l=18.2u
XCip1 sump outn cap_cmim w=18.2u l=18.2u
XCip2 sump outn cap_cmim w=18.2u l=18.2u
XCip3 sump outn cap_cmim w=18.2u l=18.2u
XCip4 sump outn cap_cmim w=18.2u l=18.2u
XCip5 sump outn cap_cmim w=18.2u l=18.2u
XCip6 sump outn cap_cmim w=18.2u l=18.2u
XCip7 sump outn cap_cmim w=18.2u l=18.2u
XCip8 sump outn cap_cmim w=18.2u l=18.2u
XCin1 sumn outp cap_cmim w=18.2u l=18.2u
XCin2 sumn outp cap_cmim w=18.2u l=18.2u
XCin3 sumn outp cap_cmim w=18.2u l=18.2u
XCin4 sumn outp cap_cmim w=18.2u l=18.2u
XCin5 sumn outp cap_cmim w=18.2u l=18.2u
XCin6 sumn outp cap_cmim w=18.2u l=18.2u
XCin7 sumn outp cap_cmim w=18.2u l=18.2u
XCin8 sumn outp cap_cmim w=18.2u l=18.2u
Xinp vin botp p1 p1b vdd vss tgate w=4u
Xinn vin botn p1 p1b vdd vss tgate w=4u
Xtopp topp vcm p1 p1b vdd vss tgate w=4u
Xtopn topn vcm p1 p1b vdd vss tgate w=4u
Xsumn1 topp sumn p2 p2b vdd vss tgate w=6u
Xsumn2 topp sumn p2 p2b vdd vss tgate w=6u
Xsump1 topn sump p2 p2b vdd vss tgate w=6u
Xsump2 topn sump p2 p2b vdd vss tgate w=6u
XMdacpn botp p2 vref vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdacpp botp high vref vdd sg13_lv_pmos w=12u l=0.13u ng=3
XMdacnn botn p2 vref vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdacnp botn high vref vdd sg13_lv_pmos w=12u l=0.13u ng=3
Xrstp sump outn low high vdd vss tgate w=6u
Xrstn sumn outp low high vdd vss tgate w=6u
vinjp gatep sump dc 0 ac {dm/2}
vinjn gaten sumn dc 0 ac {-dm/2}
Xota gatep gaten outp outn ctlota vbcm ibias low high vdd vss ota k=1
vinjc ctlota ctlcmfb dc 0 ac {cmv}
iinjc 0 ctlcmfb dc 0 ac {cmi}
Xcmfb outp outn vcm vbcm ctlcmfb p1 p1b p2 p2b vdd vss cmfb
Xwiresump sump vss cparasitic c=20f
Xwiresumn sumn vss cparasitic c=20f
Xwireoutp outp vss cparasitic c=30f
Xwireoutn outn vss cparasitic c=30f
Xwirebotp botp vss cparasitic c=20f
Xwirebotn botn vss cparasitic c=20f

* loads: the second integrator samples in phi2, the summer reads in phi1
XCs2p s2topp s2botp cap_cmim w=12.85u l=12.85u
XCs2n s2topn s2botn cap_cmim w=12.85u l=12.85u
Xs2inp outp s2botp p2 p2b vdd vss tgate w=2u
Xs2inn outn s2botn p2 p2b vdd vss tgate w=2u
Xs2topp s2topp vcm p2 p2b vdd vss tgate w=2u
Xs2topn s2topn vcm p2 p2b vdd vss tgate w=2u
Xs2sump s2topp s2sum p1 p1b vdd vss tgate w=4u
Xs2sumn s2topn s2sum p1 p1b vdd vss tgate w=4u
Xs2botp s2botp vcm p1 p1b vdd vss tgate w=2u
Xs2botn s2botn vcm p1 p1b vdd vss tgate w=2u
Xreadp outp vcm p1 p1b p2 p2b vdd vss summerload side=11.5u rest=23.8u
Xreadn outn vcm p1 p1b p2 p2b vdd vss summerload side=11.5u rest=23.8u

* DC paths, open in AC: Ci as if reset, and vctl at the CMFB's settled level
lresetp outn sump 1e6
lresetn outp sumn 1e6
ls2 s2sum vcm 1e6
bsettled settled 0 v=v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)
lsettled settled ctlota 1e6
.ends loop1

* second integrator, ph2 high when holding
.subckt loop2 vin vcm ibias vdd vss params: ph2=0 dm=0 cmv=0 cmi=0
.param ph1={1-ph2}
vph1 p1 0 {ph1*vdd}
vph1b p1b 0 {ph2*vdd}
vph2 p2 0 {ph2*vdd}
vph2b p2b 0 {ph1*vdd}
vlow low 0 0
vhigh high 0 {vdd}
XCsp1 topp botp cap_cmim w=12.85u l=12.85u
XCsn1 topn botn cap_cmim w=12.85u l=12.85u
XCip1 sump outn cap_cmim w=12.85u l=12.85u
XCip2 sump outn cap_cmim w=12.85u l=12.85u
XCip3 sump outn cap_cmim w=12.85u l=12.85u
XCip4 sump outn cap_cmim w=12.85u l=12.85u
XCin1 sumn outp cap_cmim w=12.85u l=12.85u
XCin2 sumn outp cap_cmim w=12.85u l=12.85u
XCin3 sumn outp cap_cmim w=12.85u l=12.85u
XCin4 sumn outp cap_cmim w=12.85u l=12.85u
Xinp vin botp p2 p2b vdd vss tgate w=2u
Xinn vin botn p2 p2b vdd vss tgate w=2u
Xtopp topp vcm p2 p2b vdd vss tgate w=2u
Xtopn topn vcm p2 p2b vdd vss tgate w=2u
Xsumn topp sumn p1 p1b vdd vss tgate w=4u
Xsump topn sump p1 p1b vdd vss tgate w=4u
Xbotp botp vcm p1 p1b vdd vss tgate w=2u
Xbotn botn vcm p1 p1b vdd vss tgate w=2u
Xrstp sump outn low high vdd vss tgate w=1u
Xrstn sumn outp low high vdd vss tgate w=1u
vinjp gatep sump dc 0 ac {dm/2}
vinjn gaten sumn dc 0 ac {-dm/2}
Xota gatep gaten outp outn ctlota vbcm ibias low high vdd vss ota k=0.25
vinjc ctlota ctlcmfb dc 0 ac {cmv}
iinjc 0 ctlcmfb dc 0 ac {cmi}
Xcmfb outp outn vcm vbcm ctlcmfb p1 p1b p2 p2b vdd vss cmfb
Xwiresump sump vss cparasitic c=10f
Xwiresumn sumn vss cparasitic c=10f
Xwireoutp outp vss cparasitic c=20f
Xwireoutn outn vss cparasitic c=20f
Xreadp outp vcm p1 p1b p2 p2b vdd vss summerload side=23.07u rest=12.85u
Xreadn outn vcm p1 p1b p2 p2b vdd vss summerload side=23.07u rest=12.85u
lresetp outn sump 1e6
lresetn outp sumn 1e6
bsettled settled 0 v=v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)
lsettled settled ctlota 1e6
.ends loop2

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vref vref 0 0.35
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias, one block for each pair of first and second integrator loops, as in the modulator
xbias1 ib1 ib3 pd pdb vdd 0 bias
xbias2 ib2 ib4 pd pdb vdd 0 bias
xbias3 ib5 ib9 pd pdb vdd 0 bias
xbias4 ib6 ib10 pd pdb vdd 0 bias
xbias5 ib7 ib11 pd pdb vdd 0 bias
xbias6 ib8 ib12 pd pdb vdd 0 bias

* differential loops
Xint1 vcm vcm vref ib1 vdd 0 loop1 ph2=1 dm=1
Xint1hold vcm vcm vref ib2 vdd 0 loop1 ph2=0 dm=1
Xint2 vcm vcm ib3 vdd 0 loop2 ph2=0 dm=1
Xint2hold vcm vcm ib4 vdd 0 loop2 ph2=1 dm=1

* common-mode loops, voltage and current injection
Xint1cmv vcm vcm vref ib5 vdd 0 loop1 ph2=1 cmv=1
Xint1cmi vcm vcm vref ib6 vdd 0 loop1 ph2=1 cmi=1
Xint1holdcmv vcm vcm vref ib7 vdd 0 loop1 ph2=0 cmv=1
Xint1holdcmi vcm vcm vref ib8 vdd 0 loop1 ph2=0 cmi=1
Xint2cmv vcm vcm ib9 vdd 0 loop2 ph2=0 cmv=1
Xint2cmi vcm vcm ib10 vdd 0 loop2 ph2=0 cmi=1
Xint2holdcmv vcm vcm ib11 vdd 0 loop2 ph2=1 cmv=1
Xint2holdcmi vcm vcm ib12 vdd 0 loop2 ph2=1 cmi=1

* Starting guesses for the operating point. With them and 1000 iterations, Newton converges
* directly at every corner. Without them ngspice falls back to gmin stepping or to a transient
* operating point, in which the 1 MH inductors never settle and the loops are linearised about
* an output common mode near 0.42 V.
.nodeset v(xint1.outp)=0.6 v(xint1.outn)=0.6 v(xint1.sump)=0.6 v(xint1.sumn)=0.6 v(xint1.ctlota)=0.3
.nodeset v(xint1hold.outp)=0.6 v(xint1hold.outn)=0.6 v(xint1hold.sump)=0.6 v(xint1hold.sumn)=0.6 v(xint1hold.ctlota)=0.3
.nodeset v(xint2.outp)=0.6 v(xint2.outn)=0.6 v(xint2.sump)=0.6 v(xint2.sumn)=0.6 v(xint2.ctlota)=0.3
.nodeset v(xint2hold.outp)=0.6 v(xint2hold.outn)=0.6 v(xint2hold.sump)=0.6 v(xint2hold.sumn)=0.6 v(xint2hold.ctlota)=0.3
.nodeset v(xint1cmv.outp)=0.6 v(xint1cmv.outn)=0.6 v(xint1cmv.sump)=0.6 v(xint1cmv.sumn)=0.6 v(xint1cmv.ctlota)=0.3
.nodeset v(xint1cmi.outp)=0.6 v(xint1cmi.outn)=0.6 v(xint1cmi.sump)=0.6 v(xint1cmi.sumn)=0.6 v(xint1cmi.ctlota)=0.3
.nodeset v(xint1holdcmv.outp)=0.6 v(xint1holdcmv.outn)=0.6 v(xint1holdcmv.sump)=0.6 v(xint1holdcmv.sumn)=0.6 v(xint1holdcmv.ctlota)=0.3
.nodeset v(xint1holdcmi.outp)=0.6 v(xint1holdcmi.outn)=0.6 v(xint1holdcmi.sump)=0.6 v(xint1holdcmi.sumn)=0.6 v(xint1holdcmi.ctlota)=0.3
.nodeset v(xint2cmv.outp)=0.6 v(xint2cmv.outn)=0.6 v(xint2cmv.sump)=0.6 v(xint2cmv.sumn)=0.6 v(xint2cmv.ctlota)=0.3
.nodeset v(xint2cmi.outp)=0.6 v(xint2cmi.outn)=0.6 v(xint2cmi.sump)=0.6 v(xint2cmi.sumn)=0.6 v(xint2cmi.ctlota)=0.3
.nodeset v(xint2holdcmv.outp)=0.6 v(xint2holdcmv.outn)=0.6 v(xint2holdcmv.sump)=0.6 v(xint2holdcmv.sumn)=0.6 v(xint2holdcmv.ctlota)=0.3
.nodeset v(xint2holdcmi.outp)=0.6 v(xint2holdcmi.outn)=0.6 v(xint2holdcmi.sump)=0.6 v(xint2holdcmi.sumn)=0.6 v(xint2holdcmi.ctlota)=0.3

.control
* operating point of each loop
op
foreach name int1 int1hold int2 int2hold int1cmv int1cmi int1holdcmv int1holdcmi int2cmv int2cmi int2holdcmv int2holdcmi
  let cm = (v(x{$name}.outp) + v(x{$name}.outn)) / 2
  let vctl = v(x{$name}.ctlota)
  let tail = @n.x{$name}.xota.xmtail.nsg13_lv_nmos[ids] * 1e6
  set {$name}_op = ( "$&cm" "$&tail" "$&vctl" )
end

ac dec 40 1k 2g

* differential: T = -v(y)/v(x) across the injection
foreach name int1 int1hold int2 int2hold
  let t_{$name} = -(v(x{$name}.sump) - v(x{$name}.sumn)) / (v(x{$name}.gatep) - v(x{$name}.gaten))
end

* common mode: T = (Tv Ti - 1) / (Tv + Ti + 2), with Ti the returned over the forward current
foreach name int1 int1hold int2 int2hold
  let tv = -v(x{$name}cmv.ctlcmfb) / v(x{$name}cmv.ctlota)
  let ix = -i(v.x{$name}cmi.vinjc)
  let ti = (1 - ix) / ix
  let t_{$name}cm = (tv * ti - 1) / (tv + ti + 2)
end

foreach name int1 int1hold int2 int2hold int1cm int1holdcm int2cm int2holdcm
  let magnitude_{$name} = db(t_{$name})
  let phase_{$name} = 180 / pi * cph(t_{$name})
  meas ac fc_{$name} when magnitude_{$name}=0 fall=1
  meas ac ph_{$name} find phase_{$name} when magnitude_{$name}=0 fall=1
  let pm_{$name} = 180 + ph_{$name}
end

let int1_pm_deg = pm_int1
let int1_hold_pm_deg = pm_int1hold
let int2_pm_deg = pm_int2
let int2_hold_pm_deg = pm_int2hold
let int1_cm_pm_deg = min(pm_int1cm, pm_int1holdcm)
let int2_cm_pm_deg = min(pm_int2cm, pm_int2holdcm)

* each margin with its loop's output common mode, tail current and vctl
echo "int1_pm_deg = $&int1_pm_deg"
echo "int1_cm_v = $int1_op[1]"
echo "int1_tail_ua = $int1_op[2]"
echo "int1_vctl_v = $int1_op[3]"
echo "int1_hold_pm_deg = $&int1_hold_pm_deg"
echo "int1_hold_cm_v = $int1hold_op[1]"
echo "int1_hold_tail_ua = $int1hold_op[2]"
echo "int1_hold_vctl_v = $int1hold_op[3]"
echo "int2_pm_deg = $&int2_pm_deg"
echo "int2_cm_v = $int2_op[1]"
echo "int2_tail_ua = $int2_op[2]"
echo "int2_vctl_v = $int2_op[3]"
echo "int2_hold_pm_deg = $&int2_hold_pm_deg"
echo "int2_hold_cm_v = $int2hold_op[1]"
echo "int2_hold_tail_ua = $int2hold_op[2]"
echo "int2_hold_vctl_v = $int2hold_op[3]"
echo "int1_cm_pm_deg = $&int1_cm_pm_deg"
echo "int1_cm_loop_cm_v = $int1cmv_op[1]"
echo "int1_cm_loop_tail_ua = $int1cmv_op[2]"
echo "int1_cm_loop_vctl_v = $int1cmv_op[3]"
echo "int1_hold_cm_loop_cm_v = $int1holdcmv_op[1]"
echo "int1_hold_cm_loop_tail_ua = $int1holdcmv_op[2]"
echo "int1_hold_cm_loop_vctl_v = $int1holdcmv_op[3]"
echo "int2_cm_pm_deg = $&int2_cm_pm_deg"
echo "int2_cm_loop_cm_v = $int2cmv_op[1]"
echo "int2_cm_loop_tail_ua = $int2cmv_op[2]"
echo "int2_cm_loop_vctl_v = $int2cmv_op[3]"
echo "int2_hold_cm_loop_cm_v = $int2holdcmv_op[1]"
echo "int2_hold_cm_loop_tail_ua = $int2holdcmv_op[2]"
echo "int2_hold_cm_loop_vctl_v = $int2holdcmv_op[3]"
.endc
.end
