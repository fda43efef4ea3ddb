Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
runs at the corner named.

Junction areas in square microns
--------------------------------
The first StrongARM never evaluated: its integrating nodes stayed at the supply while the clock was
high. The areas had been written as ``as=0.7u``, which ngspice reads as 0.7e-6 m2, so every drain carried
a junction capacitance of nanofarads. Areas are now given in pico (``as=0.7p`` is 0.7 um2) in every cell.

Floating trim units unbalance the latch
---------------------------------------
With the trim at 1000 and no mismatch, the slice threshold sat 6.2 mV above its tap (tt). The seven
units whose switches are off still couple to the integrating node through the switch junctions, and
only node a had them. Dummy units with switches held off now mirror them on node b, and node a carries
a dummy of the half-step branch. The systematic offset fell to 1 to 3 mV.

Tap side without the input switch
---------------------------------
The preamp's inp saw the series gate and the bus while inn was wired straight to the tap, so the two
inputs settled differently after each clock kickback (2.6 mV at tt). An always-on replica of the input
switch now sits between the tap and inn.

Calibration mode differs from normal operation
----------------------------------------------
The search froze code 7 where code 8 was right, leaving 2.1 mV at the 0.6625 V tap (tt, no mismatch).
In calibration the preamp input reached the tap through a 1 um shunt gate of much higher resistance than
the series gate, so the kickback settled more slowly and moved the threshold by about 2 mV between the
two modes. The shunt is now sized as the series gate (4 um PMOS, 2 um NMOS).

Trim step below its window
--------------------------
With one minimum MIM (1.14 um square) as the unit, the step was 2.0 mV at tt between codes 7 and 8,
under the 2.2 mV floor. The unit is now 1.3 um square (about 2.5 fF), giving about 3 mV at tt.

Slow StrongARM
--------------
Near its threshold the first latch took 610 to 680 ps from clock to output at tt, because 32 units of
trim capacitance hang on each integrating node. The clocked tail was doubled to 8 um and the current
limit raised to about 380 uA, which brought it to 410 to 450 ps at tt. At ss_cold it is still about
0.85 to 0.95 ns with an input a fraction of a millivolt from the threshold, against the plan's 450 ps at
1 mV.

Narrow-width effect in the tail mirror
--------------------------------------
At L = 1 um a 10 um NMOS carries 13.2 times the current of the 1 um bias unit at the same gate voltage,
so a preamp tail written as ten units drew 132 uA. The tail is now 8 um (about 100 uA at tt).

Bias settling under its real load
---------------------------------
The first bias reference settled 877 ns after the supply ramp at ss_hot, because vbias carries several
picofarads of tail gates and a beta multiplier approaches its operating point slowly. The output branch
was doubled. A 4 um mirror PMOS needed 0.77 V of VSG at ss_hot and left the K = 4 devices 0.17 V, so it
was widened to 8 um. With the 24 um StrongARM current sources on vbias the worst case was 675 ns at
ss_hot; with the 36 um sources of the hysteresis repair it is 879 ns (bias_start, CI-like run of commit 3b40c79 on a clean clone).

The shared ngspice library reads no .spiceinit
----------------------------------------------
slice_trim runs its search through libngspice, which loaded none of the OSDI device models and stopped
at the first PSP transistor. The lines of the .spiceinit that the run was given are now replayed as
commands before the deck is read.

A node named like a .param on a long instance line
----------------------------------------------------
The first converter top carried all 124 trim bits as ports (167 in all), and its ramp gave one code for
every input with the supply drawing 3 nA. We first blamed the port count and gave the top one shared trim
code. The cause is numparam. signoff's header defines ``.param vdd`` (and ``vrefl``, ``vrefh``), and on an
instance line of more than 100 nodes ngspice 45 puts the value of a .param in place of a node of the same
name that sits past the 100th node, so the top lost its supply. The same top with the bench's supply node
renamed expands correctly, and so do the subcircuit's own port names. The top has its 124 trim inputs
again, and the converter benches name their nodes ``supply``, ``ref_high`` and ``ref_low``.
``tests/cases/numparam_collision.sp`` is the smallest deck that shows the failure (101 nodes, no supply
current), and ``tests/test_netlist_names.py`` keeps it and scans every bench and cell for the collision.

Comparator hysteresis
---------------------
The trim-step review found that a slice repeats its previous decision for inputs within a few
millivolts of its threshold: the threshold moves by 2.4 to 6.7 mV with the previous decision (tt,
ss_cold and ff_cold, no mismatch). The NAND latch behind the StrongARM loads its two outputs unequally
depending on the state it holds. The thresholds in the review are therefore taken from both sides.
The slice_trim bench still bisects with three decisions at each level, so its offsets carry up to half
of this hysteresis. Enlarging the latch made it worse (1.6 to 2.5 mV at ss_cold before, 2.6 to 3.8 mV after). Two minimum
inverters on each StrongARM output, which start every evaluation in the same state, took the
hysteresis from 4.35 mV to zero at tt and code 8 in a copy of the slice. The slice now carries a buffer
of two minimum inverters on each StrongARM output, with the NAND latch behind the second. One inverter
alone would hand the NAND latch two lows during every precharge. On the schematic the hysteresis fell to
at most 0.2 mV at the four corners (``slice_hysteresis``).

