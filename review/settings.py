"""The converter ramp at tt under the fast and the tight simulator settings, and the transitions that move."""

import re
import sys
import tomllib

from review.common import cell_sections, BUILD, ROOT, python, run_checked, run_commands, table

FOLDER = BUILD / "settings"
CONFIG = ROOT / "signoff" / "appdrop.toml"
BENCH = ROOT / "benches" / "adc_ramp.sp"
FAST_OPTIONS = ".options klu reltol=1e-3\n"
FAST_STEP = " 0 100p\n"


def tight_deck(text):
    """The ramp deck with the fast settings taken out, so the configuration's reltol 1e-4 and sparse solver hold."""
    if FAST_OPTIONS not in text or not re.search(r"(?m)^\.tran .* 0 100p$", text):
        raise ValueError(f"{BENCH}: the fast settings are not where they were")
    text = text.replace(FAST_OPTIONS, "")
    return re.sub(r"(?m)^(\.tran .*) 0 100p$", r"\1", text)


def config(schematic=False):
    """A configuration of the project's cells and settings with the two ramp benches.

    With schematic, the drawn cells are simulated from their schematics (a whole extracted ramp under the
    tight settings takes longer than a working day here).
    """
    project = tomllib.loads(CONFIG.read_text())
    lines = ['include = "signoff/appdrop.limits.toml"', 'name = "settings"'] + cell_sections(project, not schematic)
    for name in ("fast", "tight"):
        lines += ["", "[[bench]]", f'name = "ramp_{name}"', f'deck = "build/review/settings/ramp_{name}.sp"',
                  f'post = "{python()} -m appdrop.measure codes"', "minutes = 150"]
    return "\n".join(lines) + "\n"


def work(schematic=False):
    FOLDER.mkdir(parents=True, exist_ok=True)
    text = BENCH.read_text()
    (FOLDER / "ramp_fast.sp").write_text(text)
    (FOLDER / "ramp_tight.sp").write_text(tight_deck(text))
    (FOLDER / "settings.toml").write_text(config(schematic))

    config_path = str((FOLDER / "settings.toml").relative_to(ROOT))
    commands = [["signoff", "sim", config_path, f"ramp_{name}", "--corner", "tt"] for name in ("fast", "tight")]
    logs = [FOLDER / f"ramp_{name}.log" for name in ("fast", "tight")]
    failed = run_commands(commands, logs)
    if failed:
        raise ValueError(f"failed: {'; '.join(failed)}")

    runs = ROOT / "build" / "signoff"
    records = [next(runs.glob(f"settings.sim.ramp_{name}/**/codes.txt")) for name in ("fast", "tight")]
    done = run_commands([[python(), "-m", "appdrop.measure", "compare", *map(str, records)]],
                        [FOLDER / "compare.log"])
    if done:
        raise ValueError(f"failed: {done[0]}")

    rows = []
    for name, log in zip(("fast", "tight"), logs):
        figures = dict(re.findall(r"(\w+)=([-\d.e+]+)", log.read_text()))
        rows.append((name, figures.get("code_errors", "none"), figures.get("codes_seen", "none"),
                     figures.get("analog_power_mw", "none")))
    shift = (FOLDER / "compare.log").read_text().strip()
    netlist = "schematic slice" if schematic else "extracted slice"
    return f"{netlist}\n" + table(("settings", "code_errors", "codes_seen", "analog_power_mw"), rows) + f"\n{shift}"


def main():
    schematic = "--schematic" in sys.argv[1:]
    return run_checked("settings", lambda: work(schematic))


if __name__ == "__main__":
    raise SystemExit(main())
