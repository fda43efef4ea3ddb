"""Block simulations that give the model its parameters at one corner."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TAPS = 31
CODES = 16
MID_CODE = 8
LSB = 0.0125
PERIOD = 2e-9
END_TAPS = (0.6625, 1.0375)

# Two ngspice processes at a time at most, each on one thread.
WORKERS = 2

# Narrow bisection around the expected threshold. 0.2 mV is a fifteenth of a trim step.
RESOLUTION_V = 0.2e-3
WIDE_SPAN_V = 0.040
CODE_WINDOW_V = 1.5e-3

# ladder mismatch draws
LADDER_SEEDS = (11, 12, 13, 14, 15, 16)

# untrimmed offset draws at the mid tap
OFFSET_SEEDS = (21, 22, 23, 24)
OFFSET_TAP = 0.85


class BlockError(RuntimeError):
    pass


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    name: str
    vrefl: float
    vrefh: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VREFL"]), float(os.environ["SIGNOFF_VREFH"]))
        except (KeyError, ValueError) as error:
            raise BlockError(f"needs the signoff environment ({error})") from error

    def environment(self):
        """The signoff variables that from_environment reads, so that workers see this corner."""
        return {"SIGNOFF_DIR": str(self.folder), "SIGNOFF_HEADER": str(self.header),
                "SIGNOFF_NETLIST": str(self.netlist), "SIGNOFF_VDD": repr(self.vdd), "SIGNOFF_TEMP": repr(self.temp),
                "SIGNOFF_CORNER": self.name, "SIGNOFF_VREFL": repr(self.vrefl), "SIGNOFF_VREFH": repr(self.vrefh)}

    def taps_nominal(self):
        return self.vrefl + (self.vrefh - self.vrefl) * np.arange(1, TAPS + 1) / (TAPS + 1)


def values(log):
    """{name: value} from the lines 'name = number' of a log."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", log):
        found[match[1].lower()] = float(match[2])
    return found


def run_deck(text, folder, name):
    """One batch ngspice run in its own folder; any error line or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|Unable to open|"
                        r"no such vector|failed", line)]
    if done.returncode or bad:
        raise BlockError(f"{path}: " + (bad[0].strip() if bad else f"exit code {done.returncode}"))
    return values(log)


def bench_body(name):
    """Circuit lines of a project bench between its slice include and its control section."""
    text = (ROOT / "benches" / name).read_text()
    body = text.split(".include cells/slice.spice", 1)
    if len(body) != 2 or ".control" not in body[1]:
        raise BlockError(f"benches/{name} has no slice include or no control section")
    return body[1].split(".control", 1)[0]


def deck_start(title, corner, header=None):
    return f"{title}\n.include {header or corner.header}\n.include {corner.netlist}\n"


# ladder

LADDER_DECK = """vhigh highsrc 0 {vrefh}
rhigh highsrc ref_high 1
vlow lowsrc 0 {vrefl}
rlow lowsrc ref_low 1
vground vss 0 0
xladder ref_high ref_low {taps} vss ladder
.control
op
{prints}
.endc
.end
"""


def ladder_taps(corner, header=None, folder=None, name="ladder"):
    """Tap voltages of the ladder cell between vrefh and vrefl through 1 ohm each, from an operating point."""
    taps = " ".join(f"tap{k}" for k in range(1, TAPS + 1))
    prints = "\n".join(f"echo ladder_tap{k} = $&v(tap{k})" for k in range(1, TAPS + 1))
    prints += "\necho ladder_low = $&v(ref_low)\necho ladder_high = $&v(ref_high)"
    text = deck_start("* ladder taps", corner, header) + LADDER_DECK.format(
        vrefh=corner.vrefh, vrefl=corner.vrefl, taps=taps, prints=prints)
    found = run_deck(text, folder or corner.folder / "ladder", name)
    try:
        taps = np.array([found[f"ladder_tap{k}"] for k in range(1, TAPS + 1)])
        return taps, found["ladder_low"], found["ladder_high"]
    except KeyError as error:
        raise BlockError(f"ladder run printed no {error}") from error


def ladder_mismatch(corner, folder, seeds=LADDER_SEEDS):
    """Relative sigma of one segment's resistance, and the rms tap deviation, from fixed mismatch draws."""
    from appdrop.mismatch import mismatch_header
    nominal, low, high = ladder_taps(corner, folder=folder, name="ladder_nominal")
    nominal_drops = np.diff(np.concatenate([[low], nominal, [high]]))
    fractions = (nominal - low) / (high - low)
    ratios, deviations = [], []
    for seed in seeds:
        header = mismatch_header(corner.header, seed, folder)
        taps, low, high = ladder_taps(corner, header=header, folder=folder, name=f"ladder_seed{seed}")
        drops = np.diff(np.concatenate([[low], taps, [high]]))
        ratios.append(drops / drops.sum() / (nominal_drops / nominal_drops.sum()) - 1)
        deviations.append(taps - low - (high - low) * fractions)
    segment_sigma = float(np.std(np.concatenate(ratios), ddof=1))
    tap_sigma = float(np.sqrt(np.mean(np.square(deviations))))
    return segment_sigma, tap_sigma


