Design failures
===============

Each entry gives what failed, its cause and its fix.

Comparator hysteresis
---------------------

The first comparator drove a NAND SR latch straight from the latch nodes and showed about 6 mV of
hysteresis in a transient with a slow ramp at vout. The SR latch loaded the two latch nodes unequally,
depending on its stored state, so the regenerating pair started from an offset that followed the last
decision. Inverters now buffer the latch nodes, and a NOR SR latch sets on the falling output, so the
latch sees the same load whatever was stored.

Reference current copies
------------------------

The first idac copy came out 50% high, and the core current rose 5% from 0 to 70 C. The drains of the
matched sg13_lv_nmos devices sat at different voltages, and the drain-induced threshold shift of the
low-voltage devices is large even at 4 um length. The pair of the core and the idac sink are now
cascoded, which leaves 0.2% of drift on iota at the typical corner.

Common-mode level
-----------------

A diode-connected device at 0.55 V and 600 nA gave vcm a source impedance of 250 kohm. It was replaced
by a shunt regulator, whose output impedance first peaked at 156 kohm near 1 MHz with 2.4 pF of
decoupling. The decoupling capacitor is now about 9 pF, which keeps the peak near 45 kohm.

Start-up leakage
----------------

At the fast corner and 70 C a 0.5 um by 0.5 um start-up device leaked enough to add 10% to the core
current. It was lengthened to 2 um, which left the currents at that corner 8 to 10% above their
values at 27 C. Operating points of the dac bench's circuit on the fast process at 27 and 70 C (a
one-off deck, schematic) then gave the causes. The 2 um start-up device leaked 4.0 nA into the pmos
diode at 70 C, because an off lv nmos leaks more when it is longer. The core current rose 3.5%, and
the weak-inversion idac copy rose 2% more than the core. In the dac, the power-down switch of the sink
diode (0.15 um by 1 um) took 2.8 nA of the 50 nA sink diode current at 70 C. Both switches are now
0.15 um by 0.13 um, and the redesigned core and copy (see the entry on the untrimmed spread) leave the
full scale at code 16 1.0% lower at 70 C than at 27 C on the fast process.

Swap switches at the slow corner
--------------------------------

A 1 um transmission gate measured about 80 kohm at the slow corner (1.08 V, 0 C) with vcm at 0.55 V,
too slow to settle the integrating capacitor within a quarter cycle. The swap switches are now 16 um
gates of about 5 kohm, driven through their own inverters.

Phase margin with the resistive cell
------------------------------------

The wider swap switches added capacitance at vout and in, and the phase margin with the 333 kohm cell,
where nearly all of vout returns to the summing node, fell to 64 degrees at the fast corner. The
nulling resistor was raised from about 60 to about 100 kohm, which gives 72.8 degrees there.

Small capacitive cells inside the window
----------------------------------------

A 4.8 pF cell at in during the window puts the integrating capacitor in series with the cell on vout,
about 2.2 pF, which brings the second pole next to the crossover and left 49.5 degrees at the typical
corner. No sizing within the OTA budget fixes it. The 4.8 pF cell is judged in the parking
configuration only, where it keeps 78 degrees or more, and the datasheet lists cells below about
10 pF as outside the rated range during a conversion.

Sink mirror headroom
--------------------

The first dac gave 37.0 nA at code 16 because the NMOS cascode bias diode (0.3 um by 20 um) left only
87 mV across the sink mirror device. A 0.15 um by 40 um diode leaves 136 mV and gives 39.4 nA.

Two-pass conversion deck
------------------------

The conversion deck first ran a short transient to find the clock edge that raises sync and then a
second transient with the stimulus started there. Icarus under d_cosim cannot be restarted in one
ngspice session ("This VVP simulation has already run"), so the second transient ran without logic and
stopped with a time step too small. The edge is now found by a separate short probe run on the same
netlist, and the conversion runs start the sine at that time.

Time points at each clock edge
------------------------------

With reltol at 1e-4 every clock edge took about 100 time points of a few picoseconds, about 300 points
and 1.3 s a cycle on one thread. The conversion decks relax reltol to 1e-3, which halves the points.

DAC start-up after enable
-------------------------

