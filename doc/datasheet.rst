riclock datasheet
=================

riclock is a lock-in impedance-to-digital converter macro on IHP SG13G2 for one electrochemical sensor
site. It reads the real and imaginary parts of the sensor's admittance at 10 kHz as signed counts.

The sensor current enters a virtual ground held at vcm. A two-stage Miller OTA integrates it on a
4 pF cap_cmim whose plates are swapped by the commutation phase phi, so the stored charge integrates phi
times the input. A clocked latch comparator strobes the integrator output on every rising clock edge,
and its decision d steers a 1-bit current DAC of plus or minus I_FS (40 nA after trim) into the same
node. The loop is a first-order delta-sigma modulator, and the logic accumulates phi (2d - 1) over
M = 128 N cycles, which is N stimulus periods:

    count / M = (2 / pi) Re{I} / I_FS  (mode real),    (2 / pi) Im{I} / I_FS  (mode imaginary)

Current into in is positive. A constant offset of the DAC or of the comparator and a DC input current
are multiplied by phi and cancel over whole periods. An rsil beta-multiplier reference biases the blocks
and makes vcm.

::

    in ──┬── integrator (swap by phi, parking capacitor, ota) ── vout ── comparator ── d ── logic ── count
         └── dac (±I_FS, trim[4:0], start-up boost in init) ◄───────────────────────────────── d
    reference (rsil, start-up, power-down) ── iota, idac, vcm

Ports
-----

============ ====== =================================================================================
Port         Dir    Description
============ ====== =================================================================================
vdd, vss     supply 1.08 to 1.32 V
in           analog sensor working electrode, held at vcm while enabled, high impedance in power-down
vcm          analog input bias level (0.536 V at typical), return of the stimulus
clk          in     1.28 MHz, stopped low in sleep
rst_n        in     logic reset, asserted low
en           in     analog enable, low is power-down
start        in     arms one conversion
mode[1:0]    in     0 real, 1 imaginary, 2 dc with phi high, 3 dc with phi low
periods[2:0] in     N = 2^periods stimulus periods
trim[4:0]    in     full-scale trim code, static
sync         out    high during the cycle of stimulus phase 0
busy, done   out    conversion running, count valid until the next start
count[15:0]  out    signed count, two's complement, -M to +M
============ ====== =================================================================================

Timing
------

The phase counter p counts clk modulo 128 from the release of rst_n. Reset parks it at 127, so the
first rising edge after release makes p = 0 and raises sync. sync is the contract with the stimulus
generator: the stimulus must restart its period from sync after every clock restart and every release
of rst_n, so that its upward zero crossing falls on the rising edge at which p becomes 0.

To wake, en, clk and rst_n start together. The first 64 cycles are init, in which the reference and the
DAC start and the input is tied to vcm. start is sampled on a rising edge while busy is low. The window
then opens on the next edge with p = 0 and closes exactly M cycles later, when done rises and busy falls.
A start seen while busy is ignored, and so is a start on the edge where the window closes. Every window
therefore opens at p = 0 after a gap of at least one period, in which the integrating capacitor is
emptied, and a run of k conversions at N periods takes 128 + 128 (N + 1) k cycles from the wake. A
conversion started 100 us after enable (start in the first period) is the first one that the
specification's wake row covers.

phi is sgn(sin) (p below 64) in mode real and sgn(cos) (p below 32 or from 96) in mode imaginary. The
comparator strobes at edge k, d_k drives the DAC through cycle k, phi_k is applied to the swap switches
from edge k, and the logic samples d_k on the falling edge within cycle k. Asserting rst_n in a
conversion abandons it.

=============================================== ================= =============================================
Timing figure                                   Value             Run
=============================================== ================= =============================================
comparator, strobe to d, slow corner            1.95 ns           model bench block runs (schematic comparator)
logic samples d                                 falling edge      390 ns after the strobe
sync against the stimulus's zero crossing       0.004 deg         conv bench, typical, CI run of 65a51b2
=============================================== ================= =============================================

Electrical characteristics
--------------------------

Figures are from the CI run named in the README, at the three corners of the specification (tt: 1.2 V,
27 C; slow: ss, 1.08 V, 0 C, resistors and capacitors wcs; fast: ff, 1.32 V, 70 C, bcs). "Extracted"
means the integrator and the DAC as extracted from their layouts with the reference and the comparator as
schematics with estimated wire loads; "model" means the real-number model with parameters from block runs
at that corner. Every row holds after one trim at 27 C and 1.2 V.

Figures are from the CI run of 7ee96bd.

