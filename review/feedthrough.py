"""Feedthrough of a near-Nyquist input into the ladder taps, 31 slices on the ladder at tt."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from appdrop.ngspice import SimulationError, header, run
from review.common import (run_checked, BUILD, OPTIONS, TAPS, VREF_HIGH, VREF_LOW, WORKERS, converter_core,
                           corner_vdd, read_wrdata, table, tap_level)

CORNER = "tt"
FREQUENCY = 240e6
PERIOD = 2e-9
STOP = 20e-9
SETTLE = 4e-9
GRID = 5e-12
BUDGET_RMS = 2e-3

MID = (VREF_LOW + VREF_HIGH) / 2
AMPLITUDE = (VREF_HIGH - VREF_LOW) / 2

FOLDER = BUILD / "feedthrough"
SAVED = ["v(src)", "v(vin)", "v(clk)"] + [f"v(tap{index})" for index in range(1, TAPS + 1)]


def deck(source):
    lines = [f"feedthrough into the taps, {source} input, {CORNER}", header(CORNER).rstrip(), OPTIONS]
    lines += converter_core()
    if source == "sine":
        lines.append(f"vsrc src 0 dc {MID} sin({MID} {AMPLITUDE} {FREQUENCY:g})")
    else:
        lines.append(f"vsrc src 0 dc {MID}")
    lines += ["rsrc src vin 200",
              # clock through 50 ohm with 50 ps edges, rising edges at 1, 3, 5 ns
              f"vclock clksrc 0 pulse 0 {{vdd}} 1n 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g}",
              "rclock clksrc clk 50",
              ".control",
              "save " + " ".join(SAVED),
              f"tran 10p {STOP:.4g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "wrdata taps.txt " + " ".join(SAVED),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(source):
    folder = FOLDER / source
    run(deck(source), folder, name="feedthrough", minutes=30)
    waves = read_wrdata(folder / "taps.txt")
    missing = [name for name in SAVED if name not in waves]
    if missing:
        raise SimulationError(f"{folder}: no vector {missing[0]}")
    grid = np.arange(SETTLE, STOP, GRID)
    return {name: np.interp(grid, waves["time"], waves[name]) for name in SAVED} | {"time": grid}


def rising_edges(time, clk, threshold):
    below = clk < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    return time[index] + (threshold - clk[index]) / (clk[index + 1] - clk[index]) * (time[index + 1] - time[index])


def fundamental(time, wave):
    """Amplitude and phase of wave at FREQUENCY by least squares, with an offset term."""
    omega = 2 * np.pi * FREQUENCY
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return np.hypot(cosine, sine), np.arctan2(-sine, cosine)


def figures(sine, static):
    time = sine["time"]
    edges = rising_edges(time, sine["v(clk)"], corner_vdd(CORNER) / 2)
    rows = []
    for index in range(1, TAPS + 1):
        name = f"v(tap{index})"
        deviation = sine[name] - static[name]
        around_mean = sine[name] - sine[name].mean()
        at_edges = np.interp(edges, time, deviation)
        rows.append({"tap": index, "level": tap_level(index), "static": float(static[name].mean()),
                     "rms": float(np.sqrt(np.mean(deviation ** 2))), "peak": float(np.abs(deviation).max()),
                     "rms_mean": float(np.sqrt(np.mean(around_mean ** 2))),
                     "peak_mean": float(np.abs(around_mean).max()),
                     "edges_rms": float(np.sqrt(np.mean(at_edges ** 2)))})

    source, source_phase = fundamental(time, sine["v(src)"])
    bus, bus_phase = fundamental(time, sine["v(vin)"])
    return rows, {"source": source, "bus": bus, "ratio": bus / source,
                  "lag": np.degrees((source_phase - bus_phase + np.pi) % (2 * np.pi) - np.pi), "edges": edges.size}


def summary(rows, attenuation):
    columns = ("tap", "level V", "static V", "rms mV", "peak mV", "rms at edges mV", "rms about mean mV",
               "peak about mean mV")
    body = [(row["tap"], f"{row['level']:.4f}", f"{row['static']:.4f}", f"{row['rms'] * 1e3:.2f}",
             f"{row['peak'] * 1e3:.2f}", f"{row['edges_rms'] * 1e3:.2f}", f"{row['rms_mean'] * 1e3:.2f}",
             f"{row['peak_mean'] * 1e3:.2f}") for row in rows]
    worst = max(rows, key=lambda row: row["rms"])
    # the comparators sample at the rising edges, so the budget applies there
    worst_edges = max(rows, key=lambda row: row["edges_rms"])
    lines = [f"Tap feedthrough, {FREQUENCY / 1e6:.0f} MHz sine {VREF_LOW}..{VREF_HIGH} V through 200 ohm, "
             f"31 slices, trims 1000, cal low, 500 MHz clock through 50 ohm, {CORNER} (schematic)",
             f"deviation from a run with the input held at {MID:.2f} V, from {SETTLE * 1e9:.0f} to "
             f"{STOP * 1e9:.0f} ns ({attenuation['edges']} rising clock edges)", "",
             table(columns, body), "",
             f"worst tap: tap{worst['tap']} ({worst['level']:.4f} V), {worst['rms'] * 1e3:.2f} mV rms, "
             f"{worst['peak'] * 1e3:.2f} mV peak, {worst['edges_rms'] * 1e3:.2f} mV rms at the rising edges",
             f"worst at the edges: tap{worst_edges['tap']}, {worst_edges['edges_rms'] * 1e3:.2f} mV rms",
             f"budget {BUDGET_RMS * 1e3:.0f} mV rms at the edges: "
             f"{'holds' if worst_edges['edges_rms'] < BUDGET_RMS else 'FAILS'}",
             f"bus at {FREQUENCY / 1e6:.0f} MHz: {attenuation['bus'] * 1e3:.1f} mV against "
             f"{attenuation['source'] * 1e3:.1f} mV at the source, {20 * np.log10(attenuation['ratio']):.2f} dB, "
             f"lagging by {attenuation['lag']:.1f} degrees"]
    return "\n".join(lines)


def main():
    def work():
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            sine, static = pool.map(simulate, ("sine", "static"))
        return summary(*figures(sine, static))

    return run_checked("feedthrough", work)


if __name__ == "__main__":
    sys.exit(main())
