Magrest second integrator's swing in N = 256 conversions: zero, +0.395 and -0.395 V
.include macro.inc

* start held high with osr high, so N = 256 conversions run back to back, 129.5 us apart
vpd pd_src 0 0
vstart start_src 0 {dvdd}
vin vindiff 0 pwl(0 0 141.35u 0 141.36u 0.395 270.85u 0.395 270.86u -0.395)
.csparam long={dvdd}

* the second integrator's OTA for its swing limits, on a bias block of its own, outputs held at vcm
xbiasreplica ibiasspare ibiasreplica 0 vdd vdd 0 bias
vreplicap replicap vcm 0
vreplican replican vcm 0
xreplica vcm vcm replicap replican vbcmreplica vbcmreplica ibiasreplica 0 vdd vdd 0 ota k=0.25

.save v(xmacro.xmod.u2p) v(xmacro.xmod.u2n) v(clk) v(xreplica.foldp) v(xreplica.foldn) v(xreplica.sinkp) v(xreplica.sinkn)
.save @n.xreplica.xmcasp.nsg13_lv_pmos[vdss] @n.xreplica.xmcasn.nsg13_lv_pmos[vdss]
.save @n.xreplica.xmcnp.nsg13_lv_nmos[vdss] @n.xreplica.xmcnn.nsg13_lv_nmos[vdss]

.control
alter vosr dc = $&long
tran 10n 400.1u uic
compose inputs values 0 0.395 (-0.395)
let decisions = 256
.include conversions.inc

* swing limits of the replica at the end of the run
let last = length(time) - 1
let limit_high = min(v(xreplica.foldp)[last], v(xreplica.foldn)[last]) - max(@n.xreplica.xmcasp.nsg13_lv_pmos[vdss][last], @n.xreplica.xmcasn.nsg13_lv_pmos[vdss][last])
let limit_low = max(v(xreplica.sinkp)[last], v(xreplica.sinkn)[last]) + max(@n.xreplica.xmcnp.nsg13_lv_nmos[vdss][last], @n.xreplica.xmcnn.nsg13_lv_nmos[vdss][last])

* U2 at the end of every phase, 10 ns before each clock edge, from the first reset's release
let side_high = 0
let side_low = 2
let u2_peak = -2
let u2_trough = 2
let sample_time = 13.0905u
while sample_time < 400.1u
  meas tran u2p_now find v(xmacro.xmod.u2p) at=$&sample_time
  meas tran u2n_now find v(xmacro.xmod.u2n) at=$&sample_time
  let side_high = max(side_high, max(u2p_now, u2n_now))
  let side_low = min(side_low, min(u2p_now, u2n_now))
  let u2_peak = max(u2_peak, u2p_now - u2n_now)
  let u2_trough = min(u2_trough, u2p_now - u2n_now)
  let sample_time = sample_time + 250n
end

let headroom_high_mv = (limit_high - side_high) * 1000
let headroom_low_mv = (side_low - limit_low) * 1000
echo "u2_peak_v = $&u2_peak"
echo "u2_trough_v = $&u2_trough"
echo "u2_side_high_v = $&side_high"
echo "u2_side_low_v = $&side_low"
echo "swing2_high_v = $&limit_high"
echo "swing2_low_v = $&limit_low"
echo "headroom_high_mv = $&headroom_high_mv"
echo "headroom_low_mv = $&headroom_low_mv"
rusage traniter tranpoints accept rejected
.endc
.end
