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
