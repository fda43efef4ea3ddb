"""ngspice runs outside signoff, for the sizing sweeps and quick block checks."""

import os
import re
import subprocess
from pathlib import Path

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

# name: (process, vdd, temp, passives)
CORNERS = {
    "tt": ("tt", 1.20, 27, "typ"),
    "ss_cold": ("ss", 1.08, 0, "wcs"),
    "ss_hot": ("ss", 1.08, 100, "wcs"),
    "ff_cold": ("ff", 1.32, 0, "bcs"),
    "ff_hot": ("ff", 1.08, 100, "bcs"),
}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def header(corner="tt", mismatch=False):
    process, vdd, temp, passives = CORNERS[corner]
    models = pdk_root() / MODELS
    end = "_mismatch" if mismatch else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {models}/cornerRES.lib res_{passives}{end}",
        f".lib {models}/cornerCAP.lib cap_{passives}{end}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", minutes=20):
    """Run one deck in its own folder on one thread and return the log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / OSDI
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {osdi}/{file}" for file in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=minutes * 60)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode or bad:
        raise SimulationError(f"{path}: " + (bad[0] if bad else f"exit code {done.returncode}"))
    return log


def values(log):
    """{name: value} from the lines 'name = number' of a log."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.\[\]@#:]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", log):
        found[match[1].lower()] = float(match[2])
    return found
