import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "late_decision.sp"
STAND_INS = ROOT / "tests" / "cases" / "late_decision_stand_ins.spice"
TAPS = (4, 8, 16, 20, 24)

# Stand-in timing: the clock source crosses vdd/2 25 ps into its edge, the slice's clock 150 ps and
# 10 ps of low-pass later, the bank's 250 ps after the slice's. The comparator's and the flip-flops'
# outputs cross vdd/2 7 ps after their line delays. The stand-ins switch on time steps of up to
# 50 ps, which leaves their timing within about 15 ps.
SLICE_CLOCK_PS = 185
BANK_LAG_PS = 250
OUTPUT_PS = 7


def run(folder, halvings=14, replace=(), tap=8, **params):
    """The bench's figures for one tap on the stand-in cells, with stand-in params overridden."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = DECK.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.startswith(".include") and line.strip() != ".end")
    assert body.count("let halvings = 14\n") == 1
    body = body.replace("let halvings = 14\n", f"let halvings = {halvings}\n")
    for old, new in replace:
        assert body.count(old) == 1, old
        body = body.replace(old, new)
    overrides = "".join(f".param {name}={value}\n" for name, value in (params | {"tap": tap}).items())
    deck = ("late decision on stand-ins\n.param vdd=1.2 vrefl=0.65 vrefh=1.05\n" + STAND_INS.read_text()
            + (ROOT / "cells" / "bank.spice").read_text() + body + "\n" + overrides + ".end\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert done.returncode == 0 and "wrong_codes" in figures, done.stdout[-3000:] + done.stderr
    return figures


@pytest.mark.parametrize("threshold, tap", [(1.234, 4), (-2.5, 24)])
def test_known_answers(tmp_path, threshold, tap):
    found = run(tmp_path, standin_threshold=f"{threshold}m", tap=tap)
    assert found[f"threshold_after_low_mv_tap{tap}"] == pytest.approx(threshold, abs=1e-3)
    assert found[f"threshold_after_high_mv_tap{tap}"] == pytest.approx(threshold, abs=1e-3)
    assert not any(f"_tap{other}" in name for name in found for other in TAPS if other != tap)
    assert found["wrong_codes"] == 0 and found["unjudged"] == 0 and found["bank_misses"] == 0
    assert found["search_trials"] == 28 and found["whole_trials"] == 2
    assert found["slice_clock_delay_ps"] == pytest.approx(SLICE_CLOCK_PS, abs=5)
    assert found["bank_lag_min_ps"] == pytest.approx(BANK_LAG_PS, abs=5)
    assert found["bank_lag_max_ps"] == pytest.approx(BANK_LAG_PS, abs=5)
    assert found["bank_lag_search_ps"] == pytest.approx(BANK_LAG_PS, abs=5)
    assert found["clock_pin_ff"] == pytest.approx(20, rel=0.01)
    assert found["flop_clock_pin_ff"] == pytest.approx(3, rel=0.01)
    assert found["t_latest_ps"] == pytest.approx(800 + OUTPUT_PS, abs=20)
    assert found["t_latest_whole_ps"] == pytest.approx(800 + OUTPUT_PS, abs=20)
    assert found["t_earliest_ps"] == pytest.approx(800 + OUTPUT_PS, abs=20)
    assert found["bank_clk_to_q_ps"] == pytest.approx(300 + OUTPUT_PS, abs=20)


@pytest.mark.parametrize("slow, fast", [("1.1n", "500p"), ("500p", "1.1n")])
def test_latest_and_earliest_decision_in_either_order(tmp_path, slow, fast):
    # The search's offsets after a low decision run 0, 2, 1 and 1.5 mV, so both delays come up.
    delay = f"{{lowcoarse + lowfine > 1.7m ? {slow} : {fast}}}"
    found = run(tmp_path, halvings=4, standin_decision_delay=delay)
    assert found["t_latest_ps"] == pytest.approx(1100 + OUTPUT_PS, abs=20)
    assert found["t_earliest_ps"] == pytest.approx(500 + OUTPUT_PS, abs=20)
    assert found["wrong_codes"] == 0


@pytest.mark.parametrize("tap, clk_to_q", [(4, 600), (24, 300)])
def test_bank_clock_to_output_of_the_run_tap(tmp_path, tap, clk_to_q):
    found = run(tmp_path, halvings=3, tap=tap, standin_clk_to_q="{tap == 4 ? 600p : 300p}")
    assert found["bank_clk_to_q_ps"] == pytest.approx(clk_to_q + OUTPUT_PS, abs=20)
    assert found["bank_clk_to_q_min_ps"] == pytest.approx(clk_to_q + OUTPUT_PS, abs=20)


@pytest.mark.parametrize("shift", [2, -2])
def test_code_two_away_is_wrong_at_every_read(tmp_path, shift):
    assert run(tmp_path, halvings=2, standin_code_shift=shift)["wrong_codes"] == 4


def test_code_one_up_is_wrong_where_it_leaves_previous_and_new(tmp_path):
    # Codes read k, k + 1, k + 1, k for the kick low, the trial that went high, the kick high and the
    # trial that went low: the first is not the kick's and the next two are outside k - 1 and k.
    assert run(tmp_path, halvings=2, standin_code_shift=1)["wrong_codes"] == 3


def test_undecided_bit_is_wrong(tmp_path):
    found = run(tmp_path, halvings=2, standin_stuck=1)
    assert found["wrong_codes"] == 4


def test_run_that_stops_short_counts_in_full(tmp_path):
    found = run(tmp_path, halvings=2, replace=[("tran 10p $stop 0 50p", "tran 10p 7n 0 50p")])
    runs = 3
    # Runs that stop short move no end of the search's first bracket, which counts as one more failed run.
    assert found["wrong_codes"] == 4 * (runs + 1)
    assert found["unjudged"] == 2 * (runs + 1)


def test_kick_that_sets_nothing_counts_in_full(tmp_path):
    # 80 mV is out of the kick's reach from any offset of the search, so no kick high decides high.
    found = run(tmp_path, halvings=2, standin_threshold="80m")
    runs = 3
    # The threshold also lies beyond the search's first bracket, which counts as one more failed run.
    assert found["wrong_codes"] == 4 * (runs + 1)
    assert found["unjudged"] == 2 * (runs + 1)


def test_clock_pin_without_charge_fails(tmp_path):
    found = run(tmp_path, halvings=2, standin_pin="0")
    assert found["wrong_codes"] >= 1 and found["unjudged"] >= 1


def test_threshold_beyond_the_first_bracket_fails(tmp_path):
    # 6 mV lies outside the search's 4 mV bracket but within the kicks' reach, so every run is judged
    # and only the bracket check fails the tap.
    found = run(tmp_path, halvings=3, standin_threshold="6m")
    assert found["wrong_codes"] == 4
    assert found["unjudged"] == 2