# slice benches, each in a worker process of its own

def threshold_near(bench, code, centre, half_width, previous=-WIDE_SPAN_V):
    """Threshold at a code, cal low, bisected in centre +- half_width, then in windows four times wider on a miss."""
    def is_above(level):
        return bench.run(2, level=level, previous=previous, calon=0, noise_amp=0, **bench.code_settings(code))[1]

    from appdrop.slice_trim import bisect_between
    while half_width <= 4 * WIDE_SPAN_V:
        steps = max(1, math.ceil(math.log2(2 * half_width / RESOLUTION_V)))
        found = bisect_between(is_above, centre - half_width, centre + half_width, steps)
        final_half = half_width / 2 ** steps
        # a result against either end of the window means that the window missed the threshold
        if found - final_half > centre - half_width + 1e-12 and found + final_half < centre + half_width - 1e-12:
            return found
        half_width *= 4
    raise BlockError(f"code {code}: no threshold within {half_width / 4 * 1e3:.0f} mV of {centre * 1e3:.1f} mV")


def trim_curve(bench):
    """Thresholds at codes 0 to 15 against the tap, cal low, from mid-code outwards."""
    thresholds = np.zeros(CODES)
    thresholds[MID_CODE] = threshold_near(bench, MID_CODE, 0.0, 0.0128)
    for direction in (+1, -1):
        step = 2.8e-3
        code = MID_CODE + direction
        while 0 <= code < CODES:
            previous = thresholds[code - direction]
            thresholds[code] = threshold_near(bench, code, previous + direction * step, CODE_WINDOW_V)
            step = direction * (thresholds[code] - previous)
            code += direction
    return thresholds


def scaled_curve(bench, reference):
    """Thresholds at mid-code and both end codes, the codes between scaled from a reference curve.

    Each half of the reference curve is stretched to the measured end code, so the shape of the steps
    (the larger steps at the carries) comes from the reference tap and the range from this one.
    """
    middle = threshold_near(bench, MID_CODE, reference[MID_CODE], 0.0128)
    shift = reference - reference[MID_CODE]
    ends = {}
    for end in (0, CODES - 1):
        ends[end] = threshold_near(bench, end, middle + shift[end], 4 * CODE_WINDOW_V) - middle
    scale = np.where(np.arange(CODES) < MID_CODE, ends[0] / shift[0], ends[CODES - 1] / shift[CODES - 1])
    return middle + shift * scale


def slice_bench(corner, folder, header, vtap, seed):
    from appdrop.slice_trim import SliceBench
    folder.mkdir(parents=True, exist_ok=True)
    tapped = folder / "header_tap.spice"
    tapped.write_text(Path(header).read_text() + f".param vtap={vtap}\n")
    return SliceBench(folder, tapped, corner.netlist, corner.vdd, vtap, seed)


def job_trim(corner, folder, vtap, reference=None):
    """Trim curve, .noise estimate and preamp gain of one nominal slice at a tap, scaled from a reference if given."""
    bench = slice_bench(corner, folder, corner.header, vtap, 0)
    noise_v, gain, noise_amp = bench.noise_estimate()
    curve = trim_curve(bench) if reference is None else scaled_curve(bench, np.array(reference))
    return {"vtap": vtap, "thresholds": curve.tolist(), "noise_v": noise_v, "gain": gain,
            "noise_amp": noise_amp, "transients": bench.trials}


def job_offset(corner, folder, vtap, seed):
    """Untrimmed threshold at mid-code of one slice with a fixed mismatch draw."""
    from appdrop.mismatch import mismatch_header
    folder.mkdir(parents=True, exist_ok=True)
    header = mismatch_header(corner.header, seed, folder)
    bench = slice_bench(corner, folder, header, vtap, seed)
    bench.noise_estimate()
    offset = threshold_near(bench, MID_CODE, 0.0, 0.0128)
    return {"vtap": vtap, "seed": seed, "offset": offset, "transients": bench.trials}


