* Transmission-gate switch
.subckt tgate a b en enb vdd vss params: w=1u
* minimum length for low on-resistance, PMOS twice as wide for its weaker mobility
XMn a en b vss sg13_lv_nmos w={w} l=0.13u ng=1
XMp a enb b vdd sg13_lv_pmos w={2*w} l=0.13u ng=1
.ends tgate
