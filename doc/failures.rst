Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Quantizer
---------

SR latch on the regenerating nodes
   A +2 mV input decided negative at the typical corner while +20 mV decided right. The latch's set and reset
   inputs loaded the two StrongARM output nodes unequally, and by the latch's state. Fix: identical two-inverter
   buffers on both StrongARM outputs.

Strobe at the falling edge of phi1
   At the fast corner, decisions of about 1.9 mV came out wrong when the summer's inputs were 0.2 V apart. The
   bottom-plate switches opened while the comparator was resolving. Fix: the strobe rises about 5 ns before
   phi1 falls.

Narrow summer input switches
   With 1 um switches the comparator's trip point moved 2.9 mV at the slow corner for a 0.2 V input.
   Fix: the input switches were widened to 4 um.

Integrators
-----------

Mirror ratios off by up to 40 %
   Narrow-width effects in sg13_lv move the current density of a 1 um finger by tens of percent, so mirrors of
   unequal finger widths did not copy their ratio. Fix: every mirror is ratioed by finger count, with equal
   fingers.

OTA gain of 50 dB
   The NMOS sinks sat in triode with 70 to 100 mV across them. Fix: a narrower and longer cascode diode and 2 um
   cascodes and sinks, which gives 60.7 dB at the slow corner.

Floating CMFB control in the operating point
   The switched-capacitor CMFB leaves its control node with no DC path, so the operating point was singular.
   Fix: the whole-circuit decks start with uic, and the block benches hold the node with a very large
   inductor to its settled level. The CMFB capacitors first carried 0.34 V start values so that uic runs
   began near the settled level. They were taken out (RV-7): the extracted first-integrator core never had
   them, and they hid the wake from a discharged CMFB, which is how the chip starts after a long power-down.

Inverted first integrator
   U1 moved by -0.225 V for the largest positive step. Fix: the P-side sampling capacitor feeds the OTA's
   inverting input.

Always-on load switches in the stability bench
   The bench's summer-load switches had their PMOS gates on vss, so they never opened and the loop gain read
   2 dB. Fix: proper complement signals in the bench.

Slow settling tail at the slow corner
   The first integrator missed 0.02 % at 230 ns (0.072 %) with a 1.7 % tail that decayed with 43 ns. The phi2
   transfer switch on the summing node was one 12 um transmission gate. At 0.6 V and 1.08 V its NMOS is off,
   and the kit models one 24 um PMOS finger at about 145 kohm there. Fix: the transmission gate keeps every
   finger at 2.5 um (NMOS) and 5 um (PMOS) or less, and the transfer switch is two 6 um gates.

U1 offset after reset
   U1 started each conversion 5 mV off at the slow corner, because the 2 um reset switch at mid-rail could not
   empty Ci1 within a phase. Fix: 6 um reset switches.

Slewing limited by the sink current
   With the real bias (1.12 uA at the slow corner) the folding sources were smaller than the tail, so one
   cascode cut off while slewing and left its output with about 3 uA. Fix: sources and tail of 20 fingers each.
   The higher sink current then cost gain and moved the output common mode, which 3 um sinks and cascodes and a
   one-finger vbcm diode restored.

Settle bench read too early
   The settling error was read against U1 12 ns after the 230 ns point, which reads about a quarter of the
   error of a tail with a 40 ns time constant. Fix: phi2 is held for 2 us in that bench, the final value is
   read at its end, and the error is taken against the measured step.

Stability bench linearised at the wrong common mode
   Cs2's switches to the second integrator's summing node were tied off in the first-integrator loop, so
   Cs2's top plate floated in the hold phase and the operating point failed. The transient fallback never
   settles the bench's large inductors, so the loops were linearised around 0.42 V instead of 0.60 V.
   Fix: those switches run on phi1, with start values and itl1 = 1000, and the bench prints the output
   common mode, tail current and vctl beside each margin.

Block benches that needed gmin stepping
   The comparator bench's latch came up metastable at slow after gmin stepping (q and qb both at 0.53 V,
   DAC gates half on), and the clock generator's and the OTA's operating points needed gmin stepping
   because of off transistor stacks. Fix: start values for the logic state, the latch and the OTA outputs.

