"""The model's codes for the transistor converter's near-Nyquist record, input and trims taken from that run."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from appdrop.shared_spice import SpiceError
from appdrop.slice_trim import SearchError
from model.blocks import TAPS, BlockError, Corner
from model.converter import encode, metastable_band
from model.parameters import simulate

SEED = 5
SETTLING_SAMPLES = 2
SAMPLING_DELAY_STEP = 5e-12
SAMPLING_DELAY_MAX = 1e-9


class CompareError(RuntimeError):
    pass


def read_record(folder):
    path = Path(folder) / "nyquist.json"
    try:
        record = json.loads(path.read_text())
        trims = np.array(record["trim_codes"], dtype=int)
        inputs = np.array(record["input_v"], dtype=float)
        codes = np.array(record["codes"], dtype=int)
        fclk, fin, corner = float(record["fclk"]), float(record["fin"]), str(record["corner"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CompareError(f"{path}: {error}") from error
    if trims.shape != (TAPS,) or trims.min() < 0 or trims.max() > 15:
        raise CompareError(f"{path}: trim_codes must be {TAPS} codes from 0 to 15")
    if inputs.ndim != 1 or inputs.shape != codes.shape or inputs.size < 16:
        raise CompareError(f"{path}: input_v and codes must be equal records of at least 16 samples")
    if codes.min() < 0 or codes.max() > 31 or fclk <= 0 or not 0 < fin < fclk / 2:
        raise CompareError(f"{path}: codes outside 0 to 31, or no clock or input frequency")
    return corner, fclk, fin, trims, inputs, codes


def corner_from_run(folder, name):
    """Corner settings from the run's own header; its cells file is the netlist."""
    folder = Path(folder)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    if not header.is_file() or not netlist.is_file():
        raise CompareError(f"{folder} holds no header.spice and cells.spice of a signoff run")
    text = header.read_text()

    def param(key):
        match = re.search(rf"(?im)^\.param\s+{key}\s*=\s*([-+\d.eE]+)", text)
        if not match:
            raise CompareError(f"{header} sets no {key}")
        return float(match[1])

    # the run's own simulator settings, in signoff's spice folder beside its spec folder
    spice = folder.resolve().parents[2] / "spice"
    if "SPICE_USERINIT_DIR" not in os.environ:
        if not (spice / ".spiceinit").is_file():
            raise CompareError(f"no {spice}/.spiceinit beside the run, and SPICE_USERINIT_DIR is not set")
        os.environ["SPICE_USERINIT_DIR"] = str(spice)

    temp = re.search(r"(?im)^\.temp\s+([-+\d.eE]+)", text)
    if "_mismatch" in text:
        raise CompareError(f"{header} draws mismatch, whose offsets the model cannot know for this run")
    work = Path("build/model/compare") / folder.name
    work.mkdir(parents=True, exist_ok=True)
    return Corner(work.resolve(), header.resolve(), netlist.resolve(), param("vdd"),
                  float(temp[1]) if temp else 27.0, name, param("vrefl"), param("vrefh"))


