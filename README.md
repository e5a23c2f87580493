# riclock

riclock is a lock-in impedance-to-digital converter macro on IHP SG13G2 for one electrochemical sensor
site. A plate-swapped cap_cmim integrator around a two-stage Miller OTA multiplies the sensor current by
the commutation phase and integrates it inside a first-order delta-sigma loop. A clocked latch
comparator and a trimmed 1-bit current DAC close the loop. An rsil beta-multiplier reference biases the
blocks. SystemVerilog logic generates the phases and counts the real and imaginary parts of the
admittance at 10 kHz as signed counts.

    in ──┬── integrator (swap by phi, parking capacitor, ota) ── vout ── comparator ── d ── logic ── count
         └── dac (±I_FS, trim[4:0], start-up boost in init) ◄───────────────────────────────── d
    reference (rsil, start-up, power-down) ── iota, idac, vcm

## Results

All figures are from schematic simulation (junction areas and estimated wire loads, no extraction) in
the CI run of `.ci/run` on a clean clone of the commit that put in the clock corners, unless a row
names a `signoff sim` bench run. They predate the integrator's layout. signoff/pending lists every row that is not met,
with its reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| reference_startup (us) | 50 | 20.1 | 26.1 | 16.0 | met |
| DAC settled within 0.5% after enable (us, startup bench) | 50 | 15.1 | 20.8 | 27.0 | printed |
| integrator_pm (deg) | 60 | 74.7 | 73.2 | 72.8 | met |
| virtual_ground_speed (pF MHz) | 40 | 54.3 | 64.8 | 43.3 | met |
| sleep_current (nA), judged at fast | 100 | | | 74.4 | met |
| trim_range (%) | 25 | 26.1 | no figure | 27.2 | pending |
| trim_step (%, worst of 5 samples) | 2 | 1.89 | no figure | 1.95 | pending |
| trim_monotonic (%, least of 5 samples) | 0 | 1.58 | no figure | 1.65 | pending |
| function_tt, lumped cell (% FS) | 3 | 0.106 | | | met |
| function, lumped cell (% FS) | 3 | 0.106 | stopped | stopped | pending |
| count_real_phase0 (% FS) | 3 | 0.776 | stopped | -4.7 | pending |
| count_imag_phase90 (% FS) | 3 | 0.738 | stopped | stopped | pending |
| imag_at_phase0 (% FS) | 2 | 0 | stopped | 0 | pending |
| wake (% FS) | 3 | 0.776 | stopped | -4.7 | pending |
| active_power (uW) | 10 | 6.28 | | | met |
| fullscale_trimmed (%, 5 samples) | 3 | 0.44 to 1.57 | 3.64 to 8.43, 2 stopped | 9.57 to 17.19, 1 stopped | pending |

At typical the conv bench trimmed the die to code 17 and then converted the three cells, each from a
wake after 37.3 us of sleep. The resistive cell read 120, 0 and 120 (real, imaginary, real, against
122.0 and 0 expected at 40 nA), the capacitive cell 124, 0 and 124 (imaginary, real, imaginary, against
122.1 and 0.4), and the lumped cell 102 and 76 against 102.3 and 75.9. sync fell 0.004 degrees from the
stimulus's zero crossing, and the DAC current where the first window opens was 40.12 nA, within 0.003%
of its final value. The largest excursion of vout from vcm was 71 mV. The capacitive cell, charged to
0.3 V in sleep, stood at 0.26 V at the first time point, and its first count after the wake read the
same as the later two.

The slow and fast corners are not closed. One conv deck at each stopped with time step too small, as
did three of the ten trim sessions there. The trim at 27 C leaves the full scale about 10% high at the
fast corner's 70 C and up to 8% low at the slow corner's 0 C, where one sample needed the top code. The
untrimmed spread of the reference and its rise at the hot fast corner are the next work.

## Simulation cost

The budget is counted in whole-circuit clock cycles of 781.25 ns on one thread. The conversion decks use
gear integration with reltol 1e-3 and xtrtol 7, which gave the same counts as gear with the default
truncation tolerance at half the time points. An earlier comparison on one N = 1 reading at code 16
(261 cycles, typical, run alone on this 8-core machine, before the clock source below) is kept for
reference.

| Settings | Points a cycle | Seconds a cycle | Count |
|---|---|---|---|
| gear, reltol 1e-3 | 161 | 1.05 | 62 |
| gear, reltol 1e-3, xtrtol 7 (used) | 80 | 0.62 | 62 |
| trap, reltol 1e-3, xtrtol 7 | 54 | 0.43 | 58, rejected |