Complementary trim units
------------------------
One-sided units made each step a smaller fraction of a growing node, so the step fell from 7.4 mV at
the bottom codes to 1.9 mV at the top. Code c now switches c units onto node a and 15 - c onto node b,
each bit through a buffer whose first inverter drives the node b switches. On the schematic the step is
flat in code within 3 to 11 % at every corner. With the units alone the step was 6.8 mV, so a fixed
3.5 um square MIM on each node brought it to 2.2 to 3.5 mV (schematic, ``review/trim_steps.py``). The
fixed loads were later taken out again, because the drawn wiring carries their capacitance (see the
trim step on the drawn slice below).

Trim step over temperature
--------------------------
The step follows the StrongARM pair's ID/gm, which grows with temperature, while the preamp gain stays
nearly constant under the constant-gm bias. Its spread over the corners is 1.56 (2.23 mV at ss_cold on
the bottom tap, 3.48 mV at ss_hot on the top tap), wider than the window's 1.36. A 2 um pair narrowed
the spread to 1.22 at the two extreme corners, but tt then came out highest and the node capacitance
grew, so it was not kept.

Load resistor width
-------------------
The kit gives each rppd a 10 nm width error, which is 2 % of a 0.5 um load and about 2 mV at the preamp
input. The preamp loads are now 2 um wide at the same 5 kohm.

Pair mismatch in the kit's model
--------------------------------
Each MOS instance draws its own VT (3.9 mV um/sqrt(WL)) and an absolute length error of 2 nm. A pair's
VT difference is therefore sqrt(2) larger than the per-device figure that the plan's budget used, and a
short pair adds a large term from the reverse short-channel slope. The untrimmed spread measured 4.6 to
4.8 mV with a 16u/0.22u preamp pair, and turning off that pair's mismatch alone moved the worst sample
from -9.3 to +5.1 mV. A longer, larger pair needs a bias change to keep the top headroom rule and has not
been made.

Feedthrough at the clock edges
------------------------------
With the first release's 25 ohm segments tap 16 moved by 10.08 mV rms at the clock edges. Segments of
5 ohm brought it to 1.80 mV at tt but left 2.01 mV at ss_hot, where the rppd sheet is at its wcs value and
warm. The segments are now 4.5 ohm (w = 74 um, l = 1 um, 2.8 mA), giving 1.57 to 1.88 mV.

Input switch without its NMOS
-----------------------------
At 1.08 V the NMOS of the old transmission gate had 0.42 V of gate drive at the bottom tap and conducted
almost nothing (1.8 Mohm um at ss_cold). The series gate and the shunt are now single PMOS devices in one
n-well tied to inp, which removes the body effect and takes R_on from 18.1 to 10.7 kohm um at 0.6625 V,
ss_cold. A 12 um device gives 0.89 kohm there.

A low-resistance switch costs the bus
-------------------------------------
The 12 um pair with its n-well adds about 37 fF to each slice, on top of the 32 fF that the preamp and the
StrongARM present through it. The bus carried 1.63 pF at ss_cold on the schematic without the well
load and 1.97 pF at tt with the extracted slice, so its bandwidth is 378 to 442 MHz against 530 MHz. A
6 um switch would bring the bus to 1.51 pF but double the delay spread, and the spread comes from the
switch: with the switch replaced by 1 ohm it is 2.3 ps rms at ss_cold, while R_on falls from 0.89 kohm
at the bottom tap to 0.24 kohm at the top. Both rows stay open.

The n-well load is lost in extraction
-------------------------------------
The schematic first carried a 9 fF capacitor for the input switch's n-well on inp. LVS refuses ideal
elements, and Magic extracts no well junction, so neither the schematic nor the extracted slice carries
that load now. The bus and delay figures are optimistic by about 0.28 pF of bus load (13.8 ps of spread
at ss_cold with the estimate in, against 11.8 ps without).

A second transient in one ngspice session
-----------------------------------------
The feedthrough deck first ran a mid-scale transient and then a sine transient in one control section,
and the second one stopped with "timestep too small" at 69 ps on the ladder's end node. The deck now
runs one transient in which the sine starts at 10 ns, and takes its reference from the edges before it.

Ladder ends with the heavier ladder
-----------------------------------
With 2.8 mA through the ladder, the benches' 1 ohm source resistors drop about 2.8 mV each, so tap 1
sits near 0.665 V instead of 0.6625 V at tt. slice_trim therefore reads the loaded tap from an operating
point and measures every threshold against it, not against the nominal level.

Noise total of ngspice
----------------------
The first noise estimate of slice_trim read 11 mV rms because it took the square root of
``onoise_total``. In ngspice 45 that vector is already the integrated rms voltage (it equals the square
root of the integral of the squared spectrum to within 0.2 %), so it is used as it is.

Kit ntap1 beside a wide n-well
------------------------------
The first drawing failed NBL.a six times. The kit's ntap1 PCell draws its own nBuLay, and beside the
buried layer that the deck generates under a wide n-well it left slivers under 1 um. The n-well taps are
drawn by the script (1 um n+ active with four contacts) without nBuLay.

Latch-up spacing
----------------
LU.a and LU.b failed on rows of more than 20 um with one tap at their start. The script now puts a tap
before any device that would start more than 12 um from the last one.

A long route stops the StrongARM
--------------------------------
With every net that spans rows taken to a Metal4 column at the cell's right edge, soutp and soutn
carried 94 fF and the extracted slice never decided, although LVS matched. The columns now sit at the
median of each net's pins, the loads lie flat below the preamp and the StrongARM has a row of its own,
which brought soutp to about 16 fF.

Coupling moves the threshold
----------------------------
Tracks sorted by name put soutp two tracks from clk and outp beside the preamp tail, and the extracted
threshold moved by about -15 mV against the schematic at tt. The two nets of each pair now run on
adjacent tracks with two free tracks on either side, the clock takes the track farthest from the
devices, and the StrongARM is mirrored about its tail. The shift is now about -3.4 mV at tt.