def job_calibrated(corner, folder, vtap, seed, predicted_steps):
    """Anchor, noisy calibration search and threshold at the frozen code of one slice with its own draw."""
    from appdrop.mismatch import mismatch_header
    folder.mkdir(parents=True, exist_ok=True)
    header = mismatch_header(corner.header, seed, folder)
    bench = slice_bench(corner, folder, header, vtap, seed)
    noise_v, gain, noise_amp = bench.noise_estimate()
    anchor = threshold_near(bench, MID_CODE, 0.0, 0.0128)
    code = bench.calibrate(noise_amp)
    expected = anchor + predicted_steps[code] - predicted_steps[MID_CODE]
    frozen = threshold_near(bench, code, expected, CODE_WINDOW_V)
    return {"vtap": vtap, "seed": seed, "anchor": anchor, "code": code, "frozen": frozen, "noise_v": noise_v,
            "transients": bench.trials}


def job_ladder(corner, folder):
    taps, low, high = ladder_taps(corner, folder=folder, name="ladder_nominal")
    segment_sigma, tap_sigma = ladder_mismatch(corner, folder)
    return {"taps": taps.tolist(), "low": low, "high": high, "segment_sigma": segment_sigma, "tap_sigma": tap_sigma}


def job_latch(corner, folder):
    tau, resolve = latch_timing(corner, folder)
    return {"tau": tau, "resolve_1mv": resolve}


def job_delay(corner, folder, frequency):
    delays, loss, loss_ac, bandwidth, load = slice_delays(corner, folder, frequency)
    return {"delays": delays.tolist(), "bus_loss_db": loss, "bus_loss_ac_db": loss_ac,
            "bus_bandwidth_mhz": bandwidth, "bus_load_pf": load}


def job_feedthrough(corner, folder):
    taps, loss = feedthrough(corner, folder)
    return {"feedthrough": taps.tolist(), "bus_loss_db": loss}


JOBS = {"trim": job_trim, "offset": job_offset, "calibrated": job_calibrated, "ladder": job_ladder,
        "latch": job_latch, "delay": job_delay, "feedthrough": job_feedthrough}


def run_jobs(corner, jobs, follow=None):
    """Run (name, folder, kwargs) jobs in worker processes, WORKERS at a time; results in order.

    follow(job, result), if given, returns further jobs for each finished one. They start next, and
    their results follow those of the jobs given.
    """
    jobs = list(jobs)
    pending, running, results = list(enumerate(jobs)), {}, [None] * len(jobs)
    while pending or running:
        while pending and len(running) < WORKERS:
            index, (name, folder, arguments) = pending.pop(0)
            folder = Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "job.json").write_text(json.dumps({"name": name, "arguments": arguments}))
            log = open(folder / "worker.log", "w")
            # A corner read from a finished run folder (model.compare) is not in the environment.
            process = subprocess.Popen([sys.executable, "-m", "model.blocks", str(folder)], cwd=ROOT,
                                       env=os.environ | corner.environment(), stdout=log, stderr=subprocess.STDOUT)
            running[process] = (index, folder, log)
        process = next(iter(running))
        finished = None
        while finished is None:
            for candidate in running:
                if candidate.poll() is not None:
                    finished = candidate
                    break
            else:
                try:
                    process.wait(timeout=0.2)
                except subprocess.TimeoutExpired:
                    pass
        index, folder, log = running.pop(finished)
        log.close()
        if finished.returncode:
            # the other workers' results are of no use once one block has failed
            for other, (_, _, other_log) in running.items():
                other.kill()
                other.wait()
                other_log.close()
            tail = (folder / "worker.log").read_text().strip().splitlines()[-3:]
            raise BlockError(f"worker in {folder} failed: " + " / ".join(tail))
        results[index] = json.loads((folder / "result.json").read_text())
        added = list(follow(jobs[index], results[index])) if follow else []
        pending[:0] = [(len(jobs) + number, job) for number, job in enumerate(added)]
        jobs += added
        results += [None] * len(added)
    return results


def worker(folder):
    folder = Path(folder)
    job = json.loads((folder / "job.json").read_text())
    corner = Corner.from_environment()
    result = JOBS[job["name"]](corner, folder, **job["arguments"])
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    result["cpu_seconds"] = sum(usage.ru_utime + usage.ru_stime for usage in used)
    (folder / "result.json").write_text(json.dumps(result))


