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
   Fix: the CMFB capacitors carry initial voltages and the whole-circuit decks start with uic. The block
   benches hold the node with a very large inductor to its settled level.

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

Bias and clocks
---------------

Start-up pull-up too strong
   A 0.15/10 um PMOS pull-up drew 0.57 uA in steady state. Fix: its gate moved to the loop and its length to
   40 um, which leaves 20 to 100 nA.

Cascode bias of the bias outputs
   First the cascode diode was too strong and left the bottom mirror at 60 mV at the slow corner (output 45 %
   low), then too weak (cascode gate at 0.8 to 1.1 V, no headroom at the pin). Fix: a 0.6/4 um diode.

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
   With XSPICE devices in the deck ngspice tightens trtol to 1, which made one N = 64 conversion take about
   eight minutes. With trtol raised back to 7, the wake run and three of five dc samples stopped with
   'timestep too small' (no node named) just as the clock began to fall, with gear and with trapezoidal
   integration alike, and larger bridge delays did not help. A gmin of 1e-11 or itl4 of 100 did not either.
   Trapezoidal integration with trtol 4 ran past the point where that sample had stopped, at about half the
   cost of trtol 1, and the decks use it. It is not a fix: 4 of 15 dc runs and the fast convert and wake runs
   still stop, and those rows stand in the pending list. A 1 pA/V shunt (rshunt) keeps the summer's and the
   CMFB's floating nodes from making the matrix singular.

Time reversal in the co-simulation
   With trapezoidal integration ngspice rejected a few steps just after clock edges and backed up by up to
   40 ps, after the Icarus controller had already been advanced. The shim printed an error for each reversal
   longer than one Verilog tick (1 ps), which voids the run. Fix: the controller and its co-simulation wrapper
   use 1 ns precision, which the 2 MHz clock does not notice.

Three conversions logged instead of four
   The first dc run logged the zero conversion as -0.3 V and left the last one out, because ngspice's
   ``compose ... values 0 -0.3 ...`` reads "0 -0.3" as one difference. The decoder refused the log, since no
   conversion was logged at zero. Fix: the negative input is written in parentheses.
