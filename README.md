# Appdrop

Appdrop is a 5-bit, 500 MS/s flash ADC on IHP SG13G2 that trims the offsets of its own comparators
every time it leaves reset. It digitises a core's divided supply for an on-die droop monitor. It is built
from sg13_lv devices only and runs from 1.08 to 1.32 V over 0 to 100 C. The input spans 0.65 to 1.05 V
(one LSB is 12.5 mV) and arrives through a 200 ohm source; the clock and both ladder ends come from outside.

```
 vin ─200Ω─┬─ input bus ─────────────────────────────────────────────┐
           │                                                       │
vrefh ─ ladder (32 × rppd, 4.5 Ω) ─ tap1..tap31                    │
vrefl ─┘          │                                                 ▼
                  ▼
   slice k:  input switch ─ preamp ─ StrongARM + 4-bit MIM trim ─ buffers ─ SR latch ─ bank ─ encoder ─ register ─ b[4:0]
                  ▲ cal         ▲ vbias        ▲ clk   ▲ trim[4k-1:4k-4]               └─ t1..t31 (banked)
                              bias (beta multiplier, start-up)    clock buffer ◄─ clk
```

Each slice compares the input with its own tap. A PMOS series gate in a well tied to the preamp side
passes the bus to a resistively loaded NMOS pair, which gains the difference by 3.1 to 3.5 (slice_trim's .tf, tt) and drives a
StrongARM latch. Its two outputs each drive a buffer of two inverters, so the SR latch behind them cannot
load one side by the state it holds. The integrating nodes carry complementary cap_cmim trim units:
code c switches c units onto node a and 15 − c onto node b. While cal is high, a PMOS shunt ties the
preamp input to the slice's own tap and one unit is added to node b, so that a 4-step
successive-approximation search leaves the threshold within half a step of the tap. Every trim bit and
cal pass through two inverters inside the slice. A bank of 31 flip-flops, clocked with the output
register, takes the slices' decisions, because a decision within a few microvolts of its threshold
can come 1.6 to 1.8 ns after its edge at ss_cold. The banked code goes through a multiplexer encoder
(two 7:3 encoders and 18 two-input multiplexers, the last stage selected by t16) into a five-bit register
a cycle later, so the output has two cycles of latency.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | input | 0.65 to 1.05 V, from a 200 ohm source |
| vrefh, vrefl | input | ladder ends, 1.05 V and 0.65 V; each carries about 2.8 mA of ladder current, the figures are for 1 ohm sources, and each ohm moves the end taps by about 2.8 mV |
| clk | input | 500 MS/s, comparators evaluate while it is high |
| cal | input | high shorts every preamp input to its own tap and adds the half step |
| trim0..trim123 | input | slice k takes trim(4k−4) to trim(4k−1), LSB first (1000 is mid-code) |
| t1..t31 | output | banked thermometer code, the decisions of the previous rising edge, for the calibration controller |
| b4..b0 | output | binary code, registered on the rising edge of clk, two cycles after the sample |

The calibration controller (rtl/cal_ctrl.sv, synthesisable SystemVerilog) sits beside the top:

| Port | Direction | Description |
|---|---|---|
| clk | input | the converter clock |
| rst_n | input | active low, asserted asynchronously, released through two registers; must stay low for at least 1 us after the supply is valid |
| t[31:1] | input | the top's t1..t31 |
| cal | output | to the top's cal, high during the search, changes on falling clock edges |
| done | output | high once the trims are frozen, until the next reset |
| trim[123:0] | output | to the top's trim ports, 1000 for every slice during reset |

At the release of rst_n it raises cal and runs a 4-bit offset-binary search on all 31 trims at once.
Each bit is set, the decision on the edge where the trim capacitors switch is ignored, and the bit is
kept when at least six of the next eleven decisions are high (the same rule as slice_trim's search).
A decision reaches the controller through the bank two edges after it is made. The controller counts
ten of them and takes the eleventh straight from t on the edge that sets the next trial code, keeping
the bit for six counted, or five counted and the last one high, so the trims still change on a rising
edge with a whole cycle to settle. Counted in rising clock edges after rst_n rises, cal rises on the
falling edge after edge 3, the four bits are decided on edges 20, 33, 46 and 59, cal falls on the
falling edge after 59, done rises on edge 61 (the specification allows 64) and the first code to use
is registered on edge 64. Once done is high, the kit's latch-based clock gate (sg13g2_lgcp_1) stops the
clock of every register but the two of the reset synchroniser, so the frozen trims draw no clock power
until the next reset clears done. The bias settles
in up to 879 ns (ss_hot), so rst_n must stay low for at least 1 us after the supply is valid.

A bench that instantiates the top must not name a node on its instance line like a .param of signoff's
header (vdd, vrefl, vrefh): past the 100th node ngspice 45 puts the value in place of the node. The
converter benches use `supply`, `ref_high` and `ref_low` (benches/converter.inc).

## Results

The comparator slice is drawn (layout/slice.py) and every converter and slice bench simulates its
extracted netlist; the other blocks are simulated from their schematics. Unless a row names another
run, the figures come from a run of `.ci/run` on a clean clone of commit 8e968bb (`signoff run`,
extracted slice), whose converter and slice benches are unchanged in this release except for the
simulator settings and slice_trim's bisection windows described under CI. The rows of this release
(calibration, model, controller) come from development runs named beside them, because the CI run of
this commit had not ended when this text was written. doc/datasheet.rst gives them by corner.

| Row | Figure | Limit | Run |
|---|---|---|---|
| Codes 0 to 31 in order, 128-cycle ramp at 500 MS/s, trims 1000, tt | 0 errors, 0 reversals, 32 codes | 0 | adc_ramp, extracted slice, CI run of 3b5a1d2 |
| Codes in order, slow sine over 160 cycles, tt | 0 errors, 32 codes | 0 | adc_sine, extracted slice, CI run of 3b5a1d2 |
| Codes in order at ss_cold, ss_hot and ff_cold, trims 1000 | 0 errors, 32 codes at each | 0 | adc_ramp, extracted slice, CI run of 3b5a1d2 (CI now takes the row at every corner from adc_run, after calibration) |
| Codes in order at 750 MS/s, tt (stretch) | 0 errors | 0 | adc_ramp at fclk = 750 MHz, extracted slice |
| Power at 500 MS/s, converter and controller, tt | 11.34 mW: 11.28 mW for the analog top from the supply and both ladder ends and 0.064 mW for the controller after its search (run of `.ci/run` on a clean clone of 714c85c; the analog top gave 11.28 mW in the run of 3630683, 11.17 mW with the cut clock buffer and 11.73 mW before the bank); breakdown in doc/datasheet.rst | 12 mW (aim 10.8) | adc_ramp, whose post adds the controller's run, extracted slice |
| Controller after its search, tt | 0.064 mW with its clock gated (run of `.ci/run` on a clean clone of 714c85c), 6.0 mW with every register clocked as before the gate (development run) | 0.2 mW | adc_ramp's post (project row controller_power): the RTL mapped by Yosys onto the kit's cells with a clock tree |
| Residual offset after the search, 16 samples, both end taps | 2.16 mV at tt, 1.36 mV at ss_cold, 2.02 mV at ss_hot, 2.02 mV at ff_cold (128 values); one slice alone on its tap. Against the source, the slices' kicks on the 200 ohm bus raise the calibrated thresholds by 4.6 to 5.8 mV at ss_hot (slices 16 and 2) and 8.2 mV at ff_cold (slice 2) (cal_match, extracted slice, development runs). adc_run's averages, 1.37 to 3.26 mV above the taps (CI run of ea6859f; trim_errors), are read on the bus at the clock pin's rising edge, where the kicks hold the bus below the source | 3 mV | slice_trim, extracted slice, CI run of 3b5a1d2 (windowed bisection) |
| Residual offset at most 2 mV (stretch) | 2.16 mV worst, missed (1.99 mV in the CI run of 8e968bb) | 2 mV | slice_trim, extracted slice, CI run of 3b5a1d2 |
| Offset sigma before trim | 3.14, 3.04, 3.16 and 3.14 mV over both taps | printed | slice_trim, extracted slice, CI run of 3b5a1d2 |
| Bias settled within 5 % after the supply ramp | 551, 771, 879 and 335 ns at tt, ss_cold, ss_hot and ff_cold | 1000 ns | bias_start, schematic bias with the converter's vbias load |
| Calibration done after reset release | 61 cycles in RTL and on the converter at every corner | 64 cycles | cal_rtl; adc_run, extracted slices, CI runs of 2bd5e82 and 00c5a4e, and with the bank the runs of `.ci/run` on clean clones of f1d4abf, 3630683 and 714c85c (the last with the controller's clock gate) |
| Codes in order on the ramp after calibration, every corner | 0 errors, 32 codes at each | 0 | adc_run, extracted slices, controller through d_cosim, CI runs of 2bd5e82 and 00c5a4e, and with the bank the runs of f1d4abf, 3630683 and 714c85c |
| Controller bench, reset test | 0 failures, 0 unknown outputs, every code 0 to 15 frozen | 0 | cal_rtl (RTL, Icarus) |
| Routed controller at 2 ns, slow and fast corners, 5 % derate | setup slack 0.04 ns, hold slack 0.05 ns, 0 routing violations, with the banked t's input delay at 0 to 0.8 ns and the clock gate (0.10 and 0.09 ns before the gate) | at least 0, 0 | cal_flow (OpenROAD flow, run of `.ci/run` on a clean clone of 714c85c) |
| DNL and INL after calibration | 0.36 and 0.34 LSB at tt, 0.29 and 0.28 at ss_cold, 0.35 and 0.35 at ss_hot, 0.37 and 0.34 at ff_cold | 0.6 and 0.5 LSB | model, CI runs of 3b5a1d2, 2bd5e82 and 00c5a4e (same figures) |
| SNDR, 249.9 MHz sine at 500 MS/s | 29.16, 28.88, 28.34 and 29.48 dB (27.81 dB at ss_hot before its aperture and feedthrough terms came from the transient benches) | 28 dB | model, CI run of 00c5a4e |
| Transistor converter against the model, 246.9 MHz sine, 81 samples, tt | 32 codes differ, each by one code, against 10.1 expected from the model's noise and metastability | printed | make nyquist (adc_run's converter and controller, extracted slices, seed 7) and model.compare, development run |
| Model's levels against calibrated slices | 0.038, 0.038, 0.053 and 0.023 LSB at tt, ss_cold, ss_hot and ff_cold | 0.25 LSB | model_vs_slices, extracted slice, CI runs of 2bd5e82 and 00c5a4e |
| Bank, encoder and register, every code up and down, t changing 0.4 ns before the bank's edge | 0 errors at every corner, clock to the last register input 0.66, 1.05, 1.05 and 0.45 ns (the last time step at which a bit was still wrong) | 0 | encoder_codes (project row), run of `.ci/run` on a clean clone of f1d4abf |
| Late decisions through the bank, encoder and register, taps 4, 8, 16, 20 and 24 | 0 wrong codes at every corner and tap | 0 | late_decision (project row wrong_codes), extracted slice, development runs; tt's five taps also in the f1d4abf run |
| Hysteresis, both end taps | 0.23, 0.66 (missed), 0.20 and 0.16 mV at tt, ss_cold, ss_hot and ff_cold | 0.5 mV | slice_hysteresis (project row), extracted slice |
| Latch time constant | 39.8, 95.0 (missed), 73.6 (missed) and 24.2 ps | 40 ps | latch_tau (project row), extracted slice |
| Clock to t at 1 mV | 694, 1176, 1101 and 489 ps (missed at each) | 450 ps | latch_tau (project row), extracted slice |
| Delay spread over the taps | 9.4, 13.7 (missed), 13.7 (missed) and 6.9 ps | 10 ps | slice_delay bench at 250 MHz, extracted slice, run of 3b40c79; the project row delay_spread now takes the model bench's run of the same deck at 249.9 MHz (9.45 ps at tt, development run) |
| Bus bandwidth | 386, 398, 373 and 385 MHz (missed at each) | 530 MHz | slice_delay bench, extracted slice, run of 3b40c79; the project row bus_bandwidth now takes the model bench's run of the same deck (386.5 MHz at tt, development run) |
| Tap feedthrough at the clock edges | 2.30, 2.35, 2.53 and 2.15 mV (missed at each) | 2 mV | feedthrough (project row), extracted slice |
| Thresholds off their taps after calibration | 0, 0, 1 and 2 slices at tt, ss_cold, ss_hot and ff_cold (missed at ss_hot and ff_cold: 6.48 and 6.71 mV worst against 6.23 mV); thresholds 1.4 to 3.3 mV above their taps on average as read on the bus at the clock pin's edge, from the 31 slices' kickback on the 200 ohm bus (cal_match; against the source, see the residual row) | 0 slices | adc_run (project row), CI runs of 2bd5e82 and 00c5a4e (same figures) |
| Thresholds off their taps after calibration, with the bank and the cut clock buffer | 0, 2, 4 and 2 slices (6.73 mV worst at ss_cold, 7.38 mV at ss_hot, 6.40 mV at ff_cold), thresholds 1.36, 3.25, 4.15 and 2.23 mV above their taps on average, read on the bus; worse than before at ss_cold and ss_hot. adc_run at ss_hot with the first buffer's spine stages gave 1 slice and +3.32 mV, so the cut spine causes it; a spine resized for its rising edge alone still gave 4 slices (development runs, design notes) | 0 slices | adc_run (project row), extracted slices, run of `.ci/run` on a clean clone of f1d4abf |
| Thresholds off their taps after calibration, with the bank and the precharge edge restored | 1, 0, 0 and 2 slices (slice 1 at tt 6.40 mV, slices 1 and 2 at ff_cold 6.57 and 7.03 mV, against 6.23 mV), thresholds 1.61, 1.72, 2.58 and 2.39 mV above their taps on average, read on the bus: better than before the bank at ss_hot, as before at ss_cold and ff_cold, one slice worse at tt; the same figures with the controller's clock gated (run of 714c85c) | 0 slices | adc_run (project row), extracted slices, run of `.ci/run` on a clean clone of 3630683 |
| Reset 1 us after a supply ramp, ss_hot | the two slices froze codes 7 and 5, as with the bias settled first | equal codes | make reset-after-bias (development run before the bank, extracted slices; not rerun since the bench put a bank flip-flop behind each slice) |
| Drawn slice: DRC, LVS, decisions at tt | 0 errors, match, 0 wrong decisions | 0 | signoff/slice.toml |
| Planted faults | bias start-up node caught by bias_startup; trim cap spacing caught by drc:slice/MIM.b; keep rule of the search inverted caught by cal_bench (248 failures, development run); one ladder segment at half width, aimed at dnl | | signoff faults |

Figures are given for tt, ss_cold, ss_hot and ff_cold in that order. The rows that are missed stay
open in `signoff/pending` with their figures. The model takes every parameter from block runs at its
corner: ladder taps and their mismatch, the slice's trim curve, offset spread and .noise estimate, the
latch's time constant, each tap's delay from the bus in the slice_delay transient, each tap's
feedthrough from the whole feedthrough bench, and the bus loss. It also prints the SNDR that it would
give with each term left out. At ss_hot the aperture spread and the feedthrough take about 0.8 dB each.
doc/design_notes.rst records each failure met on the way.

## Use

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), beside
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up and run the main bench, the 128-cycle ramp at the typical corner:

    python3 -m pip install -r requirements.txt && make ramp

Run the tests:

    make test

Other targets: `make sine`, `make slices` (offset search, 16 mismatch samples at both end taps),
`make run` (reset, calibration by the controller through d_cosim, then the ramp), `make late` (one
slice's decisions close to its threshold through the bank, encoder and register, at the taps in TAPS), `make power` (power by
block at tt, and the controller's after its search), `make clock` (the clock buffer with its loads), `make cal` (the
controller's Icarus bench), `make flow` (the controller through the OpenROAD flow), `make model` and
`make agreement` (the error and noise model and its agreement with calibrated slices),
`make reset-after-bias` (supply ramp, rst_n 1 us later, ss_hot), `make cal-match` (slices 2 and 16 at
ss_hot, calibrated alone and among the 31 clocked slices on the bus; `python3 -m appdrop.cal_match 2 --signoff
--shunt-ohms 6200` tries a resistor in every slice's calibration shunt on a copy of the netlist, and
`--cases stand_ins` runs slice_trim's bench with two slices on its bus standing in for the other 30), `make nyquist` (the calibrated
converter on a 247 MHz sine, then the model's codes for the same input and trims), `make plots` (the datasheet's plots from the last
`make signoff`), `make bias`, `make sizing` (gm/ID and delay tables in build/sizing), `make layout` (the drawn slice in
build/gds/slice.gds), `make review` (design-review runs on the schematic), `make settings` (a whole tt
ramp under the fast and the tight simulator settings), `make crossings` (each block's shortest bench at
the crossings of the operating ranges), `make signoff` (the whole sign-off run).
`CORNER=ss_cold make ramp` picks another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, with the reason for each size |
| benches | ngspice decks: converter, slice, input network, latch, late-decision, clock-buffer and bias benches; the controller's Icarus bench (benches/cal_rtl) |
| appdrop | Python: code measurement, the slice offset search through libngspice, the calibrated converter bench, the controller's bench, flow and power runners, ngspice helpers |
| rtl | the calibration controller and its d_cosim wrapper |
| flow | the controller's configuration for the OpenROAD flow |
| model | the error and noise model, its agreement bench and its plots |
| layout | the script that draws the comparator slice |
| sizing | gm/ID and inverter delay sweeps of sg13_lv |
| review | design-review runs (headroom, trim steps, feedthrough, input network), settings and crossings runs |
| signoff | the configurations (converter, drawn slice), the locked limits and the pending list |
| tests | pytest tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc | datasheet, design review table, design notes, residual attempts, and plots (the PNGs are written by `make sizing`, `make review` and `make plots`) |

## CI

`.ci/run` installs its packages (apt: make, patch, time, bc; pip: the pinned requirements.txt), checks
for ngspice, signoff, Icarus, Yosys, OpenROAD and the OpenROAD flow, builds the sizing tables and the
drawn slice (`make layout`), runs `make test` and then `signoff run` on every configuration in
`signoff/` (the converter, then the drawn slice), and prints the pending list and its wall time.

The converter benches (adc_ramp, adc_sine, adc_run) take KLU, reltol 1e-3 and a 100 ps step limit, the
ramp and sine trtol 25 and adc_run trtol 7 (`set xtrtol=7`: ngspice sets trtol to 1 in a deck with an
XSPICE device, and at 25 whole runs stopped on a time step error; design notes, "CI over its time
limit with the calibrated converter"). A whole tt run at trtol 1 froze the same 31 codes as the CI run
of 00c5a4e at 7, with 0 code errors and 0 trim errors, and its thresholds lay within one ramp step of
those at 7 (development run, 1.6 times the CPU). The first three gave the same codes as the tight settings over a whole tt ramp of the first
release's cells (2.7 times faster). trtol 25 takes about 0.65 of the time again: whole ramps at tt,
ss_cold, ss_hot and ff_cold with the extracted slice gave 0 code errors, 32 codes and transitions
within one ramp step of the runs without it, and the tt sine 0 errors and 32 codes (development runs, 26 to 31 minutes each against 39 to 48
minutes on the loaded machine). Benches that resolve a threshold to a millivolt keep reltol 1e-4 and
the default trtol. slice_trim bisects the second threshold of each pair, and the residual, inside a
window around the expected value, falling back to the whole span when the window misses. That took
a sample from 52 to 33 transients at the same resolution.

CPU of one core for each bench and corner, and the wall time of each run in the run of `.ci/run` on a
clean clone of 3630683 (started 16:56 with an empty HOME; one development run shared the machine for its
first 14 minutes). adc_run, the model and model_vs_slices print their own CPU; the other figures are
the wall time of each run folder. The figures before the thermometer bank are from the run of
`.ci/run` on a clean clone of commit 00c5a4e.

| Bench | A run | Runs |
|---|---|---|
| adc_ramp | 35 min of wall time at tt; at 750 MS/s it started 65 minutes in and ran past 100 minutes. In the run of 714c85c, 40 and 30 min, the second starting 58 minutes in, and the controller's run in each post about a minute | 2 (tt at 500 and 750 MS/s) |
| adc_sine | 46 min of wall time | 1 |
| adc_run | 82, 74, 70 and 83 min of ngspice CPU at tt, ss_cold, ss_hot and ff_cold (46, 43, 39 and 48 before the bank), 72 to 92 min of wall time; 72, 66, 63 and 73 min of CPU in the run of 714c85c | 4 |
| slice_trim | 1.0 to 2.0 min a sample, about 85 s in most; the 128 samples took two to four cores for the first 67 minutes, about 180 minutes of one core in all | 128 |
| model | 14.4 to 17.7 min of its workers' CPU, 10.6 to 13.0 min of wall time; the feedthrough, delay_spread and bus_bandwidth rows take their figures from this run | 4, and 4 for its planted fault |
| model_vs_slices | 27.3 to 29.4 min of its workers' CPU, 22 to 23 min of wall time | 4 |
| late_decision | 0.6 to 4.6 min a run, the slow corners the longest | 20 |
| encoder_codes | 4.2 to 4.5 min | 4 |
| cal_flow | 7.2 min on two cores | 1 |
| cal_rtl | under a second | 1, and 1 for its planted fault |
| slice_hysteresis, latch_tau, bias_start | 2 min or less | 4 each |

Eight simulations side by side each run about 1.2 times slower than alone (eight copies of 30 ns of
adc_run; design notes, "Where CI's time goes, and what was cut"), so the total of the table, close to
950 minutes of one core, sets CI's time more than any one run. slice_trim and model_vs_slices, the
lone-slice benches at reltol 1e-4, take about 300 of them, the four calibrated converter runs about
310, and the model with its planted fault about 130. This run's spec stage took 6,597 s and the whole
run 7,586 s (126 minutes), SIGNOFF OPEN for the converter, with its planted faults taking 932 s after the spec stage, and SIGNOFF PASS for the drawn slice.
The run of `.ci/run` on a clean clone of 714c85c (empty HOME, eight cores, a development ramp at tt
sharing the machine for its first 35 minutes) took 5,554 s for its spec stage, 620 s for the planted
faults and 6,232 s (104 minutes) in all, with the same verdicts. CI is about three and a half times the
30 minutes that the specification aims at, under its 120-minute limit and over the 100 minutes that
it may take (`ci_wall_time` in signoff/pending). The next cuts
are in the lone-slice benches: their 33 and 15 transients a sample at reltol 1e-4 were last timed
alone at 36 to 60 s a sample, and under full load they take about 85 s.
