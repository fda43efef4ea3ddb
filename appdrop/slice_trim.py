"""Offset of one comparator slice before and after its 4-step trim search, in one ngspice process."""

import os
import sys
from pathlib import Path

from appdrop.shared_spice import Spice, SpiceError

ROOT = Path(__file__).resolve().parent.parent
MID_CODE = 8
BITS = 4
SPAN_V = 0.040
BISECTIONS = 9


class SearchError(RuntimeError):
    pass


def bisect_threshold(is_above, low, high, steps=BISECTIONS):
    """Input level at which the comparator turns, from is_above(level) -> bool; the ends must disagree."""
    if is_above(low) or not is_above(high):
        raise SearchError(f"the threshold is not between {low * 1e3:.1f} and {high * 1e3:.1f} mV")
    for _ in range(steps):
        middle = (low + high) / 2
        if is_above(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def trim_search(threshold_below_tap, bits=BITS):
    """Offset-binary search from the MSB down: a bit is kept while the threshold still sits below the tap."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if threshold_below_tap(trial):
            code = trial
    return code


DECK = """* slice_trim: one slice with its tap source, 200 ohm input and the bias block
.include {header}
.include {netlist}
.include {root}/cells/slice.spice
.param trial=0 calon=0 bit0=0 bit1=0 bit2=0 bit3=1

vsup vdd 0 {{vdd}}
vground vss 0 0
xbias vbias vdd vss bias
cvbias vbias vss 100f

* tap through the mid-ladder source resistance, input through the bus source
vtapsrc tapsrc 0 {{vtap}}
rtap tapsrc tap 200
vinsrc insrc 0 {{vtap+trial}}
rin insrc vin 200

* clock through 50 ohm, decisions at 1, 3 and 5 ns
vclock clocksrc 0 pulse 0 {{vdd}} 1n 50p 50p 0.95n 2n
rclock clocksrc clk 50

vcal cal 0 {{calon*vdd}}
vtrim0 trim0 0 {{bit0*vdd}}
vtrim1 trim1 0 {{bit1*vdd}}
vtrim2 trim2 0 {{bit2*vdd}}
vtrim3 trim3 0 {{bit3*vdd}}

xslice vin tap clk vbias cal trim0 trim1 trim2 trim3 t vdd vss slice
* encoder input and wire
ct t vss 10f
.end
"""


class SliceBench:
    def __init__(self, folder, header, netlist, vdd):
        self.vdd = vdd
        deck = Path(folder) / "slice_trim.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT))
        self.spice = Spice(echo=sys.stdout)
        self.spice.command(f"source {deck}")
        self.trials = 0

    def decide(self, trial=0.0, code=MID_CODE, cal=False):
        """True where the slice's output is high after its third decision."""
        settings = {"trial": trial, "calon": int(cal)} | {f"bit{bit}": code >> bit & 1 for bit in range(BITS)}
        for name, value in settings.items():
            self.spice.command(f"alterparam {name}={value:.9g}")
        self.spice.command("reset")
        self.spice.command("tran 10p 6.9n")
        self.trials += 1
        return self.spice.last("v(t)") > self.vdd / 2

    def threshold(self, code):
        return bisect_threshold(lambda trial: self.decide(trial, code), -SPAN_V, SPAN_V)

    def calibrate(self):
        return trim_search(lambda code: self.decide(0.0, code, cal=True))


def main():
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"slice_trim: needs the signoff environment ({error})", file=sys.stderr)
        return 2
    try:
        bench = SliceBench(folder, header, netlist, vdd)
        untrimmed = bench.threshold(MID_CODE)
        code = bench.calibrate()
        residual = bench.threshold(code)
    except (SpiceError, SearchError) as error:
        print(f"slice_trim: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {untrimmed * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"residual_signed_mv = {residual * 1e3:.4f}")
    print(f"residual_mv = {abs(residual) * 1e3:.4f}")
    print(f"transients = {bench.trials}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
