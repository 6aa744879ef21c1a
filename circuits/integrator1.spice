* First integrator, delaying, gain 1/4
.subckt integrator1 vinp vinn vrefp vrefn vcm outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb ibias pd pdb vdd vss

* The P-side sampling capacitor feeds the OTA's inn, whose feedback capacitor
* returns from outp, so U1 moves by +(X - V)/4 each phi2.

* sampling capacitors, 2 x 0.5 pF units a side, top plate to the OTA
XCsp1 topp botp cap_cmim w=18.2u l=18.2u
XCsp2 topp botp cap_cmim w=18.2u l=18.2u
XCsn1 topn botn cap_cmim w=18.2u l=18.2u
XCsn2 topn botn cap_cmim w=18.2u l=18.2u

* integrating capacitors, 8 x 0.5 pF units a side
XCip1 sump outn cap_cmim w=18.2u l=18.2u
XCip2 sump outn cap_cmim w=18.2u l=18.2u
XCip3 sump outn cap_cmim w=18.2u l=18.2u
XCip4 sump outn cap_cmim w=18.2u l=18.2u
XCip5 sump outn cap_cmim w=18.2u l=18.2u
XCip6 sump outn cap_cmim w=18.2u l=18.2u
XCip7 sump outn cap_cmim w=18.2u l=18.2u
XCip8 sump outn cap_cmim w=18.2u l=18.2u
XCin1 sumn outp cap_cmim w=18.2u l=18.2u
XCin2 sumn outp cap_cmim w=18.2u l=18.2u
XCin3 sumn outp cap_cmim w=18.2u l=18.2u
XCin4 sumn outp cap_cmim w=18.2u l=18.2u
XCin5 sumn outp cap_cmim w=18.2u l=18.2u
XCin6 sumn outp cap_cmim w=18.2u l=18.2u
XCin7 sumn outp cap_cmim w=18.2u l=18.2u
XCin8 sumn outp cap_cmim w=18.2u l=18.2u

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
Xdacpp botp vrefp dp dpb vdd vss tgate w=6u
Xdacpn botp vrefn dn dnb vdd vss tgate w=6u
Xdacnn botn vrefn dp dpb vdd vss tgate w=6u
Xdacnp botn vrefp dn dnb vdd vss tgate w=6u

* reset, wide enough to clear Ci within one phase at the slow corner
Xrstp sump outn rst rstb vdd vss tgate w=6u
Xrstn sumn outp rst rstb vdd vss tgate w=6u

Xota sump sumn outp outn vctl vbcm ibias pd pdb vdd vss ota k=1
Xcmfb outp outn vcm vbcm vctl p1 p1b p2 p2b vdd vss cmfb

* estimated wire loads
Xwiresump sump vss cparasitic c=20f
Xwiresumn sumn vss cparasitic c=20f
Xwireoutp outp vss cparasitic c=30f
Xwireoutn outn vss cparasitic c=30f
Xwirebotp botp vss cparasitic c=20f
Xwirebotn botn vss cparasitic c=20f
.ends integrator1