In the first whole-circuit trim reading the DAC was still starting 65 us after enable. The master gate
(idac) carries the gates of 58 diode units and up to 73 output units of 25 um2 each, and the reference
charges it with 40 nA from vdd, where power-down leaves it. That is a slew of tens of microseconds and then
a tail with a time constant of several microseconds, which no sizing within the matching budget removes.
During init an active diode now drives the master gate. A five-transistor follower of idac drives the gates
while the diode tie is open, and a timer made from a copy of two master units closes the tie and ends the
boost once the two self-biased cascode loops, each with its own start-up kick, carry current. The
startup bench prints dac_settle_us, and every DAC current is within 0.5% of its final value 15 to 27 us
after enable (schematic, tt, slow and fast).

Boost timer at the fast corner
------------------------------

The first boost timer never fired at the fast corner, so the boost ended only when init fell and the
current stepped by 0.58% there. The nmos that takes the timer's copy current after the boost was gated by
boost_n, which stood at 0.09 V while the timer ramp approached the gate threshold, and a 0.15u/0.13u lv
nmos at 70 C conducts 1.6 nA there. That is the whole copy current, so the ramp stopped at 0.49 V. The
path is now a pmos gated by boost, which is off while boost is high. The timer is also reset by en
alone, so init falling moves nothing in the DAC (0.02% or less at every corner).

Leakage of long lv nmos devices
-------------------------------

At the fast corner (1.32 V, 70 C) an off lv nmos leaks more when it is longer: 0.19 nA for 0.15u/0.13u
against 2.6 nA for 0.15u/0.5u at 0.49 V across it. The DAC's static decode logic and the start-up switches
that are off in sleep now use 0.15u/0.13u nmos devices, which took the sleep current at the fast corner
from 108 to 74 nA with the start-up circuits in place.

Comparator state in power-down
------------------------------

With the clock stopped low both latch nodes are precharged high, so the NOR SR latch kept whatever the
operating point gave it. At the slow corner that was q = qb = 0.55 V and d = dn = 0.59 V, and the sleep
bench read 4,988 nA. q now takes the inverted en as a third input, so power-down gives d = 0 and dn = 1 at
every corner whatever the starting point, and the slow corner reads 0.32 nA. d low also keeps the DAC's
nmos switch from in open and matches the logic's reset value.

Time step too small at the kit buffers
--------------------------------------

Whole-circuit runs stopped with "Timestep too small" at clock edges (24.83 us in the first trim reading
with gear and reltol 1e-3), and the startup bench stopped the same way at 32.87 us at the slow corner.
With ngspice's debug output every node of the Newton solution was NaN at the stop, and ngspice named only
the first of them (clock_pad) or the inner node of a kit buffer (xbuf_en_c.net1). The stop is deterministic:
gmin, rshunt, the tolerances and the iteration limits left its time unchanged, while the integration method
only moved it to another edge. The kit's buffer cells have no capacitance on their inner node other than
their devices' own. A buffer of the same devices with 1 fF on that node ran the same startup deck to the
end, and without the capacitor it stopped at exactly 32.87 us. The benches now drive the macro's pins
through drivers of their own (benches/interface.spice) with estimated wire loads on every node, and keep
the kit's inverters, which have no inner node, as the loads of the logic's inputs.

Time step too small in the whole circuit
----------------------------------------

With wire loads on every node of the cells and the bench drivers, every whole-circuit run still stopped
after 50 to 900 clock cycles, with every node NaN and no instance recorded. A wrapper around the kit's
compiled PSP model, loaded into ngspice for the investigation only, logged each instance's terminal
voltages and the whole solution at every Newton iteration of the failing steps. Each stop began the same
way. One time step spanned a switching event: the whole clock driver (0.8 ns on a 2 ns falling edge, and
5 ns on a rising edge whose end corner ngspice had skipped), or a comparator decision near
metastability, where the latch stays balanced, the truncation error allows the step to double, and the
latch then flips within a 0.27 to 0.5 ns step. The PSP model has no junction-voltage limiting, so the
iterations drove the clock to -1.9 V or a latch node to 12.7 V, the comparator's latches and SR latch then
swung ever further beyond the rails, and after 15 to 30 iterations a node passed 2 kV and the next
iterate overflowed to NaN. ngspice raises the iteration limit of every step to at least 100 whatever
itl4 says, and it starts each retry from the last iterate, so every shorter step was evaluated at NaN
as well, down to 6.25e-20 s. A plain source deck showed the skipped corner: with a 200 ps pulse edge, 35
of 164 rising edges had no time point at the end of the ramp.