Bench probes lost in the core split
   Once the first integrator's OTA, CMFB and capacitors moved into their own core, the settle bench still
   probed xint1.vbcm and xint1.vctl, the matrix was singular and the slow run gave no figure. Fix: the
   benches probe xint1.xcore nodes, and the swing limits come from a replica OTA, because the extracted
   core's devices cannot be reached by name.

OTA short of swing when hot
   A review found the first OTA's low swing limit at 0.487 V at the fast corner, against an output common mode
   of 0.598 V. Its NMOS cascodes were 1 um fingers, 3 um long, and their gate came from a 0.15/7 um diode fed
   by a mirror of ibias, which is 1.7 times larger at fast than at tt. The second integrator uses the same OTA.
   The OTA was redrawn with fingers of 4 to 10 um (few extracted devices, less narrow-width spread), 2 um long
   sinks (five 6 um fingers a side) and cascodes (three 6 um fingers), and we tried three ways to set vcn, each
   judged by the sinks' margin (drain voltage less the PSP model's saturation voltage) and the low swing limit,
   with the OTA held at vcm on the real bias block at tt, slow, fast, slow_hot, fast_cold and fast_low. The
   first two ran with the intermediate sizes (four 4 um sinks, 3 um long, and two 4/1 um cascodes a side):

   ========================================  ===================  ================
   vcn from                                  Sink margin          Low limit, fast
   ========================================  ===================  ================
   a cascode finger on a sink finger in      0.013 to 0.150 V     0.50 V
   triode (4/40 um, gate on vcn)
   a cascode finger on 120 um of rppd        0.055 to 0.180 V     0.53 V
   a narrow diode, 0.5/3 um (taken)          0.059 to 0.106 V     0.43 V
   ========================================  ===================  ================

   The resistor did not track because the beta multiplier's current is not PTAT alone. It is 1.7 times its tt
   value at fast and half of it at slow, so its drop moved 2.4 times. Long wide diodes moved as much. The
   narrow diode, whose threshold rises with the narrow-width effect as the sinks' saturation voltage does,
   spreads least. The sinks then sit 0.06 to 0.11 V out of triode, short of the 0.15 V that was asked for,
   because a larger margin at fast puts the low limit above 0.45 V, where U2 no longer fits. The vbcm diode
   was first sized by area and left the outputs 45 to 120 mV above vcm (settle and stability benches). It is now
   one sink finger carrying ibias, which is a sink finger's own current. The price is DC gain, 54 to 56 dB at
   the three corners against 60 to 61 dB before, and 47 to 51 dB hot at 1.08 V (``make crossings`` on the OTA
   bench), where the high swing limit also falls to 0.63 to 0.68 V.

Bias and clocks
---------------

Start-up pull-up too strong
   A 0.15/10 um PMOS pull-up drew 0.57 uA in steady state. Fix: its gate moved to the loop and its length to
   40 um, which leaves 20 to 100 nA.

Cascode bias of the bias outputs
   First the cascode diode was too strong and left the bottom mirror at 60 mV at the slow corner (output 45 %
   low), then too weak (cascode gate at 0.8 to 1.1 V, no headroom at the pin). Fix: a 0.6/4 um diode.

Power-down current with dvdd below vdd
   At the fast corner with dvdd at 1.08 V and vdd at 1.32 V the macro drew 4.56 uA in power-down, because pd
   and the integrator reset came from the dvdd domain and left vdd-domain PMOS gates 0.24 V below their
   supply (clock generator 2.1 uA, pd inverter 1.4 uA, latch clear 0.6 uA, bias start-up 0.1 uA). Fix: both
   signals are shifted into vdd by a cross-coupled level shifter at the macro's boundary and driven by vdd
   inverters, which gives 0.364 uA.

Long NMOS devices leak more at the fast corner
   At 85 C a 1 um long sg13_lv NMOS leaks 12 nA/um against 1.9 nA/um at 0.13 um. Fix: a pd-driven switch in
   series with the long output device, so it is stacked in power-down.

Clock generator leakage in power-down
   The generator leaked 217 nA at the fast corner, mostly through 0.13 um PMOS drivers. Fix: drivers that are
   off in power-down use 0.25 um PMOS and the small gates 0.2 um, which gives 115 nA.

Start-up bench that never needed the start-up circuit
   All three dead states started without the start-up device, through charge sharing at pd's edge and through
   leakage. Fix: a fourth case holds the loop dead with the supply up, which at the slow corner takes 11.3 us
   without the start-up device.

