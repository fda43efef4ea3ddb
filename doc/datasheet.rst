Appdrop datasheet
=================

Appdrop is a 5-bit, 500 MS/s flash ADC for IHP SG13G2 that trims the offsets of its 31 comparators
every time it leaves reset. It digitises a core's divided supply for an on-die droop monitor. It is
built from sg13_lv devices only and runs from 1.08 to 1.32 V over 0 to 100 C. The input spans 0.65 to
1.05 V (one LSB is 12.5 mV) and comes through a 200 ohm source, and the clock and both ladder ends come
from outside.

The IP has two parts. The analog top (``cells/appdrop.spice``) holds the rppd ladder, 31 comparator
slices, the bias block, the clock and cal buffers, the thermometer bank and the encoder with its
output register. The
calibration controller (``rtl/cal_ctrl.sv``) is synthesisable SystemVerilog placed beside it. Each slice
is a resistively loaded NMOS preamp, a StrongARM latch with a 4-bit cap_cmim trim on its integrating
nodes, buffers and an SR latch. The drawn slice is below.

.. image:: plots/slice_layout.png
   :width: 400

Ports
-----

Analog top:

=================  =========  ===========================================================
Port               Direction  Description
=================  =========  ===========================================================
vdd, vss           supply     1.08 to 1.32 V
vin                input      0.65 to 1.05 V, from a 200 ohm source
vrefh, vrefl       input      ladder ends, 1.05 V and 0.65 V, each carrying about 2.8 mA of ladder current; the figures are for 1 ohm sources, and each ohm moves the end taps by about 2.8 mV
clk                input      500 MS/s, the comparators evaluate while it is high
cal                input      high shorts every preamp input to its own tap and adds the half step
trim0..trim123     input      slice k takes trim(4k-4) to trim(4k-1), LSB first, 1000 is mid-code
t1..t31            output     banked decisions of the previous edge, high when vin was above the threshold
b4..b0             output     binary code, registered on the rising edge of clk, two cycles of latency
=================  =========  ===========================================================

Calibration controller:

=============  =========  ==============================================================
Port           Direction  Description
=============  =========  ==============================================================
clk            input      the converter clock
rst_n          input      active low, asserted asynchronously, released through two registers
t[31:1]        input      the top's t1..t31 (banked)
cal            output     to the top's cal, high during the search, changes on falling edges
done           output     high once the trims are frozen, until the next reset
trim[123:0]    output     to the top's trim ports, 1000 for every slice during reset
=============  =========  ==============================================================

Operating conditions
--------------------

==========================  =========================================================
Supply                      1.08 to 1.32 V
Junction temperature        0 to 100 C
Input range                 0.65 to 1.05 V through 200 ohm
Sample rate                 500 MS/s (0 code errors at 750 MS/s at tt, stretch)
Reset                       rst_n low for at least 1 us after the supply is valid
==========================  =========================================================

Calibration
-----------

When rst_n rises the controller raises cal, so every preamp input sits on its own tap and a high t
means that the slice's threshold is still below its tap. It then runs a 4-bit offset-binary search on
all 31 trims at once. For each bit from the MSB down it sets the trial code, waits one cycle because
the decision on the edge where the trim capacitors switch is disturbed, takes eleven decisions, and
keeps the bit when at least six were high. Each decision reaches the controller through the bank two
edges after it is made, so the controller counts ten and reads the eleventh from t on the edge that
sets the next trial code. The trims therefore change on rising edges and have a whole cycle to settle. Raising the code raises the threshold. While cal is high
one extra trim unit sits on the latch's second node, which shifts the threshold by half a step, so the
frozen threshold lands within half a step of the tap.

==========================================  ==================================
Event                                       Rising clock edge after rst_n rises
==========================================  ==================================
controller leaves reset (synchroniser)      2
cal rises                                   falling edge after 3
decisions ignored while the taps settle     4 to 7
bit 3, 2, 1 and 0 decided                   20, 33, 46 and 59
cal falls                                   falling edge after 59
done rises                                  61 (64 allowed)
first code to use (registered)              64
==========================================  ==================================