The clock source is now a piecewise-linear wave whose period starts in the middle of the low phase,
because ngspice can miss the first corner after a period starts. Its rising edge has a corner at every
10% of the swing from half swing to the top, and its falling edge one at half swing, so the time step
restarts at about 20 ps where the clock buffer switches and stays at 100 ps or less while the comparator
decides. A corner at half swing alone still left stops in three of ten trim sessions at typical and in
the trim at the slow corner, and the one traced was a comparator decision in a 0.27 ns step 1.2 ns into
a rising edge. 20 fF on the four latch nodes, tried on the same sessions, only moved the flip later (a
stop in a 0.5 ns step 3 ns into an edge) and was not kept. With the corners on the rising edge the five
trim sessions at typical (trim bench, schematic) ran about 9,300 cycles (three ended at 1,409 cycles and
two took a third reading to about 2,560) without a stop, and the conv and demo runs at typical ran to
the end. The enable source got the corner at half swing as well. At the slow corner one of the six runs
of make study still stopped, 6.9 ns after a rising edge and so after the clock's last corner, where
Newton swung the comparator's output inverter and SR latch by 0.1 to 0.4 V from one iteration to the
next in a 0.36 ns step. That stop is open.

Integration method and the counts
---------------------------------

With trap integration the same N = 1 reading at code 16 read 58 counts against 62 with gear, and the
saved waveforms showed a point-to-point alternation of a few microvolts on the clock and latch nodes.
The conversion decks use gear with reltol 1e-3 and xtrtol 7, which read 62 as gear with the default
truncation tolerance did, with half its time points.

DAC bench at the slow corner
----------------------------

The dac bench swept the 32 codes in a dc analysis, which found no operating point at the slow corner
(1.08 V, 0 C). Gmin and source stepping failed, and the transient operating point that ngspice falls
back to ended with the dac mirrors still dead (vcm at 0.39 V, idac at 0.98 V), while the startup
bench woke the same circuit in 20 us. Node sets at the typical operating point and more iterations did
not help. The bench now wakes the circuit as in use and steps the codes in one transient, 160 us a
code, sourcing in the first half and sinking in the second, and averages the last 30% of each half.
At typical it agrees with the dc sweep within 0.01% (39.4272 against 39.4275 nA at code 16, trim
range 26.1046 against 26.1019%, dac bench, schematic).

Start-up logic and the time step
--------------------------------

In the transient dac bench, runs stopped with time step too small at the end of the start-up boost
or when a cascode kick restarted the boost timer, at steps of 43 ns to 1 us. Traced per Newton
iteration, the NOR output boost_raw went from 0 to 2.7 V, the timer latch node to 21 V, and the whole
solution to NaN by iteration 164, because the NOR and the timer latch, which regenerates, switched
inside one step. A 250 ns step limit still left one stop in 18 runs. boost_raw now carries a
3.5 um by 3.5 um cap_cmim, and the dac and startup benches carry a pacing source that puts a
breakpoint every 10 ns through the wake, so no step spans these edges. The 18 dac runs (three
corners, five samples each) and the three startup runs then ran to the end.

The whole-circuit clock was given flat corners at 2 to 300 ns after each rising edge, to hold the
step short through the comparator's decision as well. The trim at the slow corner then took 157 time
points a cycle against 105, and the resistor deck of conv at the slow corner still stopped with time
step too small at 857 us, 2.1 ns after a rising edge began, where the clock buffer switches (schematic
dac). The corners were removed again.

Untrimmed full-scale spread
---------------------------

The first reference and dac gave an untrimmed full scale at code 16 with a mismatch sigma of 6.4% at
typical, against 2.5% allowed. Mismatch was switched on for one group of devices at a time, 16 draws
each (dc operating points, typical, schematic): the core pair gave 4.0%, the pmos mirror of the core
3.2%, the weak-inversion idac copy 3.2%, the sink mirror 1.0%, the source mirror 0.5% and the trimmed
master 0.2%. The core pair is now k = 4 with 8 um long devices (400 um2 between the two) and a
210 kohm rsil, its pmos mirror strongly inverted in 1 um by 20 um units, and the idac copy a pmos unit
into a long nmos mirror. With 20 draws the pair gives 0.9%, the pmos mirror 0.5%, the copy 1.3% and
all devices together 2.0%.


