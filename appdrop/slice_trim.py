"""Offset of one comparator slice before and after its trim search, in one ngspice process."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from appdrop.shared_spice import Spice, SpiceError

MID_CODE = 8
BITS = 4
VOTES = 11
SPAN_V = 0.040
BISECTIONS = 10
RESOLUTION = 2 * SPAN_V / 2 ** BISECTIONS
# windows for a second threshold near one already known: hysteresis and residual
HYSTERESIS_WINDOW_V = 0.0015
RESIDUAL_WINDOW_V = 0.006
UNTRIMMED_WINDOW_V = 0.020

VREF_LOW = 0.65
LSB = 0.0125
TAPS = 31
PERIOD = 2e-9
FIRST_EDGE = 1e-9
# t is read just before the next rising edge, while the SR latch holds the decision
READ_BEFORE_EDGE = 50e-12


class SearchError(RuntimeError):
    pass


def bisect_threshold(is_above, low, high, steps=BISECTIONS):
    """Input level at which the comparator turns, from is_above(level) -> bool; the ends must disagree."""
    if is_above(low) or not is_above(high):
        raise SearchError(f"the threshold is not between {low * 1e3:.1f} and {high * 1e3:.1f} mV")
    return bisect_between(is_above, low, high, steps)


def bisect_between(is_above, low, high, steps):
    for _ in range(steps):
        middle = (low + high) / 2
        if is_above(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def bisect_near(is_above, centre, half_width, resolution=RESOLUTION):
    """Threshold bisected inside centre +- half_width to the full span's resolution, or None when it lies outside.

    The ends are not tried first, which saves two transients. A threshold outside the window drives every
    trial the same way, so a result against either end means that the window missed it.
    """
    steps = math.ceil(math.log2(2 * half_width / resolution))
    low, high = centre - half_width, centre + half_width
    found = bisect_between(is_above, low, high, steps)
    final_half = half_width / 2 ** steps
    if found - final_half <= low + 1e-12 or found + final_half >= high - 1e-12:
        return None
    return found


def majority(decisions):
    """True where more than half of an odd number of decisions were high."""
    if len(decisions) % 2 == 0:
        raise SearchError(f"{len(decisions)} decisions, a majority needs an odd number")
    return sum(decisions) > len(decisions) / 2


def trim_search(decisions_at, bits=BITS):
    """Offset-binary search from the MSB down: a bit is kept while most decisions put the threshold below the tap."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if majority(decisions_at(trial)):
            code = trial
    return code


def worst_threshold(after_low, after_high):
    """The threshold of the two, taken after a low and after a high decision, that lies further from zero."""
    return max(after_low, after_high, key=abs)


def tap_index(vtap):
    """Ladder tap whose level is vtap (tap k sits at vrefl + k LSB)."""
    index = (vtap - VREF_LOW) / LSB
    if abs(index - round(index)) > 1e-3 or not 1 <= round(index) <= TAPS:
        raise SearchError(f"{vtap} V is no tap of the ladder")
    return round(index)


def decision_times(count):
    """Instants at which the decisions of the first count rising edges are read."""
    return FIRST_EDGE + PERIOD * (np.arange(count) + 1) - READ_BEFORE_EDGE


# the settings that the deck's sources start from; vbase starts at the tap itself
START = {"level": 0, "previous": 0, "calon": 0, **{f"bit{bit}": MID_CODE >> bit & 1 for bit in range(BITS)},
         "noise_amp": 0}

DECK = """* slice_trim: one slice on its ladder tap, input through 200 ohm, bias block
.include {header}
.include {netlist}
.param {start} vbase={{vtap}}

vsup vdd 0 {{vdd}}
vground vss 0 0
xbias vbias vdd vss bias
cvbias vbias vss 100f

* ladder ends through 1 ohm
vhigh highsrc 0 {{vrefh}}
rhigh highsrc ref_high 1
vlow lowsrc 0 {{vrefl}}
rlow lowsrc ref_low 1
xladder ref_high ref_low {taps} vss ladder

* first decision at the previous level, the next ones at level, both against the tap as loaded
vinsrc insrc 0 dc {{vbase+level}} ac 1 pwl 0 {{vbase+previous}} 1.5n {{vbase+previous}} 1.6n {{vbase+level}}
rin insrc vin 200

* clock through 50 ohm, rising edges at 1, 3, 5 ns and on
vclock clocksrc 0 pulse 0 {{vdd}} 1n 50p 50p 0.95n 2n
rclock clocksrc clk 50

vcal cal 0 {{calon*vdd}}
vtrim0 trim0 0 {{bit0*vdd}}
vtrim1 trim1 0 {{bit1*vdd}}
vtrim2 trim2 0 {{bit2*vdd}}
vtrim3 trim3 0 {{bit3*vdd}}

xslice vin tap{index} clk vbias cal trim0 trim1 trim2 trim3 t vdd vss slice
* encoder input and wire
ct t vss 10f
{others}

* comparator noise for the search, a new value every cycle, held across each decision
inoise vss xslice.inp trrandom(2 2n 0 {{noise_amp}} 0)
.end
"""


