* Switched-capacitor common-mode feedback
.subckt cmfb outp outn vcm vbcm vctl p1 p1b p2 p2b vdd vss

* The capacitors have no start values. A whole-circuit run from uic then starts
* them discharged, as the chip does after a long power-down.

* sense capacitors
XCsensep outp vctl cap_cmim w=5.6u l=5.6u
XCsensen outn vctl cap_cmim w=5.6u l=5.6u

* set a: charged in phi1, across the outputs in phi2
XCap topap botap cap_cmim w=5.6u l=5.6u
XCan topan botan cap_cmim w=5.6u l=5.6u
XMa1n topap p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMa1p topap p1b vcm vdd sg13_lv_pmos w=1u l=0.13u
XMa2n topan p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMa2p topan p1b vcm vdd sg13_lv_pmos w=1u l=0.13u
XMa3n botap p1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u
XMa3p botap p1b vbcm vdd sg13_lv_pmos w=1u l=0.13u
XMa4n botan p1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u
XMa4p botan p1b vbcm vdd sg13_lv_pmos w=1u l=0.13u
XMa5n topap p2 outp vss sg13_lv_nmos w=0.5u l=0.13u
XMa5p topap p2b outp vdd sg13_lv_pmos w=1u l=0.13u
XMa6n topan p2 outn vss sg13_lv_nmos w=0.5u l=0.13u
XMa6p topan p2b outn vdd sg13_lv_pmos w=1u l=0.13u
XMa7n botap p2 vctl vss sg13_lv_nmos w=0.5u l=0.13u
XMa7p botap p2b vctl vdd sg13_lv_pmos w=1u l=0.13u
XMa8n botan p2 vctl vss sg13_lv_nmos w=0.5u l=0.13u
XMa8p botan p2b vctl vdd sg13_lv_pmos w=1u l=0.13u

* set b: charged in phi2, across the outputs in phi1
XCbp topbp botbp cap_cmim w=5.6u l=5.6u
XCbn topbn botbn cap_cmim w=5.6u l=5.6u
XMb1n topbp p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMb1p topbp p2b vcm vdd sg13_lv_pmos w=1u l=0.13u
XMb2n topbn p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMb2p topbn p2b vcm vdd sg13_lv_pmos w=1u l=0.13u
XMb3n botbp p2 vbcm vss sg13_lv_nmos w=0.5u l=0.13u
XMb3p botbp p2b vbcm vdd sg13_lv_pmos w=1u l=0.13u
XMb4n botbn p2 vbcm vss sg13_lv_nmos w=0.5u l=0.13u
XMb4p botbn p2b vbcm vdd sg13_lv_pmos w=1u l=0.13u
XMb5n topbp p1 outp vss sg13_lv_nmos w=0.5u l=0.13u
XMb5p topbp p1b outp vdd sg13_lv_pmos w=1u l=0.13u
XMb6n topbn p1 outn vss sg13_lv_nmos w=0.5u l=0.13u
XMb6p topbn p1b outn vdd sg13_lv_pmos w=1u l=0.13u
XMb7n botbp p1 vctl vss sg13_lv_nmos w=0.5u l=0.13u
XMb7p botbp p1b vctl vdd sg13_lv_pmos w=1u l=0.13u
XMb8n botbn p1 vctl vss sg13_lv_nmos w=0.5u l=0.13u
XMb8p botbn p1b vctl vdd sg13_lv_pmos w=1u l=0.13u
.ends cmfb
