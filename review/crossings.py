"""Each block's shortest bench at the crossings of the operating ranges that the lock's corners leave out."""

import re
import sys
import tomllib

from review.common import BUILD, ROOT, cell_sections, run_checked, run_commands, table_lines

FOLDER = BUILD / "crossings"
CONFIG = ROOT / "signoff" / "appdrop.toml"
LIMITS = ROOT / "signoff" / "appdrop.limits.toml"

# name: process, vdd, temp, passives; ss at 1.08 V and 0 C is the lock's ss_cold
CROSSINGS = {
    "ff_hot_low": ("ff", 1.08, 100, "bcs"),
    "ss_cold_bcs": ("ss", 1.08, 0, "bcs"),
    "ff_cold_wcs": ("ff", 1.32, 0, "wcs"),
}

# bench: extra arguments of signoff sim
BENCHES = {
    "bias_start": [],
    "encoder_codes": [],
    "slice_hysteresis": [],
    "trim_steps": [],
    "latch_tau": [],
    "slice_delay": [],
    "feedthrough": [],
    "slice_trim": ["--samples", "0", "--at", "vtap=0.6625,1.0375"],
}


def config():
    """The project's cells, settings and benches at the crossing corners, with no rows."""
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    params = limits["corner"][0]["params"]
    lines = ['kind = "models"', f'kit = "{limits["kit"]}"', 'name = "crossings"', "", "[models]",
             f'no_liberty = "{limits["models"]["no_liberty"]}"'] + cell_sections(project)
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"',
                  "params = {" + ", ".join(f"{key} = {item}" for key, item in params.items()) + "}"]
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            lines += table_lines("[[bench]]", bench)
    return "\n".join(lines) + "\n"


def work(benches, corners):
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "crossings.toml").write_text(config())
    config_path = str((FOLDER / "crossings.toml").relative_to(ROOT))

    runs = [(bench, corner) for bench in benches for corner in corners]
    commands = [["signoff", "sim", config_path, bench, "--corner", corner, *BENCHES[bench],
                 "--out", str((FOLDER / "runs" / f"{bench}.{corner}").relative_to(ROOT))] for bench, corner in runs]
    logs = [FOLDER / f"{bench}.{corner}.log" for bench, corner in runs]
    failed = set(run_commands(commands, logs))

    rows = []
    for (bench, corner), command, log in zip(runs, commands, logs):
        text = log.read_text() if log.is_file() else ""
        figures = "; ".join(line.split(": ", 1)[1] for line in text.splitlines()
                            if line.startswith(f"{bench} {corner}") and ": " in line)
        if " ".join(command) in failed or not figures:
            figures = "FAILED: " + (text.strip().splitlines() or ["no output"])[-1]
        rows.append(f"{bench} {corner}: {re.sub(r'[ ]+', ' ', figures)}")
    return "\n".join(rows)


def main():
    benches = [name for name in sys.argv[1:] if name in BENCHES] or list(BENCHES)
    corners = [name for name in sys.argv[1:] if name in CROSSINGS] or list(CROSSINGS)
    unknown = set(sys.argv[1:]) - set(BENCHES) - set(CROSSINGS)
    if unknown:
        print(f"crossings: no bench {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    return run_checked("crossings", lambda: work(benches, corners))


if __name__ == "__main__":
    raise SystemExit(main())
