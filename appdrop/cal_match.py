"""Conversion threshold of one slice at the code that its calibration picks, among the converter's 31 slices and alone."""

import argparse
import multiprocessing
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from appdrop.adc_run import recorded_run
from appdrop.shared_spice import Spice, SpiceError
from appdrop.slice_trim import (FIRST_EDGE, LSB, PERIOD, READ_BEFORE_EDGE, START, VREF_LOW, SearchError, SliceBench,
                                bisect_threshold, decision_times, tap_index)

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "cal_match.sp"
CELLS = ["slice", "ladder", "input_switch", "preamp", "strongarm", "trim_array", "sr_latch", "bias"]
CORNER = "ss_hot"
SLICES = (2, 16)

# the 128-cycle ramp crosses 33 LSB, so the input climbs this much a cycle
RAMP_STEP = 33 * LSB / 128
# conversion thresholds are bisected a fixed number of times inside this window about the tap
WINDOW_V = (-0.008, 0.016)
BISECTIONS = 8
RESOLUTION = (WINDOW_V[1] - WINDOW_V[0]) / 2 ** BISECTIONS
# a source that holds the bus still under the kickback
STIFF_SOURCE = 1.0

# slice_trim's step limit; the tight settings leave it to ngspice (the 10 ps print step)
STEP_LIMIT = 100e-12
# adc_run's converter settings; with no XSPICE device in the deck, trtol keeps ngspice's 7 as there
FAST_OPTIONS = ".options klu reltol=1e-3"
# the mid-crossing of the clock source, where adc_run reads the bus
CLOCK_MID = 25e-12

DECK = """* cal_match: slice {index} among the converter's 31 slices
.include {header}
.include {netlist}
.param {start} vbase={vtap:.6g}
.include {fixture}
{options}
.end
"""


def shunt_through(netlist, ohms):
    """The cells' netlist text with every slice's calibration shunt reaching its tap through a resistor of ohms.

    The shunt is the PMOS whose gate is calb and one of whose ends is tap; its tap ends move onto a new
    node, tapcal, and an ideal resistor joins tapcal to tap. The series gate and the replica stay as drawn.
    """
    body = re.search(r"(?ms)^\s*\.subckt slice\s.*?^\s*\.(?i:ends)\b[^\n]*", netlist)
    if not body:
        raise SearchError("shunt_through: no complete slice subcircuit")
    lines, moved = body[0].split("\n"), 0
    for place, line in enumerate(lines):
        words = line.split()
        if (len(words) > 5 and words[0][0] in "Xx" and words[2] == "calb" and "pmos" in words[5]
                and "tap" in (words[1], words[3])):
            lines[place] = " ".join("tapcal" if column in (1, 3) and word == "tap" else word
                                    for column, word in enumerate(words))
            moved += 1
    if not moved:
        raise SearchError("shunt_through: no calibration shunt in the slice")
    lines.insert(-1, f"rshunt_cal tap tapcal {ohms:.6g}")
    return netlist[:body.start()] + "\n".join(lines) + netlist[body.end():]


def edge_offsets(bench, count):
    """Bus against the source and tap against its nominal level, at the last of count clock edges of the last run."""
    time = np.array(bench.spice.vector("time"))
    edge = FIRST_EDGE + CLOCK_MID + (count - 1) * PERIOD
    bus = np.interp(edge, time, np.array(bench.spice.vector("v(vin)")))
    tap = np.interp(edge, time, np.array(bench.spice.vector(f"v(tap{bench.index})")))
    source = bench.settings["vbase"] + bench.settings["level"]
    return bench.settings["level"], bus - source, tap - bench.settings["vbase"]


class RecordedSlice(SliceBench):
    """A slice bench that keeps the bus and the tap at the deciding edge of every run."""

    def run(self, count, **settings):
        decisions = super().run(count, **settings)
        self.edges.append(edge_offsets(self, count))
        return decisions


class LoneSlice(RecordedSlice):
    """slice_trim's bench; with stand_ins, two slices on its bus stand in for the converter's other 30."""

    def __init__(self, folder, header, netlist, vdd, vtap, seed, stand_ins=False):
        # slice_trim's deck takes the tap from a .param that signoff defines only for its own vtap rows
        tapped = Path(folder) / "header_vtap.spice"
        tapped.write_text(f".include {header}\n.param vtap={vtap:.6g}\n")
        super().__init__(folder, tapped, netlist, vdd, vtap, seed, stand_ins=stand_ins)
        self.edges = []


