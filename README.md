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
   slice k:  input switch ─ preamp ─ StrongARM + 4-bit MIM trim ─ buffers ─ SR latch ── t1..t31 ─ encoder ─ register ─ b[4:0]
                  ▲ cal         ▲ vbias        ▲ clk   ▲ trim[4k-1:4k-4]
                              bias (beta multiplier, start-up)    clock buffer ◄─ clk
```

Each slice compares the input with its own tap. A PMOS series gate in a well tied to the preamp side
passes the bus to a resistively loaded NMOS pair, which gains the difference by 3.1 to 3.5 (slice_trim's .tf, tt) and drives a
StrongARM latch. Its two outputs each drive a buffer of two inverters, so the SR latch behind them cannot
load one side by the state it holds. The integrating nodes carry complementary cap_cmim trim units:
code c switches c units onto node a and 15 − c onto node b. While cal is high, a PMOS shunt ties the
preamp input to the slice's own tap and one unit is added to node b, so that a 4-step
successive-approximation search leaves the threshold within half a step of the tap. Every trim bit and
cal pass through two inverters inside the slice. The thermometer code goes through a multiplexer encoder
(two 7:3 encoders and 18 two-input multiplexers, the last stage selected by t16) into a five-bit register,
so the output has one cycle of latency.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | input | 0.65 to 1.05 V, from a 200 ohm source |
| vrefh, vrefl | input | ladder ends, 1.05 V and 0.65 V |
| clk | input | 500 MS/s, comparators evaluate while it is high |
| cal | input | high shorts every preamp input to its own tap and adds the half step |
| trim0..trim123 | input | slice k takes trim(4k−4) to trim(4k−1), LSB first (1000 is mid-code) |
| t1..t31 | output | latch outputs, for the calibration controller |
| b4..b0 | output | binary code, registered on the rising edge of clk |

A bench that instantiates the top must not name a node on its instance line like a .param of signoff's
header (vdd, vrefl, vrefh): past the 100th node ngspice 45 puts the value in place of the node. The
converter benches use `supply`, `ref_high` and `ref_low` (benches/converter.inc).

## Results

The comparator slice is drawn (layout/slice.py) and every converter and slice bench simulates its
extracted netlist; the other blocks are simulated from their schematics. The figures come from a run of
`.ci/run` on a clean clone of commit 3b40c79 (`signoff run`, extracted slice), read from its run folders
before that run ended; the commit after it changes only the pending list and the documents.

| Row | Figure | Limit | Run |
|---|---|---|---|
| Codes 0 to 31 in order, 128-cycle ramp at 500 MS/s, trims 1000, tt | 0 errors, 0 reversals, 32 codes | 0 | adc_ramp, extracted slice |
| Codes in order, slow sine over 160 cycles, tt | 0 errors, 32 codes | 0 | adc_sine, extracted slice |
| Codes in order at ss_cold, ss_hot and ff_cold | 0 errors, 0 reversals, 32 codes at each | 0 | adc_ramp, extracted slice |
| Codes in order at 750 MS/s, tt (stretch) | not read | 0 | adc_ramp at fclk = 750 MHz, extracted slice |
| Power at 500 MS/s, supply and ladder, tt | 11.58 mW (8.94, 9.76 and 14.11 mW at ss_cold, ss_hot and ff_cold) | 12 mW | adc_ramp, extracted slice |
| Residual offset after the search, 16 samples, both end taps | 1.84 mV at tt, 1.37 mV at ss_cold, 1.99 mV at ss_hot, 1.99 mV at ff_cold (128 values) | 3 mV | slice_trim, extracted slice |
| Residual offset at most 2 mV (stretch) | 1.99 mV worst, met | 2 mV | slice_trim, extracted slice |
| Offset sigma before trim | 2.9 to 3.2 mV at the four corners | printed | slice_trim, extracted slice |
| Bias settled within 5 % after the supply ramp | 551, 771, 879 and 335 ns at tt, ss_cold, ss_hot and ff_cold | 1000 ns | bias_start, schematic bias with the converter's vbias load |
| Encoder and register, every code up and down | 0 errors at every corner | 0 | encoder_codes (project row) |
| Hysteresis, both end taps | 0.23, 0.66 (missed), 0.20 and 0.16 mV at tt, ss_cold, ss_hot and ff_cold | 0.5 mV | slice_hysteresis (project row), extracted slice |
| Latch time constant | 39.8, 95.0 (missed), 73.6 (missed) and 24.2 ps | 40 ps | latch_tau (project row), extracted slice |
| Clock to t at 1 mV | 694, 1176, 1101 and 489 ps (missed at each) | 450 ps | latch_tau (project row), extracted slice |
| Delay spread over the taps at 250 MHz | 9.4, 13.7 (missed), 13.7 (missed) and 6.9 ps | 10 ps | slice_delay (project row), extracted slice |
| Bus bandwidth | 386, 398, 373 and 385 MHz (missed at each) | 530 MHz | slice_delay (project row), extracted slice |
| Tap feedthrough at the clock edges | 2.30, 2.35 and 2.53 mV at tt, ss_cold and ss_hot (missed), ff_cold not read | 2 mV | feedthrough (project row), extracted slice |
| Drawn slice: DRC, LVS, decisions at tt | 0 errors, match, 0 wrong decisions | 0 | signoff/slice.toml (development run of the same layout) |
| Planted faults | bias start-up node caught by bias_startup; trim cap spacing caught by drc:slice/MIM.b | | signoff faults (development run of the same layout for the layout fault) |

Figures are given for tt, ss_cold, ss_hot and ff_cold in that order. The rows that are missed stay
open in `signoff/pending` with their figures. The slice's hysteresis came from its drawn wiring, which
kept part of the previous decision on the preamp and StrongARM outputs; stronger output buffers, larger
cross-coupled devices, a larger StrongARM current limit and a redrawn StrongARM row brought it from
0.94 to 4.53 mV down to 0.16 to 0.66 mV, which cleared the ramp's code reversals at ss_cold and ss_hot
and the residual offset at ss_cold (doc/design_notes.rst, doc/residual_attempts.rst).
doc/design_review.rst gives each repair of this release with its run and figure, and doc/crossings.rst
the crossings of the operating ranges (run on the draw before this repair). The calibration controller,
the error and noise model and the datasheet are not built, so their rows are open too.

## Use

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), beside
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up and run the main bench, the 128-cycle ramp at the typical corner:

    python3 -m pip install -r requirements.txt && make ramp

Run the tests:

    make test

Other targets: `make sine`, `make slices` (offset search, 16 mismatch samples at both end taps),
`make bias`, `make sizing` (gm/ID and delay tables in build/sizing), `make layout` (the drawn slice in
build/gds/slice.gds), `make review` (design-review runs on the schematic), `make settings` (a whole tt
ramp under the fast and the tight simulator settings), `make crossings` (each block's shortest bench at
the crossings of the operating ranges), `make signoff` (the whole sign-off run).
`CORNER=ss_cold make ramp` picks another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, with the reason for each size |
| benches | ngspice decks: converter, slice, input network, latch and bias benches |
| appdrop | Python: code measurement, the slice offset search through libngspice, ngspice helpers |
| layout | the script that draws the comparator slice |
| sizing | gm/ID and inverter delay sweeps of sg13_lv |
| review | design-review runs (headroom, trim steps, feedthrough, input network), settings and crossings runs |
| signoff | the configurations (converter, drawn slice), the locked limits and the pending list |
| tests | pytest tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc | design review table, design notes, residual attempts, and plots (the PNGs are written by `make sizing`, `make review` and `python3 layout/slice.py --picture`) |

## CI

`.ci/run` installs its packages (apt: make, patch; pip: the pinned requirements.txt), builds the sizing
tables and the drawn slice (`make layout`), runs `make test` and then `signoff run` on every
configuration in `signoff/` (the converter, then the drawn slice), and prints the pending list and its
wall time.

The converter benches take KLU, reltol 1e-3 and a 100 ps step limit, which gave the same codes as the
tight settings over a whole tt ramp of the first release's cells (2.7 times faster). The same comparison
on this release's cells (`make settings`) was stopped before it ended, so it is listed in
`signoff/pending`. Benches that resolve a threshold to a millivolt keep reltol 1e-4.

Until this release every converter ramp ran twice: `ngspice -b` runs the deck's .tran line again after
the .control block that already ran it, so the first release's ramp times (2,750 to 3,270 s of one
core) were twice the simulation. The control blocks now end with `quit`.

In the run of 3b40c79 on a clean clone (eight cores, every bench sharing them) one ramp of the converter
with 31 extracted slices took 45 to 55 minutes of one core at tt, ss_cold, ss_hot and ff_cold, the
sine 65 minutes, and a slice_trim sample 1.6 to 3.3 minutes (2.2 on average, 128 samples). The whole
CI of the previous commits of this release, which CI ran on landing, took 5,498 s; the run of 3b40c79
had not ended when this text was written, with the 750 MS/s ramp still running after 85 minutes.
