"""Small-signal response of the input bus: 200 ohm source, 31 slices and the bus wire, at tt."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from appdrop.ngspice import SimulationError, header, run
from review.common import run_checked, BUILD, OPTIONS, WORKERS, converter_core, corner_vdd, table

CORNER = "tt"
LEVELS = (0.6625, 0.85, 1.0375)
CLOCKS = ("low", "high")
SOURCE_OHMS = 200
PROBE = 250e6
LOAD_AT = 20e6
BUDGET_BANDWIDTH = 530e6
BUDGET_CAPACITANCE = 1.5e-12

FOLDER = BUILD / "input_network"
SAVED = ["v(vin)", "v(vbias)"]


def deck(clock):
    clock_level = corner_vdd(CORNER) if clock == "high" else 0
    lines = [f"input network, clock held {clock}, {CORNER}", header(CORNER).rstrip(), OPTIONS]
    lines += converter_core()
    lines += [f"vsrc src 0 dc {LEVELS[0]} ac 1",
              f"rsrc src vin {SOURCE_OHMS}",
              f"vclock clk 0 {clock_level}",
              ".control",
              "save " + " ".join(SAVED),
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7"]
    for index, level in enumerate(LEVELS):
        lines += [f"alter vsrc dc={level}",
                  "ac dec 40 1meg 10g",
                  f"wrdata ac{index}.txt v(vin)",
                  "op",
                  "print v(vbias) v(vin)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_complex(path):
    """wrdata of one complex vector: frequency, real and imaginary part."""
    with open(path) as handle:
        handle.readline()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a frequency, real, imaginary table")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def figures(frequency, response):
    magnitude = np.abs(response)
    gain = magnitude / magnitude[0]
    below = np.flatnonzero(gain < 1 / np.sqrt(2))
    if below.size == 0:
        raise ValueError("the response stays above -3 dB up to the last frequency")
    edge = below[0]
    decibels = 20 * np.log10(gain)
    bandwidth = np.exp(np.interp(-10 * np.log10(2), decibels[edge::-1], np.log(frequency[edge::-1])))

    # bus load from the source current, 1/(1/v - 1)/R = Y at the bus, so C = Im(Y)/omega
    admittance = (1 / response - 1) / SOURCE_OHMS
    load = np.interp(LOAD_AT, frequency, admittance.imag / (2 * np.pi * frequency))
    return {"bandwidth": bandwidth, "at_probe": float(np.interp(PROBE, frequency, decibels)),
            "capacitance": float(load)}


def simulate(clock):
    folder = FOLDER / f"clock_{clock}"
    log = run(deck(clock), folder, name="input_network")
    results = []
    for index, level in enumerate(LEVELS):
        frequency, response = read_complex(folder / f"ac{index}.txt")
        results.append({"clock": clock, "level": level} | figures(frequency, response))
    biases = [float(value) for value in
              [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("v(vbias)")]]
    if len(biases) != len(LEVELS) or min(biases) < 0.3:
        raise SimulationError(f"{folder}: bias not started ({biases})")
    return results


def summary(results):
    columns = ("clock", "bus DC V", "-3 dB MHz", f"at {PROBE / 1e6:.0f} MHz dB", f"bus C at {LOAD_AT / 1e6:.0f} MHz fF",
               "bandwidth", "load")
    rows = [(item["clock"], f"{item['level']:.4f}", f"{item['bandwidth'] / 1e6:.0f}", f"{item['at_probe']:.2f}",
             f"{item['capacitance'] * 1e15:.0f}",
             "holds" if item["bandwidth"] >= BUDGET_BANDWIDTH else "FAILS",
             "holds" if item["capacitance"] <= BUDGET_CAPACITANCE else "FAILS") for item in results]
    worst = min(results, key=lambda item: item["bandwidth"])
    heaviest = max(results, key=lambda item: item["capacitance"])
    lines = [f"Input bus AC, {SOURCE_OHMS} ohm source, 31 slices (trims 1000, cal low), 106 fF bus wire, "
             f"ladder and bias, {CORNER} (schematic)", "",
             table(columns, rows), "",
             f"lowest bandwidth {worst['bandwidth'] / 1e6:.0f} MHz (clock {worst['clock']}, {worst['level']:.4f} V), "
             f"{worst['at_probe']:.2f} dB at {PROBE / 1e6:.0f} MHz",
             f"largest bus load {heaviest['capacitance'] * 1e12:.2f} pF",
             f"plan: bandwidth >= {BUDGET_BANDWIDTH / 1e6:.0f} MHz, bus <= {BUDGET_CAPACITANCE * 1e12:.1f} pF"]
    return "\n".join(lines)


def main():
    def work():
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = [item for batch in pool.map(simulate, CLOCKS) for item in batch]
        return summary(results)

    return run_checked("input_network", work)


if __name__ == "__main__":
    sys.exit(main())
