* Beta-multiplier bias
.subckt bias ib1 ib2 pd pdb vdd vss params: lr=136u

* core
* The NMOS pair runs near weak inversion, so the current follows T/R and falls at the slow corner.
* Long channels keep the mirrors accurate.
XMn1 n1 n1 vss vss sg13_lv_nmos w=2u l=2u ng=1
XMn2 n2x n1 nr vss sg13_lv_nmos w=8u l=2u ng=4
* 35 kohm sets 2 uA at tt
xr nr vss vss rppd w=1u l={lr}
XMp3 n1 n2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMp4 n2 n2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* In power-down this switch stacks with Mn2, whose drain would otherwise see the full supply and leak
* about 12 nA/um at the fast corner.
XMs n2 pdb n2x vss sg13_lv_nmos w=1u l=0.13u ng=1

* cascode bias
* weak diode holds the output mirrors' drains about 0.18 V above ground
XMpc vcn n2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMnc vcn vcn vss vss sg13_lv_nmos w=0.6u l=4u ng=1

* outputs
XMo1a m1 n1 vss vss sg13_lv_nmos w=2u l=2u ng=1
XMo1b ib1 vcn m1 vss sg13_lv_nmos w=2u l=1u ng=1
XMo2a m2 n1 vss vss sg13_lv_nmos w=2u l=2u ng=1
XMo2b ib2 vcn m2 vss sg13_lv_nmos w=2u l=1u ng=1

* start-up
* Msw is a weak pull-up that stays on, so the core is kicked from any dead state and not only on
* a pd edge. Once n1 is up, Msd holds ns near ground and Msw draws 20 to 100 nA.
XMsu su pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMsw ns n1 su vdd sg13_lv_pmos w=0.15u l=40u ng=1
XMsd ns n1 vss vss sg13_lv_nmos w=1u l=1u ng=1
XMsi n2 ns vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down
XMpd1 n2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpd2 n1 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpd3 vcn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpd4 ns pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends bias