Non-overlap with the generator's wiring
   With 5 fF of estimated wiring on each of the generator's 34 internal nodes, the non-overlap read 10.02 ns
   at slow against its 10 ns limit. Shortening the RC lines moved slow and fast_cold almost together (24 um of
   lead line gave 8.25 ns at slow and 3.48 ns at fast_cold), because at slow the supply is only about twice
   the threshold and the small inverter at the end of each line trips deep in the RC's tail, 1.25 to 1.55 ns
   after mid-supply (0.39 to 0.53 ns at fast_cold). Fix: each line's receiver is skewed toward the edge that
   times the non-overlap (a 6 um PMOS on the lead lines, a 3 um NMOS on the back lines), the inverters on that
   edge are a step wider, and the back line is 36 um. The non-overlap read 7.85 ns at slow and 3.57 ns at
   fast_cold. That generator brought back the whole-circuit stops: in the CI run of commit 5861def three of
   the 15 dc runs stopped with 'timestep too small' 9 to 12 ns after a falling clock edge (fast sample 1 at
   7.36 us, tt sample 1 at 44.86 us, tt sample 3 at 82.36 us), where every run of the landed generator had
   completed. The 6 um PMOS and 3 um NMOS receivers switched their 19 fF edge capacitors several times faster
   than the other nodes. The stopped fast deck, cut to 8 us, stopped again at 7.36 us as signoff wrote it and
   completed with the landed receivers, with 6 um edge capacitors on the four receiver outputs, and with them
   on the two lead receivers alone (21,600 to 22,100 Newton iterations to 8 us). Fix: 6 um edge capacitors on
   the four receiver outputs, whose delay took the non-overlap at slow to 8.55 ns, and a 48 um lead line. The
   non-overlap reads 7.87 ns at slow and 3.50 ns at fast_cold, and every clockgen row holds at the three
   corners and the five crossings (``signoff sim`` of the clockgen bench, 2026-12-22).

Comparator bench operating point at slow
   With the generator above, one of the comparator bench's 15 operating points at slow went to NaN through
   every fallback and the run printed nothing. At ss, -40 C and 1.08 V the gates' stack nodes and the
   StrongARM's tail are held only by femtoamps of leakage, and the landed generator already needed gmin stepping
   in 6 of the 15. Full start values still failed one. Fix: the bench's options take ``rshunt=1e12``, as the
   settle and stability benches do. Every operating point then converges directly at every corner and crossing,
   and on the landed generator the option moves the printed figures by at most 0.4 %.

Layout
------

Drawn core, first DRC run
   Thirteen errors: Metal1 minimum area on via pads of the short strips of the 0.15 um device, Metal2
   spacing from a source drop to the gate drop on that device, and Metal4 minimum area on trunks that
   carried one via. Fix: pads reach past short strips, the source via moved down, and trunks are at least
   1 um long.

Settling missed on the first extracted core
   The first cut read 0.0955 % at slow on the old settle bench. The wiring put up to 290 fF on the outputs
   and 150 fF on the summing nodes, mostly long Metal3 rails packed side by side (108 fF between outp and
   outn). Fix: rail pitch from 0.7 to 1.4 um with an empty slot between outp and outn and between sump and
   sumn, rows right-aligned against the trunks with the output devices at the trunk end, the rows on the
   summing nodes next to the array, and Ci units strapped plate to plate so only the lowest unit of each
   column needs a trunk. With the new settle bench the attempts read 0.0230, 0.0218, 0.0179 and
   0.0155 %.

Old floorplan of the drawn core
   The first drawn core routed its nets through channels of Metal3 rails joined by Metal4 trunks, drew no
   dummy transistors and put both summing nodes in each column of the capacitor array. Extracted, it covered
   69,523 um², a third of it empty, with 179 MOS devices (one for each 1 um finger) and 980 fF of wiring: 49 fF
   on each fold node, 103 fF on each output, 57 fF on each summing node and 17.7 fF between the two virtual
   grounds and their top plates. Settling read 0.0156 % at slow against 0.02 %. Fix: the core was redrawn by a
   script with explicit wiring for each net, a cross-quad pair, dummies at the ends of every row, references in
   the middle of the devices they set and the array grouped by summing node. It covers 25,103 um² with 111
   devices (18 of them dummies) and 571 fF of wiring, 17 to 19 fF on each fold node, and settles to 0.00566 % at
   slow (``signoff run signoff/integrator1_core.toml``). The outputs and summing nodes keep 102 and 59 fF,
   because the units' own top-plate rims, the dummy ring and the bottom plates' substrate capacitance already
   give 77 and 49 fF in the array alone.

