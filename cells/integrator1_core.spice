* First integrator core: OTA, CMFB, Cs1 and Ci1 arrays
.subckt integrator1_core topp topn botp botn sump sumn outp outn vcm p1 p1b p2 p2b ibias pd pdb vdd vss

* Cs1, 2 x 0.5 pF units a side, top plate towards the summing node
XCsp1 topp botp cap_cmim w=18.2u l=18.2u
XCsp2 topp botp cap_cmim w=18.2u l=18.2u
XCsn1 topn botn cap_cmim w=18.2u l=18.2u
XCsn2 topn botn cap_cmim w=18.2u l=18.2u

* Ci1, 8 x 0.5 pF units a side, top plate on the summing node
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

Xota sump sumn outp outn vctl vbcm ibias pd pdb vdd vss ota k=1
Xcmfb outp outn vcm vbcm vctl p1 p1b p2 p2b vdd vss cmfb

.ends integrator1_core
