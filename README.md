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

Figures are from the CI run of `.ci/run` on a clean clone of 4176c0f (4,828 s, exit 0), with the
integrator and the DAC extracted from their layouts (parallel fingers merged, layout/merge.tcl) and
the reference and the comparator as schematics with estimated wire loads. signoff's table labels
them "on the schematic" because two of the four blocks are not drawn. In that run
signoff/dac.toml and signoff/integrator.toml ended in SIGNOFF PASS and signoff/riclock.toml in
SIGNOFF OPEN: every failed row is on signoff/pending, which lists every row that is not met with
its reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_tt, lumped cell (% FS) | 3 | 0.805 | | | met |
| count_real_phase0 (% FS) | 3 | 0.005 | no figure | no figure | pending |
| count_imag_phase90 (% FS) | 3 | 0.738 | no figure | no figure | pending |
| imag_at_phase0 (% FS) | 2 | 0.781 | no figure | no figure | pending |
| wake (% FS) | 3 | 0.043 | no figure | no figure | pending |
| function (% FS) | 3 | 0.805 | no figure | no figure | pending |
| fullscale_trimmed (%, 5 samples) | 3 | 0.03 to 1.29 | 2.42 to 2.99 (4) | 0.40 to 1.96 (4) | pending |
| active_power (uW) | 10 | 6.18 | | | met |
| sleep_current (nA), judged at fast | 100 | | | 67.8 | met |
| trim_range (%) | 25 | 26.09 | 26.15 | 25.93 | met |
| trim_step (%, worst of 5 samples) | 2 | 1.857 | 1.871 | 1.801 | met |
| trim_monotonic (%, least of 5 samples) | 0 | 1.461 | 1.446 | 1.445 | met |
| integrator_pm (deg) | 60 | 75.7 | 75.0 | 72.8 | met |
| virtual_ground_speed (pF MHz) | 40 | 52.3 | 62.5 | 41.7 | met |
| reference_startup (us) | 50 | 25.4 | 28.5 | 23.2 | met |
| DAC settled within 0.5% after enable (us, startup bench) | 50 (plan) | 50.08 | 50.08 | 50.08 | printed |

### Model, logic and flow

The model, agree, logic and flow benches are new since that CI run. Their figures below come from
`signoff sim` of each bench on the tree of this change, before its CI run (model: make records and
the model bench at each corner), and the agree figures from the CI run of dc8865f. The model's figures are labelled "model", the agree
bench compares the model with the whole circuit on the extracted integrator and DAC, and the logic's
figures are from RTL simulation in Icarus and from the stock OpenROAD flow.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| model_sweep (% FS, N = 4 after the model's trim) | 1.5 | 0.631 | 1.771 | 1.262 | model | pending at slow |
| small_signal (nA, 1 nA over 16 periods, stretch) | 0.1 | 0.111 | 0.111 | 0.120 | model | printed |
| model_agreement (% FS, code 16, N = 4) | 1 | 0 (236 and 236) | 0 (280 and 280) | stopped | model against extracted | pending at fast |
| logic_bench (failures of 183,314 checks) | 0 | 0 | | | RTL | met |
| logic_reset (unknown output bits of 2,242 checks) | 0 | 0 | | | RTL | met |
| flow_routed (violations) | 0 | 0 | | | flow | met |
| flow_setup (ns, worst of slow and fast, 5% derate) | 0 | 155.1 | | | flow | met |
| flow_hold (ns, worst of slow and fast, 5% derate) | 0 | 0.196 | | | flow | met |
| logic_power (uW, stretch) | 4 | 2.77 | | | flow | met |
| active_power_with_logic_uw (goal, uW) | 10 | 8.9 | | | conv and flow | met |

At the slow corner the model, trimmed at 27 C and 1.2 V, finds the full scale 2.8% lower at 0 C and
1.08 V, the drift of the design review's finding 23, so its counts read up to 1.8% of full scale high.
The routed logic takes 2.77 uW with its count and control registers on gated clocks, against 4.65 uW
without the gates and the plan's 1.4 uW (doc/failures.rst, Logic power). doc/datasheet.rst is the datasheet, with the model, its parameters and the long records
of `make records`.

At slow and fast the conv bench gave no figure: the resistor deck at slow stopped with time step too
small at 704.1 us (at 595.5 us in the CI run of d8c6bfb, whose deck converted real, imaginary, real)
and the trim inside conv at fast at 313.1 us. In the trim bench slow sample 1
stopped at 423.3 us and fast sample 1 at 1,050.6 us, so two of the 15 samples have no trimmed
figure. Each stop came about 1.7 ns after a rising clock edge, in a comparator decision near
metastability; doc/failures.rst gives the trace and the three attempts. The trim chose codes 12 to
16 at typical, 20 to 25 at slow and 5 to 8 at fast, as the reference spread of doc/trim.rst predicts.
At typical the conv decks counted 122, 122 and 2 (resistor, real, real, imaginary, against 122.0,
122.0 and 0), 122 and 124 (capacitor, imaginary twice, against 122.1) and 102 and 78 (lumped cell,
against 102.3 and 75.9), the same counts as the decks of d8c6bfb in their other order,
after a trim to code 14.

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
and about 0.65 s on a shared machine, against the 0.25 s planned. The CI run of 65a51b2 (schematic) took 4,210 s
(ci_wall_s) on this 8-core machine against 30 minutes, most of it in the trims of 15 samples and the
conv runs at three corners. Run to the end, these come to about 40,000 cycles, estimated at 7 core-hours
from 0.65 s a cycle, against 3.

With the integrator and DAC as Magic extracts them, one device per finger, a trim at typical took
27,739 points in 363 s for its first 267 cycles, 104 points and 1.36 s a cycle, with eight
simulations side by side in the CI run of 6c11887, about twice the schematic's cost. `make extract`
now writes each group of parallel fingers as one device (layout/merge.tcl, doc/failures.rst): the
integrator's 167 transistors become 80 and the DAC's 281 become 116. On the circuits of d8c6bfb,
run alone, the first 51 cycles of a trim at typical (second mismatch sample) took 38.2 s on the
merged netlists against 70.9 s on Magic's, at about 95 points a cycle, and the loop bench read the
same figures on both to five digits. In the CI run of d8c6bfb, with about ten simulations side by
side, the trims of 2,561 cycles took 3,730 to 5,205 s of transient each (1.5 to 2.0 s and 101 to 107
points a cycle), and the conv decks at typical 2,334 s for the resistor's 1,202 cycles, 2,277 s for
the capacitor's 1,202 and 1,608 s for the lumped cell's 818 (97 to 101 points and 1.9 to 2.0 s a
cycle). Sharing the machine so costs about twice the time of a run alone, and the whole run took
10,588 s against 30 minutes. The command benches' minutes (conv 150, trim 120, study 60) allow for
that. Since that run the capacitor deck of conv converts twice (imaginary, imaginary; 818 cycles) and
the resistor deck real, real, imaginary, so each steady row takes the second conversion after
enable; the dac bench paces only the first 60 us of its wake, which read the same trim figures at the
three corners to 0.001% (signoff sim on the dac bench, 18 runs, on the tree of 4176c0f); and .ci/run
starts the three configurations side by side. The CI run of 4176c0f took 4,828 s (ci_wall_s) on
this machine, with these whole-circuit runs, each sharing the machine with seven to nine others:

| Run (CI of 4176c0f, extracted integrator and dac) | Cycles | Points a cycle | Seconds a cycle |
|---|---|---|---|
| trim session, two readings (tt and fast sample 5, conv at slow) | 1,409 | 104 to 109 | 0.76 to 0.83 |
| trim session, three readings (the other 11 that ran to the end, conv at tt) | 2,561 | 96 to 107 | 0.66 to 0.87 |
| conv at tt, resistor deck (three conversions) | 1,202 | 100 | 0.76 |
| conv at tt, capacitor and lumped decks (two conversions) | 818 | 95 to 97 | 0.78 to 0.79 |

That is still far outside the plan's budget (about 43,000 cycles at 0.25 s a cycle; this run holds
about 45,000 at 0.66 to 0.87 s) and the 30 minutes of the specification, and the machine that judges
landings runs the same checks about twice as long: doc/failures.rst (CI past its time limit) gives
the settings and the trim that were tried, and signoff/pending lists ci_time. The dac bench steps its 32 codes in one transient of 5.3 ms, about 5 CPU minutes a
run with the merged extracted DAC (25.6 CPU minutes for its 5 samples at typical, signoff sim on
08aecd0).

