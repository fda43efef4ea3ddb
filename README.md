# Appdrop

Appdrop is a 5-bit, 500 MS/s flash ADC on IHP SG13G2 that trims the offsets of its own comparators
every time it leaves reset. It digitises a core's divided supply for an on-die droop monitor. It is built
from sg13_lv devices only and runs from 1.08 to 1.32 V over 0 to 100 C. The input spans 0.65 to 1.05 V
(one LSB is 12.5 mV) and arrives through a 200 ohm source; the clock and both ladder ends come from outside.

```
 vin ─200Ω─┬─ input bus ─────────────────────────────────────────────┐
           │                                                       │
vrefh ─ ladder (32 × rppd, 25 Ω) ─ tap1..tap31                     │
vrefl ─┘          │                                                 ▼
                  ▼
   slice k:  input switch ─ preamp (gain 4) ─ StrongARM + 4-bit MIM trim ─ SR latch ── t1..t31 ─ encoder ─ register ─ b[4:0]
                  ▲ cal           ▲ vbias          ▲ clk   ▲ trim[3:0]
                              bias (beta multiplier, start-up)    clock buffer ◄─ clk
```

Each slice compares the input with its own tap. A resistively loaded NMOS pair gains the difference by
about four and drives a StrongARM latch, whose integrating nodes carry a binary-weighted bank of
cap_cmim units. While cal is high, switches short the preamp input to the slice's own tap and a half
unit is added to the other node, so that a 4-step successive-approximation search leaves the threshold
within half a step of the tap. The thermometer code goes through a multiplexer encoder (two 7:3
encoders and 18 two-input multiplexers, the last stage selected by t16) into a five-bit register, so
the output has one cycle of latency.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | input | 0.65 to 1.05 V, from a 200 ohm source |
| vrefh, vrefl | input | ladder ends, 1.05 V and 0.65 V |
| clk | input | 500 MS/s, comparators evaluate while it is high |
| cal | input | high shorts every preamp input to its own tap and adds the half step |
| trim0..trim3 | input | trim code, shared by all slices in this release (1000 is mid-code) |
| t1..t31 | output | latch outputs, for the calibration controller |
| b4..b0 | output | binary code, registered on the rising edge of clk |

## Results

| Row | Figure | Limit | Run (schematic) |
|---|---|---|---|
| Codes 0 to 31 in order, 128-cycle ramp, 500 MS/s, trims 1000 | 0 errors, 32 codes | 0 | `signoff sim ... adc_ramp --corner tt` |
| Codes in order, slow sine over 160 cycles, trims 1000 | 0 errors, 32 codes | 0 | `signoff sim ... adc_sine --corner tt` |
| Codes in order at 750 MS/s (stretch) | 0 errors, 32 codes | 0 | adc_ramp, tt, fclk = 750 MHz |
| Codes in order at the other corners | 0 errors, 32 codes at each | 0 | adc_ramp at ss_cold, ss_hot and ff_cold |
| Power at 500 MS/s, supply and ladder | 7.81 mW | 12 mW | adc_ramp, tt |
| Residual offset after the 4-step search, 16 samples, both end taps | 3.98 mV (missed, open) | 3 mV | slice_trim at tt, ss_cold, ss_hot, ff_cold |
| Offset sigma before trim | 4.4 to 5.4 mV | printed | slice_trim, same runs |
| Bias settled within 5 % after the supply ramp | 675 ns at ss_hot | 1000 ns | bias_start at every corner |
| Encoder and register, every code up and down | 0 errors, 598 ps path at ss_cold | 0 | encoder_codes |

The residual offset row is open after three recorded attempts (doc/residual_attempts.rst). The design
review runs and their misses against the plan's budgets are in doc/design_review.rst.

Everything above comes from schematic netlists with estimated wire loads; no block is drawn yet. The
calibration controller, the error and noise model, the slice layout and the datasheet are not built,
so their rows are open in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), beside
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up and run the main bench, the 128-cycle ramp at the typical corner:

    python3 -m pip install -r requirements.txt && make ramp

Run the tests:

    make test

Other targets: `make sine`, `make slices` (offset search, 16 mismatch samples at both end taps),
`make bias`, `make sizing` (gm/ID and delay tables in build/sizing), `make review` (design-review runs),
`make signoff` (the whole sign-off run). `CORNER=ss_cold make ramp` picks another corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, with the reason for each size |
| benches | ngspice decks of the converter benches and the bias start-up bench |
| appdrop | Python: code measurement, the slice offset search through libngspice, ngspice helpers |
| sizing | gm/ID and inverter delay sweeps of sg13_lv |
| review | design-review runs (headroom, trim steps, feedthrough, input network) |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc | design review table, design notes, residual attempts, and plots (the PNGs are written by `make sizing` and `make review`) |

## CI

`.ci/run` installs its packages (apt: make, patch; pip: the pinned requirements.txt), builds the sizing
tables, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints the
pending list and its wall time.

One 128-cycle ramp of the whole converter (about 1,800 transistors, 268 ns) took 2,750 to 3,270 s of
one core at tt, ss_cold, ss_hot and ff_cold, with up to six simulations sharing the machine, and the
160-cycle sine took 2,100 s at tt. That is above the 30 minute aim for the whole of CI, which the
converter benches alone cannot meet; they run side by side, each with a 100 minute time-out. The CI
wall time of the last full run is given below.

The last full CI run on a clean clone took 3,675 s of wall time on 8 cores and ended SIGNOFF OPEN, with every open item on the pending list.
