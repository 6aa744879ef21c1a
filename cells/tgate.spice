* Transmission-gate switch
.subckt tgate a b en enb vdd vss params: w=1u
* Minimum length for low on-resistance, PMOS twice as wide for its weaker mobility. Fingers stay at 2.5 um
* (NMOS) and 5 um (PMOS) or less, because a single wide sg13_lv PMOS finger conducts far worse at mid-rail
* in the kit's models (a 24 um finger reads 145 kohm at 0.6 V at the slow corner, two 12 um fingers 2.9 kohm).
XMn a en b vss sg13_lv_nmos w={w} l=0.13u ng={floor(w/2.5u)+1}
XMp a enb b vdd sg13_lv_pmos w={2*w} l=0.13u ng={floor(w/2.5u)+1}
.ends tgate
