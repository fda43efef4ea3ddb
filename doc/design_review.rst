Design review
=============

Before the cells were designed, the architecture plan was read by reviewers who had only the
requirements and the plan, and who worked concrete cases through it by hand. Eleven cases failed. The
plan was changed for each of them, and the table gives the fix and the bench or review run that now
covers the case.

.. list-table::
   :header-rows: 1
   :widths: 3 38 8 31 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The half-step unit sat on node a, so calibration raised the threshold and the search stopped one
       code low. With Δ = 4 mV and no offset it froze 0111 and left −4 mV. The worst residual was 1.5Δ,
       up to 7.5 mV.
     - high
     - The half-step unit is on node b and is switched in only while cal is high, so the frozen
       threshold lies within ±Δ/2 of the tap.
     - slice_trim residual at both end taps, and the shift measured by ``review/trim_steps.py``
   * - 2
     - At 1.08 V and 100 C a long pair with VT near 0.2 V keeps only about 30 mV across its drain and
       source at the top of the input. It runs in triode, the gain falls from 4.5 to about 1.2, and the
       trim step and residual at the 1.0375 V tap grow beyond 3 mV.
     - high
     - A second headroom rule for the top of the input, VGS ≥ 1.05 V − (VDD − I·R/2) + 4kT/q, and a pair
       length for VT of 0.35 to 0.4 V. Both rules are checked at ss_cold, ss_hot and ff_hot.
     - ``review/headroom.py``, and slice_trim at the 1.0375 V tap
   * - 3
     - NMOS trim switches in series between the precharged latch node and the cap let the cap charge to
       only about 0.53 V at ss_cold. The cap then joins after the decision has formed, Δ collapses and
       the search runs to an end code.
     - high
     - The cap top plates sit on the latch nodes, and NMOS switches take the bottom plates to vss.
     - ``review/trim_steps.py`` at ss_cold and ff_cold
   * - 4
     - The trim step follows the StrongARM input common mode (0.83 V at 1.08 V, 1.07 V at 1.32 V). The
       earlier step window of 2.9 to 5.0 mV and the claimed trim range could not both be met.
     - medium
     - The untrimmed offset budget is 3.5 mV σ (pair W·L ≥ 3.4 µm²), the step window is 2.2 to 4.6 mV
       at every corner and both end taps, and the StrongARM tail current is limited from vbias.
     - slice_trim offset and residual, and the step per code in ``review/trim_steps.py``
   * - 5
     - The input reaches every tap through the off side of each preamp pair. With 100 Ω segments a
       near-Nyquist sine moved the mid tap by about 10 mV, and this level-dependent error was missing
       from the SNDR budget.
     - medium
     - 25 Ω segments. The feedthrough per tap is measured and carried into the model's SNDR.
     - ``review/feedthrough.py``, and model sndr
   * - 6
     - Releasing cal on a rising clock edge moves all 31 preamp inputs from their taps to the bus while
       the comparators evaluate. The bus is disturbed by tens of millivolts and the first codes after
       calibration read 2 to 6 instead of 0.
     - medium
     - cal falls on a falling clock edge, done rises two cycles later (about 27 cycles against 64), and
       adc_run counts codes only after done.
     - adc_run code_errors and cal_cycles
   * - 7
     - Three figures were wrong. A full-scale sine gives 31.9 dB of quantization SNR, 200 Ω with 1 pF
       gives 796 MHz, and 31 slices of 30 fF already take 0.93 pF of that picofarad.
     - low
     - The figures are corrected. The bus may carry 1.5 pF including its wire, for at least 530 MHz.
     - ``review/input_network.py`` for the bus figures
   * - 8
     - At the measured simulator speed one converter ramp takes 31 to 35 minutes, adc_run 43 and
       adc_sine 44, all above the default of 30 minutes a run. A fault aimed at adc_run would bring CI
       to its 120 minute limit.
     - high
     - The three converter benches run with minutes = 60, no fault is aimed at a converter bench,
       slice_trim takes the untrimmed offset from one slow ramp, and CI is planned in CPU minutes. An
       aim of 30 minutes that the converter runs miss is recorded as unmet with the measured time.
     - CI wall time recorded in the README
   * - 9
     - The residual bound Δ/2 + 0.5 mV gave no reason for its 0.5 mV, which must hold the MSB carry, the
       mismatch of the half unit and the step of the measurement.
     - medium
     - The term is derived from the measured step per code, and Δ is kept where Δ/2 plus that term stays
       below 3 mV at every corner and both end taps.
     - ``review/trim_steps.py``, and slice_trim residual
   * - 10
     - Gain 4 with I·R/2 ≤ 0.25 V needs gm/ID ≥ 16. The gate-drain overlap then counts three times on
       the bus, and a pair at L = 0.5 µm (W ≈ 30 µm) loads it with about 94 fF a slice, 3 pF in all,
       which puts the input pole at 268 MHz.
     - medium
     - Each slice's load includes Cgd·(1 + A/2), the bus stays within 1.5 pF, and the pair is as short
       as the two headroom rules allow.
     - ``review/input_network.py``, and model sndr
   * - 11
     - The clock drives about 1.6 pF (tail and precharge gates, register, spine and buffer chain), which
       is 1.2 mW at 1.2 V and 500 MHz rather than the 0.5 mW budgeted.
     - low
     - The clock budget is 1.2 mW, and the total is about 9.9 mW against 12 mW.
     - adc_ramp power_mw

