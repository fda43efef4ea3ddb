"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from DC sweeps of the PSP operating point."""

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from appdrop.ngspice import header, run, SimulationError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "sizing"
PLOTS = ROOT / "doc" / "plots"

DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0)
WIDTH = 10.0
VDS = 0.6
VGS_STEP = 0.01
QUANTITIES = ("ids", "gm", "gds", "vth", "cgg", "cgsol", "cgdol")
COLUMNS = ("corner", "l_um", "vgs_v", "id_w_ua_um", "gm_id", "vt_v", "gm_gds", "ft_ghz")

# ngspice processes at once
WORKERS = 2


def instance(device, index):
    return f"@n.xm{index}.nsg13_lv_{device}"


def sweep_deck(device, corner):
    # The pmos is swept with its source at ground and negative gate and drain voltages, so both
    # devices share one deck and every column is a magnitude.
    sign = 1 if device == "nmos" else -1
    lines = [f"gm/ID sweep sg13_lv_{device} {corner}", header(corner).rstrip()]
    lines.append("vgate g 0 0")
    lines.append(f"vdrain d 0 {sign * VDS}")
    area = WIDTH * 0.34
    perimeter = 2 * (WIDTH + 0.34)
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d g 0 0 sg13_lv_{device} w={WIDTH}u l={length}u "
                     f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.4f}u pd={perimeter:.4f}u")
    vectors = [f"{instance(device, index)}[{name}]" for index in range(len(LENGTHS)) for name in QUANTITIES]
    stop = sign * 1.2
    lines += [
        ".options method=gear reltol=1e-4",
        ".control",
        "save " + " ".join(vectors),
        f"dc vgate 0 {stop} {sign * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    return {name: data[:, column] for column, name in enumerate(names)}


def simulate(device, corner, folder):
    folder = Path(folder) / f"{device}_{corner}"
    run(sweep_deck(device, corner), folder, name="sweep")
    vectors = read_sweep(folder / "sweep.txt")
    vgs = np.abs(vectors["v-sweep"])
    rows = []
    for index, length in enumerate(LENGTHS):
        missing = [name for name in QUANTITIES if f"{instance(device, index)}[{name}]" not in vectors]
        if missing:
            raise SimulationError(f"{folder}: no vector {instance(device, index)}[{missing[0]}]")
        ids, gm, gds, vth, cgg, cgsol, cgdol = (np.abs(vectors[f"{instance(device, index)}[{name}]"])
                                                for name in QUANTITIES)

        # PSP's cgg leaves out the overlap capacitance, which the transit frequency must include
        ft = gm / (2 * math.pi * (cgg + cgsol + cgdol))
        for point in range(len(vgs)):
            rows.append({
                "corner": corner,
                "l_um": length,
                "vgs": round(float(vgs[point]), 4),
                "id_w": ids[point] / WIDTH,
                "gm_id": gm[point] / ids[point],
                "vt": vth[point],
                "gm_gds": gm[point] / gds[point],
                "ft": ft[point],
            })
    return rows


def write_table(device, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"gmid_{device}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], row["l_um"], f"{row['vgs']:.3f}", f"{row['id_w'] * 1e6:.6g}",
                             f"{row['gm_id']:.5g}", f"{row['vt']:.5f}", f"{row['gm_gds']:.5g}",
                             f"{row['ft'] * 1e-9:.5g}"])
    return path


def load_table(device):
    path = TABLES / f"gmid_{device}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run python3 -m sizing.gmid first")
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (row["corner"], float(row["l_um"]))
            table.setdefault(key, []).append([float(row[name]) for name in COLUMNS[2:]])
    return {key: np.array(points) for key, points in table.items()}


_tables = {}


def lookup(device, length, corner, gm_id):
    """ID/W (uA/um), VGS, VT and gm/gds of a device biased at the given gm/ID, interpolated in its table."""
    if device not in _tables:
        _tables[device] = load_table(device)
    key = (corner, float(length))
    if key not in _tables[device]:
        raise KeyError(f"no sweep of {device} at L = {length} um, corner {corner}")
    vgs, id_w, ratio, vt, gain, _ = _tables[device][key].T

    # Use the branch above the gm/ID peak only. Below it, gate and junction leakage bend the curve back.
    peak = int(np.argmax(ratio))
    vgs, id_w, ratio, vt, gain = (array[peak:] for array in (vgs, id_w, ratio, vt, gain))
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise ValueError(f"gm/ID = {gm_id} is outside {ratio[-1]:.2f} .. {ratio[0]:.2f} for {device} {key}")

    order = np.argsort(ratio)
    point = {
        "id_w": np.interp(gm_id, ratio[order], id_w[order]),
        "vgs": np.interp(gm_id, ratio[order], vgs[order]),
        "vt": np.interp(gm_id, ratio[order], vt[order]),
        "gm_gds": np.interp(gm_id, ratio[order], gain[order]),
    }
    return {name: float(value) for name, value in point.items()}


def plot(device, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 4))
    for length in LENGTHS:
        points = [row for row in rows if row["corner"] == "tt" and row["l_um"] == length and row["vgs"] > 0.05]
        axes.semilogx([row["id_w"] * 1e6 for row in points], [row["gm_id"] for row in points],
                      label=f"L = {length:g} um")
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"sg13_lv_{device}, W = 10 um, |VDS| = 0.6 V, tt 27 C (schematic)")
    axes.set_xlim(1e-3, 1e3)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / f"gmid_{device}.png"
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def summary():
    lines = []
    tables = {device: load_table(device) for device in DEVICES}
    for device in DEVICES:
        for corner in ("tt", "ss_cold"):
            thresholds = []
            for length in (0.13, 0.5, 1.0, 2.0):
                vgs, _, _, vt, _, _ = tables[device][(corner, length)].T
                thresholds.append(f"{length:g} um {np.interp(0.6, vgs, vt):.3f} V")
            lines.append(f"{device} VT at VGS = 0.6 V, {corner}: " + ", ".join(thresholds))
    for device in DEVICES:
        for corner in ("tt", "ss_hot"):
            point = lookup(device, 0.5, corner, 16)
            lines.append(f"{device} L = 0.5 um gm/ID = 16 at {corner}: ID/W = {point['id_w']:.3f} uA/um, "
                         f"VGS = {point['vgs']:.3f} V, VT = {point['vt']:.3f} V, gm/gds = {point['gm_gds']:.1f}")
    return "\n".join(lines)


def main():
    folder = TABLES / "runs"
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: simulate(*job, folder), jobs))
    for device in DEVICES:
        rows = [row for (name, _), part in zip(jobs, results) if name == device for row in part]
        print(write_table(device, rows))
        print(plot(device, rows))
    _tables.clear()
    print(summary())


if __name__ == "__main__":
    main()
