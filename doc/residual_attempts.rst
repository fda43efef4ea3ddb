Residual offset after calibration: recorded attempts
====================================================

The specification's limit is 3 mV, worst over 16 fixed-seed mismatch samples at both end taps
(0.6625 V and 1.0375 V) and at tt, ss_cold, ss_hot and ff_cold. Every figure below comes from
``signoff sim signoff/appdrop.toml slice_trim`` on the schematic, one ngspice process per sample.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Trim array
     - Worst residual
     - Where
     - Untrimmed sigma
   * - 1
     - 2, 4 and 8 units drawn as single plates, half step of two units in series
     - 3.20 mV
     - ff_cold, 1.0375 V, sample 2
     - 4.7 to 5.3 mV
   * - 2
     - every unit repeated, half step of two units in series
     - 3.83 mV (2 of 128 values above 3 mV)
     - tt, 0.6625 V, sample 7
     - 4.4 to 5.4 mV
   * - 3
     - every unit repeated, half step of one unit in series with two (2/3 unit)
     - 4.77 mV
     - ff_cold, 0.6625 V
     - 4.7 to 5.5 mV

The design keeps attempt 2, whose weights stay binary as the layout will draw them.

Attempt 1 looked best only because its samples happened to avoid the worst codes. Its single plates
carry less fringe than the units they replace, so the step from code 8 to 9 was 4.8 mV where 7 to 8 was
1.3 mV (ff_cold, sample 2). In attempt 3 the larger half step moved the worst case to the other sign.

The cause is common to all three. The untrimmed sigma is 4.4 to 5.5 mV against the plan's 3.5 mV, so
the search often ends far from code 8. There the step per code is far from uniform, because the
threshold moves with the ratio of the two node capacitances and an off unit still couples through its
switch junction. At ff_cold the step ranges from 1.4 to 6.7 mV across the codes (no mismatch,
1.0375 V tap), and a residual can reach half of the largest local step plus the difference between
calibration and normal operation. Two changes should bring the row within its limit. The first is a
lower untrimmed offset, from larger StrongARM cross-coupled devices or more preamp gain. The second is
a trim whose step does not depend on the code, for example units switched between the two nodes
rather than only on one. Until then the row stays open in signoff/pending. The full CI run of the kept design gave 3.98 mV
(ff_cold, 1.0375 V tap, sample 6), which is its figure there.

The second release changed the design behind the row, so its attempts are counted afresh.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slice
     - Worst residual
     - Where
     - Untrimmed sigma
   * - 4
     - schematic, complementary units, latch output buffers, eleven votes a bit with noise (development
       runs, 2 to 4 samples)
     - 2.15 mV
     - tt, 1.0375 V tap (1.13 mV at ss_cold)
     - 5.3 to 5.6 mV (4 samples)
   * - 5
     - drawn and extracted, trim array redrawn without fixed loads (development runs, 2 samples)
     - 3.01 mV
     - ss_cold, 0.6625 V tap (0.35 mV at tt)
     - not taken
   * - 6
     - drawn and extracted, with the hysteresis repair of the design notes ("Hysteresis of the drawn
       slice came from its wiring"): stronger output buffers and NAND latch, 4 um cross-coupled
       devices, 1.5 times the StrongARM current limit, redrawn StrongARM row (CI-like run of commit 3b40c79 on a clean clone, 16 samples, both end
       taps, four corners)
     - 1.99 mV (0 of 128 values above 2 mV)
     - ff_cold and ss_hot, 1.0375 V tap (1.84 mV at tt, 1.37 mV at ss_cold)
     - 2.9 to 3.2 mV

Attempt 4 met the row on the schematic in the samples that were run, but the schematic no longer decides
it. On the drawn slice the search itself works (the frozen thresholds sit within about 1 mV of the tap at
tt), but at ss_cold the slice repeated its previous decision within about 2 mV on each side of its
threshold, and slice_trim reports the worse of the two thresholds. The cause was the drawn wiring of
the preamp and StrongARM outputs, which kept part of the previous decision and of the input step that
forced it until the next evaluation (design notes, "Hysteresis of the drawn slice came from its
wiring").

Attempt 6 meets the row at all four corners and also the 2 mV stretch row. The slice's hysteresis in
that run is 0.23, 0.66, 0.20 and 0.16 mV at tt, ss_cold, ss_hot and ff_cold, and the untrimmed sigma on
the drawn slice is below the schematic's 4.6 to 4.8 mV.