OTHERS = """
* the {count} slices of the converter {side}: one slice at their middle tap, at mid code, whose input
* current the bus carries {count} times
vsense_{group} vin {group}_in 0
x{group} {group}_in tap{tap} clk vbias cal mid0 mid1 mid2 mid3 t_{group} vdd vss slice
f{group} vin vss vsense_{group} {gain}
ct_{group} t_{group} vss 10f
"""
SIDES = {"below": "below this tap, decided high", "above": "above this tap, decided low"}

MID_CODE_SOURCES = "\n".join(f"vmid{bit} mid{bit} 0 {{{MID_CODE >> bit & 1}*vdd}}" for bit in range(BITS))


def other_slices(index):
    """Deck lines that stand in for the converter's other 30 slices on the bus.

    In the converter the bus feeds all 31 slices through 200 ohm, and their clocked inputs pull it at every
    edge; at tap k, the k - 1 slices below have decided high and the 31 - k above have decided low. Each
    group is one slice at its middle tap whose input current a current-controlled source repeats, so that
    the bus sees the group's load and kicks, and the group's taps see one slice's. The source also repeats
    the stand-in's own noise current, coherently, in .noise; noise_estimate has not been run with stand-ins.
    """
    lines = [f"* mid code {MID_CODE} for the stand-ins", MID_CODE_SOURCES]
    for group, first, last in (("below", 1, index - 1), ("above", index + 1, TAPS)):
        count = last - first + 1
        if count > 0:
            lines.append(OTHERS.format(count=count, side=SIDES[group], group=group, tap=(first + last) // 2,
                                       gain=count - 1))
    return "\n".join(lines)


