"""Reset, calibration by the controller and the 128-cycle ramp on the whole converter."""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from appdrop import cal_rtl, measure
from appdrop.measure import MeasureError
from appdrop.mismatch import mismatch_header
from appdrop.toml_text import table_lines

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/cal_ctrl.sv", "rtl/cal_ctrl_cosim.sv")
IMAGE = "cal_ctrl_cosim.vvp"

# one fixed mismatch draw for every corner
SEED = 7

FCLK = 500e6
PERIOD = 1 / FCLK
RESET_CYCLES = 3
# two synchroniser cycles, one to start, four to settle, four steps of thirteen (eleven votes, one cycle
# before them and one to decide), two to hold
EXPECTED_CAL_CYCLES = 61
RAMP_CYCLES = 128
TAIL_CYCLES = 2.75

SLICES = 31
BITS = 4
# t is banked, and read just before the second rising edge after its decision
READ_BEFORE_EDGE = 50e-12
# a threshold may miss its tap by one ramp step and this much
TRIM_MARGIN = 3e-3
# a logic node closer than this share of vdd to vdd/2 is undecided
LOGIC_BAND = 0.10

# runs recorded outside CI, each through a configuration of the project's cells
RECORDED = ROOT / "build" / "records"
CONVERTER_CELLS = ["ladder", "input_switch", "preamp", "strongarm", "trim_array", "sr_latch", "slice", "bias",
                   "clock_buffer", "cal_buffer", "mux2", "enc7to3", "dff"]

CODES_RECORD = "codes.txt"
LEVELS_RECORD = "levels.txt"
TAPS = [f"v(t{k})" for k in range(1, SLICES + 1)]
TRIMS = [f"v(trim{index})" for index in range(SLICES * BITS)]
LEVELS = ["v(rst_n)", "v(cal)", "v(done)", "v(vin)", *TAPS, *TRIMS]

FATAL = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|mismatched XSPICE",
                   re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def compile_controller(folder):
    """The controller's Icarus image in folder, where d_cosim looks for it."""
    try:
        models = cal_rtl.cell_models()
    except cal_rtl.BenchError as error:
        raise BenchError(str(error)) from error
    command = ["iverilog", "-g2012", "-s", "cal_ctrl_cosim", "-o", str(Path(folder) / IMAGE),
               *(str(ROOT / path) for path in RTL), *models]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not (Path(folder) / IMAGE).is_file():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")


def run_ngspice(folder, deck, log_name):
    """ngspice -b on deck in folder, on one thread. Returns its log and its CPU seconds; any error raises."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    path = Path(folder) / log_name
    with path.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = path.read_text(errors="replace")
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    if done.returncode or (bad := FATAL.search(log)):
        reason = bad.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice on {deck}: {reason} (log in {path})")
    return log, seconds


def read_table(path, names):
    """{vector name: array} from a wrdata file with one time column and the given vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    absent = [name for name in ("time", *names) if name not in header]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: not a number in the data") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value not finite")
    return {name: table[:, header.index(name)] for name in ("time", *names)}


def first_crossing(time, wave, level, rising=True):
    """Time at which wave first crosses level in the given direction, or None."""
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    if index.size == 0:
        return None
    i = index[0]
    return time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])


def cal_cycles(edges, release, done_rise):
    """Rising clock edges from reset release until done is high."""
    return int(np.sum((edges > release) & (edges < done_rise)))


def logic_levels(time, wave, instants, vdd):
    """True where wave is high at each instant. An undecided level raises."""
    levels = np.interp(instants, time, wave)
    if np.any(np.abs(levels - vdd / 2) < LOGIC_BAND * vdd):
        raise MeasureError(f"a logic level of {levels[np.argmin(np.abs(levels - vdd / 2))]:.3f} V is undecided")
    return levels > vdd / 2


def frozen_codes(time, trims, done_rise, vdd):
    """Each slice's trim code, slice 1 first, from the trim waveforms (trim 4k-4 the LSB of slice k).

    Every trim must hold one level from done to the end of the record.
    """
    if len(trims) != SLICES * BITS:
        raise MeasureError(f"{len(trims)} trim waveforms for {SLICES} slices of {BITS} bits")
    held = time >= done_rise
    if np.count_nonzero(held) < 2:
        raise MeasureError("the record ends at done")
    bits = []
    for index, wave in enumerate(trims):
        levels = logic_levels(time[held], wave[held], time[held], vdd)
        if levels.min() != levels.max():
            raise MeasureError(f"trim{index} moves after done")
        bits.append(int(levels[0]))
    bits = np.array(bits).reshape(SLICES, BITS)
    return [int(row @ (1 << np.arange(BITS))) for row in bits]


