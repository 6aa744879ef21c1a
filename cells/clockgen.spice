* Two-phase non-overlapping clock generator
.subckt clockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd vss

* clock gated by pd
xgate clk pd clockb vdd vss nor2 wn=1u wp=4u
xclock clockb clock vdd vss inv wn=1u wp=2u lp=0.2u

* phase enables, each held off until the other phase's delayed copy has fallen
xenable1 clockb back2 pd enable1 vdd vss nor3 wn=0.5u wp=3u
xenable2 clock back1 pd enable2 vdd vss nor3 wn=0.5u wp=3u

* enable buffers
xbuffer1a enable1 enable1b vdd vss inv wn=0.5u wp=1u lp=0.2u
xbuffer1b enable1b early1 vdd vss inv wn=1u wp=2u lp=0.2u
xbuffer2a enable2 enable2b vdd vss inv wn=0.5u wp=1u lp=0.2u
xbuffer2b enable2b early2 vdd vss inv wn=1u wp=2u lp=0.2u

* early phases
xpre1e early1 pre1e vdd vss inv wn=1u wp=2u lp=0.2u
xdrive1e pre1e p1e vdd vss inv wn=3u wp=10u lp=0.25u
xpass1eb early1 pre1eb vdd vss vdd vss tgate w=0.5u
xdrive1eb pre1eb p1eb vdd vss inv wn=3u wp=6u
xpre2e early2 pre2e vdd vss inv wn=1u wp=2u lp=0.2u
xdrive2e pre2e p2e vdd vss inv wn=3u wp=10u lp=0.25u
xpass2eb early2 pre2eb vdd vss vdd vss tgate w=0.5u
xdrive2eb pre2eb p2eb vdd vss inv wn=3u wp=6u

* lead of the early phases
* An RC of kit parts (48 um of rppd, 22 to 27 kohm, and 55 fF) sets the lead and the gap rather than
* gate delays, because it moves far less across the corners than a chain of inverters does. It was
* 80 um before the edge capacitors below added their own delay, then 64 um.
* At the slow corner the supply is about twice the threshold, and a small inverter on an RC trips
* only deep in its tail. So each line's receiver is skewed toward the edge that times the
* non-overlap (a 6 um PMOS here, a 3 um NMOS on the back lines), and the inverters on that edge are
* a step wider. Shortening the lines alone cost the fast corners too much. With the wire loads
* below, 24 um of lead line and plain receivers gave 8.3 ns of non-overlap at slow and 3.5 ns at
* fast_cold. The skewed receivers drive 6 um edge capacitors, because with 3.5 um ones their fast
* edges brought back the whole-circuit stops (design failure notes).
xlead1a early1 lead1a vdd vss inv wn=0.75u wp=1u lp=0.2u
xlead1r lead1a lead1c vss rppd w=0.5u l=48u
xlead1c lead1c vss cap_cmim w=6u l=6u
xlead1b lead1c lead1b vdd vss inv wn=0.5u wp=6u lp=0.2u
xlead1d lead1b lead1d vdd vss inv wn=1u wp=2u lp=0.2u
xlead1e lead1d late1 vdd vss inv wn=1u wp=2u lp=0.2u
xlead2a early2 lead2a vdd vss inv wn=0.75u wp=1u lp=0.2u
xlead2r lead2a lead2c vss rppd w=0.5u l=48u
xlead2c lead2c vss cap_cmim w=6u l=6u
xlead2b lead2c lead2b vdd vss inv wn=0.5u wp=6u lp=0.2u
xlead2d lead2b lead2d vdd vss inv wn=1u wp=2u lp=0.2u
xlead2e lead2d late2 vdd vss inv wn=1u wp=2u lp=0.2u

* main phases
* A 3 um NMOS gives edges under 1 ns into 0.5 pF at the slow corner. The PMOS of a driver that is
* off in power-down is 0.25 um long, which cuts its leakage at the fast corner by nearly four for a
* device two thirds wider.
xpre1 late1 pre1 vdd vss inv wn=1u wp=2u lp=0.2u
xdrive1 pre1 p1 vdd vss inv wn=3u wp=10u lp=0.25u
xpass1b late1 pre1b vdd vss vdd vss tgate w=0.5u
xdrive1b pre1b p1b vdd vss inv wn=3u wp=6u
xpre2 late2 pre2 vdd vss inv wn=1u wp=2u lp=0.2u
xdrive2 pre2 p2 vdd vss inv wn=3u wp=10u lp=0.25u
xpass2b late2 pre2b vdd vss vdd vss tgate w=0.5u
xdrive2b pre2b p2b vdd vss inv wn=3u wp=6u

* Delayed copies of the main phases for the other phase's enable. 64 um of rppd stood here before
* the edge capacitors, then 32 um. The skewed receivers took more off the slow corner than it
* needed, so 36 um gives some back to the fast corners and the top-plate gaps.
xback1a p1 back1a vdd vss inv wn=0.5u wp=2u lp=0.2u
xback1r back1a back1c vss rppd w=0.5u l=36u
xback1c back1c vss cap_cmim w=6u l=6u
xback1b back1c back1 vdd vss inv wn=3u wp=1u lp=0.2u
xback2a p2 back2a vdd vss inv wn=0.5u wp=2u lp=0.2u
xback2r back2a back2c vss rppd w=0.5u l=36u
xback2c back2c vss cap_cmim w=6u l=6u
xback2b back2c back2 vdd vss inv wn=3u wp=1u lp=0.2u