Dummy row between the nodes
---------------------------
With the node a and node b rows adjacent, their TopMetal1 bars coupled 7.4 fF between the integrating
nodes. A row of dummies between them and a row pitch of 5.5 um cut that coupling to 2.6 fF in all.

The trim step collapsed on the drawn slice
------------------------------------------
The first extracted slice stepped about 0.63 mV a code at tt (code 0 at -7.1 mV, code 15 at +2.4 mV),
against 2.6 mV on the schematic. An off unit only leaves its node when its floating bottom plate carries
little capacitance, and the drawn bottom-plate nets carried a great deal: the eight bit-3 units of node a
had 14.1 fF to their twin group on node b, 13.7 fF to vss and 8.2 fF to the bit-2 group. The units of
each group now share one Metal5 plate, the groups stand 3.4 um apart, and each group drops straight to
its switch beside the array, which brought the bit-3 plates to 3.7 and 4.1 fF. The integrating nodes
themselves carry about 25 fF of wiring, so the fixed 3.5 um loads were removed. The step is now 1.5 to
3.6 mV at the four corners (extracted, no mismatch). The schematic without the loads steps about 6.8 mV,
so only extracted runs judge the step from here on.

Hysteresis of the drawn slice came from its wiring
--------------------------------------------------
The drawn slice of the second release's CI run (commit 0e4cb81) showed 0.94, 4.53, 2.03 and 0.12 mV of
hysteresis at tt, ss_cold, ss_hot and ff_cold (``slice_hysteresis``, extracted), against 0.08 mV at
ss_cold on the schematic, and the converter ramp showed 10 code reversals at ss_cold and 8 at ss_hot.
An earlier version of this note blamed a decision that had not reached the SR latch when the clock
fell. The waveforms say otherwise: with the input 1 mV from the threshold, after a low and after a
high previous decision, the StrongARM itself decides the two ways, and at the start of the measured
evaluation the preamp outputs still differ by about 10 mV between the two cases. They were settling
from the 30 mV step that forced the previous decision, with a time constant of about 300 ps at ss_cold,
and the StrongARM outputs still carried about 1 mV of the previous decision. Taking the extracted
capacitance off one group of nets at a time, the StrongARM outputs and the preamp outputs were the
nets that counted, and the integrating nodes hardly.

The nets were made smaller and the devices that drive them larger, each step measured with
``signoff sim ... slice_hysteresis --corner ss_cold`` on the extracted slice:

- stronger buffer stages (1 um, then 2 um NMOS) and a NAND latch of twice the width, and 4 um
  cross-coupled devices: 3.48 mV;
- the two nets of each pair one track apart instead of adjacent (outp to outn 9.3 to 4.6 fF, soutp to
  soutn 4.8 to 2.0 fF): 1.88 mV;
- each half of the preamp and StrongARM pairs as two devices of two fingers about a shared drain, so
  each output has half the drain strips (outp 19.8 to 15.6 fF): 1.45 mV;
- the cross-coupled devices at both ends of the input pair and the clocked tail at the row's end
  (soutp 17.0 to 15.8 fF): 1.25 mV, and 0.20, 0.20 and 0.12 mV at tt, ss_hot and ff_cold;
- the StrongARM current limit 36 um instead of 24 um (about 1.5 times the current): 0.66 mV.

