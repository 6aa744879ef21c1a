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

Whole circuit
-------------

Operating point of the whole macro
   ngspice's operating point failed on the latches and the clock generator, fell back to a transient operating
   point and then repeated the whole search at every event-driven iteration of the co-simulated controller, for
   minutes. Fix: the whole-circuit decks start the transient with uic, so every node starts at 0 V and the
   bias starts itself, as it must on the chip.