Boost of the drawn dac at the slow corner
-----------------------------------------

With the extracted dac at the slow corner the boost never ran: the timer stood at 1.08 V 1 us after
the wake, and the dac mirrors started only after init fell, 40 us late (startup bench, extracted).
The timer latch (0.3 um by 0.5 um) is enabled with en and pulled the timer to vdd in the nanoseconds
before boost rose, which the drawn boost wiring had slowed. The latch is now 0.15 um by 20 um, about
80 nA at the slow corner, which moves the timer by some 0.2 V at the wake. The drawn timer node then
carried about 100 fF of wiring besides its 24 fF capacitor, so the boost still lasted until init fell.
The timer copy is now about eight master units (2 um by 6.25 um), and the boost ends 14 us after the
wake at the slow corner (dac bench deck to 150 us, extracted). The dac's output still dips 11% when
init falls and recovers with a time constant near 30 us there. Coupling from the init wire into the
mirror gates of the drawn wiring is the likely cause. It was not traced, and it is not mended.

Extracted dac asleep
--------------------

With the extracted dac every dac run stopped with time step too small within the first microsecond,
while the dac slept with nothing switching. Newton did not converge on the supply current, which is
under 1 nA asleep, at ngspice's default current tolerance of 1 pA. A 1e13 ohm shunt on every node
moved the stop from 52 ns to 0.36 us. The current tolerance (abstol) is now 10 pA in signoff/riclock.toml
and signoff/dac.toml, and all dac runs at the three corners ran to the end.

DAC probe in the conversion decks
---------------------------------

The conversion decks measured the dac current where the first window opens on the schematic's
mirror devices by name. The extracted dac renumbers its devices, so in the CI run of 6c11887 the
measure failed and the conv bench at typical printed no rows, although its three decks had run to
the end (counts 122, 2 and 122 for the resistor, 122, 2 and 124 for the capacitor, 102 and 78 for
the lumped cell). The probe was removed; the startup bench shows the dac's settling instead.

Planted integrator fault missed in the whole circuit
----------------------------------------------------

The planted short of the nulling resistor patched only cells/ota.spice. The whole-circuit benches
simulate the extracted integrator, so the loop bench read the drawn resistor and integrator_pm did
not move (CI run of 1cc7602, faults: 0 of 1 caught). The patch now shortens the rppd bars in
layout/integrator.tcl too, and the fault remakes the layouts and their extraction before it runs.
On a patched copy the loop bench read 41.7 degrees at typical (extracted), against 60.

Cost of the extracted netlists
------------------------------

Magic writes each finger of a device as its own transistor: 167 in the integrator and 281 in the
dac, with 18 tied dummies. A trim at typical then cost 1.39 s a cycle (51 cycles, run alone), and
most of that went into loading and evaluating the PSP instances. layout/merge.tcl now writes each
group of parallel fingers (same model, gate, bulk, drain and source, same sizes) as one device with
m set to the number of fingers and its mean junction areas, and drops dummies whose four terminals
are tied. The integrator becomes 80 devices and the dac 116. The same trim then cost 0.75 s a cycle,
and the loop bench at typical read the same phase margin (75.66 degrees), unity-gain frequencies
and virtual-ground speed as on Magic's netlist to five digits. Writing the fingers as one device
with ng instead of m was not equivalent: the OTA's unity-gain frequency rose by 10%, since PSP
scales the edge and junction terms of ng fingers differently. The mismatch draws are made in a
different device order on the merged netlist, so a seed gives another die than on Magic's.

Time step too small in the whole circuit, third attempt
-------------------------------------------------------

In the CI run of d8c6bfb (extracted integrator and dac, fingers merged) the trim inside conv at the
fast corner stopped at 313.111 us and the resistor deck of conv at the slow corner at 595.5 us, both
about 1.7 ns after a rising clock edge began. The fast stop was run again in its own folder from
the trim session's logged commands, with every node saved, and it stopped at the same time after the same
39,736 points, so it is deterministic. The saved waveforms show a comparator decision near
metastability: outa and outb fell together to 0.68 V, and outa then fell from 0.61 to 0.43 V in the
last two accepted steps of 25 and 50 ps, a regeneration time constant near 50 ps. The next step, about
twice as long, spanned the rest of the flip, and its Newton iterations diverged as in the traced stops
above. The truncation tolerance that the conversion decks restore for the logic bridges (xtrtol 7)
let the step grow faster than the latch regenerates.