def threshold(inputs, decisions):
    """Input level at which a slice turns on a rising ramp: halfway between its last low and first high decision.

    None when the slice never decides both ways.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.shape != decisions.shape:
        raise MeasureError(f"{decisions.size} decisions against {inputs.size} inputs")
    if decisions.all() or not decisions.any():
        return None
    first_high = np.flatnonzero(decisions)[0]
    last_low = np.flatnonzero(~decisions)[-1]
    return (inputs[first_high] + inputs[last_low]) / 2


def tap_level(k):
    return measure.VREF_LOW + k * measure.LSB


def trim_errors(thresholds, step, margin=TRIM_MARGIN):
    """Slices, numbered from 1, whose threshold misses its tap by more than step plus margin, or is unread."""
    return [k for k, level in enumerate(thresholds, start=1)
            if level is None or abs(level - tap_level(k)) > step + margin]


def counted_cycles(edges, done_rise):
    """Index of the first register edge whose code counts, three cycles after the edge that raised done.

    Its code is the decision of the edge after done, the first one made with cal low.
    """
    done_edge = np.flatnonzero(edges < done_rise)
    if done_edge.size == 0:
        raise MeasureError("done rose before the first clock edge")
    return int(done_edge[-1]) + 1 + measure.LATENCY_CYCLES


def analyse(codes_columns, level_columns):
    """Figures of one run from its two records."""
    time = codes_columns["time"]
    if not np.array_equal(time, level_columns["time"]):
        raise MeasureError("the two records have different time points")
    vdd = float(np.median(codes_columns["v(supply)"]))
    edges = measure.rising_edges(time, codes_columns["v(clk)"], vdd / 2)
    if edges.size < measure.MIN_EDGES:
        raise MeasureError(f"{edges.size} rising clock edges")
    period = float(np.median(np.diff(edges)))

    release = first_crossing(time, level_columns["v(rst_n)"], vdd / 2)
    done_rise = first_crossing(time, level_columns["v(done)"], vdd / 2)
    if release is None:
        raise MeasureError("rst_n never rises")
    if done_rise is None:
        raise MeasureError("done never rises")
    if done_rise < release:
        raise MeasureError("done rises before reset release")

    # codes as measure.py pairs them, the code after edge k with the input at edge k - latency
    latency = measure.LATENCY_CYCLES
    first = counted_cycles(edges, done_rise)
    codes, undecided = measure.sample_codes(time, [codes_columns[name] for name in measure.BITS], edges, period, vdd)
    if codes.size <= first + 1:
        raise MeasureError("the record ends before codes count")
    inputs = np.interp(edges[first - latency:codes.size - latency], time, codes_columns["v(vsrc)"])
    check = measure.code_errors(codes[first:], inputs, undecided[first:].sum())

    # banked decisions of edge n, read before edge n + 2, against the bus at edge n
    decided = np.arange(first - latency, edges.size - latency)
    bus = np.interp(edges[decided], time, level_columns["v(vin)"])
    instants = edges[decided + latency] - READ_BEFORE_EDGE
    thresholds = []
    for name in TAPS:
        # A decision still resolving at the read instant sits at the threshold and says nothing, so it is left out.
        levels = np.interp(instants, time, level_columns[name])
        decided_now = np.abs(levels - vdd / 2) >= LOGIC_BAND * vdd
        thresholds.append(threshold(bus[decided_now], levels[decided_now] > vdd / 2))
    step = float(np.median(np.abs(np.diff(bus))))

    codes_frozen = frozen_codes(time, [level_columns[name] for name in TRIMS], done_rise, vdd)
    return {
        "cal_cycles": cal_cycles(edges, release, done_rise),
        "check": check,
        "codes": codes_frozen,
        "thresholds": thresholds,
        "step": step,
        "trim_errors": trim_errors(thresholds, step),
    }


DECK = """* adc_run: reset, calibration by the controller through d_cosim, then the 128-cycle ramp
.include {header}
.include {netlist}
.include {root}/cells/bank.spice
.include {root}/cells/encoder.spice
.include {root}/cells/appdrop.spice
.include {root}/benches/cal_ctrl.inc

.param fclk={fclk} period={{1/fclk}} lsb={{(vrefh-vrefl)/32}}
.param release={release} start={start}
.include {root}/benches/adc_run.inc

{source}
rsrc vsrc vin 200

* the converter settings of adc_ramp.sp; trtol is set below, since ngspice overrides the option here
* At ss_cold the operating point failed on a singular matrix at a slice's output into the bank (gmin
* and source stepping both gave up). A 1 Tohm shunt on every node, 1 pA at 1 V, lets it converge.
.options klu reltol=1e-3 rshunt=1e12
.tran 20p {end} 0 100p