=============================================== ======= ============ ============ ============ ===============
Figure                                          Limit   tt           slow         fast         Source
=============================================== ======= ============ ============ ============ ===============
lumped cell, worst count error (% FS)           3       0.106        stopped      stopped      extracted
real count at phase 0, 30 nA, N = 2 (% FS)      3       0.005        stopped      stopped      extracted
imaginary count at phase 90 (% FS)              3       0.043        stopped      stopped      extracted
imaginary count at phase 0 (% FS)               2       0.000        stopped      stopped      extracted
first conversion after wake (% FS)              3       0.043        stopped      stopped      extracted
trimmed full scale against 40 nA (%)            3       0.30-1.48    1.99-3.17    1.09-2.60    extracted
trim reach, smaller side (%)                    25 min  26.09        26.15        25.93        extracted
largest trim step (%)                           2       1.865        1.890        1.809        extracted
active power, analog blocks (uW)                10      6.91                                   extracted
active power with the logic (uW)                10      9.67                                   extracted, flow
power-down current, clock stopped low (nA)      100                               68.0         schematic
integrator phase margin (deg)                   60 min  78.3         74.5         78.2         extracted
reference settled after enable (us)             50      25.4         28.5         23.2         schematic
phase sweep, worst magnitude error (% FS)       1.5     0.312        1.618        0.995        model
1 nA over 16 periods, amplitude error (nA)      0.1     0.106        0.106        0.111        model
model against transistors, code 16 (% FS)       1       0            0            stopped      model, extr.
=============================================== ======= ============ ============ ============ ===============

In that CI run the whole-circuit conversions at fast stopped with time step too small (the agree bench's
at 447.07 us, conv's resistor deck 5.5 us after its wake), and at slow conv's capacitor deck stopped in
its second conversion at 234.57 us, so the count rows have figures at tt only (signoff/pending). The CI
run of a821646, on a DAC without the rings of substrate ties around its nmos stacks, read them at slow
within 1.587% FS. The trimmed full scale has figures for five samples at tt and slow and four at fast.
The trimmed full scale at slow and fast carries the DAC chain's drift over temperature and supply, and
the model at slow shows it: it finds the full scale about 2.8% lower at 0 C and 1.08 V
than at the trim condition.

The logic's power is the flow's estimate for the routed logic at the typical library (flow bench, at
1.28 MHz with the activity of a running conversion). It is added to the analog power from the conv bench,
and the sum is the goal active_power_with_logic_uw.

Rated input and overload
------------------------

The rated input is an AC peak plus any DC of at most 35 nA in all, below the trimmed full scale. Inside
that range the integrator output stays within about 50 mV of vcm (make study, slow corner). Above I_FS
the loop overloads: the input then exceeds the DAC for part of each period, vout swings by hundreds of
millivolts and the count reads low, and near 63 nA peak the loop runs away. Capacitive cells under about
5 pF at in reduce the phase margin inside the window (doc/failures.rst) and are outside the rated range.

Trim
----

The full scale follows the law I_FS = I_u (42 + code), which reaches 27.6% below and 25.9% above its
value at code 16 in steps of 1.72% of it. trim/riclock_trim.py is the production trim. It applies a known
30 nA peak, 10 kHz current at phase 0 through a 10 Mohm precision resistor at 27 C and 1.2 V, converts in
mode real with N = 1 at code 16, computes the code from the law, reads it again with N = 8, and takes
the code that the law gives from that reading. A die that the N = 8 reading moves by two codes or more
is read again at its new code (at most three readings at N = 8). doc/trim.rst gives the procedure and
its budget.

A tester supplies its counts as a text file, one reading a line:

::

    # code N count
    16 1 62
    14 8 488

``python3 trim/riclock_trim.py file --counts FILE`` then prints each reading and the chosen code
(``code = 14``). A count missing for a code that the procedure asks for, or a line that is not three
integers, stops the trim with exit status 1.

Power-down
----------

With en low the reference, the OTA and the DAC are off, the comparator's output latch is cleared (d = 0,
dn = 1), in is high impedance and both capacitors are shorted. The clock is stopped low and rst_n held
low. With the clock stopped high the comparator keeps its last decision, so d can stay high and the
DAC's switch from in can stay closed. The sleep bench reads the supply current from a transient with the
clock stopped low.

Area
----

=================================== ============ ===============================================
Block                               Area (um2)   Source
=================================== ============ ===============================================
integrator with OTA                 15,722       drawn, signoff/integrator.toml
dac                                 41,032       drawn, signoff/dac.toml
logic (core of the routed block)    11,482       flow bench, 319 cells
reference, comparator               not drawn
=================================== ============ ===============================================

Model
-----

model/riclock_model.sv is a real-number model of the analog blocks, run in Icarus around the unchanged
logic (model/riclock_run.sv wakes it and runs a plan of conversions). It keeps the charge Q of one plate
of the integrating capacitor. In the window dQ/dt = s (i_in + i_dac), with s = +1 while phi is high and
-1 while it is low, and vout = v_in - s Q / C. The virtual ground is off vcm by the OTA's offset, by
vout over its gain A0 and by s i_total / (C w_u) for its finite speed, and the sensor's Norton
conductance turns that error into lost current. The comparator sets d = 1 when vout - vcm lies below its
threshold (kickback included, with hysteresis about it), and d reaches the DAC after the strobe delay.
The DAC currents follow the trim code linearly between the measured codes 0, 16 and 31. Each swap adds
its measured charge to Q, and each cycle adds a seeded random charge from the current noise density.
That noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices
are silent in transient.

