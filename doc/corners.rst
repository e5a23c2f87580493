Corners, crossings and mismatch
===============================

CI judges every row at the three corners of signoff/corners.toml: typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, 0 C, resistors and capacitors at wcs) and fast (ff, 1.32 V, 70 C, bcs). Rows with
samples also run five fixed-seed mismatch draws at each of their corners. Two make targets go
further, outside CI, and their results are recorded here.

Crossings
---------

``make crossings`` runs each block's shortest bench at the corners that the specification's ranges
allow beyond CI's three, through signoff/extra/crossings.toml. Slow and cold is CI's slow corner.

==================== ======= ======== ====== =========== ===========
Corner               Process Supply   Temp   Resistors   Capacitors
==================== ======= ======== ====== =========== ===========
fast_low             ff      1.08 V   70 C   bcs         bcs
slow_passives_fast   ss      1.08 V   0 C    bcs         bcs
fast_passives_slow   ff      1.32 V   70 C   wcs         wcs
==================== ======= ======== ====== =========== ===========

The benches were started by hand with the target's command lines, side by side, on the circuits of
commit cd51101. Figures are from the extracted
integrator and dac and the schematics of the reference and the comparator.

======================================= ========== =========== ================== ==================
Figure                                  Limit      fast_low    slow_passives_fast fast_passives_slow
======================================= ========== =========== ================== ==================
comparator strobe to d (ns)             60         0.86        1.66               0.67
integrator_pm (deg)                     60         74.2        72.8               74.7
virtual_ground_speed (pF MHz)           40         39.6        43.2               59.7
sleep_current, clock stopped low (nA)   100        60.4        0.29               67.2
trim_range (%)                          25         25.8        26.2               25.9
trim_step (%, worst of 5 samples)       2          1.82        1.95               1.81
trim_monotonic (%, least of 5)          0          1.55        1.61               1.45
reference_startup (us)                  50         24.2 (*)    25.4               24.3
dac settled within 0.5% (us)            50 (plan)  50.8 (*)    50.1               54.9
======================================= ========== =========== ================== ==================

Every block works at every crossing. virtual_ground_speed, a row of the project's own configuration,
reads 39.6 pF MHz at fast_low against 40, because the OTA's unity-gain frequency falls at the low
supply while the fast process's capacitors are small. It is listed in signoff/pending and not
mended. The startup bench at fast_low reached its 30-minute time-out on the shared machine (it then
paced the whole 150 us run at 10 ns, which it no longer does). (*) It was run again alone on commit
ea0041c, with the merged extracted integrator and dac, through the same configuration
(``signoff sim signoff/extra/crossings.toml startup --corner fast_low``, 6 minutes): the reference
settled in 24.2 us and the dac within 0.5% 50.8 us after enable. The dac settles
within 0.5% some 50 to 55 us after enable, against the plan's 50 us (the end of init), because the
drawn dac dips when init falls (doc/failures.rst).

Longer mismatch run
-------------------

``make mismatch`` runs the dac bench with 50 mismatch samples and the trim bench with 10 at typical,
through signoff/extra/mismatch.toml. It was started on the drawn dac as merged in 8b1c833, before
the long timer latch and the stronger timer copy of cd51101, which change the start-up and not the
steps, and it was stopped after 30 of the 50 dac
samples to free the machine for CI. The 10 trims did not run.

=========================================== ==========
Figure, 30 samples at typical, extracted dac Value
=========================================== ==========
worst step (trim_step, limit 2%)            1.932%
mean and sigma of each sample's worst step  1.814%, 0.050%
least step (trim_monotonic, limit 0%)       1.561%
untrimmed full scale at code 16             41.61 nA
its sigma                                   1.83%
=========================================== ==========

The mean plus three sigma of the worst step is 1.96%, inside the 2% limit. The untrimmed sigma of
1.83% is inside the 2.5% that the trim's reach allows (doc/trim.rst).
