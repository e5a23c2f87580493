# riclock

riclock is a lock-in impedance-to-digital converter macro on IHP SG13G2 for one electrochemical sensor
site. A plate-swapped cap_cmim integrator around a two-stage Miller OTA multiplies the sensor current by
the commutation phase and integrates it inside a first-order delta-sigma loop. A clocked latch
comparator and a trimmed 1-bit current DAC close the loop. An rsil beta-multiplier reference biases the
blocks. SystemVerilog logic generates the phases and counts the real and imaginary parts of the
admittance at 10 kHz as signed counts.

    in ──┬── integrator (swap by phi, parking capacitor, ota) ── vout ── comparator ── d ── logic ── count
         └── dac (±I_FS, trim[4:0]) ◄──────────────────────────────────────────── d
    reference (rsil, start-up, power-down) ── iota, idac, vcm

## Status

The blocks are first-cut schematics. The whole-circuit conversion bench has not yet run to completion,
so no row of the specification has a result here. signoff/pending lists every open row and part.

## Use

    make check    # logic test, trim and measurement tests

`make demo` is meant to convert the lumped cell at typical on transistors, but its bench is not written
yet, so the target fails.

The sign-off tool `signoff` is required. Only a run that ends in SIGNOFF PASS is signed off.
