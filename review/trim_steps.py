"""Threshold of one slice at every trim code, with cal low and with the half-step unit switched in."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from appdrop.shared_spice import Spice, SpiceError
from appdrop.slice_trim import BITS, DECK, SearchError, SliceBench, bisect_threshold
from review.common import (BUILD, CELLS, PLOTS, cells_fingerprint, corner_vdd, header_file, leaf_netlist, python,
                           report, run_commands, spice_init, table)

CORNERS = ("ss_cold", "ff_cold", "tt")
TAPS = (0.6625, 1.0375)
CODES = range(1 << BITS)
CAL_CODES = (7, 8, 9)

# 12 halvings of +-90 mV resolve 0.04 mV, a hundredth of a step
SPAN = 0.090
BISECTIONS = 12

# The first decision is made at trial + KICK, which sets the latch's state before the decisions that count.
KICK = 0.030
PREVIOUS = ("low", "high")

STEP_MIN = 2.2e-3
STEP_MAX = 4.6e-3
RANGE_LOW = -17.6e-3
RANGE_HIGH = 15.4e-3

FOLDER = BUILD / "trim_steps"
PLOT = PLOTS / "trim_steps.png"


def split_slice():
    """The slice with the trim array's cal on a port of its own (caltrim), read from cells/slice.spice.

    With cal high the input switch leaves the input bus, so the threshold against vin can only be
    measured with the half-step unit switched in and the switch still closed.
    """
    text = (CELLS / "slice.spice").read_text()
    body = re.search(r"(?ms)^\.subckt slice (.*?)^\.ends slice\b", text)
    if not body:
        raise SearchError("cells/slice.spice holds no subcircuit slice")
    lines = body[0].splitlines()
    ports = lines[0].split()
    if "cal" not in ports:
        raise SearchError("the slice has no port cal")
    ports[1] = "slice_calsplit"
    ports.insert(ports.index("cal") + 1, "caltrim")
    lines[0] = " ".join(ports)

    trims = [index for index, line in enumerate(lines) if line.split() and line.split()[-1] == "trim_array"]
    if len(trims) != 1:
        raise SearchError(f"the slice holds {len(trims)} trim arrays")
    nodes = lines[trims[0]].split()
    if nodes.count("cal") != 1:
        raise SearchError("the trim array's cal pin is not found")
    nodes[nodes.index("cal")] = "caltrim"
    lines[trims[0]] = " ".join(nodes)
    lines[-1] = ".ends slice_calsplit"

    inverter = re.search(r"(?ms)^\.subckt slice_inverter .*?^\.ends slice_inverter\b", text)
    if not inverter:
        raise SearchError("cells/slice.spice holds no subcircuit slice_inverter")
    return "\n".join(lines) + "\n\n" + inverter[0] + "\n"


def split_deck():
    """slice_trim's deck with the split slice: the input switch stays closed and calon drives the trim array.

    The input is moved by kick during the first of the three decisions only.
    """
    replacements = (
        (".include {root}/cells/slice.spice", ".include {split}"),
        (".param trial=0 calon=0", ".param kick=0 trial=0 calon=0"),
        ("vinsrc insrc 0 {{vtap+trial}}",
         "vinsrc insrc 0 pwl(0 {{vtap+trial+kick}} 1.9n {{vtap+trial+kick}} 2n {{vtap+trial}})"),
        ("vcal cal 0 {{calon*vdd}}", "vcal cal 0 0\nvcaltrim caltrim 0 {{calon*vdd}}"),
        ("xslice vin tap clk vbias cal trim0 trim1 trim2 trim3 t vdd vss slice",
         "xslice vin tap clk vbias cal caltrim trim0 trim1 trim2 trim3 t vdd vss slice_calsplit"),
    )
    deck = DECK
    for old, new in replacements:
        if deck.count(old) != 1:
            raise SearchError(f"slice_trim's deck no longer holds '{old}'")
        deck = deck.replace(old, new)
    return deck


class CalSplitBench(SliceBench):
    """SliceBench on the split slice. decide(cal=True) switches in the half-step unit only."""

    def __init__(self, folder, header, netlist, vdd):
        self.vdd = vdd
        split = Path(folder) / "slice_calsplit.spice"
        split.write_text(split_slice())
        deck = Path(folder) / "slice_trim_split.sp"
        deck.write_text(split_deck().format(header=header, netlist=netlist, root=CELLS.parent, split=split))
        self.spice = Spice(echo=sys.stdout)
        self.spice.command(f"source {deck}")
        self.trials = 0

    def threshold(self, code, cal=False, previous=None):
        """Threshold after a first decision forced low or high (previous), or left to the latch's start-up state."""
        kick = {None: 0.0, "low": -KICK, "high": KICK}[previous]
        self.spice.command(f"alterparam kick={kick}")
        return bisect_threshold(lambda trial: self.decide(trial, code, cal=cal), -SPAN, SPAN, BISECTIONS)


