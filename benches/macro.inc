* Magrest macro on its bench: supplies, references, clock and output loads
.include circuits/magrest.spice

* Supplies and references ramp up in 100 ns from 0 V, where every node starts. Each ramp is
* ten straight pieces: a corner every 10 ns cuts the time step there, so ngspice cannot step
* blind across the point where the bias and the logic turn on (design failure notes).
vsupply vdd 0 pwl(0 0 10n {0.1*vdd} 20n {0.2*vdd} 30n {0.3*vdd} 40n {0.4*vdd} 50n {0.5*vdd}
+ 60n {0.6*vdd} 70n {0.7*vdd} 80n {0.8*vdd} 90n {0.9*vdd} 100n {vdd})
vdsupply dvdd 0 pwl(0 0 10n {0.1*dvdd} 20n {0.2*dvdd} 30n {0.3*dvdd} 40n {0.4*dvdd} 50n {0.5*dvdd}
+ 60n {0.6*dvdd} 70n {0.7*dvdd} 80n {0.8*dvdd} 90n {0.9*dvdd} 100n {dvdd})

* references with their source resistance
vrefpsrc vrefp_src 0 pwl(0 0 10n 0.085 20n 0.17 30n 0.255 40n 0.34 50n 0.425 60n 0.51 70n 0.595 80n 0.68 90n 0.765 100n 0.85)
rrefp vrefp_src vrefp 10
vrefnsrc vrefn_src 0 pwl(0 0 10n 0.035 20n 0.07 30n 0.105 40n 0.14 50n 0.175 60n 0.21 70n 0.245 80n 0.28 90n 0.315 100n 0.35)
rrefn vrefn_src vrefn 10
vcmsrc vcm_src 0 pwl(0 0 10n 0.06 20n 0.12 30n 0.18 40n 0.24 50n 0.3 60n 0.36 70n 0.42 80n 0.48 90n 0.54 100n 0.6)
rcm vcm_src vcm 10

* 2 MHz clock, high first. The 0.1 ns edges keep the 50 % points of a 1 ns edge at 100.5 ns and
* 350.5 ns. Across a 1 ns straight edge ngspice doubled its step blind until the clock generator's
* threshold and overshot in Newton at the strobe's start.
vclock clk_src 0 pulse(0 {vdd} 100.45n 0.1n 0.1n 249.9n 500n)
rclock clk_src clk 100

* control pins
vrstn rst_n_src 0 pwl(0 0 200n 0 201n {dvdd})
rrstn rst_n_src rst_n 1k
rstart start_src start 1k
rosr osr_src osr 1k
vosr osr_src 0 0
rpd pd_src pd 1k

* differential input, 1 kohm a side
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
einp vinp_src vcm_src vindiff 0 0.5
einn vinn_src vcm_src vindiff 0 -0.5

xmacro vinp vinn vrefp vrefn vcm clk rst_n pd start osr
+ code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready busy bit bit_valid vdd dvdd 0 magrest

* output loads
cl16 code16 0 10f
cl15 code15 0 10f
cl14 code14 0 10f
cl13 code13 0 10f
cl12 code12 0 10f
cl11 code11 0 10f
cl10 code10 0 10f
cl9 code9 0 10f
cl8 code8 0 10f
cl7 code7 0 10f
cl6 code6 0 10f
cl5 code5 0 10f
cl4 code4 0 10f
cl3 code3 0 10f
cl2 code2 0 10f
cl1 code1 0 10f
cl0 code0 0 10f
clvalid valid 0 10f
clready ready 0 10f
clbusy busy 0 10f
clbit bit 0 10f
clbitv bit_valid 0 10f

* With XSPICE devices in the deck ngspice takes the truncation-error tolerance from xtrtol and ignores
* trtol. Its own value of 1 makes the Newton overshoots behind the 'timestep too small' stops rarer, but
* at 1.7 times the iterations the sign-off's whole-circuit runs need about 15 CPU hours, which 8 cores
* do not finish within CI's two hours, so the decks keep 4 (design failure notes). No rshunt: the
* transient starts from uic, so the summer's and the CMFB's floating nodes need no DC path.
.options method=trap reltol=1e-3 xtrtol=4
.save v(vdd) v(dvdd) v(xmacro.rst) v(xmacro.q) v(vinp) v(vinn) v(ready) i(vsupply) i(vdsupply) i(vrefpsrc) i(vrefnsrc) i(vcmsrc)