Review runs
-----------

Four scripts under ``review/`` check the cases above on the schematic cells. ``make review`` runs them
all, and each one writes its table to ``build/review/NAME.txt`` together with a short hash of the cell
files it simulated, so that figures from different versions of a cell are never mixed. A run that can't
simulate or read its results exits non-zero. The figures below are from cells ``4fa987b5ee18``, the first
release's schematic. The second release's figures are in the last section.

Preamp headroom
~~~~~~~~~~~~~~~

``review/headroom.py`` drives the preamp from the bias block, holds inn at the level and sweeps inp over
±30 mV (DC, schematic). The gain is the slope of the differential output at balance, and the margins
are VDS − VDSAT of a pair device and of the tail as PSP computes them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (V)
     - Gain
     - VGS (mV)
     - Pair VDS − VDSAT (mV)
     - Tail VDS − VDSAT (mV)
     - Tail current (µA)
   * - tt
     - 0.6625 / 1.0375 / 1.05
     - 3.08 / 3.01 / 3.01
     - 396 / 454 / 456
     - 578 / 231 / 219
     - 22 / 339 / 349
     - 89 / 99 / 99
   * - ss_cold
     - 0.6625 / 1.0375 / 1.05
     - 3.01 / 2.97 / 2.97
     - 445 / 503 / 505
     - 565 / 217 / 205
     - 10 / 327 / 337
     - 67 / 75 / 76
   * - ss_hot
     - 0.6625 / 1.0375 / 1.05
     - 2.79 / 2.72 / 2.70
     - 411 / 479 / 481
     - 421 / 71 / 59
     - −55 / 252 / 262
     - 90 / 101 / 102
   * - ff_hot
     - 0.6625 / 1.0375 / 1.05
     - 2.85 / 2.07 / 1.92
     - 344 / 414 / 418
     - 304 / −41 / −52
     - −16 / 289 / 298
     - 125 / 136 / 136

