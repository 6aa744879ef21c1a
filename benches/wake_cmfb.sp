Magrest first conversion after power-down release, CMFB capacitors 0.3 V above their settled charge
.include macro.inc

* pd falls at 1 us, so that the capacitors' excess charge is still there when the macro wakes;
* the first conversion is at +0.3 V and the second, for the zero code, at 0 V
vpd pd_src 0 pwl(0 {dvdd} 1u {dvdd} 1.001u 0)
vstart start_src 0 {dvdd}
vin vindiff 0 pwl(0 0.3 45.85u 0.3 45.86u 0)

* CMFB start, 0.3 V above the settled charge
* The first integrator's core is an extracted netlist without start values, so the charge is set by .ic on
* the plates on the control side, with every other node at 0 V. Its nets carry the extracted names
* (xcmfb_botap). The kit's transistors take no start value from .ic, and the sink gates and switch
* junctions share the plates' charge in the first steps, so the plates start further out, by amounts found
* in 1.5 ns runs. The settled levels were read just before the first reset release of a wake that starts
* discharged, with the sense capacitors and set a across the outputs and set b charging. The corners are
* told apart by vdd.
.param across1 = {vdd < 1.14 ? 0.2488 : vdd > 1.26 ? 0.3183 : 0.2895}
.param charging1 = {vdd < 1.14 ? 0.2456 : vdd > 1.26 ? 0.3272 : 0.2921}
.param across2 = {vdd < 1.14 ? 0.2469 : vdd > 1.26 ? 0.3205 : 0.2921}
.param charging2 = {vdd < 1.14 ? 0.2456 : vdd > 1.26 ? 0.3272 : 0.2921}
.param control1 = {vdd < 1.14 ? 0.930 : vdd > 1.26 ? 1.233 : 1.066}
.param plate1a = {vdd < 1.14 ? 0.5667 : vdd > 1.26 ? 0.6828 : 0.628}
.param plate1b = {vdd < 1.14 ? 0.5651 : vdd > 1.26 ? 0.7096 : 0.6394}
.param control2 = {vdd < 1.14 ? 0.7222 : vdd > 1.26 ? 0.9858 : 0.848}
.param plate2a = {vdd < 1.14 ? 0.5525 : vdd > 1.26 ? 0.6514 : 0.6027}
.param plate2b = {vdd < 1.14 ? 0.5512 : vdd > 1.26 ? 0.6603 : 0.6027}
.ic v(xmacro.xmod.xint1.xcore.vctl)={-control1}
+ v(xmacro.xmod.xint1.xcore.xcmfb_botap)={-plate1a} v(xmacro.xmod.xint1.xcore.xcmfb_botan)={-plate1a}
+ v(xmacro.xmod.xint1.xcore.xcmfb_botbp)={-plate1b} v(xmacro.xmod.xint1.xcore.xcmfb_botbn)={-plate1b}
.ic v(xmacro.xmod.xint2.vctl)={-control2}
+ v(xmacro.xmod.xint2.xcmfb.botap)={-plate2a} v(xmacro.xmod.xint2.xcmfb.botan)={-plate2a}
+ v(xmacro.xmod.xint2.xcmfb.botbp)={-plate2b} v(xmacro.xmod.xint2.xcmfb.botbn)={-plate2b}
.csparam settled_across1 = {across1}
.csparam settled_charging1 = {charging1}
.csparam settled_across2 = {across2}
.csparam settled_charging2 = {charging2}

.save v(xmacro.xmod.u1p) v(xmacro.xmod.u1n) v(xmacro.xmod.u2p) v(xmacro.xmod.u2n)
.save v(xmacro.xmod.ib1) v(xmacro.xmod.ib2) v(xmacro.xmod.xint2.vctl)
.save v(xmacro.xmod.xint1.xcore.vctl) v(xmacro.xmod.xint1.xcore.xcmfb_botap) v(xmacro.xmod.xint1.xcore.xcmfb_botan)
.save v(xmacro.xmod.xint1.xcore.xcmfb_botbp) v(xmacro.xmod.xint1.xcore.xcmfb_botbn)
.save v(xmacro.xmod.xint2.xcmfb.botap) v(xmacro.xmod.xint2.xcmfb.botan)
.save v(xmacro.xmod.xint2.xcmfb.botbp) v(xmacro.xmod.xint2.xcmfb.botbn)
.save v(xmacro.xmod.xint1.xcore.xcmfb_topap) v(xmacro.xmod.xint1.xcore.xcmfb_topan)
.save v(xmacro.xmod.xint1.xcore.xcmfb_topbp) v(xmacro.xmod.xint1.xcore.xcmfb_topbn)
.save v(xmacro.xmod.xint2.xcmfb.topap) v(xmacro.xmod.xint2.xcmfb.topan)
.save v(xmacro.xmod.xint2.xcmfb.topbp) v(xmacro.xmod.xint2.xcmfb.topbn)

.control
tran 10n 79.2u uic

* start check
* ngspice only warns when an .ic names a missing node, and the transistors on a plate can draw its start
* away, so the run is voided where a capacitor starts less than 0.2 V above its settled level.
let sense1p = v(xmacro.xmod.u1p) - v(xmacro.xmod.xint1.xcore.vctl) - settled_across1
let sense1n = v(xmacro.xmod.u1n) - v(xmacro.xmod.xint1.xcore.vctl) - settled_across1
let set1ap = v(xmacro.xmod.xint1.xcore.xcmfb_topap) - v(xmacro.xmod.xint1.xcore.xcmfb_botap) - settled_across1
let set1an = v(xmacro.xmod.xint1.xcore.xcmfb_topan) - v(xmacro.xmod.xint1.xcore.xcmfb_botan) - settled_across1
let set1bp = v(xmacro.xmod.xint1.xcore.xcmfb_topbp) - v(xmacro.xmod.xint1.xcore.xcmfb_botbp) - settled_charging1
let set1bn = v(xmacro.xmod.xint1.xcore.xcmfb_topbn) - v(xmacro.xmod.xint1.xcore.xcmfb_botbn) - settled_charging1
let sense2p = v(xmacro.xmod.u2p) - v(xmacro.xmod.xint2.vctl) - settled_across2
let sense2n = v(xmacro.xmod.u2n) - v(xmacro.xmod.xint2.vctl) - settled_across2
let set2ap = v(xmacro.xmod.xint2.xcmfb.topap) - v(xmacro.xmod.xint2.xcmfb.botap) - settled_across2
let set2an = v(xmacro.xmod.xint2.xcmfb.topan) - v(xmacro.xmod.xint2.xcmfb.botan) - settled_across2
let set2bp = v(xmacro.xmod.xint2.xcmfb.topbp) - v(xmacro.xmod.xint2.xcmfb.botbp) - settled_charging2
let set2bn = v(xmacro.xmod.xint2.xcmfb.topbn) - v(xmacro.xmod.xint2.xcmfb.botbn) - settled_charging2
let start_excess1 = 1
foreach cap sense1p sense1n set1ap set1an set1bp set1bn
  meas tran start find {$cap} at=1n
  let start_excess1 = min(start_excess1, start)
end
let start_excess2 = 1
foreach cap sense2p sense2n set2ap set2an set2bp set2bn
  meas tran start find {$cap} at=1n
  let start_excess2 = min(start_excess2, start)
end
echo "start_excess1_v = $&start_excess1"
echo "start_excess2_v = $&start_excess2"
if min(start_excess1, start_excess2) < 0.2
  echo "Error: a CMFB capacitor starts less than 0.2 V above its settled level"
end

let released_at = 1u
.include wake_conversions.inc
.endc
.end