Two settings were run on the same sessions: reltol 1e-4 with xtrtol 7 passed the fast stop and
took 78,736 points to 320 us (1.94 times the points of the failing run), and reltol 1e-3 with
xtrtol 2 passed it with 57,818 points (1.42 times). With xtrtol 2 the slow resistor deck ran past
its stop to 600 us with 105,498 points, 137 a cycle against about 107 in the slow trims with
xtrtol 7. Two stops passed are not yet evidence that no stop is left, and neither setting is in the
conversion decks: no CI run has been made with one. At 1.4 times the points, a trim at the slow
corner (4,697 s of transient in the CI run of d8c6bfb, with ten simulations side by side) would
come to about 110 of the trim bench's 120 minutes. The change is one option line in
benches/conversion.ctl, with longer time-outs for conv and trim.

Time step too small on the mended comparator
--------------------------------------------

On the comparator with its input networks (and the OTA's 2 uA output stage) the agree bench at fast
stopped at 215.036 us, against 343.2 us before. The deck was run again with every node saved from
214 us, and it stopped at the same time. The saved waveforms show no metastability: the comparator's
gates stood 8.3 mV apart, and the latch flipped 0.4 to 0.5 ns after the clock's half swing, outa
falling from 0.85 to 0.64 V in the last accepted step of 54 ps. The next step, about 100 ps up to the
clock's next corner, spanned the rest of the flip, and Newton diverged as in the traced stops above.

The same deck was run to its end (539 us, about 640 cycles after wake) with these settings, two at a
time on the machine, against 23,469 points to the stop with the decks' settings:

=========================================================== ======== ========= =======
Setting                                                     Points   Seconds   Count
=========================================================== ======== ========= =======
xtrtol 2                                                    91,824   614       200
xtrtol 3                                                    83,952   613       200
xtrtol 2, rising clock edge with one corner at half swing    88,039   659       200
xtrtol 7, rising clock edge with a corner every 2.5%        106,300  663       200
xtrtol 7, chgtol 1e-15                                      108,088  625       200
=========================================================== ======== ========= =======

Each passed the stop and read the same count. The decks' settings take about 100 points a cycle
there, so xtrtol 2 costs about 1.4 times and xtrtol 3 about 1.3 times the points. The whole-circuit
runs are about 38,000 cycles of CI at about 0.9 s a cycle with the machine full, so either setting
would take CI past what a landing allows (doc/cost.rst). None is in the decks yet, and the stops at
slow and fast stand in signoff/pending.

Time step too small at the end of the DAC's boost
-------------------------------------------------

In the CI run of a821646 the trim of sample 4 at typical stopped at 5.520 us, 4.5 us after wake, and a
deck of conv at fast stopped 5.5 us after its wake in the same way. The trim session was replayed in
pipe mode from its logged commands with every node saved, and it stopped at the same time (a batch run
of the same deck without the session's stop and resume at 1.416 us ran past it). The saved waveforms
show the end of the DAC's start-up boost: boost_raw had fallen slowly through the first inverter's
threshold while the time step grew to its 50 ns limit, boost_n rose from 0.09 to 0.47 V in two steps of
35 and 28 ns, and the next step spanned the second inverter's switching and the timer latch that
follows it, where Newton diverged as in the traced stops above. That edge is not paced by any source,
so nothing restarts the time step there. It is not yet mended.

CI past its time limit
----------------------

CI on the circuits of d8c6bfb and after did not finish within the 7,200 s that a landing allows
(10,588 s on this 8-core machine). The same checks ran about twice as long on the machine that
judges landings as here: DRC of the dac 18 s against 8 s, DRC of the integrator 10 s against 6 s,
the dac configuration's spec check 479 s against 247 s (signoff run --only on the tree of dfed1ef,
here with other simulations on the machine for part of the time). So CI must finish here in about
3,000 s, a third of what it takes.

Eight copies of the first 100 cycles of a trim session run side by side took 33 to 37 s each
against 31 s run alone, so the machine's eight cores are real; the CI run is long because of the work
it holds. Whole-circuit transients are most of it: 15 trims of the trim bench and 3 inside conv, each
1,409 cycles with two readings or 2,561 with three (about 40% of them), and conv's decks, about
45,000 cycles at 0.6 to 0.7 s a cycle run alone. In cycles 150 to 250 of a trim session at typical
(96 points a cycle) 47 points fell within 20 ns of each rising clock edge and
27 of each falling edge, which leaves about 20 for the rest of the cycle.

Settings tried on the first 100 cycles of that session (wake, init and the start of the N = 1
reading), eight runs side by side, against 60.4 s and 10,306 points with the decks' settings:

============================================= ======== ======== =========================================
Setting                                       Seconds  Points   Kept
============================================= ======== ======== =========================================
xtrtol 10                                     56.9     9,421    no: a looser tolerance than the default
xtrtol 14                                     53.5     9,028    no: as above
reltol 2e-3                                   53.8     9,028    no: counts not checked
chgtol 1e-13 (charge floor 100 fC)            44.3     7,728    no: stops at the fast corner, below
tmax 100 ns                                   59.9     9,853    no: 1%
corners at 50, 75 and 100% of the rising edge 65.0     10,038   no: slower
trim pins without their pin drivers           57.8     10,351   no: 4%
no tmax (260 cycles)                          over 540 -        no: stopped unfinished after 9 minutes
============================================= ======== ======== =========================================

chgtol 1e-13 read the same N = 1 count (56) over 260 cycles at 131 s against 177 s, with the
integrator output within 0.55 mV on average of the decks' run and 8 of 253 decisions a cycle apart;
3e-14 took 148 s with every decision the same. With chgtol 1e-13 and the square-wave trim below, four
of the five trim sessions at the fast corner stopped with time step too small (one at 462 us), against
one of five in the CI run of d8c6bfb, so it was taken out again.

A production trim with a 35 nA peak square wave in place of the 30 nA sine, whose real count is
M A / I_FS instead of M (2 / pi) A / I_FS, was tried with an N = 4 confirmation (448 counts, a residue
of 0.39% against 0.36% at N = 8) and an N = 1 estimate at code 31, which keeps the weakest die inside
full scale. A trim then takes 897 cycles with two readings and 1,537 with three. All five trims at
typical took three readings: the estimate at code 31 read the unit current 0.3 to 3.4% high against
the confirmations (ten trims at typical and slow), so the law sent every die one or two codes low. At
typical the trimmed full scale was 0.03 to 1.29% from 40 nA, as with the sine, but at the slow corner
2.44 to 3.90% (two of five over 3%) against 2.42 to 2.99% with the sine: the loop converts the square
wave at about 0.87 of full scale and the sine at an average of 0.48, and the count's full scale at
27 C differs between the two by enough to move the slow corner's static current. The sine trim stays.

Kept: the three configurations run side by side in .ci/run; conv's capacitor deck converts twice
(imaginary, imaginary) instead of three times, and the resistor deck converts real, real, imaginary,
so the steady rows take the second conversion after enable, as the rows say, 1,152 cycles fewer for
the three corners; and the dac bench paces its wake to 60 us in place of 100 us, past init falling at
52 us, a third of its time points (54,980 points and 132 s at typical, run alone, before).
The time limit is not yet met: signoff/pending lists ci_time.

The sine trim's estimate is biased the same way. In the CI run of 4176c0f the 15 trims that ran to
the end (conv at typical and slow, five samples at typical, four at slow and four at fast) read the
unit current at code 16 with N = 1 -0.5 to +3.8% (1.7% on average, 14 of 15 high) away from their last
N = 8 confirmation, about one count short of 48 to 70, while two confirmations of one trim agreed
within 0.43%; the ideal first-order loop with the same sine and an emptied integrator is short by
0.0 counts on average (within 1.05 either way). So the law sent most dies one or two codes low, and 12
of the 15 took a third reading, 2,561 cycles in place of 1,409. A count that is short by about a
constant per window points at a charge left on the integrating capacitor when the window opens or at
a cycle lost at a window's edge; it is not yet traced. Removing it at its cause would save about 40%
of the trims' cycles.

With the comparator's threshold mended the bias is gone, but one count of the N = 1 reading is still
1.6% of full scale, about one code. In the first trim at slow on the mended comparator (sample 1,
signoff sim of the trim bench) the estimate read 68 counts against the 67.3 that its N = 8 reading
implies, which sent the die one code high, and a second sample read the same way. A third reading
then followed for about half the dies. The N = 8 reading itself sets the code to within 0.36%, so the
trim now takes the code that the law gives from it when that code lies within one of the code read,
at a cost under 0.3% of full scale (doc/trim.rst), and reads again only a die moved by two codes or
more. In the CI run of a821646, 7 of the 11 trims that ran to the end took two readings (1,409
cycles), and 4 took a third because their estimate was 2.7 to 4.0% off, two to three codes, which is
more than one count of quantization. The cause of those larger errors is not yet traced.

Logic power
-----------

The routed logic takes 4.65 uW at 1.28 MHz by the flow bench (typical library, the activity of a
running conversion), against the plan's 1.4 uW, so the analog blocks' 6.18 uW and the logic come to
10.8 uW against the specification's 10 uW. The clock takes 3.9 uW of it: 0.94 uW in the clock tree and
2.9 uW in the clock pins of the 44 flip-flops, whatever the data does. OpenSTA's default activity gave
6.1 uW and was not used, because it leaves the phase counter idle and toggles the count's top bits every
cycle.

Fix: three latch-based clock gates, mapped to the library's integrated clock gate (sg13g2_lgcp_1). The
17 control registers take the clock only at a start and at a period boundary, the count's low four bits
only at a start and inside the window, and its top twelve bits only on a carry or borrow out of the low
four, about one cycle in sixteen. In a window 15.5 flip-flops of 44 are clocked on average. The flow
bench then read 2.77 uW (0.95 uW in the clock tree and gates), with the control registers held in their
window state (busy and win high) so that the gates pass the clock in proportion to their enables, and
the goal reads 8.9 uW. The logic bench and the reset test gave the same results on the gated RTL.

Model's phase sweep at the slow corner
--------------------------------------

The model trims at 27 C and 1.2 V on the slow process and is read at 0 C and 1.08 V. Its block runs
give a full scale at code 16 of 35.69 nA at the trim condition and 34.69 nA at the corner, 2.8% lower,
and a comparator threshold of 7.2 mV and 8.6 mV. The sweep's counts so read up to 1.83% of full scale
high (100 degrees, N = 4) against 1.5%, while the typical corner reads 0.63%. This is the full-scale
drift of the design review's finding 23, which the model shows at its cause (the DAC chain against the
trim condition). model_sweep stands in signoff/pending until that drift is removed.