The bottom rule holds at ss_cold (653 mV against 660 mV, 10 mV of tail margin) and fails at ss_hot
(717 mV) and ff_hot (678 mV), where the tail is in triode by 55 mV and 16 mV. The top rule's formula
holds at every corner, but at ff_hot the pair is in triode by 41 mV at the 1.0375 V tap and by 52 mV at
1.05 V, and the gain falls to 2.07 and 1.92. The formula takes 4kT/q (0.13 V at 100 C) as the pair's
VDSAT, while PSP gives 0.17 to 0.19 V, so the formula can pass a pair that is not saturated. The gain
is 2.7 to 3.1 at every corner, below the plan's 4 to 5. The drains at balance sit 0.22 V (tt) to 0.31 V
(ff_hot) below VDD, so I·R/2 exceeds its 0.25 V at ss_hot and ff_hot.

Trim step per code
~~~~~~~~~~~~~~~~~~

``review/trim_steps.py`` runs the slice_trim testbench on one slice without mismatch and bisects the
threshold at every code with cal low, at both end taps, at ss_cold (1.08 V, 0 C), ff_cold (1.32 V,
0 C) and tt (schematic). The slice repeats its previous
decision for inputs within a few millivolts of its threshold, so the first of the three decisions is
forced 30 mV below or above the input, and each threshold is the midpoint of the two results. Their
difference is listed as the hysteresis. The cal-mode shift is measured with the half-step unit
switched in while the input switch stays closed, because with cal high the input no longer reaches the
preamp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap (V)
     - Code 0 (mV)
     - Code 15 (mV)
     - Step min / mean / max (mV)
     - Hysteresis (mV)
     - Half-step shift (mV)
   * - ss_cold
     - 0.6625
     - −34.50
     - +16.22
     - 1.91 / 3.38 / 6.13
     - 2.6 to 3.8
     - −1.16 to −1.19
   * - ss_cold
     - 1.0375
     - −34.76
     - +16.48
     - 1.91 / 3.42 / 6.13
     - 2.4 to 3.6
     - −1.19 to −1.21
   * - ff_cold
     - 0.6625
     - −39.92
     - +20.08
     - 2.42 / 4.00 / 6.88
     - 4.5 to 6.7
     - −1.36 to −1.41
   * - ff_cold
     - 1.0375
     - −39.70
     - +20.10
     - 2.44 / 3.99 / 6.79
     - 4.4 to 6.4
     - −1.36 to −1.45
   * - tt
     - 0.6625
     - −41.95
     - +20.57
     - 2.53 / 4.17 / 7.36
     - 3.9 to 5.7
     - −1.38 to −1.45
   * - tt
     - 1.0375
     - −41.53
     - +20.63
     - 2.48 / 4.14 / 7.21
     - 3.7 to 5.4
     - −1.43

.. image:: plots/trim_steps.png
   :alt: Slice threshold against trim code at ss_cold and ff_cold, both end taps

Every case misses the step window of 2.2 to 4.6 mV. The threshold is monotonic in code everywhere, but
the step falls steadily with code, from 6.1 to 7.4 mV between codes 0 and 1 to 1.9 to 2.5 mV between
codes 14 and 15, because each unit adds a smaller fraction to the growing capacitance of node a. At
ss_cold the steps from code 12 up are below 2.2 mV, and at every corner the steps between the lowest
three to five codes are above 4.6 mV. The range holds with margin, from −34.5 mV or below at code 0 to
+16.2 mV or above at code 15. Offsets of about 6 to 15 mV (1.6σ to 4.3σ) are trimmed at codes 4 to 6,
where the steps are 4.0 to 4.8 mV at tt, so Δ/2 alone takes 2.0 to 2.4 mV of the 2.8 mV residual
budget.

With the half-step unit switched in, the threshold moves by −1.16 to −1.45 mV, which is 0.36 to 0.44 of
the local step rather than the intended half step.

The hysteresis of 2.4 to 6.7 mV is not in the plan. The latch behind the StrongARM loads its two
outputs unequally, depending on the state that it holds, so the comparator favours its previous
decision. The calibration search and the converter both see this as an offset of up to half the
hysteresis that depends on the previous sample.

Tap feedthrough
~~~~~~~~~~~~~~~

