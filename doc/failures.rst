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
current. It was lengthened to 2 um. The currents at that corner still rise 8 to 10% against 27 C, and
the cause is not yet found.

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