class ConverterSlice(RecordedSlice):
    """slice_trim's searches on one slice of benches/cal_match.sp, whose 31 slices share the bus, cal and the trims."""

    def __init__(self, folder, header, netlist, vdd, vtap, seed, options="", step_limit=STEP_LIMIT):
        self.vdd, self.seed, self.trials = vdd, seed, 0
        self.index = tap_index(vtap)
        self.step_limit = f" 0 {step_limit:.6g}" if step_limit else ""
        self.edges = []
        start = " ".join(f"{name}={value}" for name, value in START.items())
        deck = Path(folder) / "cal_match.sp"
        deck.write_text(DECK.format(index=self.index, header=header, netlist=netlist, start=start, vtap=vtap,
                                    fixture=FIXTURE, options=options))
        self.spice = Spice(echo=sys.stdout)
        self.spice.command(f"source {deck}")
        self.settings = {**START, "vbase": vtap}
        self.output = f"v(t{self.index})"
        self.spice.command(f"save {self.output} v(vin) v(tap{self.index})")


def conversion_threshold(bench, code):
    """Threshold after a low decision on a rising ramp (the sample before it one ramp step lower), against the nominal tap."""
    def is_above(level):
        return bench.run(2, level=level, previous=level - RAMP_STEP, calon=0, noise_amp=0,
                         **bench.code_settings(code))[1]
    return bisect_threshold(is_above, *WINDOW_V, steps=BISECTIONS)


def nearest_edge(edges, level):
    """Bus and tap offsets at the deciding edge of the trial closest to level."""
    _, bus, tap = min(edges, key=lambda edge: abs(edge[0] - level))
    return bus, tap


def shift_parts(alone, loaded, alone_stiff, loaded_stiff):
    """Shift of the conversion threshold from the lone slice to the converter at one code, and its two parts.

    The bus part is what a stiff source takes away among the 31 slices beyond what it takes away from the
    lone slice; the rest reaches the slice through the ladder and the wiring.
    """
    total = loaded - alone
    bus = (loaded - loaded_stiff) - (alone - alone_stiff)
    return {"shift": total, "bus_part": bus, "ladder_part": total - bus}


def bench_for(case, folder, header, netlist, vdd, vtap):
    if case == "alone":
        return LoneSlice(folder, header, netlist, vdd, vtap, 0)
    if case == "stand_ins":
        return LoneSlice(folder, header, netlist, vdd, vtap, 0, stand_ins=True)
    if case == "loaded":
        return ConverterSlice(folder, header, netlist, vdd, vtap, 0)
    if case == "fast":
        return ConverterSlice(folder, header, netlist, vdd, vtap, 0, options=FAST_OPTIONS)
    if case == "tight":
        return ConverterSlice(folder, header, netlist, vdd, vtap, 0, step_limit=None)
    raise SearchError(f"no case {case}")


def measure(case, folder, header, netlist, vdd, vtap, codes=()):
    """One case's figures: the code that its calibration picks, unless codes are given, and thresholds at the codes.

    alone, stand_ins and loaded also bisect with the source stiffened to STIFF_SOURCE, which takes the bus out.
    """
    bench = bench_for(case, folder, header, netlist, vdd, vtap)
    bench.spice.command("op")
    figures = {"tap_dc": bench.spice.last(f"v(tap{bench.index})") - vtap}
    if not codes:
        codes = (bench.calibrate(0),)
        figures["code"] = codes[0]
    for code in codes:
        figures[f"threshold_{code}"] = conversion_threshold(bench, code)
        figures[f"bus_{code}"], figures[f"tap_{code}"] = nearest_edge(bench.edges, figures[f"threshold_{code}"])
    if case in ("alone", "stand_ins", "loaded"):
        bench.spice.command(f"alter rin = {STIFF_SOURCE:.6g}")
        for code in codes:
            figures[f"stiff_{code}"] = conversion_threshold(bench, code)
    figures["transients"] = bench.trials
    return figures


def _child(connection, case, arguments, codes):
    start = resource.getrusage(resource.RUSAGE_SELF)
    try:
        figures = measure(case, *arguments, codes=codes)
    except (SpiceError, SearchError) as error:
        connection.send(("error", str(error)))
        return
    end = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu"] = end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime
    connection.send(("figures", figures))


def in_child(case, arguments, codes=()):
    """measure() in a forked process, since libngspice keeps one set of circuits and options a process."""
    context = multiprocessing.get_context("fork")
    receiver, sender = context.Pipe(duplex=False)
    process = context.Process(target=_child, args=(sender, case, arguments, codes))
    process.start()
    sender.close()
    try:
        kind, result = receiver.recv()
    except EOFError:
        kind, result = "error", "the process ended without figures"
    process.join()
    if kind == "error" or process.exitcode:
        raise SearchError(f"{case}: {result if kind == 'error' else f'exit code {process.exitcode}'}")
    return result


