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

The figures below come from one ``make crossings`` run on the working tree of 2026-12-21 (before commit
a8c36ff), except the comparator's and the clock generator's rows: those were run again on the circuits of commit 4a0d529,
with the strobe as the NOR of the clock and the delayed phi2 and its smaller driver, by ``signoff sim -j 3
sweeps/crossings.toml comparator`` and ``... clockgen`` at the five crossings (2026-12-21). The two top-plate
gaps of the clock generator were added to its bench later, and come from one more ``signoff sim -j 2
sweeps/crossings.toml clockgen`` run at the five crossings on the same clock generator (2026-12-21), which
gave the table's other clock generator figures again. Phase margins are the lowest of their group.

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
     - 174.5
     - 266.7
     - 241.9
     - 192.7
     - 223.0
   * - ota.gain_db
     - none
     - 56.0
     - 64.2
     - 55.4
     - 60.0
     - 61.2
   * - comparator.sign_errors
     - comparator_signs
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator.delay_ns
     - comparator_delay
     - 1.21
     - 0.48
     - 0.68
     - 1.27
     - 0.52
   * - clockgen.nonoverlap_ns
     - clock_nonoverlap
     - 7.17
     - 3.90
     - 4.60
     - 5.78
     - 5.42
   * - clockgen.gap_p2_p1e_ns
     - int1_top_gap
     - 4.40
     - 2.17
     - 2.69
     - 3.63
     - 2.87
   * - clockgen.gap_p1_p2e_ns
     - int2_top_gap
     - 4.06
     - 2.03
     - 2.50
     - 3.32
     - 2.70
   * - clockgen.strobe_ns
     - strobe_width
     - 14.6
     - 7.9
     - 9.3
     - 11.9
     - 10.8
   * - clockgen.strobe_reset_ns
     - strobe_reset
     - 4.4
     - 2.2
     - 2.7
     - 3.5
     - 3.0
   * - clockgen.strobe_margin_ns
     - strobe_margin
     - 238.6
     - 244.1
     - 242.9
     - 240.8
     - 241.7
   * - clockgen.pd_na
     - none
     - 3.8
     - 6.4
     - 107.0
     - 0.3
     - 128.1
   * - settle.error_pct
     - settling
     - 0.00013
     - 0
     - 0.00040
     - 0.00080
     - 0.00013
   * - settle.headroom_high_mv
     - none
     - -178
     - 168
     - -178
     - -78
     - 60
   * - settle.headroom_low_mv
     - none
     - -156
     - 41
     - -141
     - -3
     - -120
   * - stability, differential
     - int1_phase_margin and the three others
     - 94.3
     - 84.8
     - 90.0
     - 95.7
     - 87.5
   * - stability, common mode
     - int1_cm_phase_margin, int2_cm_phase_margin
     - 74.9
     - 75.2
     - 76.3
     - 71.9
     - 75.8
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

The first OTA is the block closest to its limits when it is hot at 1.08 V. Its DC gain falls to about 56 dB
and its swing shrinks to 0.46 to 0.71 V (slow_hot) and 0.47 to 0.69 V (fast_low). The largest step settles to
about 0.71 V and 0.49 V, 10 to 25 mV past the upper edge, and the kick at the start of the integration phase,
when the DAC moves Cs1's bottom plate, leaves them by about 180 mV for 15 to 20 ns (slow_hot). Settling still
meets its row there, because the error is taken against the integrator's own final value. What the lost gain
costs is a gain error that only the DC rows can show, and they are not run at the crossings.

Each integrator's top plates leave the summing node when its main phase falls and go to vcm when the other
early phase rises (p2 then p1e in the first integrator, p1 then p2e in the second). Both gaps are shortest at
fast_cold, 2.17 and 2.03 ns at mid-supply, against the 1 ns that their rows ask for. The slowest phase edge of
the bench (10 to 90 %) reads 1.12 ns at slow_hot, where the gaps are 4.40 and 4.06 ns.

The clock generator's power-down current is highest at fast_wcs (129 nA, 128 nA at the fast corner), where
its 0.25 um driver PMOS devices leak most; the strobe's NOR added about 14 nA there. The strobe lasts 7.9 to
14.6 ns, falls 2.2 to 4.4 ns after phi2 has risen and 238.6 to 244.1 ns before phi2 ends at every crossing.