``review/feedthrough.py`` simulates the ladder with all 31 slices (trims 1000, cal low), the bias block
and the top's wire loads for 20 ns at tt (schematic). The slices are clocked at 500 MHz through 50 Ω
with 50 ps edges, and the bus is driven through 200 Ω by a 240 MHz sine from 0.65 to 1.05 V. Each tap
is compared with the same run at a DC input of 0.85 V, from 4 ns on.

.. list-table::
   :header-rows: 1

   * - Tap
     - Level (V)
     - rms (mV)
     - Peak (mV)
     - rms at the rising clock edges (mV)
   * - 1
     - 0.6625
     - 0.85
     - 1.34
     - 1.14
   * - 8
     - 0.7500
     - 5.35
     - 8.19
     - 7.33
   * - 16
     - 0.8500
     - 7.26
     - 11.63
     - 10.08
   * - 24
     - 0.9500
     - 5.33
     - 8.84
     - 7.35
   * - 31
     - 1.0375
     - 0.85
     - 1.53
     - 1.14

The worst tap is tap 16 at 7.26 mV rms, which misses the 2 mV rms budget by a factor of 3.6. Every tap
from tap 3 to tap 29 is above 2 mV rms. At 240 MHz the bus carries 179.8 mV against the source's
200 mV (−0.93 dB, 22 degrees of lag).

Input network
~~~~~~~~~~~~~

``review/input_network.py`` runs an AC analysis of the bus with its 200 Ω source, the 31 slices (trims
1000, cal low), the ladder, the bias block and 106 fF of bus wire at tt (schematic). The clock is held
low, as while the slices track, and held high for comparison. The bus load is taken from the source
current at 20 MHz.

.. list-table::
   :header-rows: 1

   * - Bus DC level (V)
     - −3 dB bandwidth (MHz)
     - At 250 MHz (dB)
     - Bus load (pF)
   * - 0.6625
     - 523
     - −0.96
     - 1.30
   * - 0.85
     - 502
     - −1.03
     - 1.43
   * - 1.0375
     - 554
     - −0.84
     - 1.33

The bus load stays within 1.5 pF, but the bandwidth misses 530 MHz at 0.6625 V (523 MHz) and at mid
scale (502 MHz). The slices are not a lumped capacitance, because each one reaches its preamp through
the input switch, so 1.43 pF gives less than the 557 MHz of an ideal 200 Ω and 1.43 pF pole. Holding the
clock high changes the bandwidth by at most 1 MHz.

Second review
-------------

