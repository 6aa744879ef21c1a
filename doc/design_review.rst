Design review findings
======================

The plan was reviewed before any circuit was designed, and again later from the plan and the specification
alone. A review of the first landing added RV-1 to RV-6, a review of commit 5cc36f5 added RV-7 to RV-9, and a review of commit e08bff9 added RV-10 to RV-17. Each finding below was shown on a concrete case. The table gives the fix that went into the plan or the
design and the test or run that covers it. Where that test is not built yet, the table says so and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - INL from single noiseless conversions reads 60 to 110 ppm on the ideal loop alone, because the
       quantization error of one N = 256 conversion peaks at 146 ppm FS near -0.395 V.
     - high
     - INL is the largest deviation from the best-fit line of the mean of at least 64 seeded-noise model
       conversions per input, over at least 2000 inputs.
     - Not built yet: the component-level model and its INL measurement with their own tests. Listed in
       ``signoff/pending`` under ``magrest:spec:inl``.
   * - DR-2
     - With 80 uS the first integrator settles to 0.02 % only after 250 to 300 ns at the slow corner
       (wcs capacitors, low bias current), against 230 ns.
     - high
     - The first OTA gets gm of at least 130 uS at the slow corner, from the real bias block. Its tail there is
       10.5 uA, below the plan's 16 uA, because the beta multiplier gives 1.12 uA at the slow corner. Settling is
       met with folding sources as large as the tail and a split transfer switch.
     - Bench ``settle`` at every corner with the real bias, Cs2, CMFB and summer load and DAC edges timed like
       the latch's. Bench ``ota`` prints gm (row ``ota1_gm``) and the tail current at each corner.
   * - DR-3
     - With a2 = 1/2 and b2 = 8 the second integrator swings 0.53 V differential near full scale and the
       comparator input reaches 0.365 V, which collapses the second OTA's gain at 1.08 V.
     - medium
     - a2 = 1/4 and b2 = 16 (Ci2 = 1 pF, C2 = 16 Cu). U2 then peaks at 0.27 V and the comparator sees
       at most 0.23 V.
     - The circuits use these values. ``make swing256`` (N = 256 at 0 and ±0.395 V, outside CI) reads U2 at the
       end of each phase within ±0.155 V differential and at least 96 mV inside the second OTA's swing limits at
       fast; the slow runs stopped part way and read 140 mV inside (README). The model sweep with comparator
       offset is not built yet (the model rows in ``signoff/pending``).
   * - DR-4
     - A controller that captures one edge early reads +0.3 V as 0.29038 V after zero subtraction
       (-1.20 % FS), and the decks never checked the controller's code.
     - medium
     - Decision k is the latch output at the rising edge 500 ns times k after the integrator reset falls, and
       weighs N + 1 - k. Every whole-circuit deck logs the bitstream from the latch itself and the code the
       controller presents with valid, and the decoder fails the run when they disagree.
     - Benches ``dc``, ``convert`` and ``wake`` through the decoder. The decoder's own tests hold the weights,
       the residue of the ideal loop and the failure on a code mismatch. The planted logic fault is not built
       yet (``signoff/pending``).
   * - DR-5
     - An OTA sized to 60 degrees in its integration phase has 29 to 43 degrees in its hold phase, where the
       feedback factor is near 1 and the load is a third.
     - medium
     - Each OTA is sized for 60 degrees in its lighter phase. Rows ``int1_hold_phase_margin`` and
       ``int2_hold_phase_margin`` were added.
     - Bench ``stability`` at every corner, both switch states, differential and common-mode loops.
   * - DR-6
     - pd rising in mid-conversion froze the latch and the controller presented a code 7.2 % FS off as valid.
       A 100 ns pd pulse, or rst_n released with pd low, left the controller out of step with the analog part.
     - medium
     - pd sets a two-flop hold chain in the controller asynchronously. Any pd level or pulse aborts the
       conversion without valid, clears ready and restarts the wake count, which also runs after reset.
       The wake bench holds start high from the release of pd.
     - Bench ``wake`` prints ``start_us`` and the error of the first conversion. The controller's cocotb
       cases for pd during a conversion, a short pd pulse and pd held through reset are not built yet
       (``magrest:spec:logic_bench`` in ``signoff/pending``).
   * - SR-1
     - A start-up circuit that fires only on pd's falling edge never starts the bias after a slow vdd ramp
       with pd held low, and the old start-up row began from a state that starts itself.
     - high
     - The beta multiplier's start-up senses the loop's own state, so it starts from any dead state.
     - Bench ``startup`` runs four cases in one deck (all nodes at 0 V, the power-down operating point, a
       100 us vdd ramp with pd low, and the loop held dead with the supply up) and prints the slowest. A case that
       never starts leaves no figure.
   * - SR-2
     - With pd gating only the clock generator, the 2 MHz clock keeps toggling the controller's flops, about
       1.6 uA at the fast corner, outside the power-down figure.
     - medium
     - In the controller, the hold chain gates the clock of every other flop through a latch-based clock gate.
     - Bench ``powerdown`` adds the dvdd current of the standard-cell interface. The controller's own dvdd
       current from its mapped netlist is not built yet (``signoff/pending``).
   * - SR-3
     - A start pulse during wake could be dropped, and osr read live could change N in mid-conversion.
     - medium
     - A start seen during wake or idle is held, with the osr level of that edge, until the conversion begins.
       A start during a conversion is ignored. N is fixed for the whole conversion.
     - The controller's cocotb cases (pulsed start during wake, osr changed while busy) are not built yet
       (``magrest:spec:logic_bench`` in ``signoff/pending``).
   * - RV-1
     - Whole-circuit runs stopped with 'timestep too small' 0.3 to 20 ns after clock edges (dc at tt
       sample 1 at 112.9 us, fast wake at 9.6 us, fast convert at 60.1 us), so a quarter gave no figure.
     - high
     - Cause: Newton overshoot into the PSP model, which has no voltage limiting, where a step was too long
       for a regenerating latch or for the edge of a node too small for the truncation-error control
       (design failure notes). Attempt 3, edge capacitors of about 19 fF on the clock generator, the
       comparator's output buffers, the SR latch and the DAC gates, cut the Newton overshoots above 10 V
       from 240 to 440 to 0 to 28 per 100 cycles for 5 % more iterations, with the decks' options.
     - Every whole-circuit run of CI. A run that stops stands in ``signoff/pending`` as a tool limitation,
       with ``make standin`` as its own check. On the circuits of bee92c1, ``make population`` (9 runs near
       full scale) completed 9 of 9, and ``make accuracy`` found 18 of 21 codes equal to the tight
       reference's and 3 one step apart (README, 2026-12-22). The stops came back with the resized OTA, the
       matched core and the clock generator's wiring: three dc runs in the CI run of 5861def and one dc and one
       wake run in that of 20f3e47 (design failure notes). A rebuilt overshoot log counted 235 to 287 attempts
       per 100 cycles on the redrawn circuits, mostly at the StrongARM's precharge just after p2 rises; attempt
       4 screened six caps on one or two decks and took none (design failure notes). They stand as tool rows in
       ``signoff/pending``, with ``make standin`` as their own check.
   * - RV-2
     - The settle bench read U1 at 230 ns against U1 12 ns later, which reports about a quarter of the
       error of a tail with a 40 ns time constant, and it never showed the outputs' excursion.
     - high
     - phi2 is held for 2 us in the settle bench, the final value is read at its end and the error is taken
       against the measured step. The bench prints the final value, the step and the peak and trough of each
       output against the OTA's swing limits, taken from a replica OTA. The kick as Cs1 meets the summing node
       leaves that swing for 15 to 20 ns (in the CI run, on the extracted core, by 26 mV at the top at slow and
       116 mV at the bottom at fast), and the settling row is still met because the error is read against the
       integrator's own final value.
     - Bench ``settle`` at every corner, on the extracted core in both configurations. Swing: open, listed
       as ``int1-swing``.
   * - RV-3
     - The comparator bench ended the strobe 55 ns before phi2 ended, but the clock generator held it for
       the whole of phi2, so the StrongARM precharged only 6 to 12 ns before phi1 and its kickback had
       little time to clear.
     - medium
     - The strobe is now the NOR of the clock and the clock generator's delayed copy of phi2: it rises with
       the clock's fall, while phi1 still holds the summer, and falls once phi2 has been fully on for the
       back delay, so the precharge kickback lands at the start of phi2 with the rest of phi2 to clear it. At
       tt, slow and fast it lasts 8.1 to 15.2 ns, falls 2.3 to 4.5 ns after phi2 has risen and 238.2 to
       243.8 ns before phi2 ends (``signoff sim`` of the clockgen bench on the landed generator). Two
       one-shots tried before it (design failure notes) were taken out. The comparator bench runs from the
       clock generator's own phases, so it checks the strobe as built.
     - Bench ``clockgen`` at every corner: rows ``strobe_width`` (at least 5 ns, the comparator's allowed
       delay), ``strobe_reset`` (at least 1 ns after phi2 rises) and ``strobe_margin`` (at least 50 ns before
       phi2 ends). Bench ``comparator`` driven by the clock generator at every corner.
   * - RV-4
     - The settle, stability and clockgen benches reached their operating point only through ngspice's
       transient fallback, so the stability bench could linearise around a floating node unseen.
     - medium
     - Start values and proper DC paths (the stability bench's Cs2 switches had floated its top plate) let
       the settle, stability, clockgen, comparator and OTA benches converge their operating point directly. The
       stability bench prints each loop's output common mode, tail current and vctl beside its margin.
     - Benches ``settle``, ``stability``, ``clockgen``, ``comparator`` and ``ota`` at every corner and
       crossing, none of which falls back to a transient operating point. The stability bench at tt still
       reaches both of its operating points through ngspice's dynamic gmin stepping (its log of 2026-12-21,
       on the circuits of commit 5cc36f5); the stability bench prints vctl and the output common mode, which
       show the loop at its settled point.
   * - RV-5
     - One N = 64 conversion took about 3.8 minutes on one core at tt against the 90 s of the plan, and the
       extracted core and the model's runs add to a CI that must stay within its CPU budget.
     - medium
     - The wake count went from 32 to 20 cycles (RV-6), which takes 6 us off every whole-circuit run, and
       the first integrator's DAC switches are single devices. Each Newton iteration evaluates about 500 PSP
       devices, and that evaluation takes 90 % of a run (ngspice's load time in a 6 us run of the dc deck at
       tt), so the CPU time follows the iterations. No tolerance was loosened to cut them. With xtrtol 1
       ``make benchmark`` on commit 3e0add8 gave 148,634, 153,748 and 147,735 Newton iterations per N = 64
       conversion at tt, slow and fast, about 700 CPU seconds a conversion, which CI cannot afford (RV-1).
       With xtrtol 4 the dc runs of the CI run of cc555a4 took about 380,000 Newton iterations and 1,800
       CPU seconds each, about 87,000 iterations and 410 CPU seconds per conversion. The CPU budget of 180
       seconds a conversion is not met (``ci-time``).
     - ``make benchmark`` prints ngspice's own Newton iterations and the CPU seconds of each corner's run
       per N = 64 conversion, from the dc deck with nominal devices. Every whole-circuit deck prints
       ngspice's counts in its log, and ``.ci/run`` prints its own CPU time at the end.
   * - RV-6
     - The 32-cycle wake count was a plan figure, not derived from the analog wake.
     - low
     - The count is now 20 cycles (10 us). The wake bench measures, after pd falls, when the bias nodes,
       both integrators' output common mode and both CMFBs' vctl last leave a 1 mV band around their
       level before the first reset is released, sampled 10 ns before each rising clock edge. With gear
       integration these settled within 3.1 us (fast) and 2.6 us (slow), which set the count. With the decks'
       xtrtol 4 the output common modes wander numerically by more than 1 mV, so in the CI run of cc555a4
       ``analog_us`` read 11.59 us at tt, 10.09 us at fast and 2.59 us at slow; with xtrtol 1 (``make wake-cmfb``, CMFBs
       started 0.3 V above their settled charge) every corner settled within 3.09 us. On the circuits of
       commit 20f3e47 ``make wake-cmfb`` with the decks' own options settled every node within 2.59 us at every
       corner and the first conversion read 0.060 % FS (2026-12-23). The first conversion after the wake meets
       the wake row at every corner.
     - Bench ``wake`` prints ``analog_us`` and each node's time at every corner, and ``start_us``
       against the wake_start row.
   * - RV-7
     - Every whole-circuit deck started the second CMFB's capacitors at their settled charge (ic = 0.34 V),
       and the wake bench held pd for only 5 us after that start. After a long power-down every CMFB plate
       has floated, and a first power-up starts them at 0 V; with the sense capacitor at 0 V the outputs start
       near 0.3 V, below the OTA's low swing limit at every corner.
     - medium
     - The start values are gone from the CMFB cell (the drawn core's extracted CMFB never had them), so
       every whole-circuit deck starts both CMFBs discharged. A second wake deck starts every CMFB
       capacitor 0.3 V above its settled charge (0.25 to 0.33 V by corner, read from a discharged wake) and
       releases pd at 1 us, before the excess leaks away. In ``make wake-cmfb`` (2026-12-21) the first
       conversion read 0.060 % FS at every corner, started 12.10 us after pd fell, and every node's analog
       wake settled within 3.09 us, so the 20-cycle count stands.
     - Bench ``wake`` at every corner in CI (rows ``wake`` and ``wake_start``), and bench ``wake_cmfb`` at
       every corner by ``make wake-cmfb`` outside CI.
   * - RV-8
     - At the fast corner, 85 C, with dvdd at 1.08 V and vdd at 1.32 V, pd and the integrator reset came from
       the dvdd domain and held vdd-domain PMOS gates 0.24 V below their supply: the clock generator's gating,
       the pd inverter, the SR latch's clear inverter and the bias start-up. The powerdown bench read 4.56 uA
       against the 1 uA of the power-down row.
     - high
     - pd and the integrator reset are shifted into vdd at the macro's boundary by a cross-coupled level
       shifter (cell ``levelshift``, no static current), and vdd inverters drive pd, rst and rstb. The bench
       then reads 0.364 uA with dvdd low and 0.308 uA with vdd low (``signoff sim`` of the powerdown bench at
       fast, 2026-12-21).
     - Rows ``powerdown_low_dvdd`` (vdd 1.32 V, dvdd 1.08 V) and ``powerdown_low_vdd`` (vdd 1.08 V, dvdd
       1.32 V) on bench ``powerdown`` at the fast corner.
   * - RV-9
     - The clock generator bench measured the phi1 to phi2 gap and the early phases' lead, but not the gaps
       from p2 falling to p1e rising and from p1 falling to p2e rising, which keep each summing node off vcm
       (about 2 ns estimated at fast and cold).
     - low
     - Both gaps are measured at mid-supply. They read 2.22 and 2.08 ns at fast and 2.17 and 2.03 ns at
       fast_cold, the shortest of the corners and crossings, so the generator was left as it is.
     - Rows ``int1_top_gap`` and ``int2_top_gap`` (at least 1 ns) on bench ``clockgen`` at every corner, and
       the same bench at the crossings (``make crossings``, recorded in the notes on the corner crossings).
   * - RV-10
     - The layout script for the first integrator's core was a small general router: a channel class, a net
       ranking, automatic slot insertion and rows built from netlist tuples routed any netlist by net name.
       Its comments claimed quiet nets between the top and bottom plates that included the clocks p1b and p2b.
     - high
     - The script was rewritten for this circuit alone, with explicit wires for each net and label comments
       that say what the drawing does. It uses no channel, ranking or slot logic.
     - ``signoff run signoff/integrator1_core.toml`` in CI: DRC, LVS and the settle row on the extracted core.
   * - RV-11
     - The script drew no dummy transistor, every row ended on an A unit, the pair was one ABBA row beside the
       tail, and mirror references sat 51 to 131 um from the devices they set.
     - high
     - The pair is a cross-quad, D A B D over D B A D, with tied dummies. The tail is split about its reference
       XMbn, and XMbp, XMbcm and the ibias diode each sit in the middle of the fingers they set. Every mirror and
       cascode row ends in a tied dummy at both ends (18 dummies in all).
     - DRC and LVS in ``signoff run signoff/integrator1_core.toml``. The new offset row (RV-15) measures the
       converter's offset on the extracted core with 30 mismatch draws a corner. Mismatch draws come from the
       device models, so no bench shows a layout gradient.
   * - RV-12
     - The capacitor array put both summing nodes in each column, coupling the two virtual grounds by about
       17.7 fF, and botp-topn (4.42 fF) acted as a wrong-side sampling capacitor. The Cs units sat on the outer
       rows.
     - medium
     - The array is five columns by four rows in a ring of dummies without corner units, tied to vss. The lower
       two rows are the sump group (Ci from sump to outn, Cs from topn to botn) and the upper two the sumn group,
       and each group's two Cs units take the middle column at the centroid of its eight Ci units. Top plates run
       in the row gap inside each group and bottom plates in the column gaps. In the extracted core sump-topp,
       botp-sump and botp-outn read 0, 0 and 0.03 fF (5.4, 2.9 and 5.5 fF before), and sump-sumn 2.49 fF (2.79).
       The largest new couplings, sump-topn (6.6 fF) and sump-outn (20.2 fF), lie across a switch that is on in
       phi2 and in parallel with Ci.
     - The extracted netlist of ``signoff extract signoff/integrator1_core.toml``, read for the couplings, and
       the settle and dc rows on the extracted core in CI.
   * - RV-13
     - Wiring used most of the settling margin (settle at slow 0.0156 % against 0.02 %), the fold, output and
       summing nodes carried 49, 103 and 57 fF of wire, and a third of the 69,523 um² was empty.
     - medium
     - The OTA and CMFB sit beside the array on the output trunks. The core covers 25,103 um² (69,523 before)
       and its extraction adds 571 fF of wiring (980). foldp and foldn carry 17.4 and 18.7 fF (48.7 and 48.9),
       topp and topn 16.0 fF each (36.0 and 34.5). The outputs (103 and 102 fF) and summing nodes (59 fF each)
       were not halved: the array alone, extracted, already gives sump 48.6 fF and outn 77.4 fF, of which 20 fF is
       each unit's top plate against its own bottom-plate rim, 13 to 16 fF the dummy ring and 29 fF outn's bottom
       plates to the substrate. Settling at slow reads 0.00566 % against 0.02 % (0.0156 % before), partly
       because the OTA's folding sources now stay in saturation.
     - Rows ``settling`` (both configurations) and the drawn core's area and wiring figures in
       ``signoff run signoff/integrator1_core.toml``.
   * - RV-14
     - The NMOS cascode gate came from a narrow diode fed by a mirror of ibias, which is 1.7 times larger at fast
       than at tt, so the low swing limit at fast was 0.487 V against a 0.598 V output common mode. The second
       integrator uses the same OTA and its U2 peaks at 0.27 V differential at N = 256 (0.31 V with a 2-sigma
       comparator offset).
     - medium
     - The OTA was resized to 4 to 10 um fingers with 2 um long sinks and cascodes, and its vbcm diode carries
       exactly a sink finger's current. Three ways to set vcn were tried (design failure notes). The narrow
       diode that was kept leaves the sinks 0.06 to 0.11 V out of triode (0.15 V was the aim) and puts the low
       swing limit at 0.25 to 0.43 V for the first OTA and 0.26 to 0.45 V for the second at the corners and
       crossings. The DC gain fell from 60 to 54 to 56 dB at the three corners. In ``make swing256`` U2 at the
       end of each phase stays within ±0.155 V differential, at least 96 mV inside the second OTA's limits at
       fast (three conversions complete) and 140 mV at slow, whose runs stopped 250 cycles into +0.395 V and 90
       cycles into -0.395 V (README).
     - Bench ``settle`` prints both OTAs' swing limits from replicas (k = 1 and k = 0.25 on the bias block's
       second output) and the sinks' margins at every corner. ``make swing256`` runs N = 256 conversions at 0 and
       ±0.395 V at slow and fast and prints U2 at the end of each phase against the second OTA's limits. Listed
       as ``ota-swing`` in ``signoff/pending``.
   * - RV-15
     - The converter's offset had no measurement behind it. The dc rows' 15 runs hold five mismatch draws, and
       the first OTA alone spreads 1.18 mV sigma, about 0.44 % FS at three sigma.
     - medium
     - A short bench measures the offset on the input path that sets it: the first integrator with its
       switches, clock generator and DAC gates, on the extracted core, reset and run four cycles at zero input
       with a DAC pattern that cancels, so U1's drift is the offset. A 2 mV source in series with the OTA's
       input read +2.047 mV, and a 2 mV input +1.995 mV (known answers, on the schematic). In the CI run of
       20f3e47 the mean reads +0.31 to +0.34 mV and the sigma 1.20 to 1.22 mV at the three corners, so the mean
       plus and minus three sigma spans -3.34 to +3.97 mV. The zero-input codes of that run's dc runs spread
       about twice as wide over their five draws, which is not explained yet (``offset-spread`` in
       ``signoff/pending``).
     - Row ``offset`` (30 samples at every corner, mean plus and minus three sigma within 5 mV) with the mean
       and sigma printed by two stretch rows, on bench ``offset`` in CI.
   * - RV-16
     - The 46 edge capacitors of about 19 fF were added so that ngspice converges, yet they are circuit parts,
       and the non-overlap at slow read 9.02 ns against its 10 ns limit with no wiring on the generator.
     - medium
     - The generator now carries 5 fF of estimated wiring on each of its 34 internal nodes, its RC lines'
       receivers are skewed toward the timed edge and drive 6 um edge capacitors, and the lead line is 48 um.
       The non-overlap reads 7.87 ns at slow and 3.50 ns at fast_cold (the least). The generator's 29 edge
       capacitors cost about 0.7 pF on 450 um² of MIM, 2.1 uW at 1.32 V and 2 MHz and 2.5 ns of non-overlap at
       slow, as written beside them. A first version with 3.5 um capacitors on the skewed receivers let three dc
       runs stop in CI (design failure notes).
     - Bench ``clockgen`` at every corner (rows ``clock_nonoverlap``, ``strobe_*``, ``int1_top_gap``,
       ``int2_top_gap``) and at the five crossings by ``make crossings``.
   * - RV-17
     - The extracted core held 179 MOS devices where its schematic had 57 instances, because the extraction
       gives each finger a device and the OTA's mirrors used many 1 um fingers. Every device costs time in every
       Newton iteration of every whole-circuit run.
     - low
     - The OTA's fingers are 4 to 10 um wide, so the extracted core holds 111 MOS devices (179 before): the
       schematic's 93 fingers (61 in the OTA, 32 CMFB switches) and 18 shorted dummies, which the extraction keeps
       as devices. The aim of about 90 is missed by the dummies.
     - ``make benchmark`` (Newton iterations, MOS devices and CPU seconds per N = 64 conversion) and the CPU
       figure that ``.ci/run`` prints, recorded in the ``ci-time`` item.
