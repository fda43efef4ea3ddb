"""The model's parameters at one corner, each from a block simulation at that corner."""

import resource
from dataclasses import dataclass

import numpy as np

from model.blocks import END_TAPS, MID_CODE, OFFSET_SEEDS, OFFSET_TAP, TAPS, run_jobs

SAMPLE_RATE = 500e6
RECORD = 4096
# 2,047 cycles in 4,096 samples is coherent, odd and 249.88 MHz
CYCLES = 2047
INPUT_FREQUENCY = SAMPLE_RATE * CYCLES / RECORD


@dataclass
class Parameters:
    taps: np.ndarray
    ladder_low: float
    ladder_high: float
    segment_sigma: float
    ladder_sigma: float
    end_thresholds: np.ndarray
    noise: float
    gain: float
    offset_sigma: float
    tau: float
    resolve_1mv: float
    delays: np.ndarray
    bus_loss_db: float
    feedthrough: np.ndarray
    # printed beside bus_loss_db as checks: the AC at the same frequency, and the clocked feedthrough run at 240 MHz
    bus_loss_ac_db: float = 0.0
    bus_loss_clocked_db: float = 0.0
    # the slice_delay bench's bus sweep, printed for the bus_bandwidth row
    bus_bandwidth_mhz: float = 0.0
    bus_load_pf: float = 0.0

    def trim_thresholds(self):
        """Thresholds against the tap at every code for each of the 31 taps, interpolated between the end taps."""
        weight = (np.arange(1, TAPS + 1) - 1) / (TAPS - 1)
        bottom, top = self.end_thresholds
        return bottom[None, :] * (1 - weight[:, None]) + top[None, :] * weight[:, None]

    def trim_shift(self):
        """Threshold change from mid-code to every code, 31 by 16."""
        thresholds = self.trim_thresholds()
        return thresholds - thresholds[:, MID_CODE:MID_CODE + 1]

    def steps(self):
        return np.diff(self.end_thresholds, axis=1)

    def printed(self):
        steps = self.steps()
        return {
            "ladder_sigma_mv": self.ladder_sigma * 1e3,
            "ladder_segment_sigma_pct": self.segment_sigma * 100,
            "ladder_tap_error_mv": np.max(np.abs(self.taps - self.even_taps())) * 1e3,
            "trim_step_min_mv": steps.min() * 1e3,
            "trim_step_max_mv": steps.max() * 1e3,
            "trim_step_bottom_mean_mv": steps[0].mean() * 1e3,
            "trim_step_top_mean_mv": steps[1].mean() * 1e3,
            "mid_code_threshold_bottom_mv": self.end_thresholds[0, MID_CODE] * 1e3,
            "mid_code_threshold_top_mv": self.end_thresholds[1, MID_CODE] * 1e3,
            "offset_sigma_mv": self.offset_sigma * 1e3,
            "noise_mv": self.noise * 1e3,
            "preamp_gain": self.gain,
            "latch_tau_ps": self.tau * 1e12,
            "latch_resolve_1mv_ps": self.resolve_1mv * 1e12,
            "aperture_mean_ps": self.delays.mean() * 1e12,
            "aperture_spread_ps": self.delays.std() * 1e12,
            "feedthrough_mv": self.feedthrough.max() * 1e3,
            "feedthrough_mean_mv": np.sqrt(np.mean(self.feedthrough ** 2)) * 1e3,
            "bus_loss_db": self.bus_loss_db,
            "bus_loss_ac_db": self.bus_loss_ac_db,
            "bus_loss_clocked_db": self.bus_loss_clocked_db,
            "bus_bandwidth_mhz": self.bus_bandwidth_mhz,
            "bus_load_pf": self.bus_load_pf,
        }

    def even_taps(self):
        """Taps of an even division between the ladder's own ends."""
        return self.ladder_low + (self.ladder_high - self.ladder_low) * np.arange(1, TAPS + 1) / (TAPS + 1)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(corner, offset_seeds=OFFSET_SEEDS, with_converter_blocks=True):
    """Every block run of the model at this corner, two processes at a time.

    The feedthrough transient is the longest run, so it starts first, and the top tap's trim curve
    starts as soon as the bottom tap's, which it is scaled from, has finished. The bus loss is taken
    from the slice_delay transient, the one run at the model's input frequency with a full-scale swing.
    Its clock is held low, and the clocked feedthrough run gives the loss at 240 MHz only.
    """
    folder = corner.folder
    bottom, top = END_TAPS
    jobs = []
    if with_converter_blocks:
        jobs += [("feedthrough", folder / "feedthrough", {})]
    jobs += [("trim", folder / f"trim_{bottom}", {"vtap": bottom})]
    if with_converter_blocks:
        jobs += [("delay", folder / "slice_delay", {"frequency": INPUT_FREQUENCY}), ("latch", folder / "latch", {})]
    jobs += [("offset", folder / f"offset_seed{seed}", {"vtap": OFFSET_TAP, "seed": seed}) for seed in offset_seeds]
    jobs += [("ladder", folder / "ladder", {})]

    def top_trim(job, result):
        if job[1] != folder / f"trim_{bottom}":
            return []
        top_job = ("trim", folder / f"trim_{top}", {"vtap": top, "reference": result["thresholds"]})
        jobs.append(top_job)
        return [top_job]

    results = run_jobs(corner, list(jobs), follow=top_trim)
    named = {}
    for (name, _, _), result in zip(jobs, results):
        named.setdefault(name, []).append(result)

    trims = named["trim"]
    offsets = np.array([result["offset"] for result in named.get("offset", [])])
    ladder = named["ladder"][0]
    parameters = Parameters(
        taps=np.array(ladder["taps"]), ladder_low=ladder["low"], ladder_high=ladder["high"],
        segment_sigma=ladder["segment_sigma"], ladder_sigma=ladder["tap_sigma"],
        end_thresholds=np.array([trim["thresholds"] for trim in trims]),
        noise=max(trim["noise_v"] for trim in trims), gain=min(trim["gain"] for trim in trims),
        # the nominal mid-code threshold is held in the trim curve, so the draws give the spread only
        offset_sigma=float(np.std(offsets, ddof=1)) if len(offsets) > 1 else 0.0,
        tau=0.0, resolve_1mv=0.0, delays=np.zeros(TAPS), bus_loss_db=0.0, feedthrough=np.zeros(TAPS))
    if with_converter_blocks:
        parameters.tau = named["latch"][0]["tau"]
        parameters.resolve_1mv = named["latch"][0]["resolve_1mv"]
        parameters.delays = np.array(named["delay"][0]["delays"])
        parameters.bus_loss_db = named["delay"][0]["bus_loss_db"]
        parameters.bus_loss_ac_db = named["delay"][0]["bus_loss_ac_db"]
        parameters.bus_bandwidth_mhz = named["delay"][0]["bus_bandwidth_mhz"]
        parameters.bus_load_pf = named["delay"][0]["bus_load_pf"]
        parameters.feedthrough = np.array(named["feedthrough"][0]["feedthrough"])
        parameters.bus_loss_clocked_db = named["feedthrough"][0]["bus_loss_db"]
    return parameters