.control
set num_threads=1
* With an XSPICE 'A' device in the deck ngspice sets trtol to 1 unless xtrtol is given. At 1 the first 50 ns
* at tt took 857 s of CPU. At 25, whole runs stopped on "Timestep too small" (107.6 ns at tt, 87.4 ns at
* ff_cold). At 7 the first 130 ns at tt and at ff_cold ran through in 1141 and 1203 s, and the first 23
* cycles at tt gave the same 3565 slice decisions as at 1.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(b4) v(b3) v(b2) v(b1) v(b0) v(vsrc) v(supply) {levels}
run
wrdata {codes_record} v(clk) v(b4) v(b3) v(b2) v(b1) v(b0) v(vsrc) v(supply)
wrdata {levels_record} {levels}
* ngspice -b would run the .tran line a second time after this block
quit
.endc
.end
"""


RAMP = """* input: half an LSB beyond both ends, four samples a code, through 200 ohm
vsrc vsrc 0 pwl 0 {{vrefl-lsb/2}} {{start}} {{vrefl-lsb/2}} {stop:.6g} {{vrefh+lsb/2}}"""


def release_time():
    return (RESET_CYCLES + 0.25) * PERIOD


def first_counted_edge():
    """Time of the edge after the expected done, whose decision is the first code that counts."""
    return (RESET_CYCLES + EXPECTED_CAL_CYCLES + 0.5) * PERIOD


def write_deck(folder, header, netlist, source, end, levels=LEVELS):
    deck = Path(folder) / "adc_run.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, fclk=f"{FCLK:.6g}",
                                release=f"{release_time():.6g}", start=f"{first_counted_edge():.6g}",
                                source=source, end=f"{end:.6g}", levels=" ".join(levels),
                                codes_record=CODES_RECORD, levels_record=LEVELS_RECORD))
    return deck


def simulate(source, end, levels=LEVELS):
    """Deck, controller image and one ngspice run in $SIGNOFF_DIR. Returns the folder and the CPU seconds."""
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        raise BenchError(f"needs the signoff environment ({error})") from None
    seeded = mismatch_header(header, SEED, folder)
    compile_controller(folder)
    deck = write_deck(folder, seeded, netlist, source, end, levels)
    _, seconds = run_ngspice(folder, deck, "adc_run.log")
    return Path(folder), seconds


def ramp_run(end_cycles=None):
    stop = first_counted_edge() + RAMP_CYCLES * PERIOD
    end = stop + TAIL_CYCLES * PERIOD if end_cycles is None else end_cycles * PERIOD
    return simulate(RAMP.format(stop=stop), end)


def recorded_run(bench, module, cells, corner, minutes=240, deck=None):
    """signoff sim of one bench at one corner, through a configuration of the project's cells in build/records.

    The bench is the command python3 -m module on cells, or the plain deck when one is given.
    """
    project = tomllib.loads((ROOT / "signoff" / "appdrop.toml").read_text())
    lines = ['include = "signoff/appdrop.limits.toml"', f'name = "{bench}"']
    sections = [("[library]", project["library"])] + [("[[cell]]", cell) for cell in project.get("cell", [])]
    sections += [("[spice]", project["spice"]),
                 ("[[bench]]", {"name": bench, "deck": deck, "minutes": minutes} if deck else
                                {"name": bench, "command": f"python3 -m {module}", "cell": cells, "minutes": minutes})]
    for header, entries in sections:
        lines += table_lines(header, entries)
    RECORDED.mkdir(parents=True, exist_ok=True)
    config = RECORDED / f"{bench}.toml"
    config.write_text("\n".join(lines) + "\n")
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner]
    return subprocess.run(command, cwd=ROOT).returncode


def report(figures):
    check = figures["check"]
    print(f"cal_cycles = {figures['cal_cycles']}")
    print(f"code_errors = {check.errors}")
    print(f"codes_seen = {check.codes_seen}")
    print(f"missing_codes = {check.missing}")
    print(f"reversals = {check.reversals}")
    print(f"undecided = {check.undecided}")
    print(f"cycles = {check.cycles}")
    for k, code in enumerate(figures["codes"], start=1):
        print(f"trim_code_{k} = {code}")
    for k, level in enumerate(figures["thresholds"], start=1):
        if level is not None:
            print(f"threshold_offset_mv_{k} = {(level - tap_level(k)) * 1e3:.3f}")
    print(f"ramp_step_mv = {figures['step'] * 1e3:.3f}")
    print(f"trim_errors = {len(figures['trim_errors'])}")
    if figures["trim_errors"]:
        print(f"adc_run: slices off their taps: {' '.join(map(str, figures['trim_errors']))}", file=sys.stderr)


def main():
    try:
        folder, seconds = ramp_run()
        figures = analyse(read_table(folder / CODES_RECORD, measure.COLUMNS[1:]),
                          read_table(folder / LEVELS_RECORD, LEVELS))
    except (BenchError, MeasureError) as error:
        print(f"adc_run: {error}", file=sys.stderr)
        return 1
    report(figures)
    print(f"ngspice_cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
