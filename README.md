# riclock

riclock is a lock-in impedance-to-digital converter macro on IHP SG13G2 for one electrochemical sensor
site of a point-of-care biosensor chip. It reads the real and imaginary parts of the sensor's admittance
at 10 kHz as signed counts. A plate-swapped cap_cmim integrator around a two-stage Miller OTA multiplies
the sensor current by the commutation phase and integrates it inside a first-order delta-sigma loop. A
clocked latch comparator and a trimmed 1-bit current DAC close the loop, an rsil beta-multiplier
reference biases the blocks, and SystemVerilog logic generates the phases and the count. Sites are read
in turn and sleep between reads. doc/datasheet.rst is the datasheet.

    in ──┬── integrator (swap by phi, parking capacitor, ota) ── vout ── comparator ── d ── logic ── count
         └── dac (±I_FS, trim[4:0], start-up boost in init) ◄───────────────────────────────── d
    reference (rsil, start-up, power-down) ── iota, idac, vcm

## Results

Every row of the specification, from the last CI run of `.ci/run` on a clean clone (see the note
below the table). "Extracted" means the integrator and the DAC extracted from their layouts (parallel
fingers merged by layout/merge.tcl) with the reference and the comparator as schematics with estimated
wire loads; signoff labels such figures "on the schematic" because two of the four blocks are not
drawn. "Model" means the real-number model with parameters from block runs at that corner, "RTL" the
logic in Icarus and "flow" the stock OpenROAD flow. Every row that is not met is listed with its reason
in signoff/pending, which CI prints.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, lumped cell (% FS) | 3 | 0.106 | | | extracted | met |
| function, lumped cell (% FS) | 3 | 0.106 | stopped | stopped | extracted | pending at slow and fast |
| count_real_phase0 (% FS) | 3 | 0.005 | stopped | stopped | extracted | pending at slow and fast |
| count_imag_phase90 (% FS) | 3 | 0.043 | stopped | stopped | extracted | pending at slow and fast |
| imag_at_phase0 (% FS) | 2 | 0.000 | stopped | stopped | extracted | pending at slow and fast |
| wake (% FS) | 3 | 0.043 | stopped | stopped | extracted | pending at slow and fast |
| fullscale_trimmed (%, 5 samples) | 3 | 0.30 to 1.48 | 1.99 to 3.17 | 1.09 to 2.60 (4) | extracted | pending |
| active_power (uW) | 10 | 6.91 | | | extracted | met |
| sleep_current (nA, clock stopped low), judged at fast | 100 | | | 68.0 | schematic | met |
| trim_range (%) | 25 min | 26.09 | 26.15 | 25.93 | extracted | met |
| trim_step (%, worst of 5 samples) | 2 | 1.865 | 1.890 | 1.809 | extracted | met |
| trim_monotonic (%, least of 5 samples) | 0 min | 1.548 | 1.545 | 1.484 | extracted | met |
| integrator_pm (deg) | 60 min | 78.3 | 74.5 | 78.2 | extracted | met |
| virtual_ground_speed (pF MHz) | 40 min | 57.1 | 69.8 | 42.8 | extracted | met |
| comparator_threshold (mV) | -1 to 1 | 0.015 | 0.017 | -0.033 | extracted | met |
| comparator_delay (ns) | 60 | 1.3 | 2.8 | 0.8 | extracted | met |
| reference_startup (us) | 50 | 25.4 | 28.5 | 23.2 | schematic | met |
| model_sweep (% FS) | 1.5 | 0.312 | 1.618 | 0.995 | model | pending at slow |
| model_agreement (% FS, code 16, N = 4) | 1 | 0 | 0 | stopped | model, extracted | pending at fast |
| small_signal (nA, stretch) | 0.1 | 0.106 | 0.106 | 0.111 | model | missed, stretch |
| logic_bench (failures of 183,314 checks) | 0 | 0 | | | RTL | met |
| logic_reset (unknown outputs of 2,242 checks) | 0 | 0 | | | RTL | met |
| flow_routed (violations) | 0 | 0 | | | flow | met |
| flow_setup (ns, slow and fast, 5% derate) | 0 min | 155.1 | | | flow | met |
| flow_hold (ns, slow and fast, 5% derate) | 0 min | 0.196 | | | flow | met |
| logic_power (uW, stretch) | 4 | 2.77 | | | flow | met |
| active_power_with_logic_uw (goal, uW) | 10 | 9.67 | | | extracted, flow | met |
| drawn_integrator_pm (deg), signoff/integrator.toml | 60 min | 78.3 | 74.5 | 78.2 | extracted | met |
| drawn_dac_step (%, 5 samples at tt), signoff/dac.toml | 2 | 1.85 | | | extracted | met |