Tried and dropped: 3 um output precharge (1.45 to 1.41 mV, and no change at 0.66 mV, for 0.16 mW more
at tt on a short ramp), 4 um node precharge with an equalising switch between the nodes (4.53 mV, since
it loads the nodes), 0.3 um cross-coupled NMOS (no gain), twice the current limit (0.59 mV, but the
bias then settles in 1079 ns at ss_hot against 1000), moving the SR latch to the trim row (no change on
outp and outn). With 36 um the bias settles in 879 ns at ss_hot (``bias_start``, schematic bias with
the converter's vbias load).

In the CI-like run of commit 3b40c79 on a clean clone the drawn slice gives 0.23, 0.66, 0.20 and 0.16 mV at tt, ss_cold, ss_hot and ff_cold, the
ramp takes every code in order with 0 reversals at all four corners, the residual offset is at most
1.99 mV, and the power at tt is 11.58 mW. The row ``hysteresis`` stays open at ss_cold, where taking the
extracted capacitance off the preamp outputs alone brought it to 0.23 mV in a development run.

Every converter ramp ran twice
------------------------------
A CI run showed the tt ramp writing its record after 48 minutes and then starting a second transient.
``ngspice -b`` executes the deck's .control block, whose ``run`` performs the .tran analysis, and then
runs the deck's .tran line once more on its own. The first release's ramps, sine and encoder bench
therefore cost twice their simulation. Each of those control blocks now ends with ``quit``.

The converter benches did not fit in CI
---------------------------------------
With the calibrated converter at four corners, the model and its agreement bench added, the converter
runs alone would have taken about 540 minutes of one core, and CI would have needed more than two
hours on eight cores. A profile of the first 16 cycles of the tt ramp (``rusage all``) showed 90 % of
the time in device evaluation and a quarter of the time points rejected, so the step control was the
lever. With ``trtol=25`` (default 7) the same window took 0.57 of the iterations. Whole ramps at tt,
ss_cold and ss_hot with the extracted slice then gave 0 code errors, 32 codes and transitions within
one ramp step of the runs without it, in 26 to 31 minutes against 39 to 48 minutes on a loaded
machine, and the ff_cold ramp and the tt sine 0 code errors with it. The converter benches (adc_ramp, adc_sine, adc_run) take it. slice_trim, which resolves a
threshold to 0.1 mV, keeps its settings and instead bisects the second threshold of each pair, and
the residual, inside a window around the expected value, which took its transients from 52 to 33 a
sample.

Controller setup at 2 ns
------------------------
The first routed controller missed setup by 0.41 ns at the slow corner on cal, which leaves on the
falling edge: the clock tree alone takes 0.55 ns there. Codes are used only from the fourth rising edge
after cal falls, so the constraints give cal two cycles. A second miss of 0.01 ns came from the
search's sample and decide enables, decoded from the state and fanned out to about 250 registers.
They are now registered one cycle ahead with the same cycle timing, and the worst setup slack is
0.20 ns with the 5 % derate.

Reset synchroniser
------------------
rst_n comes from outside with no relation to clk, so the controller takes its release through two
registers and every other register leaves reset on one edge. done therefore rises on the 61st rising
edge after release rather than the 59th of the plan, within the 64 allowed.

Bench race on reset release
---------------------------
The controller's Icarus bench first cleared its edge counter on rst_n's rising edge in a process of its
own, which Icarus ran after the calibration task had already read the stale count, so three of eight
calibrations ended at once. The counters are now cleared when rst_n falls.

CI over its time limit with the calibrated converter
----------------------------------------------------
The CI plan counted on about 60 minutes of one core for each calibrated converter run (adc_run). In a
run of ``.ci/run`` on a clean clone of commit 3b5a1d2 each of the four runs took more than 97 minutes
with trtol 25, and a 28 ns cut at tt before trtol 25 had shown about 21 s of one core per simulated
nanosecond, twice the ramp's rate. With slice_trim at 82 to 145 s a sample under full load, the model
and its agreement bench, CI needs more than 1,100 minutes of one core and runs well past its
120-minute limit.

The cause was the simulator's step control. ngspice sets trtol to 1 in any deck that holds an XSPICE
'A' device (it prints "Reducing trtol to 1 for xspice 'A' devices") unless the control variable
``xtrtol`` is set, so adc_run's ``.options trtol=25`` never took effect. A profile of the first 50 ns
at tt (``rusage all``) took 857 s with the controller, its bridges and d_cosim, 133 s for the first
10 ns with only the input bridge kept and the trims held by sources, and 500 s for 50 ns with no
XSPICE device at all: the time points rose 3.9 times wherever an 'A' device was present, with or
without d_cosim. With ``set xtrtol=25`` in the control block the same 50 ns took 354 s, but whole
runs at 25 stopped with "Timestep too small" (timestep 1.25e-22 s, cause unrecorded) at 107.6 ns at
tt, 87.4 ns at ff_cold and 37.5 ns in the near-Nyquist deck. Cuts of that deck at 25 and 12 stopped
in the same way with the bridge delays at 10 ps, with the dac_bridge edges at 100 ps, with the trims
held by sources and only the input bridge kept, and with the bridge reading clk and rst_n alone, so
no one part of the interface causes it: ngspice's own reduction to 1 with 'A' devices is there for a
reason. At 7 the near-Nyquist cut passed its first 60 ns in 587 s, the tt and ff_cold ramp decks their
first 130 ns (past both stops) in 1141 and 1203 s, and the tt deck's first 23 cycles gave the same
3565 slice decisions as at 1, where 25 had changed 17 slices' decisions. adc_run now sets
``xtrtol=7``. slice_trim
also gave up ``alterparam`` and ``reset``, which rebuilt the circuit before every transient, for
``alter`` on the sources in place; two samples at tt gave the same figures to the last printed
digit.
With both changes a run of ``.ci/run`` on a clean clone of commit 2bd5e82 took 5,258 s, with adc_run
at 44 to 58 minutes of one core a corner and slice_trim at 36 to 60 s a sample.

Calibrated thresholds above their taps on the ramp
--------------------------------------------------
The first whole adc_run runs (CI run of 2bd5e82 on a clean clone, seed-7 mismatch, extracted slices)
gave 0 code errors, 32 codes and done after 61 cycles at every corner, but one slice at ss_hot and two
at ff_cold whose thresholds, read from the ramp's transitions, lie 6.48 and up to 6.71 mV above their
taps against the 6.23 mV that trim_errors allows (one ramp step of 3.23 mV and 3 mV). The 31
thresholds sit on average 1.37, 2.27, 3.26 and 2.28 mV above their taps at tt, ss_cold, ss_hot and
ff_cold with a spread of 1.7 to 2.2 mV, and their offsets climb by about 0.4 mV from slice to slice
and fall back by one ramp step, which is the ramp's sampling grid moving against the taps. Much of the spread is therefore quantization, and what takes the margin is
a common offset of 1.4 to 3.3 mV between calibration, where both preamp inputs sit on the tap, and
conversion, where the input comes from the loaded bus through 200 ohm.

The ``cal_match`` bench (``make cal-match``) measures it on one extracted slice at ss_hot with no
mismatch. The slice is calibrated and its conversion threshold bisected at the frozen code, once alone
(slice_trim's surroundings) and once among all 31 clocked slices on one bus behind 200 ohm. Both
searches froze code 8, so calibration itself is not disturbed by the other slices, because with cal
high both preamp inputs sit on the slice's own tap and every kick is common to them. In conversion the
31 StrongARMs kick the shared bus together, about −19 mV 200 ps after the rising edge and +14 mV after
the falling edge (slice 2, 5 mV above its tap), while the tap moves by about 1 mV. Against the source
the threshold moves up by 5.81 mV for slice 2 and 4.59 mV for slice 16, of which the bus accounts for
6.00 mV in both (a 1 ohm source removes it). Read against the bus at the clock edge, as adc_run reads
it, the shift is 3.10 and 2.20 mV, and slice 16's +3.14 mV matches adc_run's average of 3.26 mV at
ss_hot. At ff_cold slice 2 moves by 8.16 mV against the source. adc_run's fast simulator settings
read 0.19 mV lower than reltol 1e-4 with a 10 ps step, so they are not the cause.

Two more things widen the gap for slices 1, 2, 30 and 31. adc_run measures each threshold against its
nominal tap, and the 1 ohm sources of the ladder ends move tap 2 by +2.25 mV at ss_hot and +2.62 mV at
ff_cold (the top taps by about as much downward). Also, reading against the bus hides 2 to 3 mV that
a DC input at the source would see.

One remedy outside the slice was tried on the bench only: an rppd resistor between each ladder tap and
its slice, so that the tap side sees a kick of its own. With 3 to 12 kohm the shift against the source
falls to about 2 mV at ss_hot and ff_cold, but read on the bus it overshoots to −1 to −2 mV, and its
noise, feedthrough and bandwidth cost were not checked. The fix belongs at the cause, in the input
network, so that calibration sees the kick that conversion sees.

A second remedy, also on the bench only, puts a resistor in each slice's calibration shunt, between
the tap and the shunt PMOS, so that in calibration a slice's own kick moves its input as the kicks of
all 31 slices move the bus in conversion: the bus is 200 ohm shared by 31 slices, which to one slice
looks like 31 x 200 = 6.2 kohm with about its own input capacitance, and the series gate and the
replica are untouched, so conversion does not change. It was run with ``cal_match`` on a copy of the
extracted netlist with the four shunt fingers moved onto a new node and an ideal resistor to the tap
(development runs at ss_hot, no mismatch). Those runs made the copy with a one-off script; the same
edit is now ``python3 -m appdrop.cal_match 2 --signoff --shunt-ohms 6200``, whose netlist matched the
script's line for line but for the resistor's name, and which has not itself run a bench. Slice 2
froze code 8 with 1 mohm (as with no resistor), 6 with 3.1 and 6.2 kohm and 7 with 12.4 kohm; its conversion threshold among the 31 slices
against the source moved from +6.30 mV to +0.39, +0.30 and +2.74 mV, and read on the bus from +3.93 to
−1.88, −1.96 and +0.45 mV. Slice 16 with 6.2 kohm froze code 6 and sat −0.64 mV from the source and
−2.57 mV on the bus. So against the source, which is the input that the product converts, the shift
is gone at 3.1 and 6.2 kohm; the bus still sits 1.9 to 2.4 mV below the source at the clock edge
in the loaded runs, likely the kicks' average current through 200 ohm, which every slice shares (not
separated by a run). The lone slice now
calibrates 3.2 to 5.6 mV low, as it should, since the resistor stands in for 30 slices that are not
there. tt and ss_cold were not run, two ff_cold runs were stopped before their loaded case ended, and the resistor is not in the drawn slice, so adc_run
has not seen it. It is the input-network change that the redraw of the slice should carry. The row
stays open (signoff/pending, trim_errors).

A third attempt drew that resistor into the slice: 17.5 squares of rppd (w 1 um, l 17.5 um, about
4.6 kohm, 4.1 to 5.0 kohm from bcs to wcs) between the tap and the shunt PMOS, in the slice's resistor
row under the preamp loads. The drawn slice passed DRC, LVS and extraction (``signoff run
signoff/slice.toml``) and grew from 95.62 x 119.35 um to 95.62 x 123.15 um. The runs on its extracted
netlist, all development runs, were these:

- adc_run (seed-7 mismatch, controller in d_cosim): 61 cycles, 0 code errors and 32 codes at tt,
  ss_cold and ss_hot. The thresholds now sit below their taps: −4.85, −3.19 and −2.55 mV on average,
  from −8.69 to +2.90 mV, against +1.37, +2.27 and +3.26 mV without the resistor. So trim_errors was
  8, 1 and 0 (slices 15, 23 to 25 and 28 to 31 at tt, and slice 28 at ss_cold). At ff_cold ngspice
  stopped with "Timestep too small" at 105.4 ns, before done, so that corner has no figure. The
  resistor moved the mean by about 6 mV at each corner. The shift that it has to cancel, however, goes
  from 1.4 mV at tt to 3.3 mV at ss_hot, and reading the thresholds on the bus takes another 2 mV off.
  So 4.6 kohm overcorrects at tt and ss_cold.
- cal_match at ss_hot, no mismatch. Among the 31 slices, slices 2 and 16 froze code 6 and sat +0.30 and
  −0.83 mV from their taps (−1.93 and −2.71 mV read on the bus). On slice_trim's bench, with the slice
  alone on its tap, both froze code 6 and sat −5.70 mV from their taps. The resistor stands in for 30
  slices that the lone bench does not have, so the lone slice calibrates low. The residual_offset row,
  which that bench measures, would then fail.
- A bench that keeps the converter's bus: SliceBench's ``stand_ins`` option (``other_slices`` in
  appdrop/slice_trim.py, and cal_match's case ``stand_ins``) puts two more slices on the bus. One sits
  at the middle tap of the slices below, the other at the middle tap of the slices above. For each, a
  current-controlled source repeats its input current so that the bus carries its group's count. At
  ss_hot with no resistor, this bench put slices 2 and 16 at +6.95 and +6.67 mV from their taps at code
  8. Among the 31 slices, slice 2 sat at +6.30 mV (the 1 mohm run of attempt 2). With the resistor,
  the bench gave +0.86 and +0.48 mV at code 6, against +0.30 and −0.83 mV among the 31 slices. So the
  stand-ins come within 0.6 to 1.3 mV of the 31 slices, for 106 to 126 s of CPU a case against 32 to
  34 minutes, and about 3.2 times the 33 to 39 s of the lone slice.
- slice_trim on that bench with the resistor (ss_hot, two seeds at each end tap): the untrimmed
  offsets were 9.4 to 11.4 mV, since the kick now shows in conversion at mid-code. The codes were 5
  and 6, and the residuals 1.48, 4.71, 2.41 and 2.98 mV. About 1.4 mV of each worse side is the bus
  still settling from the ±40 mV level that forces the previous decision: with its full 2 pF, the bus
  put the hysteresis figures at 2.8 to 3.3 mV, against about −0.4 mV before.

So the drawn resistor traded trim_errors at ss_hot for trim_errors at tt and ss_cold. The slice bench
that has to judge it puts the residual beyond 3 mV at ss_hot. The resistor was therefore not kept,
and the row stays open after three attempts (signoff/pending, trim_errors), with its best figure from
the CI run without the resistor. From these figures, a resistor of about 2 kohm would centre the
thresholds at tt and at ss_hot. This is an estimate, not a run. The slice benches would then need the
stand-ins, with a smaller step to force the previous decision so that the bus's settling stays out of
the offset. That belongs with the input-network change (design review, fault 32), since a lighter
preamp pair changes the kick and so the value.

Model SNDR below 28 dB at ss_hot
--------------------------------
The first model gave 28.60, 28.14, 27.81 and 29.06 dB at tt, ss_cold, ss_hot and ff_cold (CI runs of
3b5a1d2 and 2bd5e82), so the sndr row missed at ss_hot. Two of its terms came from short stand-ins
that read higher than the project's own benches. The aperture term was an AC analysis at five held
bus levels with the clock low, 11.3 to 17.4 ps rms against the transient's 9.4 to 13.7 ps. The
feedthrough term came from six clock edges of a 240 MHz input, whose phase moves 0.48 of a cycle from
edge to edge, so the six edges sampled the sine near its two peaks only (2.66 to 2.97 mV at the worst
tap against 2.15 to 2.53 mV over the bench's 25 edges).

The model now runs the deck of ``slice_delay`` (its transient, with the sine at the model's 249.88 MHz)
and the whole deck of ``feedthrough``, and takes the per-tap delays, the per-tap feedthrough and the bus
loss at 249.88 MHz from them. The CI run of 00c5a4e (extracted slice) gives 29.16, 28.88, 28.34 and
29.48 dB, as the development runs did. The price is CPU, 11.4 to 12.2 minutes a corner in that run
against 5.9 to 7.2 before. The model also prints the worst SNDR with each term left out, which shows that the aperture
spread and the feedthrough still take about 0.8 dB each at ss_hot.


Late decisions reached the output register after its edge
---------------------------------------------------------
The first encoder took t straight from the slices' SR latches. At ss_cold a decision within about
40 uV of its threshold sets t 1.44 to 1.60 ns after its rising edge, against 1.18 ns at 1 mV, because
the StrongARM only resolves as precharge begins. The multiplexer tree needs about 0.6 ns more, so it
reached the output register after the next edge. One extracted slice on t4 with the other t held for
code 3 gave code 5 at 40 to 20 uV of overdrive and code 7 at 10 and 5 uV (design review, fault 30).
The ramps showed none of it, since a 128-cycle ramp samples that close to a threshold about once in
three ramps. A thermometer bank of 31 flip-flops (``cells/bank.spice``) now takes every raw decision
on the register's clock, the encoder works from the banked code with a whole cycle, and the output has
two cycles of latency. The controller reads the banked code.

A rising t is not cut off by precharge
---------------------------------------
The plan took about 1.6 ns after the edge as the latest t at ss_cold, on the reasoning that a decision
not resolved when precharge begins leaves the SR latch on its old value. ``late_decision`` (development
runs, extracted slice) found that this holds for a falling t only, which stops near 1.36 to 1.40 ns
below 10 uV of overdrive. A rising t keeps growing as the overdrive shrinks, about 1.49 ns at 30 uV,
1.6 ns at 2 to 5 uV and 1.83 ns at 0.3 uV at ss_cold (1.70 ns at ss_hot), likely because the SR latch
regenerates from a runt pulse after precharge has begun (not confirmed by a run). Every such decision
still reached the bank before its edge, with 0.18 ns of setup left at 0.3 uV, and no trial gave a code
other than the previous or the new one. A latch that captures only during evaluation, or a StrongARM
closer to the 40 ps time constant, would bound t near 1.4 ns.

Hold repair of the controller stalled on the largest delay cell
---------------------------------------------------------------
With t's minimum input delay at 0, the routed controller missed hold at the fast corner by 8 to 13 ps
in three flow runs. The repair reached for sg13g2_dlygate4sd3_1, which adds 0.28 ns at the fast corner
and 0.6 ns at the slow one, so each insertion ate the setup margin of the same path and the repair
stopped short. The flow now leaves that cell out (``DONT_USE_CELLS``), the repair uses 33 of the
smaller dlygate4sd2 cells, and the slacks are 0.102 ns for setup and 0.086 ns for hold.

Icarus reads unknown where the value is known
---------------------------------------------
In Icarus 13, ``$isunknown`` applied to a function's result or to an array element with a variable
index returned 1 for known values in some contexts (small test programs and a scratch copy of the
controller's bench). The bench and the comparator model now apply it to plain variables only, and a
test checks that a trim that is never reset is still counted as unknown.

The bank's cost in the converter benches
----------------------------------------
The 31 flip-flops add 682 transistors to a converter of about 1,500. The first 24 ns of the tt ramp
took 256 s of CPU with the bank against 175 s without it (240 s with the bank and the old clock buffer,
runs side by side on this machine), and a whole adc_run at tt took 4,849 s of ngspice CPU against
2,786 s in the CI run of 00c5a4e, with three other simulations sharing the machine. The feedthrough row
now takes its figure from the model bench, which runs the same deck whole, and encoder_codes runs at
reltol 1e-3 (3.1 min at ss_cold with the same figures, against 6.4 min), to win some of it back.

CI past its limit with the bank
-------------------------------
The first CI run with the bank (clean clone of 9328125) did not finish in 120 minutes. Its spec stage
took 6,578 s, the planted faults had not run, and adc_run at ss_cold stopped at once. That run failed
its operating point: gmin stepping reported a singular matrix at a slice's output into the bank, and
source stepping gave up too. A shunt of 1 Tohm on every node (``rshunt=1e12``, 1 pA at 1 V) lets it
converge, and adc_run now sets it.

The late-decision runs were the other part. Signoff starts the locked rows' runs first, so the four
late_decision runs, each with five taps one after another (85 search transients), began after about
100 minutes and ran about half an hour each. The wrong_codes row now runs the deck once for each tap
(``at = {tap = [4, 8, 16, 20, 24]}``), twenty runs of about 3.4 minutes at ss_cold (tap 24,
development run) that fill the cores as they come free. The slice_delay bench is no longer run by CI.
The model bench already ran its deck for the aperture and bus terms, and now runs its bus sweep too,
so delay_spread and bus_bandwidth take that run's figures (9.45 ps and 386.5 MHz at tt in a
development run, against 9.4 ps and 386 MHz from the bench at 250 MHz).

We also tried an 11-transistor true single-phase clock flip-flop in the bank to cut the converter's
cost. Over the first 40 ns of adc_run at ss_cold (runs side by side on this machine) the current bank
took 8,664 Newton iterations and 426 s, the single-phase bank 9,100 iterations and 425 s, and the
converter with no bank at all 8,863 iterations and 369 s. The bank costs about 15 % of a converter
run, and the smaller flip-flop wins none of it back, so it was not kept. The first 40 ns of the tt adc_ramp deck took
283 s in one run and 414 s in another with less load on the machine, so the CPU figures in this
project vary by half again from run to run, and iteration counts are the better measure.

These changes did not bring CI under its limit. The run of ``.ci/run`` on a clean clone of f1d4abf
(two development runs sharing the machine) was stopped after 145 minutes with its spec stage still
going. Its adc_run runs took 72 to 92 minutes of ngspice CPU and 86 to 117 minutes of wall time, and the
model took 27 to 30 minutes of its workers' CPU against 12 alone, so with eight or more simulations on
the eight cores every run took two to two and a half times its CPU alone. The calibrated converter runs
alone are longer than the 100 minutes that CI may take. Fewer extracted devices in the slice (the drawn
slice has 126 transistors against 57 in its schematic, from dummies and split fingers) would cut every
converter run, and the model and model_vs_slices each run two simulations as one signoff job, so the
machine holds more simulations than cores. Neither has been changed yet.

Where CI's time goes, and what was cut
--------------------------------------
The last CI run on record (54d4ffd) took 6,897 s for its spec stage and was stopped at 7,200 s in its
planted faults. Runs alone and side by side on this machine (development runs) put the parts in order:

- Eight copies of the first 30 ns of adc_run at tt side by side took 389 to 444 s each against 350 s
  alone, so with eight simulations on the eight cores each runs about 1.2 times slower, not two to two
  and a half: those figures came from runs that shared the machine with more simulations than cores.
- In that 30 ns, 91 % of the analysis time was device evaluation (``rusage all``: 289 of 318 s), and
  the deck has 708,523 lines after expansion, which take 55 s to read. The time goes where the
  transistors are evaluated, so the cost of a run follows its Newton iterations.
- The model's feedthrough deck took 450 s alone and its slice_delay deck 410 s, of which 163 s went to
  the five bus operating points and their AC sweeps. The model runs both at every corner, and again at
  every corner for its planted ladder fault, which runs after the spec stage and so adds to CI's wall
  time in full.

Two changes came out of this:

- The slice_delay transient takes a 20 ps step limit (mean delay and spread 185.10 and 9.451 ps
  against 184.97 and 9.450 ps at 5 ps, 258 s against 410 s), and its bus operating points go straight
  to gmin stepping (``noopiter``; 1,546 iterations against 1,807, the same bandwidths). The feedthrough
  transient takes a 40 ps limit (2.307 mV at the worst tap against 2.304 mV, 394 s against 450 s).
  Each of these moves its figure in the fourth digit.
  The model at tt then took 14.3 minutes of its workers' CPU with six simulations on the machine,
  against 29 in the f1d4abf run, with aperture spread 9.451 ps, feedthrough 2.307 mV, bus bandwidth
  386.5 MHz, SNDR 29.17 dB and DNL 0.361 LSB (``signoff sim ... model --corner tt``).
- The late-decision search starts 4 mV either side of its tap instead of 40 mV and halves 14 times
  instead of 17, to 0.49 uV against 0.61 uV: the thresholds had lain 0.27 to 0.90 mV above their
  taps at every corner and tap with the cut clock buffer (development runs), and 0.30 to 0.97 mV with
  the present one (run of 3630683). A threshold beyond the first bracket now fails the tap.
- Tried and not kept: switching adc_run's step control once calibration is done. ngspice applies
  ``xtrtol`` again when a stopped run resumes ("Override trtol to 25"), so a deck can stop when done
  rises, run two more cycles at 7 and go on at 25, the ramps' setting. Over 140 to 180 ns at tt, 25
  took 6,205 Newton iterations against 8,730 at 7; the bus at the clock edges lay 0.3 mV lower and two
  of 19 slice decisions near their thresholds went the other way, one ramp step each. During
  calibration 25 saved nothing (the first 30 ns took 8,123 iterations against 7,873). But the whole
  run at ff_cold stopped on "Timestep too small" (timestep 1.25e-22 s) at 201.4 ns, 70 ns after the
  switch, as whole runs at 25 had stopped before, so adc_run stays at 7 throughout.
- Tried and not kept: ``method=trap`` (934 time points against 1,302 over the first 30 ns, but only
  11 % less time), ``vntol=1e-4`` (more iterations, 9,066 against 7,873), trtol 25 for the feedthrough
  deck (no gain: its 20 ps step limit sets the step), and running the slice configuration beside the
  converter's (it takes 37 s).

The run of ``.ci/run`` on a clean clone of 3630683 with these changes took 6,597 s for its spec stage
against 6,897 s for 54d4ffd, and 7,586 s (126 minutes) in all (SIGNOFF OPEN for the converter, with
its planted faults taking 932 s after the spec stage, and SIGNOFF PASS for the drawn slice). Its run
folders show where the time went:
slice_trim's 128 samples took about 85 s each under full load against 36 to 60 s alone in earlier
runs, about 180 minutes of one core, and model_vs_slices 27 to 29 minutes a corner, so the two
lone-slice benches at reltol 1e-4 take about as much as the four calibrated converter runs (70 to 83
minutes of ngspice CPU each). They are the next place to cut; the converter runs set the critical
path at 72 to 92 minutes of wall time.

Thresholds moved up at the slow corners with the cut clock buffer
------------------------------------------------------------------
With the bank and the cut clock buffer the calibrated converter put its thresholds higher above their
taps at the slow corners (run of ``.ci/run`` on a clean clone of f1d4abf). On average they sat 1.36,
3.25, 4.15 and 2.23 mV above their taps at tt, ss_cold, ss_hot and ff_cold, against 1.37, 2.27, 3.26
and 2.28 mV before the bank (CI runs of 2bd5e82 and 00c5a4e), and trim_errors rose from 0, 0, 1 and 2
slices to 0, 2, 4 and 2. The bank does not touch the slices' inputs, but the cut slowed the spine's
edges: at ss_hot it rises in 103 ps against 60 ps and falls in 119 ps against 56 ps (clock_buffer
bench, development runs). The spine's edges change how the 31 StrongARMs kick the 200 ohm bus during
conversion and not during calibration, where each input sits on its own tap.

An adc_run at ss_hot with the bank and the first clock buffer's spine stages (register branch as cut,
development run) put the thresholds 3.32 mV above their taps on average, with one slice (slice 2,
6.54 mV) over the limit, as before the bank. So the cut spine stages cause the shift. We then resized
the spine for a fast rising edge alone (last pmos 240 um, third stage skewed to pull its gate down),
which rose in 57 ps at ss_cold and 62 ps at ss_hot and fell in 88 and 96 ps, for 1.56 mW at tt against
1.23 mW (clock_buffer bench). adc_run at ss_hot with it gave four slices again and 4.13 mV on average
(development run), so the rising edge is not the cause, and that sizing was not kept.

The precharge edge was. A spine with the first buffer's 128 um last nmos, a 40 um third-stage pmos to
drive it and the cut's 120 um last pmos falls in 55 ps at ss_cold and 60 ps at ss_hot and still rises
in 101 and 110 ps (clock_buffer bench, development runs). adc_run with it (development runs)
put the thresholds 1.72 mV above their taps on average at ss_cold and
2.58 mV at ss_hot, worst 5.67 and 5.94 mV, with no slice over the limit: lower than before the bank
(2.27 and 3.26 mV). The spine now has that sizing. It draws 1.44 mW at tt with its loads against
1.23 mW for the cut (clock_buffer bench), so about 0.2 mW of the cut comes back, and the converter
draws 11.28 mW at tt.

In the run of ``.ci/run`` on a clean clone of 3630683 the four corners gave 1, 0, 0 and 2 slices, with
the thresholds 1.61, 1.72, 2.58 and 2.39 mV above their taps on average. The slow corners are as good
as or better than before the bank, but at tt, where the precharge edge falls in 41 ps, and at ff_cold
(its edge not measured) the thresholds sit higher than with the cut (1.36 and 2.23 mV): slice 1 at tt reads 6.40 mV
against 6.23 mV, and slices 1 and 2 at ff_cold 6.57 and 7.03 mV. The thresholds follow the precharge
edge both ways: the slow edge raised them at the slow corners, and the faster one raises them a little
at tt and ff_cold (the cause of the second has not been separated). The end slices, which also lose
the ladder-end source drop, are the first over. trim_errors stays open; the calibration that sees
the bus kick (fault 32) is the repair that the plan gives.
