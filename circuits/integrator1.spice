* First integrator, delaying, gain 1/4
.subckt integrator1 vinp vinn vrefp vrefn vcm outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb ibias pd pdb vdd vss

* The P-side sampling capacitor feeds the OTA's inn, whose feedback capacitor
* returns from outp, so U1 moves by +(X - V)/4 each phi2.

Xcore topp topn botp botn sump sumn outp outn vcm p1 p1b p2 p2b ibias pd pdb vdd vss integrator1_core

* input sampling in phi1
Xinp vinp botp p1 p1b vdd vss tgate w=4u
Xinn vinn botn p1 p1b vdd vss tgate w=4u
Xtopp topp vcm p1e p1eb vdd vss tgate w=4u
Xtopn topn vcm p1e p1eb vdd vss tgate w=4u

* charge transfer in phi2
* Two 6u gates, split when the tgate cell still drew one finger a device. The kit's PMOS loses most
* of its conductance in a finger wider than about 14u, and at 0.6 V and the slow corner the PMOS carries
* nearly all of it. The cell now fingers wide gates itself; the settle row was met with this split.
Xsumn1 topp sumn p2 p2b vdd vss tgate w=6u
Xsumn2 topp sumn p2 p2b vdd vss tgate w=6u
Xsump1 topn sump p2 p2b vdd vss tgate w=6u
Xsump2 topn sump p2 p2b vdd vss tgate w=6u

* DAC switches, one device each, because the bottom plate is pulled to a fixed reference: the PMOS
* sees 0.85 V at its source and the NMOS 0.35 V, where the other half of a pair would carry nothing
XMdacpp botp dpb vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=3
XMdacpn botp dn vrefn vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdacnn botn dp vrefn vss sg13_lv_nmos w=6u l=0.13u ng=3
XMdacnp botn dnb vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=3

* reset, wide enough to clear Ci within one phase at the slow corner
Xrstp sump outn rst rstb vdd vss tgate w=6u
Xrstn sumn outp rst rstb vdd vss tgate w=6u

* estimated wire loads outside the core
Xwirebotp botp vss cparasitic c=20f
Xwirebotn botn vss cparasitic c=20f
.ends integrator1
