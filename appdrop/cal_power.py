"""Power of the calibration controller after its search, on the kit's transistors."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from appdrop import cal_rtl
from appdrop.ngspice import CORNERS, SimulationError, header, pdk_root, run

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_ctrl.sv"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SPICE = f"{CELLS}/spice/sg13g2_stdcell.spice"

# the platform's cells that the flow keeps out of its own mapping
DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2", "sg13g2_dlygate4sd3_1")

# clock tree
# The flow's tree takes at most 8 sinks a leaf (CTS_CLUSTER_SIZE) on sg13g2_buf_16 and builds its upper
# levels of sg13g2_buf_8, so the bench gives each clock net the same shape. The root buffer stands for
# the driver that takes the converter clock to this block.
CLUSTER = 8
LEAF_BUFFER = "sg13g2_buf_16"
TREE_BUFFER = "sg13g2_buf_8"
ROOT_BUFFER = "sg13g2_buf_8"
CLOCK_PINS = {"CLK"}

SLICES = 31
BITS = 4
FCLK = 500e6
RESET_CYCLES = 3
DONE_EDGE = 61
# The transistor runs start six cycles after done, a quarter period after a falling edge, and the
# power is averaged over four cycles after one to settle.
SETTLE_CYCLES = 6
LEAD_CYCLES = 1
WINDOW_CYCLES = 4
# slices take trims, cal and done through their own buffers (flow/constraint.sdc)
OUTPUT_LOAD = "10f"
# t comes from the bank 0.4 ns after each rising edge
T_DELAY = 0.4e-9
EDGE = 50e-12

# storage nodes of sg13g2_dfrbpq_1: net5 is the slave (Q), net4 the master, net2, net1 and net6 their
# complements
STORAGE = {"net5": True, "net4": True, "net2": False, "net1": False, "net6": False}
FLOP = "sg13g2_dfrbpq_1"
STILL_GROUP = 150

MEASURE = r"(?m)^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?:\s|$)"


class PowerError(RuntimeError):
    pass


def synthesize(folder, rtl=RTL):
    """cal_ctrl mapped by Yosys onto the kit's typical Liberty, as netlist.json in folder."""
    liberty = pdk_root() / LIBERTY
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -D SYNTHESIS --top cal_ctrl {rtl}",
        "hierarchy -top cal_ctrl",
        "synth -top cal_ctrl -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        "opt",
        f"abc -liberty {liberty} -D {1e12 / FCLK:.0f} {dont_use}",
        "opt_clean",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "splitnets",
        "rename -hide w:*",
        "rename -enumerate -pattern net% w:*",
        "rename -enumerate -pattern flop% t:sg13g2_dfrbpq_1",
        f"stat -liberty {liberty}",
        "write_json netlist.json",
        "write_verilog -noattr netlist.v",
    ])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "synth.ys").write_text(script + "\n")
    environment = os.environ | {"TMPDIR": "/tmp"}
    done = subprocess.run(["yosys", "-q", "-l", "synth.log", "synth.ys"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    if done.returncode or not (folder / "netlist.json").is_file():
        raise PowerError(f"yosys failed, see {folder / 'synth.log'}: {(done.stdout + done.stderr).strip()[-400:]}")
    return folder / "netlist.json"


def cell_ports(spice_text):
    """{cell: [pin, ...]} in the order of the kit's subcircuits."""
    return {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", spice_text)}


def read_netlist(path):
    """Cells as (name, type, {pin: net}) and output pins of each type, from a Yosys json netlist.

    Nets take the bench's names: clk, rst_n, t1..t31, cal, done, trim0..trim123, and netN inside."""
    module = json.loads(Path(path).read_text())["modules"]["cal_ctrl"]
    names = {}
    for port, net in module["ports"].items():
        for index, bit in enumerate(net["bits"]):
            names[bit] = {"t": f"t{index + 1}", "trim": f"trim{index}"}.get(port, port)
    for name, net in sorted(module["netnames"].items()):
        if re.fullmatch(r"net\d+", name) and len(net["bits"]) == 1:
            names.setdefault(net["bits"][0], name)

    cells, outputs = [], {}
    for number, (name, cell) in enumerate(module["cells"].items()):
        pins = {}
        for pin, bits in cell["connections"].items():
            if bits[0] not in names:
                raise PowerError(f"pin {pin} of {name} is on {bits[0]}, which is no net of the netlist")
            pins[pin] = names[bits[0]]
        label = name if re.fullmatch(r"flop\d+", name) else f"cell{number}"
        cells.append((label, cell["type"], pins))
        outputs.setdefault(cell["type"], {pin for pin, way in cell["port_directions"].items() if way == "output"})
    return cells, outputs


def clock_tree(cells, outputs):
    """Buffer every clock net of more than CLUSTER sinks as the flow's tree does, and clk through the
    root buffer. Returns the cells with the buffers and {buffered net: the net that it carries}."""
    sinks = {}
    for _, kind, pins in cells:
        for pin in sorted(CLOCK_PINS & pins.keys()):
            sinks.setdefault(pins[pin], []).append((pins, pin))
    for buffer in {LEAF_BUFFER, TREE_BUFFER, ROOT_BUFFER}:
        outputs[buffer] = {"X"}

    added, carries = [], {}
    for net, loads in sorted(sinks.items()):
        driver = net
        if net == "clk":
            driver = "clk_root"
            carries[driver] = net
            added.append(("clk_root", ROOT_BUFFER, {"A": "clk", "X": driver}))
        level, buffer, depth = loads, LEAF_BUFFER, 0
        while len(level) > CLUSTER:
            groups = [level[start:start + CLUSTER] for start in range(0, len(level), CLUSTER)]
            level = []
            for number, group in enumerate(groups):
                output = f"{net}_tree{depth}_{number}"
                carries[output] = net
                for pins, pin in group:
                    pins[pin] = output
                pins = {"A": driver, "X": output}
                added.append((output, buffer, pins))
                level.append((pins, "A"))
            buffer, depth = TREE_BUFFER, depth + 1
        for pins, pin in level:
            pins[pin] = driver
    return cells + added, carries


# stimulus
def level_at(cycle):
    """0, 1, ... 31, 30, ... 0, 1, ...: one t changes after every rising edge."""
    phase = cycle % (2 * SLICES)
    return phase if phase <= SLICES else 2 * SLICES - phase


def t_changes(k, first, last, period):
    """(time, high) of t_k's changes after cycles first to last; cycle n's change follows rising edge n + 2."""
    changes = []
    for cycle in range(first, last):
        before, after = level_at(cycle) >= k, level_at(cycle + 1) >= k
        if before != after:
            changes.append(((cycle + 1.5) * period + T_DELAY, after))
    return changes


def start_time(period):
    """Where the transistor runs start: a quarter period after the falling edge SETTLE_CYCLES after done."""
    return (RESET_CYCLES + DONE_EDGE + SETTLE_CYCLES + 0.25) * period


def end_time(period):
    return start_time(period) + (LEAD_CYCLES + WINDOW_CYCLES) * period


def state_bench(nets, period):
    """Icarus bench of the mapped netlist: reset, the search, then every net's level at the start of the
    transistor runs and every change up to their end."""
    release = (RESET_CYCLES + 0.25) * period
    start, end = start_time(period), end_time(period)
    changes = sorted((time, k, high) for k in range(1, SLICES + 1)
                     for time, high in t_changes(k, 0, round(end / period) + 1, period) if time < end)
    steps, now = [], 0.0
    for time, k, high in changes:
        steps.append(f"        #{(time - now) * 1e9:.4f} t[{k}] = 1'b{int(high)};")
        now = time
    first = "".join(str(int(level_at(0) >= k)) for k in range(SLICES, 0, -1))

    def probe(net):
        if net.startswith("net"):
            return f"dut.{net}"
        if net.startswith("trim"):
            return f"trim[{net[4:]}]"
        return f"t[{net[1:]}]" if re.fullmatch(r"t\d+", net) else net

    levels = "\n".join(f'        $display("level {net} %b", {probe(net)});' for net in nets)
    watches = "\n".join(f'    always @({probe(net)}) if (watching) $display("change {net}");' for net in nets)
    return f"""`timescale 1ns / 1ps
module state_bench;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [31:1] t = 31'b{first};
    logic watching = 1'b0;
    wire cal, done;
    wire [123:0] trim;

    cal_ctrl dut (.clk(clk), .rst_n(rst_n), .t(t), .cal(cal), .done(done), .trim(trim));

    always #{period * 0.5e9:.4f} clk = ~clk;

    initial #{release * 1e9:.4f} rst_n = 1'b1;

    initial begin
{chr(10).join(steps)}
    end

{watches}

    initial begin
        #{start * 1e9:.4f};
{levels}
        watching = 1'b1;
        #{(end - start) * 1e9:.4f};
        $finish;
    end
endmodule
"""


def gate_level_run(folder, nets, period):
    """({net: 0 or 1} at the start of the transistor runs, {nets that change before their end}), from
    the mapped netlist in Icarus with the kit's cell models."""
    folder = Path(folder)
    (folder / "state_bench.sv").write_text(state_bench(nets, period))
    image = folder / "state_bench.vvp"
    try:
        models = cal_rtl.cell_models()
    except cal_rtl.BenchError as error:
        raise PowerError(str(error)) from None
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "state_bench", "-o", str(image),
                               str(folder / "state_bench.sv"), str(folder / "netlist.v"), *models],
                              capture_output=True, text=True)
    if compiled.returncode or not image.is_file():
        raise PowerError(f"iverilog failed on the mapped netlist: {(compiled.stdout + compiled.stderr).strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "state_bench.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^level (\w+) (\S+)$", done.stdout))
    changed = set(re.findall(r"(?m)^change (\w+)$", done.stdout))

    levels = {}
    for net in nets:
        if found.get(net) not in ("0", "1"):
            raise PowerError(f"{net} is {found.get(net, 'not printed')} after the search")
        levels[net] = int(found[net])
    searched = [f"{net} is {levels[net]}" for net, wanted in (("done", 1), ("cal", 0)) if levels[net] != wanted]
    held = sorted(net for net in changed if net in ("done", "cal", "rst_n") or net.startswith("trim"))
    if searched or held:
        raise PowerError(f"the search has not ended as it should in the gate-level run: "
                         f"{', '.join(searched + [f'{net} changes' for net in held])}")
    return levels, changed


def split(cells, changed):
    """Cells with a pin on a changing net, and the rest."""
    moving = [cell for cell in cells if any(net in changed for net in cell[2].values())]
    still = [cell for cell in cells if not any(net in changed for net in cell[2].values())]
    return moving, still


def cell_lines(cells, outputs, order, changed):
    """Instance lines: a changing net is a node of its own; an input on a held net reads that net's
    source (held_NET); an output on a held net drives a node of its own (out_CELL_PIN)."""
    lines = []
    for label, kind, pins in cells:
        if kind not in order:
            raise PowerError(f"{kind} has no subcircuit in the kit's netlist")
        nodes = []
        for pin in order[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append("supply" if pin == "VDD" else "0")
            elif pin not in pins:
                raise PowerError(f"pin {pin} of {kind} is not connected")
            elif pins[pin] in changed:
                nodes.append(pins[pin])
            elif pin in outputs[kind]:
                nodes.append(f"out_{label}_{pin}")
            else:
                nodes.append(f"held_{pins[pin]}")
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    return lines


def held_sources(cells, outputs, changed, levels, vdd):
    held = sorted({net for _, kind, pins in cells for pin, net in pins.items()
                   if net not in changed and pin not in outputs[kind]})
    return [f"vheld_{net} held_{net} 0 {vdd * levels[net]:g}" for net in held]


def flop_nodesets(cells, levels, vdd):
    """Each flop's latches at the level of its Q, so that the operating point takes its state."""
    lines = []
    for label, kind, pins in cells:
        if kind == FLOP:
            high = bool(levels[pins["Q"]])
            lines.append(".nodeset " + " ".join(f"v(x{label}.{node})={vdd * (high == same):g}"
                                                for node, same in STORAGE.items()))
    return lines


def still_deck(cells, outputs, order, changed, levels, kit_spice_path, corner):
    """Cells whose nets all hold, at their operating point."""
    vdd = CORNERS[corner][1]
    return "\n".join([
        "* controller cells whose nets all hold, at their operating point",
        header(corner),
        f".include {kit_spice_path}",
        f"vsupply supply 0 {vdd}",
        *held_sources(cells, outputs, changed, levels, vdd),
        *cell_lines(cells, outputs, order, changed),
        *flop_nodesets(cells, levels, vdd),
        ".options klu reltol=1e-3",
        ".control",
        "set num_threads=1",
        "op",
        "let still_mw = -1000*v(supply)*i(vsupply)",
        "print still_mw",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def moving_deck(cells, outputs, order, changed, levels, carries, kit_spice_path, corner, period):
    """The cells on a changing net, through the window, with the clock and t."""
    vdd = CORNERS[corner][1]
    origin = start_time(period)
    first_cycle = round(origin / period - 0.25) - 1
    end = (LEAD_CYCLES + WINDOW_CYCLES) * period
    start, stop = LEAD_CYCLES * period, end

    sources = []
    for k in range(1, SLICES + 1):
        if f"t{k}" not in changed:
            continue
        points = [f"0 {vdd * levels[f't{k}']:g}"]
        for time, after in t_changes(k, first_cycle, first_cycle + LEAD_CYCLES + WINDOW_CYCLES + 2, period):
            if origin < time < origin + end:
                points += [f"{time - origin:.6g} {vdd * (not after):g}", f"{time - origin + EDGE:.6g} {vdd * after:g}"]
        sources.append(f"vt{k} t{k} 0 pwl {' '.join(points)}")

    nets = sorted({net for _, _, pins in cells for net in pins.values() if net in changed})
    loads = [f"cload_{net} {net} 0 {OUTPUT_LOAD}" for net in nets if net in ("cal", "done") or net.startswith("trim")]
    nodesets = [f".nodeset v({net})={vdd * levels[carries.get(net, net)]:g}" for net in nets
                if net != "clk" and not re.fullmatch(r"t\d+", net)]
    return "\n".join([
        "* controller cells on a net that changes, through the window after the search",
        header(corner),
        f".include {kit_spice_path}",
        f"vsupply supply 0 {vdd}",
        "* converter clock through 50 ohm with 50 ps edges, rising a quarter period in",
        f"vclock clksrc 0 pulse 0 {vdd} {period / 4:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g}",
        "rclock clksrc clk 50",
        f"* t walks one level a cycle, {T_DELAY * 1e9:.1f} ns after each rising edge",
        *sources,
        *held_sources(cells, outputs, changed, levels, vdd),
        *cell_lines(cells, outputs, order, changed),
        *loads,
        *nodesets,
        *flop_nodesets(cells, levels, vdd),
        ".options klu reltol=1e-3 method=gear",
        f".tran 20p {end:.6g} 0 100p",
        f".meas tran moving_mw avg par('-1000*v(supply)*i(vsupply)') from={start:.6g} to={stop:.6g}",
        f".meas tran clock_mw avg par('-1000*v(clksrc)*i(vclock)') from={start:.6g} to={stop:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def corner_from_environment():
    """The signoff corner that the run belongs to, or tt."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in CORNERS:
        raise PowerError(f"corner {corner} is not one of {', '.join(CORNERS)}")
    return corner


def simulated(text, folder, name, wanted):
    try:
        log = run(text, folder, name=name, minutes=30)
    except SimulationError as error:
        raise PowerError(str(error)) from None
    found = {key.lower(): float(value) for key, value in re.findall(MEASURE, log)}
    missing = [key for key in wanted if key not in found]
    if missing:
        raise PowerError(f"{name} printed no {', '.join(missing)}")
    return found


def measure(folder, rtl=RTL, fclk=FCLK, corner=None):
    """Controller power after the search in mW, with its parts and the cell counts."""
    # The mapped netlist runs its search in Icarus. Over the window after it, the cells on a net that
    # changes run a transient on transistors, and the others, whose pins all hold, are solved at their
    # operating point with their inputs on sources at the levels that the logic gives. A transient of
    # the whole netlist from that state needed an operating point that had not converged after seven
    # minutes of CPU. The sources that hold nets in the transient take the small charge that the moving
    # cells couple back into their inputs, and it is not counted.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner or corner_from_environment()
    period = 1 / fclk
    netlist = synthesize(folder, rtl)
    cells, outputs = read_netlist(netlist)
    flops = sum(kind == FLOP for _, kind, _ in cells)
    nets = sorted({net for _, _, pins in cells for net in pins.values()} | {"cal", "done"})
    levels, changed = gate_level_run(folder, nets, period)

    cells, carries = clock_tree(cells, outputs)
    for net, carried in carries.items():
        levels[net] = levels[carried]
        if carried in changed:
            changed.add(net)
    moving, still = split(cells, changed)
    kit_spice_path = pdk_root() / SPICE
    order = cell_ports(kit_spice_path.read_text())

    # Each group of held cells is its own operating point: ngspice's time for one grew faster than the
    # cell count (5 s for 150 cells, 109 s for 600), and no held cell loads another.
    held = 0.0
    for first in range(0, len(still), STILL_GROUP):
        group = still[first:first + STILL_GROUP]
        held += simulated(still_deck(group, outputs, order, changed, levels, kit_spice_path, corner),
                          folder, f"still{first // STILL_GROUP}", ["still_mw"])["still_mw"]
    window = simulated(moving_deck(moving, outputs, order, changed, levels, carries, kit_spice_path, corner, period),
                       folder, "moving", ["moving_mw", "clock_mw"])
    return {
        "ctrl_power_mw": held + window["moving_mw"] + window["clock_mw"],
        "ctrl_moving_mw": window["moving_mw"],
        "ctrl_still_mw": held,
        "ctrl_clock_source_mw": window["clock_mw"],
        "ctrl_flip_flops": flops,
        "ctrl_cells_with_tree": len(cells),
        "ctrl_moving_cells": len(moving),
    }


def analog_power(log_path):
    """The analog top's power in mW, as the converter deck printed it (analog_power_mw)."""
    found = re.findall(r"(?m)^\s*analog_power_mw\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", Path(log_path).read_text())
    if len(found) != 1:
        raise PowerError(f"{log_path}: {len(found)} lines of analog_power_mw, where one is needed")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--converter", action="store_true",
                        help="after a converter deck in $SIGNOFF_DIR: power_mw is its analog_power_mw with the controller's")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cal_power") / "controller"
    try:
        analog = None
        if arguments.converter:
            if not os.environ.get("SIGNOFF_DIR"):
                raise PowerError("--converter needs SIGNOFF_DIR, the converter run's folder")
            analog = analog_power(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
        fclk = float(os.environ.get("SIGNOFF_FCLK", FCLK))
        figures = measure(folder, arguments.rtl, fclk)
    except (PowerError, SimulationError, OSError, ValueError) as error:
        print(f"cal_power: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if analog is not None:
        print(f"power_mw = {analog + figures['ctrl_power_mw']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