Once done is high, the kit's latch-based clock gate (sg13g2_lgcp_1) stops the clock of every
controller register except the two of the reset synchroniser, so the frozen trims draw no clock power.
Asserting rst_n clears done and starts the clock again.

cal falls on a falling edge because dropping it while the comparators evaluate would share their
input charge with the bus during a decision. rst_n must stay low for at least 1 us after the supply is
valid, because the bias settles in up to 879 ns (ss_hot, bias_start, schematic bias with the
converter's vbias load). One run at ss_hot shows the rule: the bias block with its vbias load, two slices with mismatch and the controller, the supply ramped in 10 ns and rst_n released 1 us later. The two slices froze codes 7 and 5, the same as in a run that starts with the bias settled (``make reset-after-bias``, extracted slices, a run made before the thermometer bank and not repeated since).

Results
-------

Figures are given at tt, ss_cold, ss_hot and ff_cold (process, supply, temperature: tt 1.2 V 27 C,
ss 1.08 V 0 C, ss 1.08 V 100 C, ff 1.32 V 0 C). "Extracted" means that the comparator slices are the
netlist extracted from the drawn slice and the other blocks are schematic with estimated wire loads.
"Model" means the Python error and noise model with its parameters simulated at the same corner.
The run that gave each figure is named beside it.

===============================================  ==========================================  ==========  =====================================
Figure                                           tt / ss_cold / ss_hot / ff_cold             Limit       Run
===============================================  ==========================================  ==========  =====================================
Codes in order, 128-cycle ramp, trims 1000       0 / 0 / 0 / 0 errors, 32 codes              0           adc_ramp, extracted, CI run of 3b5a1d2
Codes in order, 750 MS/s (stretch)               0 errors at tt                              0           adc_ramp, extracted, CI of 8e968bb
Codes in order, slow sine, trims 1000            0 errors at tt                              0           adc_sine, extracted, CI run of 3b5a1d2
Codes in order after calibration                 0 / 0 / 0 / 0 errors, 32 codes              0           adc_run, extracted, CI-like 714c85c
Calibration cycles                               61 / 61 / 61 / 61                           64          adc_run, extracted, CI-like 714c85c
Thresholds off their taps after calibration      0 / 0 / 1 / 2 slices (missed)               0 slices    adc_run, extracted, CI run of 00c5a4e
  with the bank and the cut clock buffer         0 / 2 / 4 / 2 slices (missed)               0 slices    adc_run, extracted, CI-like f1d4abf
  with the precharge edge restored               1 / 0 / 0 / 2 slices (missed)               0 slices    adc_run, extracted, CI-like 3630683 and 714c85c
Residual offset after the search                 2.16 / 1.36 / 2.02 / 2.02 mV                3 mV        slice_trim, extracted, CI run of 3b5a1d2
Offset sigma before the search                   3.14 / 3.04 / 3.16 / 3.14 mV                printed     slice_trim, extracted, CI run of 3b5a1d2
DNL after calibration                            0.36 / 0.29 / 0.35 / 0.37 LSB               0.6 LSB     model, CI run of 3b5a1d2
INL after calibration                            0.34 / 0.28 / 0.35 / 0.34 LSB               0.5 LSB     model, CI run of 3b5a1d2
SNDR, 249.9 MHz sine                             29.16 / 28.88 / 28.34 / 29.48 dB            28 dB       model, CI run of 00c5a4e
Model against calibrated slices                  0.038 / 0.038 / 0.053 / 0.023 LSB           0.25 LSB    model_vs_slices, extracted, CI 2bd5e82
Power, 500 MS/s, converter and controller        11.34 mW at tt                              12 mW (tt)  adc_ramp and its post, extracted, CI-like 714c85c
Controller after its search                      0.064 mW at tt                              0.2 mW      adc_ramp's post, kit cells, CI-like 714c85c
Bias settling after the supply ramp              551 / 771 / 879 / 335 ns                    1000 ns     bias_start, schematic
Comparator noise, input-referred (estimate)      0.32 / 0.32 / 0.38 / 0.29 mV rms            none        .noise in the model bench, CI 2bd5e82
Latch time constant                              39.8 / 95.0 / 73.6 / 24.2 ps                40 ps       latch_tau, extracted, CI of 8e968bb
Controller setup and hold slack, 2 ns            0.04 and 0.05 ns, 0 routing violations      0           cal_flow, routed, slow and fast Liberty, CI-like 714c85c
Late decisions, codes other than old and new     0 / 0 / 0 / 0                               0           late_decision, extracted, development runs
===============================================  ==========================================  ==========  =====================================

The rows that are missed are listed with their figures in ``signoff/pending``.

Where the SNDR goes
-------------------

The model gives the worst SNDR over 100 seeded converters, and again with one of its terms left out
at a time. The table comes from the model bench in the CI run of 00c5a4e, extracted slice. The
terms do not add up, and removing the bus loss can even lower the SNDR, because the larger swing at
the slices makes the aperture error larger.

================================  ======  =======  ======  =======
SNDR (dB)                         tt      ss_cold  ss_hot  ff_cold
================================  ======  =======  ======  =======
all terms                         29.16   28.88    28.34   29.48
without the aperture spread       29.58   29.73    29.17   29.64
without the tap feedthrough       29.85   29.49    29.13   30.10
without the bus loss              29.24   28.76    28.51   29.49
without the comparator noise      29.18   28.90    28.42   29.48
without metastability             29.16   28.86    28.35   29.48
without the residual offsets      29.44   29.00    28.62   29.76
without the ladder mismatch       29.15   28.87    28.34   29.48
================================  ======  =======  ======  =======

The aperture term is each tap's delay from the bus to its preamp output in the ``slice_delay``
transient (9.45, 13.73, 13.73 and 6.88 ps rms), and the feedthrough term each tap's deviation at 25
clock edges in the ``feedthrough`` bench (2.30, 2.35, 2.53 and 2.15 mV at the worst tap).

Near-Nyquist check on transistors
---------------------------------

``make nyquist`` runs the calibrated converter of ``adc_run`` (extracted slices, seed-7 mismatch,
controller through d_cosim) at tt on a full-scale 246.9 MHz sine and records 81 samples. The model
then converts the same bus samples with the frozen trims. In the development run 32 of the 81 codes
differ, each by one code, where the model's noise and metastability account for about 10. The model
has no figure for the delay from the clock pin to the slices' sampling instant, so one common delay
(315 ps) is fitted to the record. The rest of the difference is in the levels. The model does not know
the run's mismatch draw, so its level at each frozen code misses that slice's offset (29 codes differ
with every level on its tap instead), and it has no term for the shift between calibration and
conversion that ``trim_errors`` shows.

Linearity and spectrum
----------------------

Transfer curve, DNL and INL and the spectrum come from the model at tt (development run of the model bench, extracted slice).

.. image:: plots/transfer.png
   :width: 400

.. image:: plots/dnl_inl.png
   :width: 400

.. image:: plots/spectrum.png
   :width: 400

Offsets before and after the trim
---------------------------------

Each slice_trim sample is one slice with a fixed-seed mismatch draw on the bottom or the top tap. It
measures the threshold at mid-code, runs the controller's search with noise sized from .noise, and
measures the threshold again at the frozen code. The plot shows the 128 samples of the CI run of commit
8e968bb (extracted slice). The slice is alone on its tap.

In the converter the 31 slices kick the 200 ohm bus together. Against the source, the input that the
converter digitises, this raises the calibrated thresholds by 4.6 to 5.8 mV at ss_hot (slices 16 and
2) and by 8.2 mV at ff_cold (slice 2) (``make cal-match``, extracted slice, no mismatch, development
runs). adc_run reads the thresholds on the bus at the clock pin's rising edge, where the kicks hold the
bus below the source, so it gives smaller figures: 1.37, 2.27, 3.26 and 2.28 mV above the taps on
average at tt, ss_cold, ss_hot and ff_cold (CI run of 4d3129b; design notes, "Calibrated thresholds
above their taps on the ramp").

.. image:: plots/offsets.png
   :width: 400

Power
-----

The converter draws 11.34 mW at tt and 500 MS/s, of which the analog top takes 11.28 mW from the
supply and both ladder ends together and the calibration controller 0.064 mW after its search
(adc_ramp at tt with its post, extracted slice, run of ``.ci/run`` on a clean clone of 714c85c). The
analog top gave the same 11.28 mW in the run of 3630683, and 11.17 mW with the cut clock buffer (run
of f1d4abf). Before the bank and the cut it drew 11.73 mW at tt, and 9.01, 9.85 and 14.26 mW at ss_cold,
ss_hot and ff_cold (adc_ramp, CI run of commit 3b5a1d2). The lock states power at tt only, so the
other corners were not run again.

adc_ramp's post adds the controller's figure (``appdrop/cal_power.py``) to the analog top's for the
power row. The bench maps ``rtl/cal_ctrl.sv`` with Yosys onto the kit's typical Liberty (267
flip-flops and about 820 gates), gives each clock net a tree of sg13g2_buf_16 leaves of at most eight
sinks as the flow's tree has, and drives it from the converter clock through 50 ohm and an
sg13g2_buf_8. It runs the search in Icarus on
the mapped netlist and then four cycles at 500 MHz with t walking one level a cycle on the kit's
transistors. The cells on a net that moves run a transient, and the others sit at their operating
point with their inputs held at their logic levels. With its clock gated, 19 cells move: the root
buffer, the clock gate, the synchroniser's two flip-flops and three gates behind each of the five t
inputs that change in the window. With every register clocked, as before the gate, the same bench
gives 6.0 mW (323 cells move, development run).

The breakdown below comes from ``make power`` (``appdrop/power_breakdown.py``), which runs a copy of
the top whose blocks each draw through their own 0 V source over a 32-cycle ramp at tt with trims at
1000 (development run, extracted slice, with the present clock buffer), and then the controller's
bench, whose line comes from the run of 714c85c. The two runs of the analog top average different
ramps (32 and 128 cycles).

=====================================  ======
Block                                  mW
=====================================  ======
31 slices (preamps and StrongARMs)     8.52
Clock buffer with its spine            1.43
Ladder (both reference sources)        1.10
Thermometer bank                       0.22
Encoder and output register            0.08
Bias                                   0.04
Cal buffer                             0.00
Total of the analog top                11.39
Calibration controller after search    0.06
=====================================  ======

The slices take 8.5 mW against the 7.2 mW that the plan gave their preamps and StrongARMs. The clock
buffer was first cut from 2.08 mW to 1.18 mW (its last stage from 128 and 384 um to 40 and 120 um),
but the cut's slow precharge edge raised the calibrated thresholds at the slow corners (design notes),
so its last nmos is back at 128 um and the buffer draws 1.43 mW. The switched capacitance of its own
loads sets a floor near 0.76 mW, so the 10.8 mW aim needs the slices' current to come down.

Plots
-----

=====================  ===========================================================
Plot                   Generator
=====================  ===========================================================
slice_layout.png       ``python3 layout/slice.py --picture build/gds/slice.gds doc/plots/slice_layout.png``
transfer.png,          ``python3 -m model.plots PARAMETERS_JSON LABEL`` on the parameters that the model
dnl_inl.png,           bench writes in its run folder
spectrum.png
offsets.png            ``python3 -m appdrop.offset_plot SPEC_FOLDER`` on a signoff run's spec folder
=====================  ===========================================================