def case_name(corner, tap):
    return f"{corner}_{tap * 1e4:.0f}"


def measure_case(corner, tap):
    """Thresholds of one corner and tap, run in a process of its own because libngspice is one per process."""
    folder = FOLDER / case_name(corner, tap)
    spice_init(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    header = header_file(folder / "header.sp", corner, {"vtap": tap})
    netlist = leaf_netlist(folder / "leaf_cells.spice")
    bench = CalSplitBench(folder, header, netlist, corner_vdd(corner))

    # The slice repeats its last decision within a few mV, so each threshold is taken from both sides.
    result = {"corner": corner, "tap": tap, "cells": cells_fingerprint(), "cal_codes": list(CAL_CODES)}
    for previous in PREVIOUS:
        result[f"after_{previous}"] = [bench.threshold(code, previous=previous) for code in CODES]
        result[f"cal_after_{previous}"] = [bench.threshold(code, cal=True, previous=previous) for code in CAL_CODES]
    result["transients"] = bench.trials
    if result["cells"] != cells_fingerprint():
        raise SearchError("a cell file changed during the run")
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")


def load(corner, tap):
    path = FOLDER / case_name(corner, tap) / "result.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no result, see run.log beside it")
    return json.loads(path.read_text())


def centre(result, key="after"):
    return (np.array(result[f"{key}_low"]) + np.array(result[f"{key}_high"])) / 2


def figures(result):
    thresholds = centre(result)
    steps = np.diff(thresholds)
    hysteresis = np.array(result["after_low"]) - np.array(result["after_high"])
    shifts = []
    for code, shifted in zip(result["cal_codes"], centre(result, "cal_after")):
        local = np.mean(steps[max(code - 1, 0):code + 1])
        shift = shifted - thresholds[code]
        shifts.append({"code": code, "shift": shift, "ratio": shift / local})
    return {
        "thresholds": thresholds,
        "steps": steps,
        "step_min": steps.min(),
        "step_max": steps.max(),
        "step_mean": (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1),
        "monotonic": bool(np.all(steps > 0)),
        "one_sided_monotonic": all(np.all(np.diff(result[f"after_{side}"]) > 0) for side in PREVIOUS),
        "low": thresholds[0],
        "high": thresholds[-1],
        "mid": thresholds[8],
        "hysteresis_min": hysteresis.min(),
        "hysteresis_max": hysteresis.max(),
        "shifts": shifts,
    }


