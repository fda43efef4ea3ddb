"""Seeded converters built from the model's parameters: ladder, trimmed slices, encoder and sampling."""

from dataclasses import replace

import numpy as np

from model.blocks import PERIOD, TAPS
from model.calibration import cal_thresholds, search
from model.metrics import dnl_inl, sndr_db

# Input-referred overdrive at which the latch_tau bench times the StrongARM's resolution
RESOLVE_OVERDRIVE = 1e-3


def encode(thermometer):
    """Output code of the encoder's multiplexer tree for thermometer bits T1..T31 on the last axis.

    The tree gives the count of a clean thermometer code, and the same code as the circuit for a bubble.
    """
    t = np.asarray(thermometer, dtype=bool)
    if t.shape[-1] != TAPS:
        raise ValueError(f"{t.shape[-1]} thermometer bits, the encoder takes {TAPS}")

    def bit(k):
        return t[..., k - 1]

    def seven_to_three(e):
        return (e[4], e[6] | e[2] & ~e[4], e[7] | e[5] & ~e[6] | e[3] & ~e[4] | e[1] & ~e[2])

    def half(select, base):
        chosen = {i: np.where(bit(select), bit(select + i), bit(base + i)) for i in range(1, 8)}
        return (bit(select),) + seven_to_three(chosen)

    lower = half(8, 0)
    upper = half(24, 16)
    msb = bit(16)
    low_bits = [np.where(msb, y, x) for x, y in zip(lower, upper)]
    return (16 * msb + 8 * low_bits[0] + 4 * low_bits[1] + 2 * low_bits[2] + low_bits[3]).astype(int)


def ladder_draw(parameters, rng, count):
    """Tap voltages of count ladders, each segment's resistance drawn about its nominal drop."""
    ends = np.concatenate([[parameters.ladder_low], parameters.taps, [parameters.ladder_high]])
    drops = np.diff(ends) * (1 + parameters.segment_sigma * rng.standard_normal((count, TAPS + 1)))
    fraction = np.cumsum(drops, axis=1)[:, :-1] / drops.sum(axis=1, keepdims=True)
    return parameters.ladder_low + (parameters.ladder_high - parameters.ladder_low) * fraction


def calibrated_levels(parameters, rng, count, without=()):
    """Transition levels of count calibrated converters, with their frozen codes.

    Without "ladder" the taps divide the ladder's ends evenly, and without "residual" each threshold
    sits on its tap, while the same random draws are taken.
    """
    taps = ladder_draw(parameters, rng, count)
    offsets = parameters.offset_sigma * rng.standard_normal((count, TAPS))
    thresholds = parameters.trim_thresholds()[None, :, :] + offsets[:, :, None]
    codes = search(cal_thresholds(thresholds), parameters.noise, rng)
    frozen = np.take_along_axis(thresholds, codes[..., None], axis=-1)[..., 0]
    if "ladder" in without:
        taps = np.broadcast_to(parameters.even_taps(), taps.shape)
    if "residual" in without:
        frozen = np.zeros_like(frozen)
    return taps + frozen, codes


def metastable_band(parameters):
    """Input-referred distance from a threshold inside which the StrongARM has not resolved when the clock falls.

    The latch resolves at resolve_1mv with 1 mV and takes tau longer for every factor of e less, and
    precharge starts half a cycle after the rising edge. An unresolved decision leaves the SR latch at the
    previous one. A decision that resolves late still reaches the thermometer bank before its edge, and
    the late_decision bench finds no code other than the previous and the new one, so this band is all
    that remains of metastability at the output.
    """
    if parameters.tau <= 0:
        return 0.0
    return RESOLVE_OVERDRIVE * np.exp(-(PERIOD / 2 - parameters.resolve_1mv) / parameters.tau)


def convert(parameters, levels, times, source, rng, noise=True):
    """Codes for one converter. source(t) is the input at the bus; each slice sees it its own delay earlier.

    The noise is drawn whether or not it is added, so a converter without it takes the same draws after.
    """
    seen = source(times[:, None] - parameters.delays[None, :])
    feedthrough = parameters.feedthrough[None, :] * rng.standard_normal(seen.shape)
    difference = seen - (levels[None, :] + feedthrough)
    draws = rng.standard_normal(seen.shape)
    if noise:
        difference = difference + parameters.noise * draws
    band = metastable_band(parameters)
    decisions = difference > 0
    unresolved = np.abs(difference) < band
    for n in np.flatnonzero(unresolved[1:].any(axis=1)) + 1:
        decisions[n] = np.where(unresolved[n], decisions[n - 1], decisions[n])
    return encode(decisions), int(unresolved.sum())


def sine_source(parameters, amplitude, frequency, phase, middle):
    gain = 10 ** (-parameters.bus_loss_db / 20)
    return lambda t: middle + gain * amplitude * np.sin(2 * np.pi * frequency * t + phase)


def static_figures(parameters, dies, seed):
    rng = np.random.default_rng(seed)
    levels, codes = calibrated_levels(parameters, rng, dies)
    dnl, inl = dnl_inl(levels)
    return {"dnl": dnl, "inl": inl, "codes": codes, "levels": levels}


# Terms that dynamic_figures can leave out. Noise is the comparator's noise at conversion only, since
# the search's noise lands in the residual.
TERMS = ("aperture", "feedthrough", "bus_loss", "noise", "metastability", "residual", "ladder")


def without_terms(parameters, without):
    unknown = set(without) - set(TERMS)
    if unknown:
        raise ValueError(f"no model term {sorted(unknown)}")
    changes = {}
    if "aperture" in without:
        changes["delays"] = np.zeros_like(parameters.delays)
    if "feedthrough" in without:
        changes["feedthrough"] = np.zeros_like(parameters.feedthrough)
    if "bus_loss" in without:
        changes["bus_loss_db"] = 0.0
    if "metastability" in without:
        changes["tau"] = 0.0
    return replace(parameters, **changes)


def dynamic_figures(parameters, converters, seed, record, cycles, sample_rate, amplitude=0.2, middle=0.85,
                    without=()):
    """SNDR of each of converters seeded converters on a coherent near-Nyquist sine, less the terms named."""
    rng = np.random.default_rng(seed)
    levels, _ = calibrated_levels(parameters, rng, converters, without)
    parameters = without_terms(parameters, without)
    times = np.arange(record) / sample_rate
    frequency = sample_rate * cycles / record
    results, unresolved = [], 0
    for die in range(converters):
        source = sine_source(parameters, amplitude, frequency, rng.uniform(0, 2 * np.pi), middle)
        codes, count = convert(parameters, levels[die], times, source, rng, noise="noise" not in without)
        results.append(sndr_db(codes, cycles))
        unresolved += count
    return np.array(results), unresolved

