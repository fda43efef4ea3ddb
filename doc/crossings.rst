Crossings of the operating ranges
=================================

The lock's corners pair slow transistors with a low supply and slow passives, and fast transistors with
a high supply and fast passives. Each block's shortest bench was also run once at the crossings that
those corners leave out. ss at 1.08 V and 0 C is the lock's ss_cold, so the three other crossings are
these.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - res, cap
   * - ff_hot_low
     - ff
     - 1.08 V
     - 100 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - 0 C
     - wcs

``make crossings`` (``review/crossings.py``) writes a configuration with the project's cells, settings and
benches at these corners and runs ``signoff sim`` on each bench there. The slice is the drawn one,
extracted, as it stood between 03:45 and 04:10 of the day of this run, before the last redraw of the trim
array, which does not touch the input network or the bias. The figures below are from those runs. They
predate the repair of the slice's hysteresis (stronger output buffers and NAND latch, 4 um
cross-coupled devices, a 1.5 times larger StrongARM current limit on vbias and a redrawn StrongARM
row, ``doc/design_notes.rst``), which was not run at the crossings; the bias now carries 8.1 pF of
gates rather than 6.2 pF, so its start-up figures here are low.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
     - Limit
   * - bias_start, start_ns
     - 411
     - 525
     - 255
     - 1000
   * - encoder_codes, encoder_errors (t to q)
     - 0 (392 ps)
     - 0 (598 ps)
     - 0 (270 ps)
     - 0
   * - slice_delay, delay_spread_ps
     - 16.9
     - 14.7
     - 7.2
     - 10
   * - slice_delay, bus_bandwidth_mhz (bus_load_pf)
     - 324 (2.29)
     - 384 (1.92)
     - 384 (1.96)
     - 530
   * - feedthrough, feedthrough_mv (bus_loss_db)
     - 2.37 (1.68)
     - not run
     - not run
     - 2

The bias and the encoder work at every crossing. The feedthrough misses its 2 mV at ff_hot_low, where the
fast, hot pairs couple most and the low supply leaves the least headroom, and the delay spread misses at
ff_hot_low and ss_cold_bcs as it does at the lock's corners. Both are listed in ``signoff/pending``
(``crossing_feedthrough``, ``crossing_delay_spread``). The feedthrough runs at ss_cold_bcs and ff_cold_wcs
were stopped to give the CI run its cores, and slice_hysteresis, latch_tau and slice_trim were not run
at the crossings. Those are listed too (``crossings_not_run``).