A second reading of the plan worked four more cases through it. Each needed the calibration
controller or the model, so each rule was written into the open item of the part that would carry it,
and the third release built them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 26 30

   * - No.
     - Failing case
     - Rule for the part
     - Covered by
   * - 12
     - adc_run has no mismatch, so all 31 slices freeze the same code (1000), which already passes the
       ramp. Trims routed to the wrong slices, or a search that does nothing, would still pass
       codes_after_cal and cal_cycles.
     - adc_run runs with fixed-seed mismatch that gives the slices clearly different offsets, and counts
       each slice whose frozen code differs from the code that slice_trim finds for it.
     - adc_run draws one fixed-seed mismatch (seed 7) and counts trim_errors, slices whose threshold on
       the ramp misses its tap by more than one ramp step and 3 mV, a project row at every corner. A
       slice's own slice_trim code is not used, because two noisy searches of one offset can end a code
       apart.
   * - 13
     - Reset can be released while the bias is still settling (675 ns after the supply ramp at ss_hot in
       bias_start). The search then runs with the wrong tail currents and freezes wrong trims.
     - rst_n stays low for at least 1 us after the supply is valid, stated in the controller's port
       table and the datasheet, and one run ramps the supply and calibrates at that minimum.
     - ``make reset-after-bias`` at ss_hot: supply ramped in 10 ns, rst_n released 1 us later, two
       slices froze codes 7 and 5 as with the bias settled first (development run before the
       thermometer bank, extracted slices; not rerun with the bank flip-flops that the bench now has).
       The rule is in the README's port table and the datasheet.
   * - 14
     - The SNDR model leaves out the input feedthrough into the taps. One slice understates it, since all
       31 slices act through the ladder together, and the bus attenuation at 250 MHz costs about 0.9 dB.
     - The model takes the feedthrough of all 31 slices through the ladder and the bus attenuation, and
       its codes are compared with a short near-Nyquist run of the transistor converter.
     - ``review/feedthrough.py`` (7.26 mV rms at tap 16) and ``review/input_network.py`` (−1.03 dB at
       250 MHz). The model takes each tap's feedthrough from a transient of all 31 clocked slices on the
       ladder and the bus loss from the slice_delay transient at 249.9 MHz. ``make nyquist`` (development
       run, tt): 32 of 81 codes differ from the transistor converter's, each by one code, against 10.1
       expected from the model's noise and metastability (``nyquist_comparison``).
   * - 15
     - With about 1 mV rms of comparator noise and three votes per bit, a trial threshold 0.7 mV from
       the tap is misjudged with probability 0.15, and about 2.3 % of slices end above 3 mV.
     - Enough decisions per bit for the estimated noise (about eleven, some 59 cycles in all), and the
       noise in the model's search.
     - The model's search takes eleven votes a bit with the .noise estimate of its corner (0.32 to
       0.38 mV rms, development runs) as Gaussian noise on each decision.


Review of the first release's circuits
--------------------------------------

