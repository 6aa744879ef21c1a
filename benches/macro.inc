* Magrest macro on its bench: supplies, references, clock and output loads
.include circuits/magrest.spice

* supplies and references ramp up in 100 ns from 0 V, where every node starts
vsupply vdd 0 pwl(0 0 100n {vdd})
vdsupply dvdd 0 pwl(0 0 100n {dvdd})

* references with their source resistance
vrefpsrc vrefp_src 0 pwl(0 0 100n 0.85)
rrefp vrefp_src vrefp 10
vrefnsrc vrefn_src 0 pwl(0 0 100n 0.35)
rrefn vrefn_src vrefn 10
vcmsrc vcm_src 0 pwl(0 0 100n 0.6)
rcm vcm_src vcm 10

* 2 MHz clock, high first, 1 ns edges
vclock clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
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

* XSPICE devices would tighten trtol to 1 and double the run time. No rshunt: the transient starts from
* uic, so the summer's and the CMFB's floating nodes need no DC path.
.options method=trap reltol=1e-3 xtrtol=4
.save v(vdd) v(dvdd) v(xmacro.rst) v(xmacro.q) v(vinp) v(vinn) v(ready) i(vsupply) i(vdsupply) i(vrefpsrc) i(vrefnsrc) i(vcmsrc)
