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

Figures are from `signoff sim` runs of single benches on the circuits of cd51101 (or the commit
named), with the integrator and the DAC extracted from their layouts and the reference and the
comparator as schematics with estimated wire loads. The CI run of `.ci/run` on a clean clone of
6c11887 had not finished when this was written: signoff/dac.toml and signoff/integrator.toml passed
in it, and the figures of the whole-circuit configuration are not yet in. signoff/pending lists every
row that is not met, with its reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| reference_startup (us) | 50 | 25.1 | 28.5 | 23.2 | met |
| DAC settled within 0.5% after enable (us, startup bench) | 50 | | 50.1 | 30.4 | printed |
| integrator_pm (deg) | 60 | 75.7 | 75.0 | 72.8 | met |
| virtual_ground_speed (pF MHz) | 40 | 52.3 | 62.5 | 41.7 | met |
| sleep_current (nA), judged at fast | 100 | | | 67.8 | met |
| trim_range (%) | 25 | 26.1 | 26.2 | 25.9 | met |
| trim_step (%, worst of 5 samples) | 2 | 1.83 | 1.95 | 1.80 | met |
| trim_monotonic (%, least of 5 samples) | 0 | 1.57 | 1.59 | 1.53 | met |
| function_tt, count and wake rows, active_power | | | | | see below |
| fullscale_trimmed (%, 5 samples) | 3 | | | | pending |

The DAC rows at tt and fast were run on the drawn DAC as merged in 8b1c833, and at slow on cd51101.
The startup bench ran on cd51101 at slow, and before the DAC's layout (schematic DAC) at tt and fast.

The whole circuit converted at typical in the CI run of 65a51b2 (schematic, before the layouts), with
function_tt 0.106% FS, count_real_phase0 0.776%, count_imag_phase90 0.738%, imag_at_phase0 0%, wake
0.776% and active_power 6.28 uW. With the extracted blocks, in the CI run of 6c11887, the three conv
decks at typical ran to the end after a trim to code 14 and counted 122, 2 and 122 (resistor), 122, 2 and
124 (capacitor) and 102 and 78 (lumped cell), but the bench printed no rows, because its probe of the
DAC current named schematic devices; the probe is now removed (doc/failures.rst). In the CI run of 6c11887 one of the five trims at typical and the trim inside conv
at the fast corner stopped with time step too small, both within 2 ns of a rising clock edge, where
the clock buffer switches. The trim at the slow corner chose code 23 and 24 (two samples) and at
typical code 15 (one sample), as the reference spread of doc/trim.rst predicts.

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
from 0.65 s a cycle, against 3.

With the extracted integrator and DAC a trim at typical took 27,739 points in 363 s for its first
267 cycles, 104 points and 1.36 s a cycle, with eight simulations side by side in the CI run of
6c11887, about twice the schematic's cost. The command benches' minutes (conv 150, trim 120, study 60)
allow for that. The dac bench steps its 32 codes in one transient of 5.3 ms, about 5 CPU minutes a
run with the extracted DAC.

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
    make crossings  # each block's shortest bench at the crossings, results in doc/corners.rst
    make mismatch   # 50 dac samples and 10 trims at typical, results in doc/corners.rst

`make demo` prints the two counts, the conductance and susceptance they give and the cell's own. At
typical (schematic, before the layouts) it read 104 and 78 against 102.3 and 75.9 expected at 40 nA, so 2.553 and 1.914 uS against the
cell's 2.510 and 1.864 uS. Code 16 is untrimmed there (about 39.4 nA), which accounts for 1.5% of the
difference. The demo runs 818 cycles, about 9 minutes on a shared machine.

The sign-off tool `signoff` is required. Only a run that ends in SIGNOFF PASS is signed off.
