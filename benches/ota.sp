Magrest first-integrator OTA, open loop at its integration-phase load
.options method=gear reltol=1e-4 itl1=1000

vdd vdd 0 {vdd}
* own supply for the OTA under test, to read its current
vsupply supply 0 {vdd}
vcm vcm 0 0.6
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias, one output to each OTA
xbias ibias ibiasgm pd pdb vdd 0 bias

* CMFB held in phi2, as while integrating
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* open-loop gain
* Inputs are biased from the outputs through 1 TH, which closes the loop at DC
* only, and driven through 1 F.
vdrive drive 0 dc 0 ac 1
edrivep drivep vcm drive 0 0.5
edriven driven vcm drive 0 -0.5
cdrivep drivep inp 1
cdriven driven inn 1
lbiasp outn inp 1e12
lbiasn outp inn 1e12
Xota inp inn outp outn vctl vbcm ibias pd pdb supply 0 ota k=1
Xcmfb outp outn vcm vbcm vctl p1 p1b p2 p2b vdd 0 cmfb
XCs2p vcm outp cap_cmim w=12.85u l=12.85u
XCs2n vcm outn cap_cmim w=12.85u l=12.85u
Xwirep outp 0 cparasitic c=30f
Xwiren outn 0 cparasitic c=30f

* The switched-capacitor CMFB leaves vctl with no DC path, so its settled level
* is set for the operating point through an inductor that is open in AC.
bsettled settled 0 v=v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)
lsettled settled vctl 1e12

* transconductance, outputs held at vcm
vgmp gmp vcm dc 0 ac 0.5
vgmn gmn vcm dc 0 ac -0.5
vshortp outgmp vcm 0
vshortn outgmn vcm 0
Xotagm gmp gmn outgmp outgmn vbcmgm vbcmgm ibiasgm pd pdb vdd 0 ota k=1

* starting guesses, with which the operating point converges without gmin stepping
.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.6 v(inn)=0.6 v(vctl)=0.3

.save v(outp) v(outn) i(vshortp) i(vshortn) i(vsupply) @n.xota.xmtail.nsg13_lv_nmos[ids]
.control
op
let tail_ua = @n.xota.xmtail.nsg13_lv_nmos[ids] * 1e6
echo "tail_ua = $&tail_ua"
let supply_ua = -i(vsupply) * 1e6
echo "supply_ua = $&supply_ua"

ac dec 10 10 1g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=100
let gm = abs(i(vshortp) - i(vshortn)) * 1e6
meas ac gm_us find gm at=100
.endc
.end
