"""Propagation delay of a minimum-length sg13_lv inverter against width and load."""

import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from appdrop.ngspice import header, run, SimulationError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "sizing"
PLOTS = ROOT / "doc" / "plots"

CORNERS = ("tt", "ss_cold")
WIDTHS = (0.5, 1.0, 2.0)
LOADS = ("fo4", 5, 20, 100)
LENGTH = 0.13
FANOUT = 4
WORKERS = 2


def label(width, load):
    return f"w{int(width * 1000)}_{load}"


def inverter(name, a, y, width):
    lines = []
    for device, kind, rail, size in (("n", "nmos", "0", width), ("p", "pmos", "vdd", 2 * width)):
        area = size * 0.34
        perimeter = 2 * (size + 0.34)
        lines.append(f"x{name}{device} {y} {a} {rail} {rail} sg13_lv_{kind} w={size}u l={LENGTH}u "
                     f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.4f}u pd={perimeter:.4f}u")
    return lines


def delay_deck(corner):
    lines = [f"inverter delay {corner}", header(corner).rstrip(), "vsupply vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.2n 20p 20p 1n 2n)"]

    # Every case has its own same-size driver, so the input edge is a real gate edge.
    for width in WIDTHS:
        for load in LOADS:
            case = label(width, load)
            lines += inverter(f"drive_{case}", "in", f"a_{case}", width)
            lines += inverter(f"dut_{case}", f"a_{case}", f"y_{case}", width)
            if load == "fo4":
                for copy in range(FANOUT):
                    lines += inverter(f"load{copy}_{case}", f"y_{case}", f"z{copy}_{case}", width)
            else:
                lines.append(f"cload_{case} y_{case} 0 {load}f")

    # second edges, after the start-up transient
    for width in WIDTHS:
        for load in LOADS:
            case = label(width, load)
            lines.append(f".meas tran tphl_{case} trig v(a_{case}) val={{vdd/2}} rise=2 "
                         f"targ v(y_{case}) val={{vdd/2}} fall=2")
            lines.append(f".meas tran tplh_{case} trig v(a_{case}) val={{vdd/2}} fall=2 "
                         f"targ v(y_{case}) val={{vdd/2}} rise=2")
    lines += [".options method=gear reltol=1e-4", ".tran 1p 4.5n", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, folder):
    log = run(delay_deck(corner), Path(folder) / f"delay_{corner}", name="delay")
    found = {match[1].lower(): float(match[2]) for match in
             re.finditer(r"(?m)^\s*(tp[hl]{2}_\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", log, re.IGNORECASE)}
    rows = []
    for width in WIDTHS:
        for load in LOADS:
            case = label(width, load)
            names = (f"tphl_{case}", f"tplh_{case}")
            missing = [name for name in names if name not in found]
            if missing:
                raise SimulationError(f"delay {corner}: measure {missing[0]} failed")
            fall, rise = (found[name] * 1e12 for name in names)
            rows.append({"corner": corner, "wn_um": width, "wp_um": 2 * width, "load": load,
                         "tphl_ps": fall, "tplh_ps": rise, "tp_ps": (fall + rise) / 2})
    return rows


def write_table(rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / "inverter_delay.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "wn_um", "wp_um", "load", "tphl_ps", "tplh_ps", "tp_ps"))
        for row in rows:
            load = "fo4" if row["load"] == "fo4" else f"{row['load']}fF"
            writer.writerow([row["corner"], row["wn_um"], row["wp_um"], load,
                             f"{row['tphl_ps']:.2f}", f"{row['tplh_ps']:.2f}", f"{row['tp_ps']:.2f}"])
    return path


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7, 3.2), sharey=True)
    bar = 0.8 / len(WIDTHS)
    for axis, corner in zip(axes, CORNERS):
        for offset, width in enumerate(WIDTHS):
            delays = [row["tp_ps"] for load in LOADS for row in rows
                      if row["corner"] == corner and row["wn_um"] == width and row["load"] == load]
            axis.bar([index + (offset - 1) * bar for index in range(len(LOADS))], delays, bar,
                     label=f"Wn = {width:g} um")
        axis.set_xticks(range(len(LOADS)), ["FO4", "5 fF", "20 fF", "100 fF"])
        axis.set_yscale("log")
        axis.set_title(f"{corner} (schematic)", fontsize=9)
        axis.grid(True, axis="y", which="both", linewidth=0.3)
    axes[0].set_ylabel("tp = (tpHL + tpLH)/2 (ps)")
    axes[0].legend(fontsize=7)
    figure.suptitle("sg13_lv inverter, L = 0.13 um, Wp = 2 Wn", fontsize=10)
    figure.tight_layout()
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / "inverter_delay.png"
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def main():
    folder = TABLES / "runs"
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = [row for part in pool.map(lambda corner: simulate(corner, folder), CORNERS) for row in part]
    print(write_table(rows))
    print(plot(rows))
    for row in rows:
        if row["load"] == "fo4":
            print(f"FO4 delay {row['corner']} Wn = {row['wn_um']:g} um: {row['tp_ps']:.1f} ps")


if __name__ == "__main__":
    main()
