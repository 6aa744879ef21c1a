Bias start-up from dead states
.csparam supply={vdd}

* OTA bias input, a diode and the gate of a fivefold mirror whose drain is tied off
.subckt otaload pin vdd
XMd pin pin vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMt vdd pin vdd vdd sg13_lv_pmos w=20u l=1u ng=1
.ends otaload

* (a) every node at 0 V with pd low, then pd raised at 90 us for the power-down current
vsupply_a vdd_a 0 {vdd}
vpd_a pdsource_a 0 pwl(0 0 90u 0 90.001u {vdd})
vpdb_a pdbsource_a 0 pwl(0 {vdd} 90u {vdd} 90.001u 0)
rpd_a pdsource_a pd_a 1k
rpdb_a pdbsource_a pdb_a 1k
xbias_a ib1_a ib2_a pd_a pdb_a vdd_a 0 bias
vsense1_a load1_a ib1_a 0
vsense2_a load2_a ib2_a 0
xload1_a load1_a vdd_a otaload
xload2_a load2_a vdd_a otaload

* (b) from the power-down operating point, pd released at 2 us
vsupply_b vdd_b 0 {vdd}
vpd_b pdsource_b 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vpdb_b pdbsource_b 0 pwl(0 0 2u 0 2.001u {vdd})
rpd_b pdsource_b pd_b 1k
rpdb_b pdbsource_b pdb_b 1k
xbias_b ib1_b ib2_b pd_b pdb_b vdd_b 0 bias
vsense1_b load1_b ib1_b 0
vsense2_b load2_b ib2_b 0
xload1_b load1_b vdd_b otaload
xload2_b load2_b vdd_b otaload

* (c) supply ramped over 100 us with pd held low
vsupply_c vdd_c 0 pwl(0 0 100u {vdd})
vpd_c pd_c 0 0
rpdb_c vdd_c pdb_c 1k
xbias_c ib1_c ib2_c pd_c pdb_c vdd_c 0 bias
vsense1_c load1_c ib1_c 0
vsense2_c load2_c ib2_c 0
xload1_c load1_c vdd_c otaload
xload2_c load2_c vdd_c otaload

* (d) held dead with pd low, PMOS gates at the supply and NMOS gates at 0 V
* Pd's edge kicks (b) through charge sharing, and leakage starts every case at the fast corner, so
* (d) at the slow corner is the case that needs the start-up circuit.
vsupply_d vdd_d 0 {vdd}
vpd_d pd_d 0 0
rpdb_d vdd_d pdb_d 1k
xbias_d ib1_d ib2_d pd_d pdb_d vdd_d 0 bias
vsense1_d load1_d ib1_d 0
vsense2_d load2_d ib2_d 0
xload1_d load1_d vdd_d otaload
xload2_d load2_d vdd_d otaload
.ic v(xbias_d.n2)={vdd} v(xbias_d.n2x)={vdd} v(xbias_d.su)={vdd} v(load1_d)={vdd} v(load2_d)={vdd} v(pdb_d)={vdd}

.options method=gear reltol=1e-4
.save v(vdd_c) i(vsupply_a) i(vsupply_b) i(vsense1_a) i(vsense1_b) i(vsense2_b) i(vsense1_c) i(vsense1_d)

.control
set num_threads=1
tran 10n 110u uic

* settled currents
meas tran final_a avg i(vsense1_a) from=40u to=50u
meas tran final_b avg i(vsense1_b) from=40u to=50u
meas tran final2_b avg i(vsense2_b) from=40u to=50u
meas tran final_c avg i(vsense1_c) from=105u to=110u
meas tran final_d avg i(vsense1_d) from=40u to=50u
let ib1_ua = final_b*1e6
let ib2_ua = final2_b*1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"

* supply power of (b), both output branches included
meas tran supply_b avg i(vsupply_b) from=40u to=50u
let power_uw = -supply_b*supply*1e6
echo "power_uw = $&power_uw"

* A case that never starts has no final current, so its 95% crossing would be noise. We print no
* time for it.
let started = (final_a gt 2e-7) and (final_b gt 2e-7) and (final_c gt 2e-7) and (final_d gt 2e-7)
if started
  let level_a = 0.95*final_a
  let level_b = 0.95*final_b
  let level_c = 0.95*final_c
  let level_d = 0.95*final_d
  let level_supply = 0.95*supply
  meas tran reach_a when i(vsense1_a)=$&level_a cross=last from=0 to=50u
  meas tran reach_b when i(vsense1_b)=$&level_b cross=last from=2u to=50u
  meas tran ramp_c when v(vdd_c)=$&level_supply rise=1
  meas tran reach_c when i(vsense1_c)=$&level_c cross=last from=0 to=110u
  meas tran reach_d when i(vsense1_d)=$&level_d cross=last from=0 to=50u
  let time_b = reach_b - 2u
  let time_c = reach_c - ramp_c
  let time_us = max(max(reach_a, time_b), max(time_c, reach_d))*1e6
  echo "time_us = $&time_us"
else
  echo "startup: a case did not start"
end

* power-down current of (a), loads included
meas tran down_a avg i(vsupply_a) from=100u to=110u
let pd_na = -down_a*1e9
echo "pd_na = $&pd_na"
.endc
.end
