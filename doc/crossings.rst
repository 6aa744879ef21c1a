Corner crossings
================

The main configuration judges every block at three corners: typical, slow (ss, 1.08 V, -40 C, wcs resistors
and capacitors) and fast (ff, 1.32 V, 85 C, bcs). The specification allows any supply from 1.08 to 1.32 V and
any temperature from -40 to 85 C, so the slow transistors can also be hot, the fast ones cold or at the low
supply, and the passives can lean the other way from the transistors. We run each block's shortest bench once
at those crossings, outside CI, with ``make crossings``. For each of the benches ota, comparator, clockgen,
settle, stability and startup it runs::

    signoff sim -j 2 sweeps/crossings.toml BENCH --corner slow_hot,fast_cold,fast_low,slow_bcs,fast_wcs

``sweeps/crossings.toml`` has its own corners and no rows. CI never reads it, because it runs only the
configurations in ``signoff/``. Each figure is read against the row of the same figure in the main
configuration. Every block is a schematic here, the first-integrator
core included, so the settle figures are not the extracted ones.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - fast_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

The figures below come from ``signoff sim -j 2 sweeps/crossings.toml BENCH`` at the five crossings on the
circuits of commit 5861def (2026-12-22): the OTA, stability and startup benches as they are, the settle bench
with ``--schematic`` (its first-integrator core a schematic, as in the earlier runs), and the comparator and
clock generator benches on the working tree that became that commit. Phase margins are the lowest of their
group.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure
     - Row
     - slow_hot
     - fast_cold
     - fast_low
     - slow_bcs
     - fast_wcs
   * - ota.gm_us
     - ota1_gm
     - 180.2
     - 275.2
     - 251.0
     - 198.0
     - 231.0
   * - ota.gain_db
     - none
     - 50.7
     - 56.6
     - 47.3
     - 55.6
     - 53.8
   * - comparator.sign_errors
     - comparator_signs
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator.delay_ns
     - comparator_delay
     - 2.42
     - 0.90
     - 1.32
     - 2.20
     - 1.09
   * - clockgen.nonoverlap_ns
     - clock_nonoverlap
     - 7.68
     - 3.50
     - 4.48
     - 6.21
     - 4.56
   * - clockgen.gap_p2_p1e_ns
     - int1_top_gap
     - 4.37
     - 1.88
     - 2.51
     - 3.57
     - 2.40
   * - clockgen.gap_p1_p2e_ns
     - int2_top_gap
     - 4.33
     - 1.85
     - 2.48
     - 3.53
     - 2.37
   * - clockgen.strobe_ns
     - strobe_width
     - 19.4
     - 9.0
     - 11.5
     - 15.6
     - 12.2
   * - clockgen.strobe_reset_ns
     - strobe_reset
     - 5.9
     - 2.6
     - 3.4
     - 4.6
     - 3.7
   * - clockgen.strobe_margin_ns
     - strobe_margin
     - 236.6
     - 244.0
     - 242.2
     - 239.3
     - 241.9
   * - clockgen.pd_na
     - none
     - 4.2
     - 7.4
     - 115.2
     - 0.2
     - 138.3
   * - settle.error_pct
     - settling
     - 0.00022
     - 0.00009
     - 0.00157
     - 0.00018
     - 0.00022
   * - settle.headroom_high_mv
     - none
     - -197
     - 139
     - -228
     - -75
     - 9
   * - settle.headroom_low_mv
     - none
     - -91
     - 64
     - -87
     - 40
     - -75
   * - settle.sink_margin_v
     - none
     - 0.096
     - 0.059
     - 0.098
     - 0.070
     - 0.087
   * - settle.swing2_high_v
     - none
     - 0.675
     - 1.006
     - 0.624
     - 0.809
     - 0.873
   * - settle.swing2_low_v
     - none
     - 0.416
     - 0.272
     - 0.436
     - 0.275
     - 0.416
   * - stability, differential
     - int1_phase_margin and the three others
     - 95.9
     - 89.3
     - 92.8
     - 100.0
     - 90.7
   * - stability, common mode
     - int1_cm_phase_margin, int2_cm_phase_margin
     - 71.4
     - 70.5
     - 71.8
     - 69.4
     - 70.5
   * - startup.time_us
     - bias_startup
     - 0.17
     - 0.09
     - 0.11
     - 0.14
     - 0.09
   * - startup.pd_na
     - bias_powerdown
     - 1.3
     - 0.1
     - 16.6
     - 0.02
     - 17.6

Every row holds at every crossing. No log shows a transient operating point, except startup's, whose
transient starts from 0 V by design. The stability bench reaches its operating points through dynamic gmin
stepping at tt (its log of 2026-12-21 on the circuits of commit 5cc36f5), and its crossing logs were not read
again for that.

The settle bench takes the OTA's swing from a replica of the first OTA on its own bias block. An output may
rise to its folding node less the PMOS cascode's saturation voltage and fall to its sink's drain plus the
NMOS cascode's, both as the PSP model reports them. Headroom is the distance from the highest peak and the
lowest trough of u1p and u1n to those limits, so a negative figure means that an output left the swing.

The OTA is the block closest to its limits when it is hot at 1.08 V. Its DC gain falls to 50.7 dB (slow_hot)
and 47.3 dB (fast_low), and its swing shrinks to 0.40 to 0.68 V and 0.42 to 0.63 V, where the PMOS side has
lost most of its room (the second OTA's high limit reads 0.675 and 0.624 V). The kick at the start of the
integration phase, when the DAC moves Cs1's bottom plate, leaves that swing by up to 228 mV for 15 to 20 ns.
Settling still meets its row there, because the error is taken against the integrator's own final value. The
sinks stay 0.059 to 0.098 V out of triode. What the lost gain costs is a gain error that only the DC rows
can show, and they are not run at the crossings (listed as ``ota-swing``).

Each integrator's top plates leave the summing node when its main phase falls and go to vcm when the other
early phase rises (p2 then p1e in the first integrator, p1 then p2e in the second). Both gaps are shortest at
fast_cold, 1.88 and 1.85 ns at mid-supply, against the 1 ns that their rows ask for. The slowest phase edge of
the bench (10 to 90 %) reads about 1.14 ns at slow_hot, where the gaps are 4.37 and 4.33 ns.

The clock generator's power-down current is highest at fast_wcs (138 nA, as at the fast corner), where
its 0.25 um driver PMOS devices leak most. The strobe lasts 9.0 to 19.4 ns, falls 2.6 to 5.9 ns after phi2 has
risen and 236.6 to 244.0 ns before phi2 ends at every crossing.