* Comparator strobe. It rises with clk's fall, while phi1 still holds the summer, and falls once
* the delayed copy of phi2 has risen, so the StrongARM's precharge kickback lands while the
* summer's top reset is on, with the rest of phi2 to clear it. The NOR is sized like the gating NOR.
xstrobe clock back2 strobe vdd vss nor2 wn=1u wp=4u
xprec strobe prec vdd vss inv wn=1u wp=2u lp=0.2u
* A small driver: the strobe's edges take 0.23 to 0.48 ns (10 to 90 %, fast to slow), which keeps
* the StrongARM's kickback and its supply current spikes down. With a driver three times larger
* (edges of 80 to 160 ps), whole-circuit runs stopped more often with 'timestep too small' at
* the strobe's edges (design failure notes).
xdrivec prec pc vdd vss inv wn=0.3u wp=0.8u lp=0.25u

* Edge capacitors, about 19 fF (3.5 um MIM squares), on every internal node of the generator. With
* only their few fF of gates and wire these nodes switched in tens of ps, their charge swing lay below
* ngspice's charge tolerance (10 fC), and whole-circuit runs overshot in Newton at their edges and
* sometimes stopped (design failure notes). The edges now take a few hundred ps, and the large
* drivers switch more slowly too. The strobe has no complement: nothing used it.
* The 29 of them (four 6 um squares on the skewed receivers) cost about 0.7 pF on 450 square um of
* MIM, 2.1 uW at 1.32 V and 2 MHz, and 2.5 ns of non-overlap at slow (1.0 ns at fast). The timing
* counts on them: without them the non-overlap would read 2.6 ns at fast.
xedgeclockb clockb vss cap_cmim w=3.5u l=3.5u
xedgeenable1 enable1 vss cap_cmim w=3.5u l=3.5u
xedgeenable2 enable2 vss cap_cmim w=3.5u l=3.5u
xedgeenable1b enable1b vss cap_cmim w=3.5u l=3.5u
xedgeenable2b enable2b vss cap_cmim w=3.5u l=3.5u
xedgeearly1 early1 vss cap_cmim w=3.5u l=3.5u
xedgeearly2 early2 vss cap_cmim w=3.5u l=3.5u
xedgepre1e pre1e vss cap_cmim w=3.5u l=3.5u
xedgepre1eb pre1eb vss cap_cmim w=3.5u l=3.5u
xedgepre2e pre2e vss cap_cmim w=3.5u l=3.5u
xedgepre2eb pre2eb vss cap_cmim w=3.5u l=3.5u
xedgelead1a lead1a vss cap_cmim w=3.5u l=3.5u
xedgelead1b lead1b vss cap_cmim w=6u l=6u
xedgelead1d lead1d vss cap_cmim w=3.5u l=3.5u
xedgelead2a lead2a vss cap_cmim w=3.5u l=3.5u
xedgelead2b lead2b vss cap_cmim w=6u l=6u
xedgelead2d lead2d vss cap_cmim w=3.5u l=3.5u
xedgelate1 late1 vss cap_cmim w=3.5u l=3.5u
xedgelate2 late2 vss cap_cmim w=3.5u l=3.5u
xedgepre1 pre1 vss cap_cmim w=3.5u l=3.5u
xedgepre1b pre1b vss cap_cmim w=3.5u l=3.5u
xedgepre2 pre2 vss cap_cmim w=3.5u l=3.5u
xedgepre2b pre2b vss cap_cmim w=3.5u l=3.5u
xedgeback1a back1a vss cap_cmim w=3.5u l=3.5u
xedgeback1 back1 vss cap_cmim w=6u l=6u
xedgeback2a back2a vss cap_cmim w=3.5u l=3.5u
xedgeback2 back2 vss cap_cmim w=6u l=6u
xedgestrobe strobe vss cap_cmim w=3.5u l=3.5u
xedgeprec prec vss cap_cmim w=3.5u l=3.5u

* Estimated wire loads, 5 fF a node: about 30 um of Metal1 and Metal2 at 0.15 fF/um, half of it to
* the substrate (the kit's extraction rules) and half to neighbours, with the via stack up to the
* node's edge capacitor.
xwireclockb clockb vss cparasitic c=5f
xwireclock clock vss cparasitic c=5f
xwireenable1 enable1 vss cparasitic c=5f
xwireenable2 enable2 vss cparasitic c=5f
xwireenable1b enable1b vss cparasitic c=5f
xwireenable2b enable2b vss cparasitic c=5f
xwireearly1 early1 vss cparasitic c=5f
xwireearly2 early2 vss cparasitic c=5f
xwirepre1e pre1e vss cparasitic c=5f
xwirepre1eb pre1eb vss cparasitic c=5f
xwirepre2e pre2e vss cparasitic c=5f
xwirepre2eb pre2eb vss cparasitic c=5f
xwirelead1a lead1a vss cparasitic c=5f
xwirelead1c lead1c vss cparasitic c=5f
xwirelead1b lead1b vss cparasitic c=5f
xwirelead1d lead1d vss cparasitic c=5f
xwirelead2a lead2a vss cparasitic c=5f
xwirelead2c lead2c vss cparasitic c=5f
xwirelead2b lead2b vss cparasitic c=5f
xwirelead2d lead2d vss cparasitic c=5f
xwirelate1 late1 vss cparasitic c=5f
xwirelate2 late2 vss cparasitic c=5f
xwirepre1 pre1 vss cparasitic c=5f
xwirepre1b pre1b vss cparasitic c=5f
xwirepre2 pre2 vss cparasitic c=5f
xwirepre2b pre2b vss cparasitic c=5f
xwireback1a back1a vss cparasitic c=5f
xwireback1c back1c vss cparasitic c=5f
xwireback1 back1 vss cparasitic c=5f
xwireback2a back2a vss cparasitic c=5f
xwireback2c back2c vss cparasitic c=5f
xwireback2 back2 vss cparasitic c=5f
xwirestrobe strobe vss cparasitic c=5f
xwireprec prec vss cparasitic c=5f

.ends clockgen