def printed(case, figures):
    """Lines of one case's figures, levels in mV."""
    lines = []
    for name, value in figures.items():
        if name in ("code", "transients"):
            lines.append(f"{case}_{name} = {value}")
        elif name == "cpu":
            lines.append(f"{case}_cpu_s = {value:.0f}")
        else:
            lines.append(f"{case}_{name}_mv = {value * 1e3:.4f}")
    return lines


def summary(results):
    """Residuals against the loaded tap at each calibrated code, the shift at the converter's code and its parts."""
    alone, loaded = results["alone"], results["loaded"]
    mine, theirs = alone["code"], loaded["code"]
    figures = {
        "alone_residual": alone[f"threshold_{mine}"] - alone["tap_dc"],
        "loaded_residual": loaded[f"threshold_{theirs}"] - loaded["tap_dc"],
        "loaded_residual_on_bus": loaded[f"threshold_{theirs}"] + loaded[f"bus_{theirs}"] - loaded["tap_dc"],
    }
    figures.update(shift_parts(alone[f"threshold_{theirs}"], loaded[f"threshold_{theirs}"],
                               alone[f"stiff_{theirs}"], loaded[f"stiff_{theirs}"]))
    if "fast" in results and "tight" in results:
        figures["fast_less_tight"] = results["fast"][f"threshold_{theirs}"] - results["tight"][f"threshold_{theirs}"]
    return [f"{name}_mv = {value * 1e3:.4f}" for name, value in figures.items()]


def main():
    parser = argparse.ArgumentParser(prog="python3 -m appdrop.cal_match")
    parser.add_argument("slices", nargs="*", type=int, default=list(SLICES))
    parser.add_argument("--signoff", action="store_true", help="recorded runs through build/records")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--settings", action="store_true",
                        help="also the converter's threshold under adc_run's settings and under tight ones")
    parser.add_argument("--code", type=int, help="measure at this code instead of calibrating")
    parser.add_argument("--cases", default="alone,loaded", help="any of alone, stand_ins, loaded, fast and tight")
    parser.add_argument("--shunt-ohms", type=float,
                        help="a trial: every slice's calibration shunt reaches its tap through this resistance")
    options = parser.parse_args()

    if options.signoff:
        failed = 0
        for index in options.slices:
            extra = " --settings" if options.settings and index == options.slices[0] else ""
            name = f"cal_match_{index}"
            if options.shunt_ohms is not None:
                extra += f" --shunt-ohms {options.shunt_ohms:g}"
                name += f"_shunt_{options.shunt_ohms:g}"
            failed |= recorded_run(name, f"appdrop.cal_match {index}{extra}", CELLS, options.corner, minutes=300)
        return failed

    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"cal_match: needs the signoff environment ({error})", file=sys.stderr)
        return 2
    if len(options.slices) != 1:
        print("cal_match: one slice a run", file=sys.stderr)
        return 2
    cases = options.cases.split(",") + (["fast", "tight"] if options.settings else [])
    if options.shunt_ohms is not None:
        try:
            text = shunt_through(Path(netlist).read_text(), options.shunt_ohms)
        except SearchError as error:
            print(f"cal_match: {error}", file=sys.stderr)
            return 1
        netlist = Path(folder) / "cells_shunt.spice"
        netlist.write_text(text)
        print(f"shunt_ohms = {options.shunt_ohms:g}")
    vtap = VREF_LOW + options.slices[0] * LSB
    arguments = (folder, header, netlist, vdd, vtap)
    given = () if options.code is None else (options.code,)

    results = {}
    try:
        for case in cases:
            codes = given
            if case in ("fast", "tight") and "loaded" in results:
                codes = (results["loaded"]["code"],)
            if case in ("fast", "tight") and not codes:
                raise SearchError(f"{case} needs the loaded case or --code")
            results[case] = in_child(case, arguments, codes)
            print("\n".join(printed(case, results[case])), flush=True)
            if case == "loaded" and "alone" in results and not given and results["loaded"]["code"] != results["alone"]["code"]:
                # the lone slice at the converter's code, for the shift at one code
                extra = in_child("alone", arguments, (results["loaded"]["code"],))
                print("\n".join(printed("alone_at_loaded_code", extra)), flush=True)
                results["alone"].update({name: value for name, value in extra.items() if "_" in name and name != "tap_dc"})
        if {"alone", "loaded"} <= results.keys() and not given:
            print("\n".join(summary(results)))
    except SearchError as error:
        print(f"cal_match: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
