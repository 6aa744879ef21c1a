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
.ends srlatch
