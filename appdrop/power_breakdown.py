"""Power by block, from a copy of the top whose blocks each draw through their own 0 V source, and the
calibration controller's from its own transistor run."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from appdrop import cal_power
from appdrop.adc_run import CONVERTER_CELLS, BenchError, read_table, recorded_run, run_ngspice
from appdrop.measure import MeasureError, rising_edges
from appdrop.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "appdrop.spice"
TOP_NAME = "appdrop"
SUPPLY = "vdd"

# instance names of each group, and every instance matches exactly one
GROUPS = {
    "ladder": r"xladder",
    "slices": r"xslice\d+",
    "bias": r"xbias",
    "clock": r"xclock",
    "cal": r"xcal",
    "bank": r"xbank",
    "encoder": r"xencoder",
}

FCLK = 500e6
LEAD_CYCLES = 4
CYCLES = 32
# The groups may miss this share of the total. Only the trim pins, tied to the supply outside the top,
# draw from it past the group sources, and they carry gate charge alone.
TOLERANCE = 1e-3

RECORD = "power.txt"
SPLIT_TOP = "appdrop_split.spice"
LADDER = ("v(highsrc)", "i(vhigh)", "v(lowsrc)", "i(vlow)")


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Netlist lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: '{stripped}'")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckt(text, name=TOP_NAME):
    """(ports, elements) of one subcircuit; each element is (name, nodes, rest) with rest its model and values."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of .subckt {name}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f".subckt {name} has no .ends")
    ports = [token.lower() for token in lines[start].split()[2:]]
    elements = []
    for line in lines[start + 1:ends[0]]:
        if line.startswith("."):
            raise NetlistError(f"'{line.split()[0]}' inside .subckt {name}")
        elements.append(split_element(line))
    names = [element[0] for element in elements]
    doubled = sorted({item for item in names if names.count(item) > 1})
    if doubled:
        raise NetlistError(f"element {', '.join(doubled)} defined twice")
    return ports, elements


def split_element(line):
    """(name, nodes, rest) of an instance or two-terminal element line."""
    tokens = line.lower().split()
    name = tokens[0]
    if name.startswith("x"):
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise NetlistError(f"instance {name} has no subcircuit")
        return name, positional[:-1], [positional[-1]] + [token for token in tokens[1:] if "=" in token]
    if name[0] in "rcvil" and len(tokens) >= 4:
        return name, tokens[1:3], tokens[3:]
    raise NetlistError(f"element {name} is of a kind that the split does not know")


def group_of(name, groups=GROUPS):
    """The one group whose pattern matches an instance name."""
    found = [group for group, pattern in groups.items() if re.fullmatch(pattern, name)]
    if len(found) != 1:
        raise NetlistError(f"instance {name} matches {len(found)} groups ({', '.join(found) or 'none'})")
    return found[0]


def group_node(group):
    return f"{SUPPLY}_{group}"


def source_name(group):
    return f"vgroup_{group}"


def split_top(text, groups=GROUPS):
    """The top's text with each instance's supply moved to its group's node, and the group supplies
    fed from the top's own through 0 V sources. Returns the text and {instance: group}."""
    ports, elements = read_subckt(text)
    if SUPPLY not in ports:
        raise NetlistError(f".subckt {TOP_NAME} has no {SUPPLY} port")
    members = {}
    lines = [f"* {TOP_NAME} with each block on its own supply node, for the power breakdown",
             wrapped(f".subckt {TOP_NAME}", ports)]
    for name, nodes, rest in elements:
        if name.startswith("x"):
            members[name] = group_of(name, groups)
        elif SUPPLY in nodes:
            raise NetlistError(f"element {name} on {SUPPLY} belongs to no group")
        if SUPPLY in nodes:
            nodes = [group_node(members[name]) if node == SUPPLY else node for node in nodes]
        lines.append(wrapped(name, nodes + rest))
    supplied = sorted({members[name] for name, nodes, _ in elements if SUPPLY in nodes})
    for group in supplied:
        lines.append(f"{source_name(group)} {SUPPLY} {group_node(group)} 0")
    lines.append(f".ends {TOP_NAME}")
    return "\n".join(lines) + "\n", members


def wrapped(name, tokens, width=16):
    """One element on lines of at most width tokens."""
    rows = [tokens[index:index + width] for index in range(0, len(tokens), width)] or [[]]
    return "\n".join([f"{name} " + " ".join(rows[0])] + ["+ " + " ".join(row) for row in rows[1:]])


def supplied_groups(members, text):
    """Groups whose instances sit on the supply, in the order of GROUPS."""
    _, elements = read_subckt(text)
    on_supply = {members[name] for name, nodes, _ in elements if name in members and SUPPLY in nodes}
    return [group for group in GROUPS if group in on_supply]


