* StrongARM latch, NMOS input
.subckt strongarm inp inn clk outp outn vdd vss

* tail
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* Input pair, one instance a side. 4u x 0.35u puts the pair's own offset near 5 mV sigma.
XMinp xp inp tail vss sg13_lv_nmos w=4u l=0.35u ng=2
XMinn xn inn tail vss sg13_lv_nmos w=4u l=0.35u ng=2

* Cross-coupled pairs, 0.2 um long for matching. latchn, and so outn, falls when inp > inn.
XMlnp latchn latchp xp vss sg13_lv_nmos w=2u l=0.2u ng=1
XMlnn latchp latchn xn vss sg13_lv_nmos w=2u l=0.2u ng=1
XMlpp latchn latchp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
XMlpn latchp latchn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1

* precharge
XMrop latchn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMron latchp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Output buffers, alike on both sides. With the SR latch straight on latchp and latchn, its
* unequal and state-dependent input load gave more than 2 mV of systematic offset at tt.
XMbpn1 bufferp latchp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbpp1 bufferp latchp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMbnn1 buffern latchn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbnp1 buffern latchn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMbpn2 outp bufferp vss vss sg13_lv_nmos w=1u l=0.13u
XMbpp2 outp bufferp vdd vdd sg13_lv_pmos w=2u l=0.13u
XMbnn2 outn buffern vss vss sg13_lv_nmos w=1u l=0.13u
XMbnp2 outn buffern vdd vdd sg13_lv_pmos w=2u l=0.13u

* estimated wire loads
XWlp latchp vss cparasitic c=3f
XWln latchn vss cparasitic c=3f
XWop outp vss cparasitic c=3f
XWon outn vss cparasitic c=3f
XWxp xp vss cparasitic c=2f
XWxn xn vss cparasitic c=2f
* The tail net joins three separate devices, so it gets a wire load like the others. Without it,
* whole-circuit runs stopped more often with 'timestep too small' at the strobe's edges; with it
* some still do (design failure notes).
XWtail tail vss cparasitic c=5f
* Edge capacitors, about 19 fF (3.5 um MIM squares), on the output buffers only: the latch's own
* regeneration keeps its speed. Without them the buffers switched in tens of ps with a charge swing
* below ngspice's charge tolerance (10 fC), and whole-circuit runs overshot in Newton at the strobe's
* edges (design failure notes).
XCedgebp bufferp vss cap_cmim w=3.5u l=3.5u
XCedgebn buffern vss cap_cmim w=3.5u l=3.5u
XCedgeop outp vss cap_cmim w=3.5u l=3.5u
XCedgeon outn vss cap_cmim w=3.5u l=3.5u
.ends strongarm