# StrongARM regeneration

def latch_timing(corner, folder):
    """Regeneration time constant and the time to a resolved StrongARM output at 1 mV, from benches/latch_tau.sp.

    The bench's threshold search is cut from 16 to 12 halvings (20 uV), and the time at which the StrongARM
    outputs are half a supply apart is measured beside its own figures.
    """
    text = (ROOT / "benches" / "latch_tau.sp").read_text()
    text = text.replace(".include cells/slice.spice", f".include {corner.header}\n.include {corner.netlist}", 1)
    text = text.replace("while $count < 16", "while $count < 12", 1)
    marker = "  meas tran regen_large when regen=0.1 td=3n rise=1\n"
    if marker not in text or "while $count < 12" not in text:
        raise BlockError("benches/latch_tau.sp has changed; its measures are not found")
    text = text.replace(marker, marker + "  let resolve = -1\n"
                        "  meas tran resolve when regen=$half td=3n rise=1\n"
                        "  let clockedge = -1\n"
                        "  meas tran clockedge when v(clk)=$half rise=2\n"
                        "  let resolve_time = resolve - clockedge\n"
                        "  set resolve$index = \"$&resolve_time\"\n", 1)
    text = text.replace("let latch_tau_ps =", "let resolve_1mv_ps = $resolve1 * 1e12\nlet latch_tau_ps =", 1)
    text = text.replace("print threshold_mv", "print resolve_1mv_ps threshold_mv", 1)
    found = run_deck(text, folder, "latch_tau")
    try:
        tau, resolve = found["latch_tau_ps"] * 1e-12, found["resolve_1mv_ps"] * 1e-12
    except KeyError as error:
        raise BlockError(f"latch run printed no {error}") from error
    if not 0 < tau < 1e-9 or not 0 < resolve < PERIOD:
        raise BlockError(f"latch tau {tau:.3g} s or resolution time {resolve:.3g} s is not plausible")
    return tau, resolve


# input network and tap feedthrough, from the transients of the converter fixture's benches

def bench_control(name):
    """Control section of a project bench, from its .control line to its .endc line."""
    text = (ROOT / "benches" / name).read_text()
    match = re.search(r"(?ms)^\.control[ \t]*$.*?^\.endc[ \t]*$", text)
    if not match:
        raise BlockError(f"benches/{name} has no control section")
    return match[0] + "\n"


def edited(text, old, new, name):
    """text with old replaced by new. The old text must occur exactly once, or the bench has moved on."""
    if text.count(old) != 1:
        raise BlockError(f"benches/{name} has changed: '{old.strip().splitlines()[0]}' is not found once")
    return text.replace(old, new, 1)


def tap_figures(found, pattern, run):
    """The 31 figures printed as pattern.format(k) for k = 1 to 31 in a run's log."""
    try:
        figures = np.array([found[pattern.format(k)] for k in range(1, TAPS + 1)])
    except KeyError as error:
        raise BlockError(f"{run} run printed no {error}") from error
    if not np.all(np.isfinite(figures)):
        raise BlockError(f"{run} run printed a figure that is not finite")
    return figures


def checked_loss(loss, run):
    if not np.isfinite(loss) or not 0 < loss < 12:
        raise BlockError(f"{run} run gave a bus loss of {loss} dB")
    return loss


# Measures are cleared to zero first, so one that fails cannot leave an old value behind.
DELAY_BUS_LOSS = """
* bus loss from the fundamentals of source and bus over the last two periods
let omega = 2 * pi * fin
let lossend = time[length(time) - 1]
let lossstart = lossend - 2 / fin
let sourcecos = v(src) * cos(omega * time)
let sourcesin = v(src) * sin(omega * time)
let buscos = v(vin) * cos(omega * time)
let bussin = v(vin) * sin(omega * time)
let sc = 0
let ss = 0
let bc = 0
let bs = 0
meas tran sc integ sourcecos from=$&lossstart to=$&lossend
meas tran ss integ sourcesin from=$&lossstart to=$&lossend
meas tran bc integ buscos from=$&lossstart to=$&lossend
meas tran bs integ bussin from=$&lossstart to=$&lossend
if sc eq 0 or ss eq 0 or bc eq 0 or bs eq 0
  echo "slice_delay: no bus loss"
  quit 1
end
let bus_loss_db = -10 * log10((bc^2 + bs^2) / (sc^2 + ss^2))
echo bus_loss_db = $&bus_loss_db
"""


