"""Threshold of one slice at every trim code, with cal low and with the half-step unit switched in."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from appdrop.shared_spice import Spice, SpiceError
from appdrop.slice_trim import SearchError, bisect_threshold
from review.common import (BUILD, CELLS, PLOTS, cells_fingerprint, corner_vdd, header_file, leaf_netlist, python,
                           report, run_commands, spice_init, table)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TAPS = (0.6625, 1.0375)
BITS = 4
CODES = range(1 << BITS)
CAL_CODES = (7, 8, 9)

# 11 halvings of +-40 mV resolve 0.04 mV, about a sixtieth of a step
SPAN = 0.040
BISECTIONS = 11

# The first decision is made at trial + KICK, which sets the latch's state before the decision that counts.
KICK = 0.030

STEP_MIN = 2.2e-3
STEP_MAX = 3.0e-3
HALF_MIN = 0.4
HALF_MAX = 0.6

FOLDER = BUILD / "trim_steps"
PLOT = PLOTS / "trim_steps.png"

DECK = """* trim steps: one slice with its tap source, 200 ohm input and the bias block
.include {header}
.include {netlist}
.include {split}
.param vtap={tap} kick=0 trial=0 calon=0 bit0=0 bit1=0 bit2=0 bit3=1

vsup vdd 0 {{vdd}}
vground vss 0 0
xbias vbias vdd vss bias
cvbias vbias vss 100f

* tap through the ladder's mid source resistance, input through the bus source
vtapsrc tapsrc 0 {{vtap}}
rtap tapsrc tap 50
vinsrc insrc 0 pwl(0 {{vtap+trial+kick}} 1.9n {{vtap+trial+kick}} 2n {{vtap+trial}})
rin insrc vin 200

* clock through 50 ohm; the decision at 1 ns sets the previous state, the one at 3 ns is read
vclock clocksrc 0 pulse 0 {{vdd}} 1n 50p 50p 0.95n 2n
rclock clocksrc clk 50

vcal cal 0 0
vcaltrim caltrim 0 {{calon*vdd}}
vtrim0 trim0 0 {{bit0*vdd}}
vtrim1 trim1 0 {{bit1*vdd}}
vtrim2 trim2 0 {{bit2*vdd}}
vtrim3 trim3 0 {{bit3*vdd}}

xslice vin tap clk vbias cal caltrim trim0 trim1 trim2 trim3 t vdd vss slice_calsplit
* encoder input and wire
ct t vss 10f
.end
"""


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

    others = re.findall(r"(?ms)^\.subckt (?!slice )\S+ .*?^\.ends\b[^\n]*", text)
    return "\n".join(lines) + "\n\n" + "\n\n".join(others) + "\n"


class TrimBench:
    """One slice in libngspice; the tap and every setting are changed with alterparam."""

    def __init__(self, folder, header, netlist, vdd, tap):
        self.vdd = vdd
        Path(folder).mkdir(parents=True, exist_ok=True)
        split = Path(folder) / "slice_calsplit.spice"
        split.write_text(split_slice())
        deck = Path(folder) / "trim_steps.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, split=split, tap=tap))
        self.spice = Spice(echo=None)
        self.spice.command(f"source {deck}")
        self.trials = 0

    def decide(self, trial, code, cal, kick):
        """True where the slice's output is high after the decision at 3 ns."""
        settings = {"trial": trial, "kick": kick, "calon": int(cal)}
        settings |= {f"bit{bit}": code >> bit & 1 for bit in range(BITS)}
        for name, value in settings.items():
            self.spice.command(f"alterparam {name}={value:.9g}")
        self.spice.command("reset")
        self.spice.command("tran 10p 4.9n")
        self.trials += 1
        return self.spice.last("v(t)") > self.vdd / 2

    def threshold(self, code, cal=False, previous="low"):
        kick = {"low": -KICK, "high": KICK}[previous]
        return bisect_threshold(lambda trial: self.decide(trial, code, cal, kick), -SPAN, SPAN, BISECTIONS)

    def set_tap(self, tap):
        self.spice.command(f"alterparam vtap={tap:.9g}")


def measure_tap(bench, tap):
    """Thresholds at every code after a low decision, the half-step shifts, and code 8 after a high one."""
    bench.set_tap(tap)
    bench.trials = 0
    result = {"tap": tap, "cal_codes": list(CAL_CODES)}
    result["thresholds"] = [bench.threshold(code) for code in CODES]
    result["cal_thresholds"] = [bench.threshold(code, cal=True) for code in CAL_CODES]
    result["mid_after_high"] = bench.threshold(8, previous="high")
    result["transients"] = bench.trials
    return result


def figures(result):
    thresholds = np.array(result["thresholds"])
    steps = np.diff(thresholds)
    ratios = []
    for code, shifted in zip(result["cal_codes"], result["cal_thresholds"]):
        local = np.mean(steps[max(code - 1, 0):code + 1])
        ratios.append((thresholds[code] - shifted) / local)
    return {
        "steps": steps,
        "step_min": steps.min(),
        "step_max": steps.max(),
        "monotonic": bool(np.all(steps > 0)),
        "low": thresholds[0],
        "high": thresholds[-1],
        "range": min(-thresholds[0], thresholds[-1]),
        "ratios": np.array(ratios),
        "hysteresis": result["mid_after_high"] - thresholds[8],
    }


