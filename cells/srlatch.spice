* NAND SR latch with clear
.subckt srlatch sn rn clr q qb vdd vss

* q = not(qb and (sn or clr)), so clr wins over a set
XMqn1 q qb qx vss sg13_lv_nmos w=1u l=0.13u
XMqn2 qx sn vss vss sg13_lv_nmos w=1u l=0.13u
XMqn3 qx clr vss vss sg13_lv_nmos w=1u l=0.13u
XMqp1 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMqp2 qy sn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMqp3 q clr qy vdd sg13_lv_pmos w=1u l=0.13u

* qb = not(rn and q and not clr)
XMbn1 qb rn bx vss sg13_lv_nmos w=1u l=0.13u
XMbn2 bx q by vss sg13_lv_nmos w=1u l=0.13u
XMbn3 by clrb vss vss sg13_lv_nmos w=1u l=0.13u
XMbp1 qb rn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMbp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMbp3 qb clrb vdd vdd sg13_lv_pmos w=1u l=0.13u

* clear inverter
XMcn clrb clr vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcp clrb clr vdd vdd sg13_lv_pmos w=1u l=0.13u

* estimated wire loads
XWq q vss cparasitic c=2f
XWqb qb vss cparasitic c=2f
* Edge capacitors, about 19 fF (3.5 um MIM squares) on every node: the latch has the whole of
* phi2 to pass the decision on, and its fast edges made whole-circuit runs overshoot in Newton
* (design failure notes).
XCedgeq q vss cap_cmim w=3.5u l=3.5u
XCedgeqb qb vss cap_cmim w=3.5u l=3.5u
XCedgeqx qx vss cap_cmim w=3.5u l=3.5u
XCedgeqy qy vss cap_cmim w=3.5u l=3.5u
XCedgebx bx vss cap_cmim w=3.5u l=3.5u
XCedgeby by vss cap_cmim w=3.5u l=3.5u
XCedgeclrb clrb vss cap_cmim w=3.5u l=3.5u
.ends srlatch
