* Two-input NOR
.subckt nor2 a b y vdd vss params: wn=0.5u wp=2u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* input b sits at the supply end of the stack, so a gated-off b keeps a toggling a from drawing current
XMpa y a mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends nor2