The landed cells and their figures were read as at a design review, and fourteen faults were found
(numbered on from the plan's review). Each was repaired in the second release. The table gives the run
that now covers each one and its figure against the budget. "Extracted" figures come from the drawn
slice that signoff extracts, "schematic" ones from the cell netlists. Figures without a run name come
from the development runs named in ``doc/design_notes.rst``; the CI run's own figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 24 42

   * - No.
     - Failing case
     - Fix
     - Covered by, and the figure
   * - 16
     - The NAND latch loaded the two StrongARM outputs by its state, so a slice favoured its last
       decision by 2.4 to 6.7 mV.
     - A buffer of two equal inverters on each StrongARM output ahead of the latch. slice_trim takes
       each threshold after a low and after a high decision and reports the worse.
     - ``slice_hysteresis`` (row ``hysteresis``, 0.5 mV). Schematic 0, 0.16, 0.20 and 0 mV at tt,
       ss_cold, ss_hot and ff_cold, met. Extracted, CI-like run of commit 3b40c79: 0.23, 0.66, 0.20 and 0.16 mV, missed at
       ss_cold, after the repair of the drawn wiring in the design notes ("Hysteresis of the drawn
       slice came from its wiring"; 0.94 to 4.53 mV before it). Open at ss_cold.
   * - 17
     - One-sided trim units gave a step falling from 7.4 to 1.9 mV with code and a range of +16.2 mV.
     - Complementary units, code c on node a and 15 - c on node b.
     - Trim-step development runs on the extracted slice after the hysteresis repair (0.6625 V tap, no
       mismatch, threshold after a low and a high decision at every code): monotonic at every corner,
       step 2.54 to 3.79 mV (tt), 1.91 to 2.89 (ss_cold), 2.42 to 3.71 (ss_hot), 2.38 to 3.59
       (ff_cold), range -22.7 to +20.2 mV at tt and -17.5 to +15.4 mV at ss_cold against 4.4 sigma =
       13 to 14 mV of the extracted spread. Range met, window missed (``budget_trim_step``); the top
       tap was not run.
   * - 18
     - The series gate measured 4.5 kohm at 0.6625 V at ss_cold, so the delay from the bus to the
       preamp spread by 49 ps rms over the taps.
     - Single PMOS series gate and shunt, 12 um, in one n-well tied to inp: 0.89 kohm at ss_cold.
     - ``slice_delay`` (row ``delay_spread``, 10 ps): schematic 11.8 ps at ss_cold, 10.2 ps at ss_hot,
       5.3 ps at ff_cold; extracted (CI-like run of commit 3b40c79) 9.4, 13.7, 13.7 and 6.9 ps at tt, ss_cold, ss_hot and
       ff_cold. Missed at the slow corners, open.
   * - 19
     - Tap feedthrough of 7.26 mV rms at tap 16 (10 mV at the clock edges).
     - 4.5 ohm ladder segments (2.8 mA, 1.1 mW).
     - ``feedthrough`` (row ``feedthrough``, 2 mV): schematic 1.68, 1.68, 1.88 and 1.57 mV at tt,
       ss_cold, ss_hot and ff_cold, met. Extracted (CI-like run of commit 3b40c79) 2.30, 2.35 and 2.53 mV at tt, ss_cold and
       ss_hot, missed, and the ff, 1.08 V, 100 C crossing gave 2.37 mV on the previous draw
       (``doc/crossings.rst``). Open.
   * - 20
     - Trim bits and cal drove analog switch gates straight from the top's ports.
     - Two inverters on each trim bit and on cal inside the slice, and a cal buffer in the top.
     - Reading of ``cells/trim_array.spice``, ``cells/slice.spice`` and ``cells/appdrop.spice``.
   * - 21
     - The top took one shared trim code after a failure blamed on subcircuits of more than 100 ports.
     - 124 trim inputs. The cause was a node named like a header .param past the 100th node of an
       instance line, and the benches' nodes are renamed.
     - ``tests/cases/numparam_collision.sp`` with ``tests/test_netlist_names.py``, which also scans
       every bench and cell. adc_ramp and adc_sine run the 124-input top.
   * - 22
     - Preamp gain 2.7 to 3.1 and untrimmed sigma 4.4 to 5.4 mV.
     - Pair 16u/0.22u, StrongARM pair 8u/0.2u, 2 um loads.
     - ``review/headroom.py`` (schematic): gain 2.89 to 3.43 against 4 to 5, missed. Untrimmed sigma
       4.62 to 4.78 mV at tt and ss_cold (16 samples, schematic) against 3.5 mV, missed on the
       schematic; on the extracted slice (slice_trim, CI-like run of commit 3b40c79) 2.9 to 3.2 mV at all four corners, met.
       The gain stays open (``budget_headroom``).
   * - 23
     - Converter runs took 10 to 12 s/ns.
     - KLU, reltol 1e-3 and a 100 ps step limit on the converter benches.
     - ``make settings`` (``review/settings.py``): a whole tt ramp under both settings, transitions
       compared by ``appdrop.measure compare``. On the first release's cells both gave 0 code errors
       and transitions at most one ramp step apart (2.7 times faster). The run on this release's cells
       was stopped before it ended (``settings_comparison`` in ``signoff/pending``).
   * - 24
     - Comments that the figures contradicted.
     - Corrected with the new figures (gain, unit size and count, pair sizes, 6.2 pF of gates on vbias,
       8.1 pF since the hysteresis repair).
     - Reading of the cells.
   * - 25
     - One inverter on each StrongARM output would give the NAND latch two lows in every precharge.
     - Two inverters a side.
     - ``slice_decide`` in ``signoff/slice.toml`` (extracted, 0 wrong decisions at tt) and the
       converter benches.
   * - 26
     - A complementary code moves one unit, so the step is two units' worth, and the smallest drawable
       unit is about 2.3 fF.
     - The half step is one whole unit on node b, and the step is set by the node capacitance.
     - Trim-step runs on the extracted slice before the hysteresis repair: half step 0.30 to 0.44 of
       the local step against 0.4 to 0.6, missed (``budget_trim_step``); not rerun since.
   * - 27
     - At 4.6 mV with 1 mV of noise and eleven votes, 3 % of slices end above 3 mV.
     - Step window 2.2 to 3.0 mV; slice_trim takes eleven votes a bit with seeded noise.
     - slice_trim: noise estimated from .noise at 0.24 to 0.43 mV rms (preamp only, an estimate);
       residual rows in the README.
   * - 28
     - Two noisy searches of one offset end a code apart in about a tenth of slices.
     - The model's level is taken at the code that each slice froze.
     - model_vs_slices: 0.038 LSB worst at tt (development run, extracted slice).
   * - 29
     - The SNDR allowance ignored the bus loss, and the aperture spread and feedthrough budgets were
       loose.
     - Aperture 10 ps rms, feedthrough 2 mV at the clock edges, about 5 ohm segments.
     - ``feedthrough`` gives a bus loss of 1.15 to 1.27 dB at 240 MHz on the schematic and 1.38 to
       1.51 dB on the extracted slice (CI-like run of commit 3b40c79) against the 0.9 dB in the allowance; ``slice_delay`` as in 18. The model takes both into its SNDR
       from the two transient benches, 28.34 dB at ss_hot and 28.88 to 29.48 dB elsewhere
       (CI run of 00c5a4e; 27.81 dB at ss_hot with the earlier AC and six-edge stand-ins).

The bus (fault 10 of the plan's review) carries 1.63 pF at ss_cold on the schematic and 1.84 to
1.99 pF with the extracted slice (CI-like run of commit 3b40c79), so its bandwidth is 373 to 398 MHz against 530 MHz (row
``bus_bandwidth``, open). The StrongARM's regeneration time constant on the extracted slice in that run
is 39.8, 95.0, 73.6 and 24.2 ps at tt, ss_cold, ss_hot and ff_cold against 40 ps, and its
clock-to-output delay at 1 mV is 694, 1176, 1101 and 489 ps against 450 ps (``latch_tau``, rows
``latch_tau`` and ``clock_to_t``, open). A ramp cannot show what a slow decision does to the code,
since it samples within 40 uV of a threshold about once in three ramps, so the encoder's side of it is
covered by ``late_decision`` below.

Review of the drawn slice and of the thermometer bank
------------------------------------------------------

The landed cells, the controller, its constraints, the model and the pending list were read again,
and one extracted slice was run at ss_cold through the encoder and register. The plan's repair for the
first fault (a thermometer bank) had a review of its own, faults 36 to 40. Faults 32, 33 and 41 belong
to the input network and the comparator noise and stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - No.
     - Failing case
     - Fix
     - Covered by, and the figure
   * - 30
     - At ss_cold a decision within about 40 uV of its threshold set t 1.44 to 1.60 ns after its edge,
       and the multiplexer tree reached the output register after the next edge. One slice on t4 gave
       codes 5 and 7 for a 3 to 4 step.
     - A bank of 31 flip-flops on t ahead of the encoder, clocked with the output register
       (``cells/bank.spice``). The output has two cycles of latency.
     - ``late_decision`` (row ``wrong_codes``, development runs, extracted slice): 0 wrong codes at
       every corner for taps 4, 8, 16, 20 and 24, after a low and a high decision, from 40 mV down to
       0.3 uV of overdrive. The latest t came 925, 1827, 1703 and 726 ps after the slice's clock at tt,
       ss_cold, ss_hot and ff_cold, so a rising t is not cut off at 1.6 ns as the plan assumed, and the
       bank keeps 0.18 ns of setup at ss_cold.
   * - 31
     - The controller's constraints gave t a 1.2 ns input delay, 0.35 ns earlier than the slow
       corner's latest t, and the vote counters added raw t into multi-bit registers.
     - The controller reads the banked code, whose constraints follow the bank's clock-to-output.
     - ``cal_flow`` (development run): setup slack 0.102 ns, hold slack 0.086 ns, 0 routing
       violations, with t's input delay at 0.8 ns most and 0 least.
   * - 34
     - Power 11.73 mW at tt left 2 % under 12 mW, the clock buffer drew about 2.1 mW against 1.2 mW,
       and no breakdown by block was published.
     - The clock buffer's taper and last stage cut from 713 to 239 um of gate, then its last nmos back to
       128 um and the third stage's pmos to 40 um for a fast precharge edge; a breakdown
       bench (``make power``), and the breakdown in the datasheet.
     - adc_ramp at tt with the bank and the cut buffer (development run, extracted slice): 11.13 mW,
       0 code errors. The cut spine's slow precharge edge moved the calibrated thresholds up at the
       slow corners (design notes); with the precharge edge restored the breakdown gives the clock
       buffer with its spine 1.43 mW and 11.39 mW in all (``make power``, development run). The
       10.8 mW aim is missed (``power_aim``).
   * - 35
     - The pending rows excused clock_to_t by the ramps, and the crossings table predates the
       hysteresis repair.
     - The rows reworded. The crossings are to be rerun on the final cells.
     - Reading of ``signoff/pending``. The crossings were not rerun (``crossings_not_run``).
   * - 36
     - Applying each trial code on the falling edge saves nothing after a registered decide, or makes
       the 124 trim outputs half-cycle paths about 0.4 ns short at the slow corner.
     - The trims change on the rising edge. At the edge that reads the last vote the controller keeps
       the bit for six counted votes, or five and the last banked decision high. Decide edges stay
       20, 33, 46 and 59 and done stays at 61.
     - ``cal_rtl`` (0 failures, done at 61) and adc_run at tt (development run, extracted slices,
       seed 7): 61 cycles, 0 code errors, 0 trim errors.
   * - 37
     - The bank switches about 11.5 fF of clock a flip-flop, about 0.3 mW, which would take tt past
       12 mW.
     - The clock-buffer cut lands with the bank, measured on a tt adc_ramp with the bank in.
     - Breakdown at tt (development run): bank 0.24 mW. adc_ramp 11.13 mW.
   * - 38
     - A 0.3 ns minimum input delay on t hid a hold failure of about 0.06 ns at the fast corner.
     - t's minimum input delay is 0 and its maximum covers the slow corner's clock buffer, the bank's
       clock-to-output and its wire. The flow may not use the largest delay cell, which stalled the
       hold repair.
     - ``cal_flow`` as in 31. ``late_decision`` measures the clk pin to a banked output at 122 ps
       at the earliest (ff_cold) and 458 ps at the latest (ss_hot) before the wire to the controller.
   * - 39
     - Benches that pair a code with its input still assumed one cycle of latency.
     - Two cycles in ``appdrop/measure.py`` and ``appdrop/adc_run.py``, codes counted from done + 3,
       encoder_codes expecting code n after edge n + 1 with t changing 0.4 ns before the bank's edge.
     - ``tests/test_measure.py`` (wrong latencies 1 and 3 fail), ``tests/test_adc_run.py``,
       ``encoder_codes`` (0 errors at ss_cold, development run), adc_run at tt as in 36.
   * - 40
     - cal_rtl's comparator model gave t 1.2 ns after each decision with no bank, so a controller whose
       vote window missed the bank's cycle still passed.
     - A one-cycle register on t in the bench's comparator model, and any trim that changes within
       1.1 ns before a rising edge makes that decision unknown. The bench also fails a trim that changes
       away from the four decide edges.
     - ``cal_rtl`` (0 failures). On scratch copies, a controller that counts one cycle early gave 204
       failures, a vote window one edge early 248, and trims updated on the falling edge 33. The planted
       keep-rule fault gives 248.
   * - 56
     - Every controller register stayed clocked after done: 6.0 mW at tt, about 17 mW with the top.
     - A kit clock gate stops them once done rises.
     - adc_ramp's post, rows ``controller_power`` and ``power``: 0.064 mW (run of 714c85c).