The agree bench adds one whole-circuit conversion a corner: wake, init and N = 4 at code 16, 642
cycles. At typical (signoff sim on the tree that added it, with two model benches running beside it)
it took 67,239 points in 578 s, 105 points and 0.90 s a cycle. The model bench's block runs take 180 to
230 CPU seconds a condition, two conditions at slow and fast and one at typical, and its Icarus runs
(the model's trim, 37 phases and the small signal) about 20 s. The logic bench takes 15 s and the flow
bench about 240 s on two cores.

## Layout

The integrator and the DAC are drawn in Magic from the kit's device generators, one Tcl script each
(`make layout` writes build/layout/integrator.gds and build/layout/dac.gds). signoff/integrator.toml
and signoff/dac.toml sign each block off alone on its extracted netlist, and signoff/riclock.toml
simulates both extracted netlists, with their parallel fingers merged, in every whole-circuit bench. The reference and the comparator are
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

These figures are from `signoff run` on each block's configuration in the CI runs of d8c6bfb and 4176c0f (the same figures), on Magic's
extraction (fingers not merged); both ended in SIGNOFF PASS. The DAC is larger than
the plan's 0.03 mm2 for all analog blocks, because every net has its own track in every channel and
every device its own guard ring.

## Use

    make check    # logic test, trim and measurement tests
    make layout   # the GDS of the integrator and the dac, which the configurations read
    make extract  # their extracted netlists, fingers merged, which the whole-circuit benches simulate
    make picture  # doc/integrator_layout.png and doc/dac_layout.png from those GDS
    make demo     # the lumped cell at typical on transistors, code 16, counts and admittance
    make study    # virtual ground and overload studies at the slow corner, after a trim
    make crossings  # each block's shortest bench at the crossings, results in doc/corners.rst
    make mismatch   # 50 dac samples and 10 trims at typical, results in doc/corners.rst
    make model      # the logic and the real-number model in Icarus, build/model/riclock_run.vvp
    make records    # the model's long records at the three corners (linearity, phase sweep, 200 trims)

`make demo` prints the two counts, the conductance and susceptance they give and the cell's own. At
typical (schematic, before the layouts) it read 104 and 78 against 102.3 and 75.9 expected at 40 nA, so 2.553 and 1.914 uS against the
cell's 2.510 and 1.864 uS. Code 16 is untrimmed there (about 39.4 nA), which accounts for 1.5% of the
difference. The demo runs 818 cycles, about 9 minutes on a shared machine.

The sign-off tool `signoff` is required. Only a run that ends in SIGNOFF PASS is signed off.