The model bench (benches/model.tcl) takes every parameter from short block runs at its corner
(benches/blocks.tcl): the reference, integrator and comparator under test currents into in, the OTA's
ac gain in place, the reference and DAC at codes 0, 16 and 31, and .noise of the DAC. The same runs at
27 C and 1.2 V on the corner's process give the die at the tester's conditions, on which the model is
trimmed before its rows are read.

The parameters below are the model bench's at each corner (``signoff sim`` of the model bench on the
tree that added it, extracted integrator and DAC). The columns at 27 C and 1.2 V are the same die at the
tester's conditions.

============================== ===================== ===================== ===================== ===================== =====================
Parameter                      tt                    slow                  slow, 27 C 1.2 V      fast                  fast, 27 C 1.2 V     
============================== ===================== ===================== ===================== ===================== =====================
vcm (V)                        0.5357                0.5678                0.5701                0.5101                0.5039               
integrating capacitance (pF)   4.048                 4.448                 4.448                 3.648                 3.648                
OTA offset (mV)                -0.316                -0.520                -0.422                -0.132                -0.213               
OTA gain in place              612                   558                   601                   634                   634                  
OTA unity-gain frequency (MHz) 11.90                 10.32                 9.62                  12.81                 14.85                
comparator threshold (mV)      6.29                  9.13                  7.19                  5.68                  6.15                 
comparator hysteresis (mV)     -0.76                 -0.37                 -0.57                 -0.90                 -0.78                
strobe to d (ns)               1.02                  1.95                  1.41                  0.68                  0.75                 
charge at phi rising (fC)      0.60                  0.43                  0.72                  1.49                  0.69                 
charge at phi falling (fC)     5.51                  4.27                  4.98                  8.23                  6.32                 
source at codes 0, 16, 31 (nA) 29.76 / 41.17 / 51.84 24.92 / 34.47 / 43.36 25.67 / 35.50 / 44.59 35.30 / 48.61 / 61.16 34.74 / 48.18 / 60.80
sink at codes 0, 16, 31 (nA)   30.06 / 41.61 / 52.48 25.21 / 34.91 / 44.04 25.93 / 35.87 / 45.22 35.58 / 49.06 / 61.80 35.10 / 48.75 / 61.60
current noise (1e-26 A2/Hz)    5.27                  4.43                  4.44                  6.07                  6.39                 
============================== ===================== ===================== ===================== ===================== =====================

The threshold includes the comparator's kickback as the integrator's own output sees it. The flip levels
are read to one step of the test ramp (about 0.59 mV), so the hysteresis of under 1 mV is within that
resolution and not a property of the comparator.

The long records of ``make records`` (model, N = 8, on the tree that added them):

=============================================== ============ ============ ============
Record                                          tt           slow         fast
=============================================== ============ ============ ============
trim code of the model's die                    14           23           6
count against 1 to 35 nA, worst error (% FS)    0.166        1.522        0.481
phase every 5 degrees, worst magnitude (% FS)   0.416        1.622        1.066
200 trims, codes chosen                         11 to 17     19 to 27     3 to 9
200 trims, full scale mean (%)                  0.197        -2.750       1.397
200 trims, full scale sigma (%)                 0.553        0.469        0.637
200 trims, worst full scale (%)                 1.154        -3.572       2.441
=============================================== ============ ============ ============

Each of the 200 draws scales every DAC current by a normal factor of 1.83% sigma (the untrimmed full
scale's sigma over 30 samples of ``make mismatch``) and shifts the comparator threshold by 3 mV sigma
(the comparator pair's sizing), the same at the tester's conditions and at the corner. The die is trimmed
on the model at 27 C and 1.2 V and its full scale is then read at the corner from the model's DAC law.
At slow the mean lies 2.75% low, the drift of the design review's finding 23, and the worst draw lies
3.57% low, beyond the 3% of fullscale_trimmed. The linearity and sweep records at slow carry the same
drift.

Curves
------

.. image:: count_phase.png

Real and imaginary counts against the stimulus phase at 30 nA, N = 8, after the model's trim at each
corner (make records, model), drawn by ``tclsh doc/plots.tcl sweep`` from the records' logs.

.. image:: fullscale_code.png

Full-scale current against trim code at the three corners, untrimmed and without mismatch (dac bench,
extracted DAC, corner's own supply and temperature, CI run of the tree that added the datasheet), drawn
by ``tclsh doc/plots.tcl dac`` from that run's logs. Code 16 reads 41.39, 34.69 and 48.84 nA.

.. image:: integrator_layout.png

.. image:: dac_layout.png

The integrator with its OTA and the DAC as drawn in Magic from the kit's device generators.
