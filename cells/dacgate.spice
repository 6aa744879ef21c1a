* DAC switch gating by the latched bit
.subckt dacgate q qb ph dp dpb dn dnb vdd vss

* dp side
XMapn1 nandp ph nandpx vss sg13_lv_nmos w=1u l=0.13u
XMapn2 nandpx q vss vss sg13_lv_nmos w=1u l=0.13u
XMapp1 nandp ph vdd vdd sg13_lv_pmos w=1u l=0.13u
XMapp2 nandp q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMbpn andp nandp vss vss sg13_lv_nmos w=1u l=0.13u
XMbpp andp nandp vdd vdd sg13_lv_pmos w=2u l=0.13u

* drivers for 0.2 pF of switch gates, dpb one stage later than dp
XMdpn dp nandp vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdpp dp nandp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMdbpn dpb andp vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdbpp dpb andp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* dn side
XMann1 nandn ph nandnx vss sg13_lv_nmos w=1u l=0.13u
XMann2 nandnx qb vss vss sg13_lv_nmos w=1u l=0.13u
XManp1 nandn ph vdd vdd sg13_lv_pmos w=1u l=0.13u
XManp2 nandn qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMbnn andn nandn vss vss sg13_lv_nmos w=1u l=0.13u
XMbnp andn nandn vdd vdd sg13_lv_pmos w=2u l=0.13u

* drivers, dn side
XMdnn dn nandn vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdnp dn nandn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMdbnn dnb andn vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdbnp dnb andn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* Edge capacitors, about 19 fF (3.5 um MIM squares), on the gates' internal nodes, not on the
* DAC lines: their few fF switched in tens of ps and made whole-circuit runs overshoot in Newton
* (design failure notes).
XCedgenandp nandp vss cap_cmim w=3.5u l=3.5u
XCedgenandpx nandpx vss cap_cmim w=3.5u l=3.5u
XCedgeandp andp vss cap_cmim w=3.5u l=3.5u
XCedgenandn nandn vss cap_cmim w=3.5u l=3.5u
XCedgenandnx nandnx vss cap_cmim w=3.5u l=3.5u
XCedgeandn andn vss cap_cmim w=3.5u l=3.5u
.ends dacgate
