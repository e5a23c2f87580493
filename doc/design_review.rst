Design review
=============

The plan was reviewed against the specification before design work, then again after the first
whole circuit ran, and a second reading of the plan added four cases. Each finding is listed with the
test or run that covers it. Figures are from simulation at the corner named, with the integrator
and the dac extracted from their layouts and the reference and the comparator as schematics, unless
a figure says schematic. A result marked open has not been run to completion yet and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - CI did not fit its time: every bench trimmed for itself, about 184 runs of 256 cycles.
     - fatal
     - Wake measured inside conv, one trim a sample in one ngspice session, budget counted in cycles.
     - Cost table in doc/cost.rst. Open: a cycle costs 0.64 to 0.71 s on a shared machine with
       schematics, and with the extracted integrator and dac, fingers merged, 0.75 s alone and 1.5 to
       2.0 s with about ten simulations side by side, against 0.25 s planned. The CI run of d8c6bfb
       took 10,588 s against 30 minutes.
   * - 2
     - Resetting the integrating capacitor made the OTA a follower of the 47.7 pF cell, near 18 degrees
       of phase margin.
     - fatal
     - Parking capacitor keeps the loop closed outside the window while the integrating capacitor is
       emptied.
     - loop bench, parking position with all four cells: worst margin 72.8 degrees (fast).
   * - 3
     - The in node was no virtual ground: 0.23 mV of 10 mV at 1 pF and 1 MHz, 0.7% of full scale.
     - serious
     - C times the OTA's unity-gain frequency of 40 pF MHz or more, trim current through 10 Mohm.
     - Row virtual_ground_speed: 52.3, 62.5 and 41.7 pF MHz (tt, slow, fast, CI run of d8c6bfb). make study at the slow
       corner, trim code 27, N = 2, read from its decks' logs because the run failed on the 45 nA deck
       (see 4): the resistive cell read 0.79% FS high at 10 mV and 0.66% at 100 mV
       across 3.33 Mohm, the capacitive cell 1.52% at both, so the virtual ground term is 0.13% and 0%
       of full scale, within one count (0.39%).
   * - 4
     - A 60 nA input overloaded the loop.
     - serious
     - Rated input 35 nA peak plus DC, overload stated in the datasheet.
     - make study at the slow corner: 35 nA peak plus 5 nA DC read 1.33% FS high with vout at most
       48.9 mV from vcm (70 mV budgeted). The 45 nA run stopped with time step too small at 247 us,
       inside its window, so the listed overload has no figure yet (open).
   * - 5
     - The trim law with b of 45 or 35 missed trim_range or trim_step.
     - serious
     - b = 42 with code 16 as mid code, segmented top bits.
     - dac bench, 5 samples a corner, now one transient after a wake: range 26.1%, 26.2% and 25.9%,
       worst step 1.86%, 1.87% and 1.80% (tt, slow, fast, CI run of d8c6bfb, merged extracted dac). make mismatch, 30
       samples at typical: worst step 1.93%, mean plus three sigma 1.96% (doc/corners.rst).
   * - 6
     - The trimmed full-scale budget did not close at the fast corner with an N = 4 confirmation.
     - serious
     - N = 8 confirmation, budget taken at the lowest code reached.
     - trim bench, CI run of d8c6bfb (extracted integrator and dac): 0.03% to 1.29% at typical on 5
       samples, 2.42% to 2.99% at slow and 0.40% to 1.96% at fast on 4 samples each (limit 3%); one
       sample at slow and one at fast stopped with time step too small. Budget and untrimmed spread
       in doc/trim.rst. Open.
   * - 7
     - A stopped clock or a reset slipped the stimulus phase.
     - serious
     - sync is the contract with the stimulus, which restarts from it.
     - Logic test (sync rises on the first edge after reset). Logic bench: rst_n asserted inside a
       window, a clock stop of 37.3 us and a sleep, each followed by a conversion whose sync lies on
       the sine's upward zero crossing within 0.01 ns and whose count is within 2 of the model's
       expected value. conv at typical, each run woken after 37.3 us of sleep: sync 0.004 degrees
       from the stimulus's zero crossing.
   * - 8
     - One wake gave only one of the two wake counts.
     - serious
     - Each conv run starts asleep and wakes, real first in the R run, imaginary first in the C run.
     - conv at typical, CI run of d8c6bfb: row wake 0.043% FS (resistor real first, 122 against
       122.0; capacitor imaginary first, 122 against 122.1).
   * - 9
     - The DAC was still starting 65 us after enable.
     - fatal
     - Active diode on the master gate during init, boost timer, start-up kicks for both cascode loops.
     - startup bench, dac_settle_us: 15.1, 20.8 and 27.0 us (tt, slow, fast, schematic). Drawn, the
       boost did not run at the slow corner (a race of the timer latch, now mended), and the dac
       settles 50 us after enable there and 50 to 55 us at the crossings (doc/corners.rst), at the
       plan's 50 us.
   * - 10
     - The whole-circuit transient stopped with time step too small.
     - fatal
     - Estimated wire loads on every node, bench drivers of our own in place of the kit buffers, and
       a clock source with corners along its rising edge, so that no time step spans the clock
       driver's switching or the comparator's decision (doc/failures.rst gives the traced cause).
     - CI run of d8c6bfb (extracted integrator and dac): the five trims and conv at typical ran to the
       end; conv at slow and fast and one trim at each of them stopped, about 1.7 ns after a rising
       edge in a comparator decision near metastability. xtrtol 2 in place of 7 ran two of the stopped
       sessions past their stops and is not yet in the decks. A pacing source and an abstol of 10 pA
       keep the dac and startup benches running (doc/failures.rst). Open.
   * - 11
     - The comparator's SR latch had no state in power-down, 4,988 nA at the slow corner.
     - serious
     - q is cleared while en is low, so d = 0 and dn = 1.
     - sleep bench: 67.8 nA at fast against 100 (CI run of d8c6bfb).
   * - 12
     - The plan's simulations could not run in CI.
     - fatal
     - Budget in cycles, xtrtol 7, one trim session, agree without a trim.
     - Cost table in doc/cost.rst. Open, as for 1.
   * - 13
     - The untrimmed full scale could leave the trim's reach.
     - serious
     - Spread centred, mismatch sigma at 2.5% or less.
     - Reference redesigned (k = 4, strongly inverted mirrors and copy). Code 16 reads 41.4 nA (dac
       bench, tt), 35.9 nA and 48.9 nA on the slow and fast processes at 27 C (first trim readings,
       schematic dac), centred in the reach within 0.1%. Budget in doc/trim.rst.
   * - 14
     - A 900-cycle trim could not hold the trimmed budget.
     - fatal
     - N = 8 confirmation kept, trim of about 1,410 cycles.
     - trim bench at typical: 1,409 cycles for three samples, 2,561 for the two that took a third
       reading.
   * - 15
     - The CPU table exceeded its own total.
     - serious
     - Recounted at about 43,000 cycles.
     - README. Open, as for 1.
   * - 16
     - Back-to-back conversions carried residue into the next.
     - serious
     - Every window opens at p = 0 after a start, with the capacitor emptied in the gap.
     - Logic bench (tests/logic_bench.sv, signoff sim of the logic bench): a start on the edge where
       a window closes is ignored and done and the count hold, a start while busy is ignored and the
       conversion keeps its mode and periods, and every window opens at p = 0 after a gap; 0 failures
       in 183,314 checks.
   * - 17
     - A mismatch sigma of 3% left slow dies out of reach.
     - serious
     - Sigma at 2.5% or less: 6.4% measured on the first circuit, 2.0% after the redesign (20 draws,
       schematic), 1.83% in make mismatch (30 samples, extracted dac).
     - fullscale_trimmed in the CI run of d8c6bfb at slow: 2.42% to 2.99% on four samples, codes 20 to
       25 of 31, one sample stopped. Open, as for 6.
   * - 18
     - With 1 pF and a 4 MHz OTA the virtual ground needs 2.5 cycles to settle under the 47.7 pF cell,
       and swaps can carry up to 10.7 counts.
     - serious
     - 4 pF integrating capacitor with the OTA near 13 MHz.
     - Row virtual_ground_speed, as for 3.
   * - 19
     - A capacitive cell that drifted in sleep could not be recharged within 100 us.
     - serious
     - Switch from in to vcm closed during init, capacitive conv run starting at 0.3 V.
     - conv capacitive run at typical: the cell stood at 0.26 V at the first time point, and the
       first count after the wake read 124 as the later one.
   * - 20
     - A phase counter reset to 0 gave no sync edge at wake.
     - serious
     - Reset parks the counter at 127, so the first edge makes p = 0 and raises sync.
     - Logic test, passes.
   * - 21
     - The trim stepped only one code, so a first reading two codes off left -1.96%.
     - serious
     - Every confirmation computes the code from the law again.
     - tests/test_trim.py with tests/cases/trim_code9.txt (code 7, then 9), passes.
   * - 22
     - Comparator kickback sets the loop's threshold at +7.9 mV (tt) and +12.2 mV (slow).
     - serious
     - The comparator isolated from vout, its threshold within 1 mV of vcm at every corner.
     - Row comparator_threshold (benches/comparator.sp, vout driven by the integrator), CI run of
       a821646: 0.015, 0.017 and -0.033 mV (tt, slow, fast), strobe delay 1.3 to 2.8 ns, with equal RC
       networks on both inputs and the OTA's output stage at 2.5 uA (virtual_ground_speed 42.8 pF MHz
       at fast). imag_at_phase0 reads 0.000% at tt and slow.
   * - 23
     - The trimmed full scale falls 2.8% from the trim point to the slow corner.
     - serious
     - The reference's idac sink cascoded, the DAC's diodes and mirrors at matched drain voltages.
     - Open: the cascoded sink leaves -1.86% at slow (block runs, model bench 1.517% FS), not yet in the
       design, doc/failures.rst (Model's phase sweep at the slow corner).
   * - 27
     - The tests do not pass on a fresh machine from the README.
     - moderate
     - make check sets up its own pytest under build/venv; the README leads with the IP and its results;
       Magic's output of make layout goes to build/layout/*.log.
     - make check on a fresh clone with an empty HOME, passes in 12 s; make demo on a fresh clone,
       610 s, reads 100 and 74.
   * - 28
     - With the clock stopped high in power-down, d keeps the comparator's last decision and can hold
       the DAC's switch from in closed.
     - moderate
     - The datasheet requires the clock stopped low.
     - The sleep bench, which stops the clock low.
   * - 29
     - The middles of the DAC's 40 um nmos channels lie over 20 um from a substrate tie, against the
       kit's latch-up rule LU.b, in 20 places.
     - serious
     - Each nmos stack of the DAC in a ring of substrate ties.
     - No check in CI covers it: signoff's DRC runs the kit's deck, which flags only a diffusion with no
       part within 20 um of a tie. A one-off KLayout script on make layout of this tree put the farthest
       n+ diffusion within 9.25 um of a tie (DAC) and 4.0 um (integrator). signoff/dac.toml in the CI
       run of 7ee96bd: SIGNOFF PASS, drawn_dac_step 1.85% (extracted).
