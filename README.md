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
extracted netlist; the other blocks are simulated from their schematics. The figures come from the CI
run of commit 0e4cb81 on a clean clone (`signoff run`, extracted slice), read from its run folders
about 40 minutes in, before that run ended, and from the development runs named in
doc/design_review.rst where the table says so. That run's verdict line was not reached here.

| Row | Figure | Limit | Run |
|---|---|---|---|
| Codes 0 to 31 in order, 128-cycle ramp at 500 MS/s, trims 1000, tt | 0 errors, 32 codes | 0 | adc_ramp, extracted slice |
| Codes in order, slow sine over 160 cycles, tt | 0 errors, 32 codes | 0 | adc_sine, extracted slice |
| Codes in order at ss_cold, ss_hot and ff_cold | 10 reversals at ss_cold, 8 at ss_hot (missed), 0 errors at ff_cold, 32 codes seen at each | 0 | adc_ramp, extracted slice |
| Codes in order at 750 MS/s, tt (stretch) | not read | 0 | adc_ramp at fclk = 750 MHz, extracted slice |
| Power at 500 MS/s, supply and ladder, tt | 11.05 mW (8.46, 9.30 and 13.44 mW at ss_cold, ss_hot and ff_cold) | 12 mW | adc_ramp, extracted slice |
| Residual offset after the search, 16 samples, both end taps | 1.99 mV at tt, 3.87 mV at ss_cold (missed), 2.77 mV at ss_hot, 1.68 mV at ff_cold (22 of 32 values read), 32 values at each other corner | 3 mV | slice_trim, extracted slice |
| Residual offset at most 2 mV (stretch) | 1.99 mV at tt | 2 mV | slice_trim, extracted slice |
| Offset sigma before trim | about 3.4 mV at tt and ss_cold | printed | slice_trim, extracted slice |
| Bias settled within 5 % after the supply ramp | 675 ns at ss_hot (first release figure; the bias is unchanged) | 1000 ns | bias_start, every corner |
| Encoder and register, every code up and down | 0 errors, 598 ps path at ss_cold (first release figure, encoder unchanged) | 0 | encoder_codes (project row) |
| Hysteresis, both end taps | 1.3 to 1.8 mV at tt, 6.9 mV at ss_cold (trim-step runs) (missed) | 0.5 mV | slice_hysteresis (project row), extracted slice |
| Latch time constant | 89 ps at ss_cold on the schematic, no figure on the extracted slice at ss_cold (missed) | 40 ps | latch_tau (project row), extracted slice |
| Clock to t at 1 mV | 979 ps at ss_cold on the schematic (missed) | 450 ps | latch_tau (project row), extracted slice |
| Delay spread over the taps at 250 MHz | 14.0 ps at ss_cold (missed) | 10 ps | slice_delay (project row), extracted slice |
| Bus bandwidth | 390 MHz at ss_cold, 378 MHz at tt (missed) | 530 MHz | slice_delay (project row), extracted slice |
| Tap feedthrough at the clock edges | 2.64 mV at ss_hot (missed) | 2 mV | feedthrough (project row), extracted slice |
| Drawn slice: DRC, LVS, decisions at tt | 0 errors, match, 0 wrong decisions | 0 | signoff/slice.toml |
| Planted faults | bias start-up node caught by bias_startup; trim cap spacing caught by drc:slice/MIM.b | | signoff faults |

The rows that are missed stay open in `signoff/pending` with their figures. The drawn StrongARM is too
slow near its threshold at the slow corners: it keeps its previous decision, so the ramp reverses codes
at ss_cold and ss_hot and the residual offset misses at ss_cold, while both are met at tt
(doc/residual_attempts.rst, doc/design_notes.rst). doc/design_review.rst gives each repair of
this release with its run and figure, and doc/crossings.rst the crossings of the operating ranges.
The calibration controller, the error and noise model and the datasheet are not built, so their rows
are open too.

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

One ramp of the converter with 31 extracted slices took about 36 to 40 minutes of one core at tt,
ss_cold and ss_hot with eight simulations sharing the machine, and a slice_trim sample about 2 to 3
minutes. The CI wall time of a whole run on this release was not measured here; the run started on a
clean clone had not ended when this text was written.
