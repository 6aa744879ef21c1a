* Three-input NOR
.subckt nor3 a b c y vdd vss params: wn=0.5u wp=3u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMpa y a upper vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb upper b top vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpc top c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends nor3