def fit_sine(inputs, fclk, frequency, settling=SETTLING_SAMPLES):
    """Offset, amplitude, frequency and phase of the sine at the bench's frequency through the sampled input.

    The sine starts at the first sample and the bus behind 200 ohm takes about a nanosecond to follow it,
    so the first samples are left out of the fit.
    """
    times = np.arange(inputs.size) / fclk
    if inputs.size < settling + 4:
        raise CompareError(f"{inputs.size} samples are too few for a fit")
    basis = np.column_stack([np.ones_like(times), np.sin(2 * np.pi * frequency * times),
                             np.cos(2 * np.pi * frequency * times)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis[settling:], inputs[settling:], rcond=None)
    return np.array([offset, np.hypot(sine, cosine), frequency, np.arctan2(cosine, sine)]), times


def fitted(fit, at):
    return fit[0] + fit[1] * np.sin(2 * np.pi * fit[2] * at + fit[3])


def seen_inputs(inputs, fit, times, delays):
    """Input that each slice sees at each sample: the sampled bus moved along the fitted sine by each delay."""
    return fitted(fit, times[:, None] - delays[None, :]) + (inputs - fitted(fit, times))[:, None]


def sampling_delay(inputs, fit, times, parameters, levels, codes):
    """Common delay from the clock pin to the slices' sampling that brings the noiseless model nearest the record.

    The model's delays run from the bus to each preamp output, and it has no figure for the clock
    buffer or the instant at which the StrongARM takes its input, so one delay common to all slices is
    fitted here. It moves every slice alike and has no part in the model's SNDR.
    """
    candidates = np.arange(0, SAMPLING_DELAY_MAX, SAMPLING_DELAY_STEP)
    misses = [np.sum(encode(seen_inputs(inputs, fit, times, parameters.delays - delay) > levels[None, :]) != codes)
              for delay in candidates]
    # the middle of the run of delays that give the fewest misses
    best = np.flatnonzero(np.array(misses) == min(misses))
    return float(candidates[best[best.size // 2]])


def expected_differing(distance, noise, band):
    """Samples in which the model's code should differ from the transistors' from its noise and metastability.

    The transistor run is noiseless, so a model decision differs from it with the probability that the
    model's noise (comparator noise and the feedthrough, both drawn at random) carries the input across
    the slice's level, plus half the probability that the input lands in the metastable band, where the
    SR latch keeps the previous decision. A sample differs when any of its 31 decisions does, taken as
    independent. Errors of the model's levels against the transistors' are not in this figure, so codes
    that differ beyond it measure those errors.
    """
    flips = ndtr(-np.abs(distance) / noise) if np.all(noise > 0) else np.zeros_like(distance)
    flips = np.clip(flips + 0.5 * (np.abs(distance) < band), 0, 1)
    return float(np.sum(1 - np.prod(1 - flips, axis=1)))


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.compare RUNFOLDER", file=sys.stderr)
        return 2
    try:
        name, fclk, fin, trims, inputs, codes = read_record(arguments[0])
        corner = corner_from_run(arguments[0], name)
        parameters = simulate(corner, offset_seeds=())
    except (CompareError, BlockError, SpiceError, SearchError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    levels = parameters.taps + parameters.trim_thresholds()[np.arange(TAPS), trims]
    fit, times = fit_sine(inputs, fclk, fin)
    delay = sampling_delay(inputs, fit, times, parameters, levels, codes)
    seen = seen_inputs(inputs, fit, times, parameters.delays - delay)
    rng = np.random.default_rng(SEED)
    distance = seen - levels[None, :]
    spread = np.sqrt(parameters.noise ** 2 + parameters.feedthrough[None, :] ** 2)
    difference = distance + spread * rng.standard_normal(distance.shape)
    band = metastable_band(parameters)
    decisions = difference > 0
    unresolved = np.abs(difference) < band
    for n in np.flatnonzero(unresolved[1:].any(axis=1)) + 1:
        decisions[n] = np.where(unresolved[n], decisions[n - 1], decisions[n])
    model_codes = encode(decisions)
    noiseless = encode(distance > 0)
    # The run draws mismatch that the model cannot know, so its levels at the frozen codes miss each
    # slice's offset. Levels on the taps stand for a perfect calibration instead.
    on_taps = encode(seen > parameters.taps[None, :])
    residual = inputs - fitted(fit, times)

    print(f"corner = {name}")
    print(f"input_frequency_mhz = {fit[2] / 1e6:.4f}")
    print(f"input_amplitude_mv = {fit[1] * 1e3:.2f}")
    print(f"fit_residual_mv = {np.std(residual[SETTLING_SAMPLES:]) * 1e3:.3f}")
    print(f"sampling_delay_ps = {delay * 1e12:.0f}")
    print(f"samples = {codes.size}")
    print(f"codes_differing = {int(np.sum(model_codes != codes))}")
    print(f"codes_differing_noiseless = {int(np.sum(noiseless != codes))}")
    print(f"codes_differing_levels_on_taps = {int(np.sum(on_taps != codes))}")
    print(f"expected_differing = {expected_differing(distance, spread, band):.1f}")
    print(f"largest_code_difference = {int(np.abs(model_codes - codes).max())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