class SliceBench:
    output = "v(t)"
    # A 100 ps step limit gave the same thresholds to 1 uV as the 10 ps default, 1.6 times faster.
    step_limit = " 0 100p"

    def __init__(self, folder, header, netlist, vdd, vtap, seed, stand_ins=False):
        """stand_ins puts two slices on the bus that stand in for the converter's other 30 (other_slices)."""
        self.vdd, self.seed, self.trials = vdd, seed, 0
        self.index = index = tap_index(vtap)
        taps = " ".join(f"tap{k}" for k in range(1, TAPS + 1))
        deck = Path(folder) / "slice_trim.sp"
        start = " ".join(f"{name}={value}" for name, value in START.items())
        deck.write_text(DECK.format(header=header, netlist=netlist, taps=taps, index=index, start=start,
                                    others=other_slices(index) if stand_ins else ""))
        self.spice = Spice(echo=sys.stdout)
        self.spice.command(f"source {deck}")
        self.settings = {**START, "vbase": vtap}

    def set(self, **settings):
        """Alter the sources that depend on the changed settings.

        alter changes an instance in place; alterparam would need a reset, which rebuilds the circuit and took
        about a fifth of a sample's time.
        """
        unknown = set(settings) - set(self.settings)
        if unknown:
            raise SearchError(f"no setting {', '.join(sorted(unknown))}")
        changed = {name for name, value in settings.items() if value != self.settings[name]}
        self.settings.update(settings)
        s, vdd = self.settings, self.vdd
        if changed & {"level", "previous", "vbase"}:
            first, then = s["vbase"] + s["previous"], s["vbase"] + s["level"]
            self.spice.command(f"alter vinsrc dc = {then:.9g}")
            self.spice.command(f"alter @vinsrc[pwl] = [ 0 {first:.9g} 1.5e-09 {first:.9g} 1.6e-09 {then:.9g} ]")
        if "calon" in changed:
            self.spice.command(f"alter vcal dc = {s['calon'] * vdd:.9g}")
        for bit in range(BITS):
            if f"bit{bit}" in changed:
                self.spice.command(f"alter vtrim{bit} dc = {s[f'bit{bit}'] * vdd:.9g}")
        if "noise_amp" in changed:
            self.spice.command(f"alter @inoise[trrandom] = [ 2 2e-09 0 {s['noise_amp']:.9g} 0 ]")

    def noise_estimate(self):
        """Input-referred rms noise from .noise of the slice in normal operation, and the injection that gives it.

        The preamp with the precharged latch as its load is the whole circuit here, so the latch's own noise
        during evaluation is not in the figure. The injected current is sized from the transresistance at the
        preamp input in calibration mode.
        """
        self.set(calon=0, noise_amp=0)
        self.spice.command("op")
        self.set(vbase=self.spice.last(f"v(tap{self.index})"))
        self.spice.command("tf v(xslice.outp, xslice.outn) vinsrc")
        gain = abs(self.spice.last("transfer_function"))
        self.spice.command("noise v(xslice.outp, xslice.outn) vinsrc dec 20 1k 100g")
        # onoise_total is already the integrated rms voltage
        output_rms = self.spice.last("onoise_total")
        self.set(calon=1)
        self.spice.command("tf v(xslice.inp, xslice.inn) inoise")
        transresistance = abs(self.spice.last("transfer_function"))
        if gain <= 0 or transresistance <= 0:
            raise SearchError(f"gain {gain:.3g} or transresistance {transresistance:.3g} is zero")
        noise_v = output_rms / gain
        return noise_v, gain, noise_v / transresistance

    def run(self, count, **settings):
        """Decisions of the first count rising edges under these settings."""
        self.set(**settings)
        self.spice.command(f"setseed {self.seed * 1000 + self.trials}")
        self.spice.command(f"tran 10p {FIRST_EDGE + count * PERIOD - READ_BEFORE_EDGE / 2:.6g}{self.step_limit}")
        self.trials += 1
        time, output = np.array(self.spice.vector("time")), np.array(self.spice.vector(self.output))
        instants = decision_times(count)
        if time[-1] < instants[-1]:
            raise SearchError(f"transient stopped at {time[-1] * 1e9:.3f} ns")
        return list(np.interp(instants, time, output) > self.vdd / 2)

    def code_settings(self, code):
        return {f"bit{bit}": code >> bit & 1 for bit in range(BITS)}

    def threshold(self, code, previous, near=None):
        """Threshold at a code with cal low, the decision before it forced to the side of previous.

        With near = (centre, half_width) the search starts in that window and falls back to the whole span.
        """
        def is_above(level):
            return self.run(2, level=level, previous=previous, calon=0, noise_amp=0,
                            **self.code_settings(code))[1]
        if near is not None:
            found = bisect_near(is_above, *near)
            if found is not None:
                return found
        return bisect_threshold(is_above, -SPAN_V, SPAN_V)

    def thresholds(self, code, expected=None, window=RESIDUAL_WINDOW_V):
        """Thresholds after a low and after a high decision; expected, when given, is where the first should be."""
        near = None if expected is None else (expected, window)
        after_low = self.threshold(code, -SPAN_V, near)
        return after_low, self.threshold(code, SPAN_V, (after_low, HYSTERESIS_WINDOW_V))

    def calibrate(self, noise_amp):
        def decisions_at(code):
            return self.run(VOTES, level=0, previous=0, calon=1, noise_amp=noise_amp, **self.code_settings(code))
        return trim_search(decisions_at)


def main():
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vtap, seed = float(os.environ["SIGNOFF_VTAP"]), int(os.environ.get("SIGNOFF_SEED") or 0)
    except (KeyError, ValueError) as error:
        print(f"slice_trim: needs the signoff environment ({error})", file=sys.stderr)
        return 2
    try:
        bench = SliceBench(folder, header, netlist, vdd, vtap, seed)
        noise_v, gain, noise_amp = bench.noise_estimate()
        untrimmed = bench.thresholds(MID_CODE, expected=0.0, window=UNTRIMMED_WINDOW_V)
        code = bench.calibrate(noise_amp)
        residual = bench.thresholds(code, expected=0.0)
    except (SpiceError, SearchError) as error:
        print(f"slice_trim: {error}", file=sys.stderr)
        return 1
    print(f"noise_estimate_mv = {noise_v * 1e3:.4f}")
    print(f"preamp_gain = {gain:.4f}")
    print(f"offset_mv = {sum(untrimmed) / 2 * 1e3:.4f}")
    print(f"hysteresis_untrimmed_mv = {(untrimmed[0] - untrimmed[1]) * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"residual_signed_mv = {worst_threshold(*residual) * 1e3:.4f}")
    print(f"residual_mv = {abs(worst_threshold(*residual)) * 1e3:.4f}")
    print(f"hysteresis_residual_mv = {(residual[0] - residual[1]) * 1e3:.4f}")
    print(f"transients = {bench.trials}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
