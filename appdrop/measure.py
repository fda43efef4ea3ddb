"""Figures from the converter benches' records, printed as 'name = number' lines."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RECORD = "codes.txt"
COLUMNS = ("time", "v(clk)", "v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)", "v(vsrc)", "v(supply)")
BITS = ("v(b4)", "v(b3)", "v(b2)", "v(b1)", "v(b0)")

VREF_LOW = 0.65
VREF_HIGH = 1.05
CODES = 32
LSB = (VREF_HIGH - VREF_LOW) / CODES

# The bank takes at edge k what the comparators decided at edge k-1, and the output register
# takes its code at edge k+1.
LATENCY_CYCLES = 2

UNDECIDED_BAND = 0.10
FLAT_STEP = 0.1e-3
MIN_EDGES = 8
MAX_PERIOD_SPREAD = 0.05


class MeasureError(RuntimeError):
    pass


@dataclass
class CodeCheck:
    cycles: int
    codes_seen: int
    missing: int
    reversals: int
    undecided: int = 0

    @property
    def errors(self):
        return self.missing + self.reversals + self.undecided


def read_columns(path):
    """{vector name: array} from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    absent = [name for name in COLUMNS if name not in header]
    doubled = sorted({name for name in header if header.count(name) > 1})
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)} in the header '{' '.join(lines[0])}'")
    if doubled:
        raise MeasureError(f"{path}: column {', '.join(doubled)} written twice")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header only")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values under {len(header)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(row)

    table = np.array(rows)
    columns = {name: table[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return columns


def rising_edges(time, clk, threshold):
    """Times at which clk rises through threshold, interpolated between points."""
    below = clk < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - clk[index]) / (clk[index + 1] - clk[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_codes(time, bits, edges, period, vdd):
    """Code read at the middle of each cycle, and the bits there too close to vdd/2 to call.

    bits holds the bit waveforms MSB first. A cycle whose sampling instant falls past the
    record's end is dropped. A code with any undecided bit reads -1.
    """
    instants = edges + period / 2
    instants = instants[instants <= time[-1]]
    levels = np.array([np.interp(instants, time, bit) for bit in bits])

    threshold = vdd / 2
    high = levels > threshold
    undecided = np.abs(levels - threshold) < UNDECIDED_BAND * vdd

    weights = 1 << np.arange(len(bits) - 1, -1, -1)
    codes = weights @ high.astype(int)
    codes[undecided.any(axis=0)] = -1
    return codes, undecided.sum(axis=0)


def segments(inputs):
    """(first, last) sample and direction of each monotonic run of the input.

    Steps below FLAT_STEP take the direction of the run they sit in, so a held or
    slowly turning input does not split a run. Neighbouring runs share their turning sample.
    """
    steps = np.diff(inputs)
    direction = np.where(np.abs(steps) < FLAT_STEP, 0, np.sign(steps)).astype(int)

    moving = np.flatnonzero(direction)
    if moving.size == 0:
        return [(0, len(inputs) - 1, 0)]
    current = direction[moving[0]]
    for step in range(len(direction)):
        if direction[step]:
            current = direction[step]
        direction[step] = current

    turns = np.flatnonzero(np.diff(direction)) + 1
    starts = np.concatenate(([0], turns))
    ends = np.concatenate((turns, [len(steps)]))
    return [(int(start), int(end), int(direction[start])) for start, end in zip(starts, ends)]


def code_errors(codes, inputs, undecided=0):
    """Missing codes and reversals of codes paired with the inputs they were converted from.

    Cycles with an undecided code (-1) are left out and counted by the caller in undecided.
    """
    codes = np.asarray(codes)
    inputs = np.asarray(inputs, dtype=float)
    if codes.shape != inputs.shape:
        raise MeasureError(f"{codes.size} codes against {inputs.size} inputs")
    decided = codes >= 0
    codes, inputs = codes[decided], inputs[decided]
    if codes.size < 2:
        raise MeasureError(f"{codes.size} decided codes, too few to judge")

    reversals = 0
    missing = 0
    full_scale = False
    every_code = set(range(CODES))
    for first, last, direction in segments(inputs):
        reversals += int(np.sum(np.diff(codes[first:last + 1]) * direction < 0))

        span = inputs[first:last + 1]
        if span.min() < VREF_LOW + LSB / 2 and span.max() > VREF_HIGH - LSB / 2:
            full_scale = True
            missing += len(every_code - set(codes[first:last + 1].tolist()))

    seen = set(codes.tolist())
    if not full_scale:
        missing = len(every_code - seen)

    return CodeCheck(cycles=int(decided.size), codes_seen=len(seen), missing=missing, reversals=reversals,
                     undecided=int(undecided))


def converted(columns):
    """Codes of one bench record with the inputs that they were converted from, and the undecided bits."""
    time = columns["time"]
    vdd = float(np.median(columns["v(supply)"]))
    if vdd <= 0:
        raise MeasureError(f"supply reads {vdd} V")

    edges = rising_edges(time, columns["v(clk)"], vdd / 2)
    if edges.size < MIN_EDGES:
        raise MeasureError(f"{edges.size} rising clock edges, at least {MIN_EDGES} needed")
    periods = np.diff(edges)
    period = float(np.median(periods))
    spread = (periods.max() - periods.min()) / period
    if spread > MAX_PERIOD_SPREAD:
        raise MeasureError(f"clock period spreads by {spread:.1%} around {period * 1e9:.4g} ns")

    codes, undecided = sample_codes(time, [columns[name] for name in BITS], edges, period, vdd)

    # code k pairs with the input at edge k - LATENCY_CYCLES
    inputs = np.interp(edges[:codes.size - LATENCY_CYCLES], time, columns["v(vsrc)"])
    return codes[LATENCY_CYCLES:], inputs, undecided[LATENCY_CYCLES:]


def check_codes(columns):
    """CodeCheck of one bench record, from the columns given by read_columns."""
    codes, inputs, undecided = converted(columns)
    return code_errors(codes, inputs, undecided.sum())


def transitions(codes):
    """Sample at which a rising ramp first reads each code from 1 to 31 or above."""
    codes = np.asarray(codes)
    found = []
    for code in range(1, CODES):
        reached = np.flatnonzero(codes >= code)
        if reached.size == 0:
            raise MeasureError(f"the ramp never reaches code {code}")
        found.append(int(reached[0]))
    return np.array(found)


def transition_shift(first, second):
    """Largest number of ramp samples by which a transition moves between two records of the same ramp."""
    if len(first) != len(second):
        raise MeasureError(f"records of {len(first)} and {len(second)} codes are not the same ramp")
    return int(np.max(np.abs(transitions(first) - transitions(second))))


def codes_figures(folder):
    check = check_codes(read_columns(Path(folder) / RECORD))
    return {
        "code_errors": check.errors,
        "codes_seen": check.codes_seen,
        "cycles": check.cycles,
        "missing_codes": check.missing,
        "reversals": check.reversals,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m appdrop.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help=f"code errors from $SIGNOFF_DIR/{RECORD}")
    codes.add_argument("deck", nargs="?", help="deck that wrote the record, named in messages")
    compare = commands.add_parser("compare", help="transition shift between two ramp records")
    compare.add_argument("records", nargs=2)
    arguments = parser.parse_args(argv)

    if arguments.command == "compare":
        try:
            first, second = (converted(read_columns(record))[0] for record in arguments.records)
            shift = transition_shift(first, second)
        except MeasureError as error:
            print(f"measure compare: {error}", file=sys.stderr)
            return 1
        print(f"transition_shift_samples = {shift}")
        return 0

    source = arguments.deck or RECORD
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure codes ({source}): SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = codes_figures(folder)
    except MeasureError as error:
        print(f"measure codes ({source}): {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
