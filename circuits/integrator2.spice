* Second integrator, non-delaying, gain 1/4
.subckt integrator2 inp inn vcm outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb ibias pd pdb vdd vss

* sampling capacitors, one 0.25 pF unit a side
XCsp1 topp botp cap_cmim w=12.85u l=12.85u
XCsn1 topn botn cap_cmim w=12.85u l=12.85u

* integrating capacitors, 4 x 0.25 pF units a side
XCip1 sump outn cap_cmim w=12.85u l=12.85u
XCip2 sump outn cap_cmim w=12.85u l=12.85u
XCip3 sump outn cap_cmim w=12.85u l=12.85u
XCip4 sump outn cap_cmim w=12.85u l=12.85u
XCin1 sumn outp cap_cmim w=12.85u l=12.85u
XCin2 sumn outp cap_cmim w=12.85u l=12.85u
XCin3 sumn outp cap_cmim w=12.85u l=12.85u
XCin4 sumn outp cap_cmim w=12.85u l=12.85u

* sampling U1 in phi2
Xinp inp botp p2 p2b vdd vss tgate w=2u
Xinn inn botn p2 p2b vdd vss tgate w=2u
Xtopp topp vcm p2e p2eb vdd vss tgate w=2u
Xtopn topn vcm p2e p2eb vdd vss tgate w=2u

* charge transfer in phi1
Xsumn topp sumn p1 p1b vdd vss tgate w=4u
Xsump topn sump p1 p1b vdd vss tgate w=4u
Xbotp botp vcm p1 p1b vdd vss tgate w=2u
Xbotn botn vcm p1 p1b vdd vss tgate w=2u

* reset
Xrstp sump outn rst rstb vdd vss tgate w=1u
Xrstn sumn outp rst rstb vdd vss tgate w=1u

Xota sump sumn outp outn vctl vbcm ibias pd pdb vdd vss ota k=0.25
Xcmfb outp outn vcm vbcm vctl p1 p1b p2 p2b vdd vss cmfb

* estimated wire loads
Xwiresump sump vss cparasitic c=10f
Xwiresumn sumn vss cparasitic c=10f
Xwireoutp outp vss cparasitic c=20f
Xwireoutn outn vss cparasitic c=20f
.ends integrator2