Drops colliding where two rows share rails
   Two stacked transistor rows that reach one pair of rails from both sides merged vias and broke Metal2 spacing,
   and no finger pitch avoided it. Fix: one row comes to the rails on Metal1 and the other on Metal2, and the
   rows' patterns and offsets keep every drop of one clear of the other's vias.

Gate contacts beside Metal2 drops
   Gate-bar contacts placed in the gap beside a Metal2 drain drop failed Metal2 spacing. Fix: they sit on the
   side where the strip leaves the other way, and the split vctl bar is joined over XMbcm on Metal1.

Cells placed at the origin
   ``pya.DTrans(60, 0)`` with whole-number arguments is not read as a displacement, so a test placed every unit
   at the origin. Fix: positions go through ``pya.DTrans(pya.DVector(x, y))``.

Whole circuit
-------------

Operating point of the whole macro
   ngspice's operating point failed on the latches and the clock generator, fell back to a transient operating
   point and then repeated the whole search at every event-driven iteration of the co-simulated controller, for
   minutes. Fix: the whole-circuit decks start the transient with uic, so every node starts at 0 V and the
   bias starts itself, as it must on the chip.

Comparator outputs crossed
   Both conversions of the first whole-circuit run read all zeros, because the StrongARM's outputs went to the
   wrong latch inputs. The StrongARM's outn falls when its inp is higher, and that must set the latch. Fix:
   outn drives the latch's active-low set.

Timestep too small at clock edges
   Whole-circuit runs stopped with 'timestep too small' 0.3 to 20 ns after falling clock edges: up to 6 of
   the 15 dc runs of a CI run, and some convert and wake runs. Each stop was deterministic for its deck and
   moved with any numerical change. Reproducer: the dc deck at tt, mismatch sample 4, as signoff writes it
   at commit 5cc36f5, stops at 2.85144 us.

   Cause. A wrap of the kit's PSP model (a diagnostic outside the project, which leaves the run unchanged)
   logs every Newton attempt whose terminal voltages pass 10 V. Where a step is too long for a fast edge,
   the first iterate overshoots; the PSP model has no voltage limiting, an iterate far enough out gives
   NaN, and ngspice retries each shorter step from that iterate. Steps grow too long across a regenerating
   latch, where the trapezoidal update is singular near two time constants (about 96 ps for the
   StrongARM), and across the edges of nodes of a few fF, whose charge stays below ngspice's charge
   tolerance (10 fC), so the truncation-error control does not see them: the clock generator's inverters,
   the comparator's output buffers, the SR latch and the DAC gates.

   Cure (commit bee92c1). About 19 fF of MIM capacitance on each of those nodes, not on the latch, so each
   edge takes a few hundred ps and moves a charge above the tolerance; the decks keep their options. The
   generator's lead and back lines were shortened (80 to 64 um and 64 to 32 um of rppd) to hold the
   non-overlap, and every block row holds (clockgen bench at slow and fast, comparator bench at slow).
   Screens by the overshoot log over the first 16 us (about 30 clock cycles) of the dc deck at tt sample
   4, slow sample 1 and fast sample 4:

   ======================================  ===============  =========  ==========
   Candidate                               Attempts above   Largest    Newton
                                           10 V, per 100               iterations
                                           cycles
   ======================================  ===============  =========  ==========
   before (xtrtol 4)                       240 to 440       103 V      1
   1: xtrtol 1, 0.1 ns clock edges,        9 to 82          93 V       1.7
   ten-piece supply ramps
   2: chgtol 1e-16                         3 to 103         41 V       2.1
   3: edge capacitors (taken)              0 to 28          25 V       1.05
   ======================================  ===============  =========  ==========

   Also screened and not taken: chgtol 1e-15 (one attempt of 1867 V), xtrtol 7 with chgtol 1e-16 (up to
   312 V), and gear integration at xtrtol 4 and at xtrtol 1 (1.6 and 2.3 times the iterations). Attempt 1
   still let 1 of 23 runs stop at 1.7 times the iterations.

   Population: all 27 whole-circuit runs of the CI run of bee92c1 completed, and so did every run outside CI on the same circuits (make
   population: 0 and ±0.395 V at every corner, nominal devices and two mismatch draws, 9 of 9; make
   accuracy: 12 of 12, six of them with the tight reference).

