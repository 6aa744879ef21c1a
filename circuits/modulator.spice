* Magrest second-order CIFF modulator, analog part
.include integrator1.spice
.include integrator2.spice
.subckt modulator vinp vinn vrefp vrefn vcm clk pd rst rstb q vdd vss

* power-down polarity
xpdinv pdb pd vdd vss sg13g2_inv_2

* bias and clocks
xbias ib1 ib2 pd pdb vdd vss bias
xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd vss clockgen

* loop filter
xint1 vinp vinn vrefp vrefn vcm u1p u1n p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb ib1 pd pdb vdd vss integrator1
xint2 u1p u1n vcm u2p u2n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb ib2 pd pdb vdd vss integrator2

* quantizer
xsum vinp vinn u1p u1n u2p u2n vcm yp yn p1 p1b p2 p2b vdd vss summer
* The StrongARM's outn falls when yp is higher, and that must set the latch.
xcmp yp yn pc rn sn vdd vss strongarm
xlatch sn rn rst q qb vdd vss srlatch
xdac q qb p2 dp dpb dn dnb vdd vss dacgate

* estimated wire loads
xw1 u1p vss cparasitic c=15f
xw2 u1n vss cparasitic c=15f
xw3 u2p vss cparasitic c=15f
xw4 u2n vss cparasitic c=15f
xw5 yp vss cparasitic c=5f
xw6 yn vss cparasitic c=5f
xw7 q vss cparasitic c=10f
.ends modulator
