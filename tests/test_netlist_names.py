import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "numparam_collision.sp"

# params that signoff's header defines for every corner of the lock
HEADER_PARAMS = {"vdd", "vrefl", "vrefh", "fclk", "vtap"}
LONG_LINE = 100


def supply_current(deck, folder):
    path = folder / "case.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    found = re.search(r"-i\(vsup\)\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    return float(found[1])


def rename_supply(deck):
    deck = re.sub(r"(?m)^vsup vdd ", "vsup supply ", deck)
    return re.sub(r"(?m)^(\+ .*n99) vdd$", r"\1 supply", deck)


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def test_colliding_node_is_lost(ngspice, tmp_path):
    assert abs(supply_current(CASE.read_text(), tmp_path)) < 1e-9


def test_renamed_node_carries_the_load(ngspice, tmp_path):
    deck = rename_supply(CASE.read_text())
    assert "n99 supply" in deck
    assert supply_current(deck, tmp_path) == pytest.approx(1.2e-3, rel=1e-3)


def instance_lines(text):
    """(first line number, node and value words) of each x instance, continuation lines joined."""
    joined, start = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1][1].extend(line[1:].split())
        elif line[:1].lower() == "x":
            joined.append((number, line.split()[1:]))
    return joined


def colliding_nodes(text):
    found = []
    for number, words in instance_lines(text):
        nodes = [word for word in words if "=" not in word][:-1]
        if len(nodes) > LONG_LINE:
            found += [(number, node) for node in nodes if node.lower() in HEADER_PARAMS]
    return found


def test_scan_finds_the_case():
    assert colliding_nodes(CASE.read_text()) == [(6, "vdd")]


def test_scan_passes_short_lines():
    assert colliding_nodes("x1 vdd vss inv\nx2 a b\n+ vdd c wide\n") == []


@pytest.mark.parametrize("deck", sorted([*(ROOT / "benches").glob("*.sp"), *(ROOT / "benches").glob("*.inc"),
                                          *(ROOT / "cells").glob("*.spice")]), ids=lambda path: path.name)
def test_netlists_name_no_header_param_on_long_lines(deck):
    assert colliding_nodes(deck.read_text()) == []