Stops back on the redrawn core
   With the resized OTA, the matched core (111 extracted devices, less wiring on the fold nodes) and the clock
   generator's wiring, whole-circuit runs stopped again with 'timestep too small': three dc runs in the CI run
   of 5861def, 9 to 12 ns after a falling clock edge, where p2 rises and Cs1 meets the summing node, and in
   that of 20f3e47 the dc run at tt sample 3 (101.86 us, 12.5 ns after a falling edge) and the wake run at slow
   (5.04 us, 40 ns after pd was released). Outside CI the tt deck with nominal devices stopped at 29.36 us
   in both ``make benchmark`` and ``make population``, whose decks share their first 45 us, and the slow deck of
   the population's first mismatch draw at 73.87 us. Each stop repeats exactly. The CI run of e6f7b0e stopped
   at the same two points.

   Diagnosis (2026-12-23, outside the project). The wake deck at slow, cut to 5.5 us, stops at 5.04 us in one
   minute; the tt deck with every node saved stops at 29.363 us as before. At that point p2 has risen 3 ns
   earlier and the strobe is falling, so the StrongARM's precharge starts while Cs1 meets the summing node; at
   5.04 us in the wake deck the bias block's start-up node has ramped for 35 ns in 10 ns steps and the core
   kicks. The overshoot log was rebuilt: a copy of the kit's PSP103 Verilog-A with one line that prints every
   evaluation whose terminal voltages pass 10 V, compiled with OpenVAF (it moves the numerics: the wake deck
   runs past 5.04 us with it). Over the first 30 us (60 cycles) of the tt deck and of the dc deck at tt sample
   3 it logged 141 and 172 Newton attempts past 10 V in 15 and 14 events, 235 and 287 attempts per 100
   cycles, back at the level before the edge capacitors (240 to 440; 0 to 28 on the circuits of bee92c1, by
   the first log, which wrapped the kit's binary): the StrongARM at the strobe's fall (latch
   nodes at 150 to 224 V and its clock at 23 V in one iterate), the DAC gates and the first integrator's DAC
   switches at their edges, the second OTA's internal nodes, and in the wake deck the bias block's start-up.
   Reading ngspice's transient driver (DCtran in the ngspice source) shows why one overshoot can end a run:
   after a step that does not converge it only cuts the step by 8 and retries, so the next Newton solve starts
   from the last iterate; the kit's PSP model has no voltage limiting, so an iterate that reached NaN stays NaN
   down to the smallest step.

   Attempt 4 screened caps that a designer could add, on one or both decks, by the rebuilt log:

   ========================================  =====================  =====================
   Candidate                                 tt deck: attempts /    dc deck, tt sample 3:
                                             events                 attempts / events
   ========================================  =====================  =====================
   as landed                                 141 / 15               172 / 14
   9 fF on the StrongARM's xp and xn         72 / 14                126 / 13
   9 fF on its latch nodes                   151 / 9                not run
   both                                      137 / 11               213 / 17
   19 fF on the StrongARM's clock pc         117 / 16               not run
   19 fF on the bias start-up node           87 / 10                1019 / 54
   ========================================  =====================  =====================

   The start-up cap took the wake deck at slow (first 8 us) from 20 attempts to 2, but in the dc deck the
   second OTA's internal nodes then overshot at nearly every clock edge of the first 10 us, while the bias
   starts; why was not traced. 37 fF on the bias block's vcn gave 59 in the wake deck. Of the candidates run on
   both decks none lowered the events in both; the latch-node caps, run on the tt deck only, gave 9 events
   against 15, but with the xp and xn caps beside them the dc deck read 17. None was taken. Not fixed: the
   rows stand as tool rows in ``signoff/pending`` with ``make standin`` (xtrtol 1) as their own check; a
   tighter tolerance for every run (1.7 times the iterations) does not fit CI's time.

Tight reference kept the decks' xtrtol
   The first ``make accuracy`` run gave the tight decks a second ``.options`` card after the one in
   macro.inc. Their logs read "Override trtol to 4 for xspice 'A' devices": ngspice 45 keeps the first card's
   xtrtol, and a small deck with one XSPICE bridge showed the same (timepoints unchanged by a second card
   with xtrtol 1). The runs were stopped within two minutes. Fix: benches/tight.inc sets reltol and xtrtol
   with the ``option`` command in a control block ahead of the deck's own, and every tight run's log reads
   "Override trtol to 1". A second failure of the same run: its twelve runs shared the machine with a CI
   run, and the six with the decks' options reached signoff's 120-minute wall-clock limit while starved,
   so nothing was compared. Fix: ``make accuracy`` starts the six tight runs at once on six cores and the
   six others on two, and compares them when both sets are done; so run, beside make population, all twelve completed within their limits (the
   circuits of commit bee92c1).

Initial time point at the fast corner
   With gear integration the convert run at the fast corner stopped at its initial time point, because uic
   started every node at 0 V with the supplies and references already at their full value. Fix: the
   bench's supplies and references ramp up in 100 ns from 0 V, as they do on a board.

Strobe one-shot
   A one-shot (a 440 um rppd, a 0.6 pF MIM capacitor and an inverter chain into a NOR with the clock) ended
   the strobe about 100 ns into phi2, so the summer's top reset would clear the StrongARM's precharge
   kickback. In the whole circuit at the fast corner it moved the +0.2 V conversion to -1.9 % FS (landed
   generator: +0.06 %) with runs of 8 to 17 equal decisions, the long rppd doubled Newton's iterations per
   time point, and runs stopped where shotc ramped through its inverter's threshold. It was taken out, and
   the strobe again falls with the clock's rising edge. A second attempt ended the strobe 40 to 47 ns into
   phi2 with MOS-only timing and a NAND that keeps the strobe's lead on phi1. A single slow ramp through a
   gate threshold stopped the comparator bench at its crossing, so the delay was shared by four
   long-channel stages, each into its own capacitor. The clockgen and comparator benches then passed at
   every corner, but the whole-circuit convert run at fast stopped in all six versions tried, and slow read
   0.120 % FS. It was not taken in.
   Third attempt, landed: the strobe is the NOR of the clock and the generator's own delayed copy of phi2
   (back2), so no new delay element is needed. It rises with the clock's fall and falls once phi2 has been
   fully on for the back delay, 2 to 4 ns after phi2 rises and about 240 ns before it ends, at every corner
   and crossing (clockgen bench).

Analog wake read the whole window
   With trapezoidal integration the wake bench's analog_us read 11.59 us at every corner: the integrators'
   output common modes still moved by more than 1 mV between the last samples before the reset release,
   where gear runs had them settled within 3.1 us. The first conversion after the 20-cycle wake met the wake
   row at every corner (0.060 % FS). Cause, found later: the movement is numerical. The wake deck at fast
   (as signoff writes it at commit 4a0d529, cut to 17.5 us) gave the first integrator's output common mode,
   sampled 10 ns before each rising clock edge, wandering between 0.587 and 0.591 V from 3 us after pd falls
   to the reset release with the decks' xtrtol 4; with trtol 1, or with reltol 1e-4, it settles to 0.5837 V
   and stays within 1 mV of it from 3.6 us on. The comparator's bit stayed low throughout, so no DAC charge
   moves it. With xtrtol 1 and the CMFBs started 0.3 V above their settled charge (``make wake-cmfb`` on
   commit 3e0add8) every node settled within 3.09 us at every corner. Not fixed in CI: the decks keep
   xtrtol 4, which CI's time allows (the timestep note above), and the CI run of cc555a4 read 11.59 us at
   tt, 10.09 us at fast and 2.59 us at slow.

Time reversal in the co-simulation
   With trapezoidal integration ngspice rejected a few steps just after clock edges and backed up by up to
   40 ps, after the Icarus controller had already been advanced. The shim printed an error for each reversal
   longer than one Verilog tick (1 ps), which voids the run. Fix: the controller and its co-simulation wrapper
   use 1 ns precision, which the 2 MHz clock does not notice.

Three conversions logged instead of four
   The first dc run logged the zero conversion as -0.3 V and left the last one out, because ngspice's
   ``compose ... values 0 -0.3 ...`` reads "0 -0.3" as one difference. The decoder refused the log, since no
   conversion was logged at zero. Fix: the negative input is written in parentheses.