def average(time, wave, start, stop):
    """Mean of a sampled waveform over [start, stop] by the trapezoid rule, its ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def window(time, clk, vdd, first, cycles):
    """From rising clock edge first (counted from 0) to the edge cycles later."""
    edges = rising_edges(time, clk, vdd / 2)
    if edges.size < first + cycles + 1:
        raise MeasureError(f"{edges.size} rising clock edges, {first + cycles + 1} needed")
    return float(edges[first]), float(edges[first + cycles])


def breakdown(columns, groups, first, cycles):
    """{group: mW} with the ladder, the total from the bench's power probe and what the groups leave over."""
    time = columns["time"]
    vdd = float(np.median(columns["v(supply)"]))
    start, stop = window(time, columns["v(clk)"], vdd, first, cycles)
    figures = {}
    for group in groups:
        current = columns[branch(group)]
        figures[group] = 1e3 * average(time, columns["v(supply)"] * current, start, stop)
    high, high_current, low, low_current = (columns[name] for name in LADDER)
    figures["ladder"] = figures.get("ladder", 0.0) - 1e3 * average(time, high * high_current + low * low_current,
                                                                   start, stop)
    total = average(time, columns["v(power)"], start, stop)
    figures["total"] = total
    figures["unassigned"] = total - sum(value for name, value in figures.items() if name != "total")
    return figures


def branch(group):
    return f"v.xadc.{source_name(group)}#branch"


def check_sum(figures, tolerance=TOLERANCE):
    """The groups must add up to the total within tolerance of it."""
    total = figures["total"]
    if not total > 0:
        raise MeasureError(f"total power {total:.4g} mW is not positive")
    if abs(figures["unassigned"]) > tolerance * total:
        raise MeasureError(f"the groups leave {figures['unassigned']:.4f} mW of {total:.3f} mW unassigned")


DECK = """* power_breakdown: the top with each block on its own supply, a {cycles}-cycle ramp over the whole range
.include {header}
.include {netlist}
.include {root}/cells/bank.spice
.include {root}/cells/encoder.spice
.include {split}

.param fclk={fclk} period={{1/fclk}} lsb={{(vrefh-vrefl)/32}}
.param start={{{lead}*period}} stop={{start+{cycles}*period}}
.include {root}/benches/converter.inc

* input: half an LSB beyond both ends, once over the averaged cycles
vsrc vsrc 0 pwl 0 {{vrefl-lsb/2}} {{start}} {{vrefl-lsb/2}} {{stop}} {{vrefh+lsb/2}}
rsrc vsrc vin 200

* the settings of adc_ramp.sp
.options klu reltol=1e-3 trtol=25
.tran 20p {{stop+period/2}} 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata {record} {vectors}
* ngspice -b would run the .tran line a second time after this block
quit
.endc
.end
"""


def vectors(groups):
    return ["v(clk)", "v(supply)", "v(power)", *LADDER, *(branch(group) for group in groups)]


def write_deck(folder, header, netlist, split, groups, cycles):
    deck = Path(folder) / "power_breakdown.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, split=split, fclk=f"{FCLK:.6g}",
                                lead=LEAD_CYCLES, cycles=cycles, record=RECORD,
                                vectors=" ".join(vectors(groups))))
    return deck


def run(cycles):
    """Split top, deck and one ngspice run in $SIGNOFF_DIR. Returns the figures and the CPU seconds."""
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise BenchError(f"needs the signoff environment ({error})") from None
    text = TOP.read_text()
    split, members = split_top(text)
    groups = supplied_groups(members, text)
    split_path = Path(folder) / SPLIT_TOP
    split_path.write_text(split)
    deck = write_deck(folder, header, netlist, split_path, groups, cycles)
    _, seconds = run_ngspice(folder, deck, "power_breakdown.log")
    columns = read_table(Path(folder) / RECORD, vectors(groups))
    # the lead cycles let the bias and the first decisions settle
    figures = breakdown(columns, groups, LEAD_CYCLES - 1, cycles)
    try:
        figures["controller"] = cal_power.measure(Path(folder) / "controller")["ctrl_power_mw"]
    except (cal_power.PowerError, SimulationError, OSError) as error:
        raise BenchError(f"controller: {error}") from None
    return figures, seconds


def report(figures, cycles, seconds):
    for name in ("ladder", *(group for group in GROUPS if group != "ladder"), "unassigned", "controller"):
        if name in figures:
            print(f"{name}_mw = {figures[name]:.4f}")
    print(f"top_mw = {figures['total']:.4f}")
    print(f"power_mw = {figures['total'] + figures.get('controller', 0.0):.4f}")
    print(f"cycles = {cycles}")
    print(f"ngspice_cpu_s = {seconds:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cycles", type=int, default=CYCLES, help="whole clock cycles averaged")
    parser.add_argument("--netlist", type=Path, help="write the split top here and simulate nothing")
    parser.add_argument("--signoff", action="store_true", help="run this bench at tt through signoff, in build/records")
    parser.add_argument("--clock", action="store_true", help="with --signoff, run benches/clock_buffer.sp at CORNER")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    if arguments.signoff and arguments.clock:
        return recorded_run("clock_buffer", None, None, arguments.corner, minutes=30, deck="benches/clock_buffer.sp")
    if arguments.signoff:
        return recorded_run("power_breakdown", "appdrop.power_breakdown", CONVERTER_CELLS, "tt", minutes=60)
    try:
        if arguments.netlist:
            arguments.netlist.write_text(split_top(TOP.read_text())[0])
            return 0
        if arguments.cycles < 1:
            raise BenchError("at least one cycle must be averaged")
        figures, seconds = run(arguments.cycles)
        report(figures, arguments.cycles, seconds)
        check_sum(figures)
    except (BenchError, MeasureError, NetlistError) as error:
        print(f"power_breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