def tap_table(results):
    rows = []
    for result in results:
        item = figures(result)
        rows.append((f"{result['tap']:.4f}", f"{item['low'] * 1e3:+.2f}", f"{result['thresholds'][8] * 1e3:+.2f}",
                     f"{item['high'] * 1e3:+.2f}", f"{item['step_min'] * 1e3:.2f}", f"{item['step_max'] * 1e3:.2f}",
                     f"{item['ratios'].min():.2f}..{item['ratios'].max():.2f}", "yes" if item["monotonic"] else "NO",
                     f"{item['hysteresis'] * 1e3:+.2f}"))
    columns = ("tap V", "code 0 mV", "code 8 mV", "code 15 mV", "min step mV", "max step mV", "half / step",
               "monotonic", "code 8 after high mV")
    steps = [(f"{result['tap']:.4f}",) + tuple(f"{step * 1e3:.2f}" for step in figures(result)["steps"])
             for result in results]
    return (table(columns, rows) + "\n\nStep from code k to k+1, mV\n\n"
            + table(("tap V",) + tuple(f"{code}-{code + 1}" for code in CODES[:-1]), steps))


def print_figures(results):
    items = [figures(result) for result in results]
    values = {
        "trim_step_min_mv": min(item["step_min"] for item in items) * 1e3,
        "trim_step_max_mv": max(item["step_max"] for item in items) * 1e3,
        "half_step_ratio_min": min(item["ratios"].min() for item in items),
        "half_step_ratio_max": max(item["ratios"].max() for item in items),
        "trim_range_mv": min(item["range"] for item in items) * 1e3,
        "trim_monotonic": float(all(item["monotonic"] for item in items)),
    }
    for result, item in zip(results, items):
        name = "bottom" if result["tap"] < 0.85 else "top"
        values[f"trim_code0_{name}_mv"] = item["low"] * 1e3
        values[f"trim_code15_{name}_mv"] = item["high"] * 1e3
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


def bench_main():
    """One corner through signoff: both end taps in one process, figures printed as name = number."""
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"trim_steps: needs the signoff environment ({error})", file=sys.stderr)
        return 2
    # libngspice holds one circuit a process, so both taps are run on one deck through alterparam.
    try:
        bench = TrimBench(folder, header, netlist, vdd, TAPS[0])
        results = [measure_tap(bench, tap) for tap in TAPS]
    except (SpiceError, SearchError) as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        return 1
    print(tap_table(results))
    print_figures(results)
    return 0


def case_name(corner, tap):
    return f"{corner}_{tap * 1e4:.0f}"


def measure_case(corner, tap):
    """One corner and tap outside signoff, in a process of its own because libngspice is one per process."""
    folder = FOLDER / case_name(corner, tap)
    spice_init(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    header = header_file(folder / "header.sp", corner)
    netlist = leaf_netlist(folder / "leaf_cells.spice")
    cells = cells_fingerprint()
    result = measure_tap(TrimBench(folder, header, netlist, corner_vdd(corner), tap), tap)
    result |= {"corner": corner, "cells": cells}
    if cells != cells_fingerprint():
        raise SearchError("a cell file changed during the run")
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")


def load(corner, tap):
    path = FOLDER / case_name(corner, tap) / "result.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no result, see run.log beside it")
    return json.loads(path.read_text())


def summary(results, corners=CORNERS):
    lines = ["Trim threshold per code, one slice without mismatch (schematic)",
             "threshold input-referred, relative to the tap, after a low decision, "
             f"{BISECTIONS} halvings of +-{SPAN * 1e3:.0f} mV", ""]
    misses = []
    for corner in corners:
        chosen = [result for result in results if result["corner"] == corner]
        lines += [corner, "", tap_table(chosen), ""]
        for result in chosen:
            item = figures(result)
            label = f"{corner} {result['tap']:.4f} V"
            checks = (("step window", STEP_MIN <= item["step_min"] and item["step_max"] <= STEP_MAX),
                      ("half step", HALF_MIN <= item["ratios"].min() and item["ratios"].max() <= HALF_MAX),
                      ("monotonic", item["monotonic"]))
            misses += [f"{label}: {name}" for name, good in checks if not good]
    lines += [f"plan: every step {STEP_MIN * 1e3:.1f} to {STEP_MAX * 1e3:.1f} mV, half step {HALF_MIN} to "
              f"{HALF_MAX} of the local step, monotonic; the range is judged against the measured spread"]
    lines += [f"misses: {len(misses)}"] + [f"  {miss}" for miss in misses]
    return "\n".join(lines)


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4))
    for result in results:
        axes.plot(list(CODES), np.array(result["thresholds"]) * 1e3, marker="o", markersize=3, linewidth=1,
                  label=f"{result['corner']}, tap {result['tap']:.4f} V")
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold - tap (mV)")
    axes.set_title("Slice threshold per trim code, cal low (schematic)", fontsize=9)
    axes.set_xticks(list(CODES))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m review.trim_steps")
    parser.add_argument("--bench", action="store_true", help="one corner through signoff's environment")
    parser.add_argument("--case", nargs=2, metavar=("CORNER", "TAP"), help="measure one case in this process")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners of the review run")
    arguments = parser.parse_args(argv)

    if arguments.bench:
        return bench_main()
    if arguments.case:
        corner, tap = arguments.case[0], float(arguments.case[1])
        try:
            measure_case(corner, tap)
        except (SpiceError, SearchError) as error:
            print(f"trim_steps {corner} {tap}: {error}", file=sys.stderr)
            return 1
        return 0

    cases = [(corner, tap) for corner in arguments.corners for tap in TAPS]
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
    report("trim_steps", summary(results, arguments.corners))
    plot(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
