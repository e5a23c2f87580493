Production trim
===============

trim/riclock_trim.py sets the 5-bit trim code so that the DAC full-scale current is 40 nA. A known
30 nA peak, 10 kHz current is applied at phase 0 through a 10 Mohm resistor and converted in mode
real at 27 C and 1.2 V. The first reading (N = 1) is taken at code 16, and the code is computed from
the law I_FS = I_u (42 + code). The second reading (N = 8) is taken at the computed code, and the code
is computed again from its current. One count of the N = 1 reading is 1.6% of full scale, about one
code, so the second reading often moves the code by one. Such a move is taken from the law without a
further reading, because one step of at most 2% (the trim_step row) against the law's 1.72% costs under
0.3% of full scale. A die that the second reading moves by two codes or more is read again at its new
code, with at most three readings at N = 8.

Use
---

::

    python3 trim/riclock_trim.py file --counts COUNTS
    python3 trim/riclock_trim.py ngspice --folder DIR [--options "ngspice options"]
    python3 trim/riclock_trim.py model --parameters FILE [--folder DIR] [--seed N]

The file back end reads tester counts, a line each of code, N and count. The ngspice back end
simulates the transistor netlist named by SIGNOFF_NETLIST under the models of SIGNOFF_HEADER, with
the header's temperature and supply replaced by 27 C and 1.2 V. The options of benches/conversion.ctl
are applied first, and ``--options`` adds to them. The model back end runs the logic and the
real-number model in Icarus (build/model/riclock_run.vvp, ``make model``) on a parameter file of the die
at 27 C and 1.2 V, each reading a conversion of its own after a wake, with the same known current and
source conductance. The trim prints:

============================================================ ===========================================
Line                                                         Content
============================================================ ===========================================
``reading code C N n count K ifs_na X residue_pct R``        one per reading, in order
``code = C``                                                 the chosen code
``cycles = M``                                               clock cycles simulated since wake (ngspice)
``tran_s = S``, ``tran_points = P``                          ngspice's transient time and time points
``draw_uv = D``                                              comparator pair threshold difference, the
                                                             mismatch fingerprint of the die
============================================================ ===========================================

The exit status is 1, with the reason on standard error, when any reading fails.

ngspice session
---------------

All readings of one trim are taken in one ngspice process in pipe mode (``ngspice -p``), with one wake,
as a tester would drive a die. The logic runs in Icarus through d_cosim, and Icarus cannot be
restarted, so the session runs one transient only. The transient is stopped with ``stop when time > T``
after each reading, the trim pins are changed with ``alter vtrimB dc = V``, and the transient is
continued with ``resume``. The breakpoint is cleared with ``delete all`` before the next one is set,
because the old condition would stop the transient again at once. Each step of commands ends with an
``echo`` of a mark, and the script reads the output up to that mark.

The start pulses and the periods pins are scheduled in the deck for every planned reading, so only the
trim pins change between readings. Edges are counted from the first rising clock edge after wake,
which is phase 0:

================================= ============ =======
Step                              Edges        Cycles
================================= ============ =======
wake and init                     1 to 128     128
N = 1 at code 16                  129 to 256   128
new code, DAC settling            257 to 384   128
N = 8 reading                     385 to 1408  1,024
each further N = 8 reading                     1,152
================================= ============ =======

A trim of two readings so simulates about 1,410 cycles, and one with a third reading about 2,560.
Start is raised at phase 11 of the period ahead of each window. The stimulus is held at zero
until the transient has passed the first clock edge after wake. Its delay is then altered to that
edge, which raises sync, so the sine crosses zero upward at phase 0.

Each reading is checked before its count is used, and the trim fails on any of these:

- an error line from ngspice, an early exit, or more than 5,000 lines in one step;
- a transient that stops short of the planned time;
- done rising more than a quarter cycle away from the edge that closes the window;
- a trim pin away from its rail (10% of the supply) anywhere in the window;
- a stimulus more than 1% away from 0.3 V at its first peak and dip;
- a count that is not a whole number, or not positive.

The count is read from the count node 100 ns after done rises.

Trimmed full-scale budget
-------------------------

The row fullscale_trimmed allows 3% between the trimmed full scale and 40 nA at every corner and
sample. The trim is taken at 27 C and 1.2 V on the die's own process and draw, and the row is judged at
the corner's temperature and supply, so the budget holds these terms. Half a step follows from the law,
0.5 / (42 + code).

============================================ ============== ============== ===================================
Term                                         code 0         code 31        Source
============================================ ============== ============== ===================================
half a step                                  1.19%          0.68%          the law
residue of the N = 8 reading                 0.36%          0.36%          trim bench, typical, 5 samples
one code taken from the law                  0.28%          0.28%          trim_step limit of 2% against 1.72%
temperature, 27 C to the corner              open           open           see below
supply, 1.2 V to the corner                  open           open           not yet run apart
mismatch drift after the trim                in the row     in the row     the row is judged on the same draw
============================================ ============== ============== ===================================

Untrimmed spread
----------------

The trim reaches 27.6% below and 25.9% above the current at code 16, so the untrimmed current at
code 16 must lie between 31.8 and 55.2 nA for 40 nA to be reachable. The trim is taken at 27 C and
1.2 V, so only the process and the draw of the die spread that current, and the supply and
temperature of the corner enter the trimmed budget above instead.

=============================== ============ =============================================================
Term                            Value        Source
=============================== ============ =============================================================
typical process, code 16        41.4 nA      dac bench, tt, extracted dac
slow process, 27 C, 1.2 V       35.9 nA      first trim reading of the conv bench at the slow corner
fast process, 27 C, 1.2 V       48.9 nA      first trim reading of the conv bench at the fast corner
mismatch, one sigma             2.0%         20 draws at typical (doc/failures.rst)
=============================== ============ =============================================================

The process spread is -13.1% and +18.1%, and its geometric centre (41.9 nA) lies within 0.1% of the
centre of the reach. With three sigma of mismatch, a slow die at 33.8 nA stays 5.6% above the bottom of
the reach plus half a step at code 31, and a fast die at 51.8 nA stays 5.3% below its top less half a
step at code 0. The two trim readings above were taken with the dac's schematic, before its layout.
