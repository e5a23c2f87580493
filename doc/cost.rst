Simulation cost and run history
===============================

The budget is counted in whole-circuit clock cycles of 781.25 ns on one thread. A whole-circuit run is
a transient of the reference, integrator, comparator and DAC on transistors, with the logic in Icarus
through d_cosim, and it is the project's scarce resource. Every figure below names the run that made
it.

Settings
--------

The conversion decks use gear integration with reltol 1e-3 and xtrtol 7, which gave the same counts as
gear with the default truncation tolerance at half the time points. The comparison was made on one
N = 1 reading at code 16 (261 cycles, typical, schematic, run alone on the 8-core machine, before the
clock source described below).

=================================== ================ ================= =============
Settings                            Points a cycle   Seconds a cycle   Count
=================================== ================ ================= =============
gear, reltol 1e-3                   161              1.05              62
gear, reltol 1e-3, xtrtol 7 (used)  80               0.62              62
trap, reltol 1e-3, xtrtol 7         54               0.43              58, rejected
=================================== ================ ================= =============

The clock source has corners along its rising edge, so that the time step stays short while the
comparator decides (doc/failures.rst). That costs time points. With a corner at half swing alone, 27 to
29 points fell within 20 ns of each clock edge and about 25 in the rest of the cycle. ngspice's KLU
solver saved nothing on that deck (152 s against 154 s for 258 cycles), so the time goes into the PSP
evaluations. Lengthening the delays of the logic bridges saved no points, and the count bus reaches the
analog side only while done is high.

Runs on the schematic
---------------------

These whole runs at typical were made with the final clock source, each sharing the machine with seven
to nine other simulations, so their seconds are upper bounds.

=============================================== ========= ================ =================
Run                                             Cycles    Points a cycle   Seconds a cycle
=============================================== ========= ================ =================
trim session, 3 of 5 samples (two readings)     1,409     104 to 106       0.64
trim session, 2 of 5 samples (three readings)   2,561     101 to 102       0.68
demo, lumped cell, two conversions              818       98               0.62
conv, one deck of three conversions             1,202     97 to 101        0.67 to 0.71
=============================================== ========= ================ =================

Run alone, the start of one trim session (wake, init and the N = 1 reading at code 16, 256 cycles,
second mismatch sample at typical) took 26,773 points in 143 s, 105 points and 0.56 s a cycle, against
the 0.25 s planned. The CI run of 65a51b2 (schematic) took 4,210 s on the 8-core machine, most of it in
the trims of 15 samples and the conv runs at three corners.

Runs on the extracted blocks
----------------------------

With the integrator and DAC as Magic extracts them, one device per finger, a trim at typical took 27,739
points in 363 s for its first 267 cycles (104 points and 1.36 s a cycle, eight simulations side by side,
CI run of 6c11887), about twice the schematic's cost. ``make extract`` therefore writes each group of
parallel fingers as one device (layout/merge.tcl): the integrator's 167 transistors become 80 and the
DAC's 281 become 116. On the circuits of d8c6bfb, run alone, the first 51 cycles of a trim at typical
took 38.2 s on the merged netlists against 70.9 s on Magic's, at about 95 points a cycle, and the loop
bench read the same figures on both to five digits.

In the CI run of d8c6bfb, with about ten simulations side by side, the trims of 2,561 cycles took 3,730
to 5,205 s of transient each (1.5 to 2.0 s and 101 to 107 points a cycle), and the whole run took
10,588 s. Since then the capacitor deck of conv converts twice (818 cycles), the dac bench paces only the
first 60 us of its wake (the same trim figures at the three corners to 0.001%, signoff sim of the dac
bench on the tree of 4176c0f), and .ci/run starts the three configurations side by side.

============================================================================= ======== ============ =============
Run (CI of 4176c0f, extracted integrator and DAC, 7 to 9 others beside each)  Cycles   Points a     Seconds a
                                                                                       cycle        cycle
============================================================================= ======== ============ =============
trim session, two readings (tt and fast sample 5, conv at slow)               1,409    104 to 109   0.76 to 0.83
trim session, three readings (the other 11 that ran to the end, conv at tt)   2,561    96 to 107    0.66 to 0.87
conv at tt, resistor deck (three conversions)                                 1,202    100          0.76
conv at tt, capacitor and lumped decks (two conversions)                      818      95 to 97     0.78 to 0.79
============================================================================= ======== ============ =============

The dac bench steps its 32 codes in one transient of 5.3 ms, about 5 CPU minutes a run on the merged
extracted DAC (25.6 CPU minutes for its 5 samples at typical, signoff sim on 08aecd0). The agree bench
adds one whole-circuit conversion a corner: wake, init and N = 4 at code 16, 642 cycles; at typical it
took 67,239 points in 578 s, 105 points and 0.90 s a cycle (signoff sim on the tree that added it, with
two model benches beside it). The model bench's block runs take 180 to 230 CPU seconds a condition, two
conditions at slow and fast and one at typical, and its Icarus runs about 20 s. The logic bench takes
15 s and the flow bench about 160 to 240 s on two cores.

CI wall time
------------

=================== ================================= =========== ===========================================
Commit              Machine                           ci_wall_s   Notes
=================== ================================= =========== ===========================================
65a51b2             8 cores, here                     4,210       schematic blocks
d8c6bfb             8 cores, here                     10,588      extracted blocks, one device a finger
4176c0f             8 cores, here                     4,828       merged fingers; 5,307 s where it landed
dc8865f             8 cores, here                     7,645       model, agree, logic and flow benches
                                                                  added; make records ran beside it
b1d096a             where it landed                   6,648       the reference fault held out
4b0c2c5             8 cores, here                     5,880       logic on gated clocks
                    where it was judged               over 7,200  CI did not finish
a821646             8 cores, here                     6,076       comparator networks, two-reading trims
7ee96bd             8 cores, here                     5,697       DAC's nmos stacks in rings of ties; conv
                                                                  at slow and fast, agree at fast and one
                                                                  trim at fast stopped
=================== ================================= =========== ===========================================

The plan's budget is about 43,000 cycles at 0.25 s a cycle. The runs above hold about 47,000 at 0.6 to
0.9 s, 74 of the 96 points of a cycle at the two clock edges, so CI stays above the specification's 30
minutes; ci_time stands in signoff/pending. doc/failures.rst (CI past its time limit) gives the settings
and trims that were tried.

In the CI run of a821646 the trims of two readings took 139,935 to 150,147 points (99 to 107 a cycle)
in 1,360 to 1,993 s of transient, 1.0 to 1.4 s a cycle, with conv's decks running side by side beside
the trims and 10 to 14 simulations on the machine. Four trims took a third reading (254,266 to
272,063 points). conv at tt and slow ran to the end for the first time, and conv at fast, the agree
bench at fast, three trims at fast and one at typical stopped with time step too small, which shortened
them. The whole-circuit work of that run is about 35,000 cycles, within the plan's 38,000, but at
about twice the 0.7 s a cycle of the plan's estimate.