The clock source now has corners along its rising edge, so that the time step stays short while the
comparator decides (doc/failures.rst). That costs time points. These whole runs at typical were made with it,
each sharing the machine with seven to nine other simulations, so their seconds are upper bounds.

| Run | Cycles | Points a cycle | Seconds a cycle |
|---|---|---|---|
| trim session, 3 of 5 samples (two readings) | 1,409 | 104 to 106 | 0.64 |
| trim session, 2 of 5 samples (three readings) | 2,561 | 101 to 102 | 0.68 |
| demo, lumped cell, two conversions | 818 | 98 | 0.62 |
| conv, one deck of three conversions | 1,202 | 97 to 101 | 0.67 to 0.71 |

Run alone on the machine, the start of one trim session with the final clock (wake, init and the
N = 1 reading at code 16, 256 cycles, the second mismatch sample at typical) took 26,773 points in
143 s, 105 points and 0.56 s a cycle.

With a corner at half swing alone, 27 to 29 points fell within 20 ns of each clock edge and about 25 in
the rest of the cycle. ngspice's KLU solver saved nothing on that deck (152 s against 154 s for 258
cycles), so the time goes into the PSP evaluations. Lengthening the delays of the logic bridges saved no
points, and the count bus reaches the analog side only while done is high. A cycle costs 0.56 s alone
and about 0.65 s on a shared machine, against the 0.25 s planned. The CI run above took 4,210 s
(ci_wall_s) on this 8-core machine against 30 minutes, most of it in the trims of 15 samples and the
conv runs at three corners. Run to the end, these come to about 40,000 cycles, estimated at 7 core-hours
from 0.65 s a cycle, against 3. The command benches' minutes (conv 90, trim 60, study 60) allow for a
shared machine and the slower corners.

## Layout

The integrator and the DAC are drawn in Magic from the kit's device generators, one Tcl script each
(`make layout` writes build/layout/integrator.gds and build/layout/dac.gds). signoff/integrator.toml
and signoff/dac.toml sign each block off alone on its extracted netlist, and signoff/riclock.toml
simulates both extracted netlists in every whole-circuit bench. The reference and the comparator are
not drawn and keep their estimated wire loads.

The integrator's transistors sit in one row under a channel of metal3 tracks, and the three cap_cmim
and the nulling resistor sit above the channel. The OTA input pair is interdigitated as ABBAABBA, so
both halves share one centroid along the row. The four plate-swap switches are mirrored about the axis
of the integrating capacitor, and the parking capacitor is placed beside it. Magic writes no EXTBlock
around the rppd bars, so layout/extblock.py adds it to the GDS.

![integrator layout](doc/integrator_layout.png)

The DAC's trimmed master mirror is an array of 5 columns by 27 rows of 1 um by 25 um units with a
dummy at each end of every column. Every element is placed in pairs about the array's centre, so all
element centroids coincide, and bit 0 is the centre unit. The DAC pair (the sink and feed mirrors
with their diode) is a common-centroid column of 0.5 um by 40 um units, dummy, ABCCBA ABCCBA, dummy,
and the source mirror is drawn the same way. Magic writes neither EXTBlock nor nSD on the rhigh bars,
so layout/rhigh_marks.py adds them.

![dac layout](doc/dac_layout.png)

| Block | DRC errors | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| integrator with OTA | 0 | 97 devices, 11 ports match | 15,264 | 684 |
| dac | 0 | match | 41,032 | 4,172 |

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| drawn_integrator_pm (deg) | 60 | 75.7 | 75.0 | 72.8 | met |
| drawn_dac_step (%, worst of 5 samples, judged at tt) | 2 | 1.91 | | | met |

These figures are from `signoff run` on each block's configuration in the CI run of cd51101, extracted. The DAC is larger than
the plan's 0.03 mm2 for all analog blocks, because every net has its own track in every channel and
every device its own guard ring.

## Use

    make check    # logic test, trim and measurement tests
    make layout   # the GDS of the integrator and the dac, which the configurations read
    make picture  # doc/integrator_layout.png and doc/dac_layout.png from those GDS
    make demo     # the lumped cell at typical on transistors, code 16, counts and admittance
    make study    # virtual ground and overload studies at the slow corner, after a trim

`make demo` prints the two counts, the conductance and susceptance they give and the cell's own. At
typical it read 104 and 78 against 102.3 and 75.9 expected at 40 nA, so 2.553 and 1.914 uS against the
cell's 2.510 and 1.864 uS. Code 16 is untrimmed there (about 39.4 nA), which accounts for 1.5% of the
difference. The demo runs 818 cycles, about 9 minutes on a shared machine.

The sign-off tool `signoff` is required. Only a run that ends in SIGNOFF PASS is signed off.
