* Magrest macro: modulator, conversion controller and its standard-cell interface
.include modulator.spice

.subckt magrest vinp vinn vrefp vrefn vcm clk rst_n pd start osr
+ code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready busy bit bit_valid vdd dvdd vss

xmod vinp vinn vrefp vrefn vcm clk pd_vdd rst rstb q vdd vss modulator

* power-down into the vdd domain
* pd and the reset come from the dvdd domain. Where dvdd is below vdd, the PMOS gates they drive sit
* below their supply and leak several microamps at the fast corner, so both are shifted to vdd here.
xpdshift pd pdshift pdshiftb dvdd vdd vss levelshift
xpddrive pd_vdd pdshiftb vdd vss sg13g2_inv_2

* controller inputs
xbitbuf qbuf q dvdd vss sg13g2_buf_1
aline [clk rst_n pd start osr qbuf] [dclk drst_n dpd dstart dosr dbit] to_logic
.model to_logic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=50p fall_delay=50p

* controller, simulated by Icarus
actrl [dclk drst_n dpd dstart dosr dbit]
+ [dcode16 dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dvalid dready dbusy dbit_out dbit_valid dint_rst] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/magrest_ctrl.vvp"] delay=100p

* controller outputs; the reset into the analog part goes through the kit's cells
aout [dcode16 dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dvalid dready dbusy dbit_out dbit_valid dint_rst]
+ [code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready busy bit bit_valid nint_rst] to_pins
.model to_pins dac_bridge out_low=0 out_high={dvdd} t_rise=200p t_fall=200p

* integrator reset drive: the switch gates of both integrators and the latch clear
xrstshift nint_rst rstshift rstshiftb dvdd vdd vss levelshift
xrst rst rstshiftb vdd vss sg13g2_inv_4
xrstb rstb rstshift vdd vss sg13g2_inv_4
.ends magrest
