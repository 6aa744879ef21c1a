* Passive capacitive summer ahead of the StrongARM
.subckt summer vinp vinn u1p u1n u2p u2n vcm outp outn p1 p1b p2 p2b vdd vss

* Input switches, phi1. They are wide so the summing nodes recover from the StrongARM's
* kickback alike on both sides. At 1u a 0.2 V input moved the trip point by 2.9 mV at slow.
XSxp vinp bxp p1 p1b vdd vss tgate w=4u
XS1p u1p b1p p1 p1b vdd vss tgate w=4u
XS2p u2p b2p p1 p1b vdd vss tgate w=4u
XSxn vinn bxn p1 p1b vdd vss tgate w=4u
XS1n u1n b1n p1 p1b vdd vss tgate w=4u
XS2n u2n b2n p1 p1b vdd vss tgate w=4u

* bottom-plate reset, phi2
XRxp bxp vcm p2 p2b vdd vss tgate w=1u
XR1p b1p vcm p2 p2b vdd vss tgate w=1u
XR2p b2p vcm p2 p2b vdd vss tgate w=2u
XRxn bxn vcm p2 p2b vdd vss tgate w=1u
XR1n b1n vcm p2 p2b vdd vss tgate w=1u
XR2n b2n vcm p2 p2b vdd vss tgate w=2u

* Top reset, phi2. The bottom plates alone bring the top back to vcm, so this switch only
* clears charge injection and the StrongARM's kickback. It is 4u to settle at slow within 50 ns,
* although the strobe still falls only a few ns before phi2 ends.
XRtp outp vcm p2 p2b vdd vss tgate w=4u
XRtn outn vcm p2 p2b vdd vss tgate w=4u

* Cx = Cu, positive side (unit 5.72 um square for 50 fF, top plate on the summing node)
XCxp outp bxp cap_cmim w=5.72u l=5.72u

* C1 = 4 Cu, positive side
XC1p1 outp b1p cap_cmim w=5.72u l=5.72u
XC1p2 outp b1p cap_cmim w=5.72u l=5.72u
XC1p3 outp b1p cap_cmim w=5.72u l=5.72u
XC1p4 outp b1p cap_cmim w=5.72u l=5.72u

* C2 = 16 Cu, positive side
XC2p1 outp b2p cap_cmim w=5.72u l=5.72u
XC2p2 outp b2p cap_cmim w=5.72u l=5.72u
XC2p3 outp b2p cap_cmim w=5.72u l=5.72u
XC2p4 outp b2p cap_cmim w=5.72u l=5.72u
XC2p5 outp b2p cap_cmim w=5.72u l=5.72u
XC2p6 outp b2p cap_cmim w=5.72u l=5.72u
XC2p7 outp b2p cap_cmim w=5.72u l=5.72u
XC2p8 outp b2p cap_cmim w=5.72u l=5.72u
XC2p9 outp b2p cap_cmim w=5.72u l=5.72u
XC2p10 outp b2p cap_cmim w=5.72u l=5.72u
XC2p11 outp b2p cap_cmim w=5.72u l=5.72u
XC2p12 outp b2p cap_cmim w=5.72u l=5.72u
XC2p13 outp b2p cap_cmim w=5.72u l=5.72u
XC2p14 outp b2p cap_cmim w=5.72u l=5.72u
XC2p15 outp b2p cap_cmim w=5.72u l=5.72u
XC2p16 outp b2p cap_cmim w=5.72u l=5.72u

* Cx = Cu, negative side
XCxn outn bxn cap_cmim w=5.72u l=5.72u

* C1 = 4 Cu, negative side
XC1n1 outn b1n cap_cmim w=5.72u l=5.72u
XC1n2 outn b1n cap_cmim w=5.72u l=5.72u
XC1n3 outn b1n cap_cmim w=5.72u l=5.72u
XC1n4 outn b1n cap_cmim w=5.72u l=5.72u

* C2 = 16 Cu, negative side
XC2n1 outn b2n cap_cmim w=5.72u l=5.72u
XC2n2 outn b2n cap_cmim w=5.72u l=5.72u
XC2n3 outn b2n cap_cmim w=5.72u l=5.72u
XC2n4 outn b2n cap_cmim w=5.72u l=5.72u
XC2n5 outn b2n cap_cmim w=5.72u l=5.72u
XC2n6 outn b2n cap_cmim w=5.72u l=5.72u
XC2n7 outn b2n cap_cmim w=5.72u l=5.72u
XC2n8 outn b2n cap_cmim w=5.72u l=5.72u
XC2n9 outn b2n cap_cmim w=5.72u l=5.72u
XC2n10 outn b2n cap_cmim w=5.72u l=5.72u
XC2n11 outn b2n cap_cmim w=5.72u l=5.72u
XC2n12 outn b2n cap_cmim w=5.72u l=5.72u
XC2n13 outn b2n cap_cmim w=5.72u l=5.72u
XC2n14 outn b2n cap_cmim w=5.72u l=5.72u
XC2n15 outn b2n cap_cmim w=5.72u l=5.72u
XC2n16 outn b2n cap_cmim w=5.72u l=5.72u

* estimated wire loads, bottom plates with their MIM bottom-plate share
XWtp outp vss cparasitic c=10f
XWtn outn vss cparasitic c=10f
XWxp bxp vss cparasitic c=2f
XWxn bxn vss cparasitic c=2f
XW1p b1p vss cparasitic c=5f
XW1n b1n vss cparasitic c=5f
XW2p b2p vss cparasitic c=15f
XW2n b2n vss cparasitic c=15f
.ends summer