Attempt 1, not yet in the design: the reference's idac sink cascoded by a stacked diode, so that its
drain sits at its diode's drain voltage, with the sink 6.5% wider to keep the trim range's centre. With
it the block runs on the slow process gave 35.80 nA at code 16 at 27 C and 1.2 V, 35.59 nA at 1.08 V
(-0.58%), 35.36 nA at 0 C (-1.24%) and 35.14 nA at 0 C and 1.08 V (-1.86%, against -2.9% before), and
the model bench at slow read 1.517% FS (signoff sim on the tree of this change with the cascode). The
remaining temperature term lies in the DAC chain, and the cascode moves every trim and whole-circuit run,
so it is taken together with the DAC's fix and the corner runs that must follow it.

Comparator threshold
--------------------

The latch's kickback reaches vout, an OTA output with little capacitance at the strobe, far more than
vcm on its 9 pF, so the loop's decisions flip with vout some millivolts above vcm. benches/comparator.sp
drives vout from the integrator's own output (reference, OTA, swap switches and integrating capacitor)
with slow ramps of current into in. On the present cell it read thresholds of +6.38 and +9.12 mV and
kickbacks of -9.33 and -13.96 mV at tt and slow (signoff sim of the comparator bench on the tree of this
change). Chopping cancels the threshold in the integrated
signal but not in the residue when the window closes, about one count at tt, and it makes the trim's
N = 1 estimate read high.