The figures are from the CI run of 7ee96bd on an 8-core machine (ci_wall_s 5,697 s, exit 0):
signoff/dac.toml and signoff/integrator.toml ended in SIGNOFF PASS and signoff/riclock.toml in SIGNOFF
OPEN, every failed row being on signoff/pending. The comparator takes both inputs through equal RC
networks, so its threshold lies within 0.04 mV of vcm, and the OTA's output stage runs at 2.5 uA to keep
the loop fast under that load. At slow and fast the conversions of conv stopped with time step too
small (at fast at the end of the DAC's start-up boost, spanned by one time step; at slow in the
capacitor deck's second conversion, whose log records no cause), so those count rows have figures at
typical only, and the agree bench at fast and one trim at fast stopped the same way. The CI run of
a821646, on a DAC without the rings of substrate ties around its nmos stacks, ran conv at slow to the
end (count rows 0.000 to 1.587% FS). The trimmed full scale at slow
and fast carries the DAC chain's drift over temperature and supply, which is not yet removed in the
design, and the model's sweep at slow reads high for the same reason. doc/failures.rst gives each
failure with its cause and the attempts made, and doc/cost.rst the simulation cost and the CI run times.

The trim bench prints each trim's N = 1 estimate of the unit current against its last N = 8 reading
(estimate_err_pct). Over the 14 trims of that CI run that ran to the end the estimate read 0.47% high on
average (-3.44 to +4.34%, 10 of 14 high), and 4 of the 14 took a third reading, which the trim takes only when the
N = 8 reading moves the code by two or more (doc/trim.rst).

## Use

Two commands do all the set-up on a fresh machine with the kit and the tools installed:

    make demo     # a conversion of the lumped cell at typical on transistors, about 10 minutes
    make check    # the logic, trim, measurement, model, flow and block tests, about 15 s

`make demo` lays out and extracts the integrator and the DAC, trims nothing (code 16, about 39.4 nA)
and converts the lumped cell (10 kohm, 1 Mohm and 22 pF) in mode real and mode imaginary. It read 100
and 74 against 102.3 and 75.9 expected at 40 nA, so 2.454 and 1.816 uS against the cell's 2.510 and
1.864 uS, in 610 s from a fresh clone (make demo on the tree of this change, extracted integrator and
DAC). The untrimmed code accounts for about 1.5% of the difference. `make check` sets up its own pytest
under build/venv on its first run.

Other targets:

    make layout     # the GDS of the integrator and the dac, Magic's output in build/layout/*.log
    make extract    # their extracted netlists, fingers merged, which the whole-circuit benches simulate
    make picture    # doc/integrator_layout.png and doc/dac_layout.png from those GDS
    make study      # virtual ground and overload studies at the slow corner, after a trim
    make crossings  # each block's shortest bench at the crossings, results in doc/corners.rst
    make mismatch   # 50 dac samples and 10 trims at typical, results in doc/corners.rst
    make model      # the logic and the real-number model in Icarus, build/model/riclock_run.vvp
    make records    # the model's long records at the three corners (linearity, phase sweep, 200 trims)

.ci/run runs `make check` and then `signoff run` on each configuration in signoff/. The sign-off tool
`signoff` is required. Its last line is the verdict, and only a run that ends in SIGNOFF PASS is signed
off.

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
and the source mirror is drawn the same way. Each column of long nmos units sits in a ring of
substrate ties, so that no part of its n+ diffusion lies over 20 um from a tie, as the kit's latch-up
rule LU.b requires. Magic writes neither EXTBlock nor nSD on the rhigh bars, so layout/rhigh_marks.py
adds them.

![dac layout](doc/dac_layout.png)

| Block | DRC errors | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| integrator with OTA | 0 | match | 15,722 | 690 |
| dac | 0 | match | 41,032 | 4,172 |

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| drawn_integrator_pm (deg) | 60 | 78.3 | 74.5 | 78.2 | met |
| drawn_dac_step (%, worst of 5 samples, judged at tt) | 2 | 1.85 | | | met |

These figures are from `signoff run` on each block's configuration in the CI run of 7ee96bd, on Magic's
extraction (fingers not merged); both ended in SIGNOFF PASS. The DAC is larger than
the plan's 0.03 mm2 for all analog blocks, because every net has its own track in every channel and
every device its own guard ring.
