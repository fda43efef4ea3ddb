"""A near-Nyquist sine on the calibrated converter, with the bus voltage and the code of every sample."""

import json
import os
import sys

import numpy as np

from appdrop import measure
from appdrop.adc_run import (CODES_RECORD, CONVERTER_CELLS, FCLK, LEVELS_RECORD, PERIOD, TAIL_CYCLES, TRIMS, BenchError,
                             counted_cycles, first_counted_edge, first_crossing, frozen_codes, read_table,
                             recorded_run, simulate)
from appdrop.measure import MeasureError

# 40 cycles in 81 samples, coprime, so that every sample falls on its own phase
SAMPLES = 81
SINE_CYCLES = 40
RECORD = "nyquist.json"
LEVELS = ["v(rst_n)", "v(cal)", "v(done)", "v(vin)", *TRIMS]

SINE = """* full-scale sine from the first counted sample on, through 200 ohm
vsrc vsrc 0 sin({{(vrefl+vrefh)/2}} {{(vrefh-vrefl)/2}} {frequency:.9g} {{start}})"""


def sampled(codes_columns, level_columns, samples=SAMPLES):
    """Bus voltage at each sampling edge from the first counted one, and the code that the register gives for it."""
    time = codes_columns["time"]
    vdd = float(np.median(codes_columns["v(supply)"]))
    edges = measure.rising_edges(time, codes_columns["v(clk)"], vdd / 2)
    period = float(np.median(np.diff(edges)))
    done_rise = first_crossing(time, level_columns["v(done)"], vdd / 2)
    if done_rise is None:
        raise MeasureError("done never rises")

    first = counted_cycles(edges, done_rise)
    codes, undecided = measure.sample_codes(time, [codes_columns[name] for name in measure.BITS], edges, period, vdd)
    if codes.size < first + samples:
        raise MeasureError(f"{codes.size - first} counted codes, {samples} needed")
    # the code read after edge n + latency is the decision of edge n
    latency = measure.LATENCY_CYCLES
    decided = np.arange(first - latency, first - latency + samples)
    if undecided[decided + latency].any():
        raise MeasureError(f"{int(np.count_nonzero(undecided[decided + latency]))} undecided codes")
    bus = np.interp(edges[decided], time, level_columns["v(vin)"])
    trims = frozen_codes(time, [level_columns[name] for name in TRIMS], done_rise, vdd)
    return bus, codes[decided + latency], trims


def main():
    if sys.argv[1:] == ["--signoff"]:
        return recorded_run("nyquist", "appdrop.nyquist", CONVERTER_CELLS, "tt")
    frequency = FCLK * SINE_CYCLES / SAMPLES
    end = first_counted_edge() + (SAMPLES + TAIL_CYCLES) * PERIOD
    try:
        folder, seconds = simulate(SINE.format(frequency=frequency), end, LEVELS)
        bus, codes, trims = sampled(read_table(folder / CODES_RECORD, measure.COLUMNS[1:]),
                                    read_table(folder / LEVELS_RECORD, LEVELS))
    except (BenchError, MeasureError) as error:
        print(f"nyquist: {error}", file=sys.stderr)
        return 1

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "fclk": FCLK,
        "fin": frequency,
        "trim_codes": trims,
        "input_v": [round(float(level), 7) for level in bus],
        "codes": [int(code) for code in codes],
    }
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    print(f"fin_mhz = {frequency / 1e6:.4f}")
    print(f"samples = {len(codes)}")
    print(f"codes_seen = {len(set(record['codes']))}")
    print(f"ngspice_cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