Attempt 1, not in the design: equal networks on both inputs, 320 kohm of rhigh and then 150 fF of cap_cmim
to vss before each gate, so that the kickback lands on two equal capacitors and is common to both. The
comparator bench then read thresholds of 0.042, 0.015 and -0.043 mV, kickbacks of -1.1, -0.7 and -1.8 mV
and strobe delays of 1.3, 2.5 and 0.8 ns (tt, slow, fast), with no added current. The network loads vout
at the OTA's unity-gain frequency, and the loop bench read virtual_ground_speed at 48.0, 58.6 and
37.3 pF MHz against 52.3, 62.5 and 41.7 before, under the limit of 40 at fast. Six other sizings read 33.4
to 39.9 at fast, and 10 fF more on vout alone costs 0.4 pF MHz there. The next attempt needs either a
faster OTA output stage (which the crossings' 39.6 pF MHz at fast_low needs too) or an isolating structure
that puts no load on vout. With the networks and the OTA on its schematic, the loop bench at fast read
41.7 pF MHz with the present 2 uA output stage, 48.3 with 2.5 uA (ten sink copies, five load copies) and
54.3 with 3 uA (signoff sim of the loop bench with --schematic, on copies of the tree of this change).
The extracted integrator reads about 4.4 pF MHz less than its schematic there, so 2.5 uA, which adds
0.6 uW, is the next attempt, with the integrator's layout changed with it.

Attempt 2, in the design: the networks of attempt 1 with the OTA's output stage at 2.5 uA (ten sink
copies, five load copies, two more fingers in the drawn bias device and one more in the second stage).
On the extracted integrator the loop bench read virtual_ground_speed at 57.1, 69.8 and 42.8 pF MHz and
integrator_pm at 78.3, 74.5 and 78.2 degrees (tt, slow, fast), and 40.4 pF MHz at fast_low of the
crossings. The comparator bench read thresholds of 0.016, 0.017 and -0.033 mV, kickbacks of -1.0, -0.7
and -1.7 mV and strobe delays of 1.3, 2.8 and 0.8 ns, and the sleep bench 68.0 nA at fast. An operating
point of the OTA as a follower at tt gave 4.27 uA against 3.64 uA before, 0.76 uW more (signoff sim of
each bench, and signoff run of the integrator configuration, on a copy of the tree of this change). The
rows comparator_threshold and comparator_delay now hold the threshold to 1 mV and the strobe delay to
60 ns at every corner.


