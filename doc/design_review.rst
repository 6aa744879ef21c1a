Design review findings
======================

The plan was reviewed before any circuit was designed, and again later from the plan and the specification
alone. Each finding below was shown on a concrete case. The table gives the fix that went into the plan or the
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
     - The circuits use these values. The model sweep with comparator offset and the N = 256 transistor run at
       +0.395 V are not built yet (``magrest:spec:inl`` and the model rows in ``signoff/pending``).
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
