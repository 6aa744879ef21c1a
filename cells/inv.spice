* Inverter
.subckt inv a y vdd vss params: wn=0.5u wp=1u l=0.13u lp=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l={lp} ng=1
.ends inv