def slice_delays(corner, folder, frequency):
    """Delay from the bus to each preamp output at its own crossing, and the bus loss, from benches/slice_delay.sp.

    The bench's deck runs with its first operating point left out and its sine at the model's input
    frequency, and its bus bandwidth sweep gives the bus_bandwidth row its figure. We take the delays
    from its transient rather than from an AC run at a held bus level, because the model needs the
    time at which each slice's preamp sees a full-scale near-Nyquist input cross that slice's own tap,
    which the transient measures at every tap in large signal, while the AC gives a small-signal phase
    at a few levels. The run gives the bus loss
    at the model's input frequency twice, from the fundamentals of source and bus over the transient's
    last two periods (the model's figure) and from the AC run that sets the bench's amplitude. Both have
    the clock held low, and the bus swings 0.225 V against about 0.17 V for the model's input.
    """
    found = run_deck(delay_deck(corner, frequency), folder, "slice_delay")
    delays = tap_figures(found, "delay_tap{}_ps", "slice_delay") * 1e-12
    if np.abs(delays).max() >= PERIOD / 2:
        raise BlockError(f"slice_delay run gave a delay of {np.abs(delays).max() * 1e12:.0f} ps")
    try:
        loss, loss_ac = found["bus_loss_db"], found["bus_loss_ac_db"]
        bandwidth, load = found["bus_bandwidth_mhz"], found["bus_load_pf"]
    except KeyError as error:
        raise BlockError(f"slice_delay run printed no {error}") from error
    if not 0 < bandwidth < 1e5 or not 0 < load < 100:
        raise BlockError(f"slice_delay run gave a bus of {bandwidth} MHz and {load} pF")
    return delays, checked_loss(loss, "slice_delay"), checked_loss(loss_ac, "slice_delay"), bandwidth, load


def delay_deck(corner, frequency):
    name = "slice_delay.sp"
    control = bench_control(name)
    # The ladder ends are the sources' own values, which spares the bench's first operating point.
    control = edited(control, "op\nsetplot const\nlet low = op1.v(lowsrc)\nlet high = op1.v(highsrc)\n",
                     "setplot const\nlet low = @vlow[dc]\nlet high = @vhigh[dc]\n", name)
    control = edited(control, "let fin = 250e6\n", f"let fin = {frequency:.8g}\n", name)
    amplitude = "let amplitude = (high - low + 4 * lsb) / 2 / mag(v(vin))\n"
    control = edited(control, amplitude, amplitude + "let bus_loss_ac_db = -20 * log10(mag(v(vin)))\n"
                     "echo bus_loss_ac_db = $&bus_loss_ac_db\n", name)
    control = edited(control, "\nsave v(vin) ", "\nsave v(src) v(vin) ", name)
    transient = re.findall(r"(?m)^tran .*\n", control)
    if len(transient) != 1:
        raise BlockError(f"benches/{name} has changed: {len(transient)} tran lines")
    control = edited(control, transient[0], transient[0] + DELAY_BUS_LOSS, name)

    return deck_start("* slice delays and bus loss", corner) + bench_body(name) + control + ".end\n"


def feedthrough(corner, folder):
    """Rms deviation of each tap at the rising clock edges, all 31 slices clocked, from benches/feedthrough.sp.

    The bench's deck runs whole. We keep its 25 edges because the phase of its 240 MHz input advances
    0.48 of a cycle from one edge to the next, so six edges sample the input near its two peaks only,
    while 25 spread evenly over the cycle, as the edges of the model's near-Nyquist sine do. The run also
    gives the bus loss at 240 MHz with the clock running.
    """
    found = run_deck(feedthrough_deck(corner), folder, "feedthrough")
    taps = tap_figures(found, "feedthrough_tap{}_mv", "feedthrough") * 1e-3
    if taps.min() < 0 or taps.max() > 0.05:
        raise BlockError(f"feedthrough run gave {taps.min() * 1e3:.3g} to {taps.max() * 1e3:.3g} mV")
    if "bus_loss_db" not in found:
        raise BlockError("feedthrough run printed no bus_loss_db")
    return taps, checked_loss(found["bus_loss_db"], "feedthrough")


def feedthrough_deck(corner):
    name = "feedthrough.sp"
    return deck_start("* tap feedthrough", corner) + bench_body(name) + bench_control(name) + ".end\n"


if __name__ == "__main__":
    worker(sys.argv[1])
