"""Icarus bench of the calibration controller."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "rtl/cal_ctrl.sv",
    "rtl/cal_ctrl_cosim.sv",
    "benches/cal_rtl/comparator_bank.sv",
    "benches/cal_rtl/cal_rtl_tb.sv",
]
# the kit's models of its cells, for the clock gate that the controller instantiates
CELL_MODELS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
TOP = "cal_rtl_tb"
REQUIRED = ("failures", "unknown_outputs")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    pass


def parse_figures(text, required=REQUIRED):
    """Figures printed as name = number; each required name must appear exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        figures[name] = float(value)
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


def cell_models():
    """Paths of the kit's Verilog cell models under $PDK_ROOT; a missing one fails."""
    root = os.environ.get("PDK_ROOT")
    paths = [Path(root, model) for model in CELL_MODELS] if root else []
    if not paths or not all(path.is_file() for path in paths):
        raise BenchError("PDK_ROOT holds no Verilog models of the ihp-sg13g2 cells")
    return [str(path) for path in paths]


def run_bench(folder, root=ROOT):
    """Compile and run the bench in folder, and return its output and figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    sources = [str(root / source) for source in SOURCES] + cell_models()

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Icarus exits 0 after $error and failed asserts, so only the printed figures count.
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    output = simulated.stdout + simulated.stderr
    (folder / "cal_rtl.log").write_text(output)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{output}")
    return output, parse_figures(simulated.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cal_rtl"
    try:
        output, _ = run_bench(folder)
    except (BenchError, OSError) as error:
        print(f"cal_rtl: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