def summary(results):
    columns = ("corner", "tap V", "code 8 mV", "code 0 mV", "code 15 mV", "mean step mV", "min step mV",
               "max step mV", "monotonic", "hysteresis mV", "window", "range")
    rows, step_rows, shift_rows, misses = [], [], [], []
    for result in results:
        item = figures(result)
        window = STEP_MIN <= item["step_min"] and item["step_max"] <= STEP_MAX
        span = item["low"] <= RANGE_LOW and item["high"] >= RANGE_HIGH
        monotonic = item["monotonic"] and item["one_sided_monotonic"]
        label = (result["corner"], f"{result['tap']:.4f}")
        rows.append(label + (f"{item['mid'] * 1e3:+.2f}", f"{item['low'] * 1e3:+.2f}", f"{item['high'] * 1e3:+.2f}",
                             f"{item['step_mean'] * 1e3:.2f}", f"{item['step_min'] * 1e3:.2f}",
                             f"{item['step_max'] * 1e3:.2f}", "yes" if monotonic else "NO",
                             f"{item['hysteresis_min'] * 1e3:.2f}..{item['hysteresis_max'] * 1e3:.2f}",
                             "holds" if window else "FAILS", "holds" if span else "FAILS"))
        step_rows.append(label + tuple(f"{step * 1e3:.2f}" for step in item["steps"]))
        for shift in item["shifts"]:
            shift_rows.append(label + (shift["code"], f"{shift['shift'] * 1e3:+.2f}", f"{shift['ratio']:+.2f}"))
        misses += [f"{label[0]} {label[1]} V: {name}" for name, good in
                   (("step window", window), ("range", span), ("monotonic", monotonic)) if not good]

    lines = ["Trim threshold per code, one slice without mismatch, cal low (schematic, slice_trim deck)",
             "threshold input-referred, relative to the tap, mid-way between the thresholds after a low and",
             f"after a high decision, {BISECTIONS} halvings of +-{SPAN * 1e3:.0f} mV",
             "hysteresis is the threshold after a low decision less the one after a high decision", "",
             table(columns, rows), "",
             "Step from code k to k+1, mV", "",
             table(("corner", "tap V") + tuple(f"{code}-{code + 1}" for code in CODES[:-1]), step_rows), "",
             "Half-step unit switched in (cal on the trim array only): shift against cal low at the same code", "",
             table(("corner", "tap V", "code", "shift mV", "shift / step"), shift_rows), "",
             f"plan: every step {STEP_MIN * 1e3:.1f} to {STEP_MAX * 1e3:.1f} mV, code 0 at or below "
             f"{RANGE_LOW * 1e3:.1f} mV, code 15 at or above {RANGE_HIGH * 1e3:+.1f} mV, monotonic"]
    lines += [f"misses: {len(misses)}"] + [f"  {miss}" for miss in misses]
    return "\n".join(lines)


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4))
    for result in results:
        if result["corner"] == "tt":
            continue
        axes.plot(list(CODES), centre(result) * 1e3, marker="o", markersize=3, linewidth=1,
                  label=f"{result['corner']}, tap {result['tap']:.4f} V")
    axes.axhspan(RANGE_LOW * 1e3, RANGE_HIGH * 1e3, color="0.9", zorder=0, label="range needed")
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold - tap (mV)")
    axes.set_title("Slice threshold per trim code, cal low (schematic)", fontsize=9)
    axes.set_xticks(list(CODES))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m review.trim_steps")
    parser.add_argument("--case", nargs=2, metavar=("CORNER", "TAP"), help="measure one case in this process")
    arguments = parser.parse_args(argv)

    if arguments.case:
        corner, tap = arguments.case[0], float(arguments.case[1])
        try:
            measure_case(corner, tap)
        except (SpiceError, SearchError) as error:
            print(f"trim_steps {corner} {tap}: {error}", file=sys.stderr)
            return 1
        return 0

    cases = [(corner, tap) for corner in CORNERS for tap in TAPS]
    for corner, tap in cases:
        (FOLDER / case_name(corner, tap) / "result.json").unlink(missing_ok=True)
    commands = [[python(), "-m", "review.trim_steps", "--case", corner, str(tap)] for corner, tap in cases]
    logs = [FOLDER / case_name(corner, tap) / "run.log" for corner, tap in cases]
    failed = run_commands(commands, logs)
    try:
        results = [load(corner, tap) for corner, tap in cases]
    except FileNotFoundError as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"trim_steps: {failed[0]} failed", file=sys.stderr)
        return 1
    if {result["cells"] for result in results} != {cells_fingerprint()}:
        print("trim_steps: the cases ran on different versions of the cells", file=sys.stderr)
        return 1
    report("trim_steps", summary(results))
    plot(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