Full-scale drift over temperature and supply
--------------------------------------------

The trimmed full scale moves with temperature and supply through mirrors whose diodes and outputs sit at
different drain voltages. A trace of each mirror's ratio (schematic DAC, code 16) found the sink and feed
mirrors -1.03% at 0 C on the slow process and +1.96% at 70 C on the fast one, against their diode, whose
drain sits at its gate. The source and master mirrors add 0.1 to 0.35%. The reference core's pair
device xm2 leaves saturation at 70 C on the fast process (85 mV on its drain), which costs -2.29% and had
hidden the DAC's +2%, and the off devices on idac, mgate and ngate leak 0.3 nA there (-0.9%).

Attempt 2, not yet in the design: the sink and feed mirror drains and the master's held at their diodes'
drain voltages by stacked replica biases, the source diode cascoded like its mirror, xmc1 narrowed so
that both core devices see one drain voltage, and the off devices made longer or stacked. A deck of
its own read the drift from 27 C and 1.2 V on the extracted DAC: -0.52% (supply) and -0.07%
(temperature) at slow, +0.48% and +0.65% at fast, with DRC and LVS clean and drawn_dac_step 1.77 to
1.83%. It slowed the DAC's start-up at slow to 70.1 us, with a step of 4.8% when init falls, because
the master's new cascode bias recovers slowly after the boost. The supply term at slow is mostly the
core's cascode gain and needs a stronger cascode there.

Substrate ties of the long nmos stacks
--------------------------------------

The DAC's layout broke the kit's latch-up rule LU.b, under which no part of n+ diffusion in the p-well
may lie over 20 um from a substrate tie, in 20 places: the middles of the 40 um long channels in the
pair and long nmos stacks lay over 20 um from both tap strips beside them. signoff's DRC passed the
layout, since the kit's KLayout deck flags only a diffusion with no part within 20 um of a tie. Each
nmos stack now closes its two tap strips into a ring 0.5 um off its units. A one-off KLayout script that
grew the ties in 0.25 um steps put the farthest n+ diffusion of the DAC within 9.25 um of a tie, and
that of the integrator within 4.0 um (make layout of the tree that added the ring).
