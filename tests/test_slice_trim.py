import re
import subprocess
import sys
from pathlib import Path

import pytest

import numpy as np

from appdrop.slice_trim import (BISECTIONS, BITS, MID_CODE, PERIOD, RESOLUTION, SPAN_V, VOTES, SearchError, bisect_near,
                                bisect_threshold, decision_times, majority, other_slices, tap_index, trim_search,
                                worst_threshold)



def comparator(threshold):
    return lambda level: level > threshold


@pytest.mark.parametrize("threshold", [3.1e-3, -3.1e-3, 17.3e-3, -0.2e-3])
def test_bisection_finds_threshold(threshold):
    found = bisect_threshold(comparator(threshold), -SPAN_V, SPAN_V)
    assert abs(found - threshold) <= RESOLUTION / 2


def test_bisection_keeps_sign():
    assert bisect_threshold(comparator(5e-3), -SPAN_V, SPAN_V) > 4.5e-3
    assert bisect_threshold(comparator(-5e-3), -SPAN_V, SPAN_V) < -4.5e-3


@pytest.mark.parametrize("threshold", [SPAN_V * 1.5, -SPAN_V * 1.5])
def test_bisection_outside_span_fails(threshold):
    with pytest.raises(SearchError):
        bisect_threshold(comparator(threshold), -SPAN_V, SPAN_V)


def test_bisection_stuck_output_fails():
    with pytest.raises(SearchError):
        bisect_threshold(lambda level: True, -SPAN_V, SPAN_V)
    with pytest.raises(SearchError):
        bisect_threshold(lambda level: False, -SPAN_V, SPAN_V)


def slice_model(offset, step, votes=VOTES):
    """Decisions against the tap at a code in calibration, with the half step lowering the threshold."""
    return lambda code: [offset + (code - 8) * step - step / 2 < 0] * votes


@pytest.mark.parametrize("offset, step, expected", [
    (0.0, 3e-3, 8), (-2.2e-3, 3e-3, 9), (2.0e-3, 3e-3, 7), (-10e-3, 3e-3, 11), (6.8e-3, 3e-3, 6),
    (-40e-3, 3e-3, 15), (40e-3, 3e-3, 0),
])
def test_search_known_codes(offset, step, expected):
    assert trim_search(slice_model(offset, step)) == expected


@pytest.mark.parametrize("offset", [-20e-3, -7.3e-3, -1.1e-3, 0.4e-3, 4.9e-3, 14e-3])
def test_search_residual_within_half_step(offset):
    step = 3e-3
    code = trim_search(slice_model(offset, step))
    assert -step / 2 <= offset + (code - 8) * step < step / 2


def test_search_order_of_trials():
    tried = []
    trim_search(lambda code: tried.append(code) or [code < 5] * 3)
    assert tried == [8, 4, 6, 5]


def test_bench_without_environment_fails():
    done = subprocess.run([sys.executable, "-m", "appdrop.slice_trim"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert "signoff environment" in done.stderr
    assert "offset_mv" not in done.stdout


@pytest.mark.parametrize("decisions, expected", [
    ([True] * 6 + [False] * 5, True), ([True] * 5 + [False] * 6, False),
    ([False] * 5 + [True] * 6, True), ([True], True), ([False, True, False], False),
])
def test_majority(decisions, expected):
    assert majority(decisions) is expected


def test_majority_needs_odd_count():
    with pytest.raises(SearchError):
        majority([True, False])
    with pytest.raises(SearchError):
        majority([])


def test_search_follows_the_majority_not_the_first_decision():
    noisy = {8: [False] + [True] * 6 + [False] * 4, 12: [True] + [False] * 10,
             10: [True] * 11, 11: [False] * 6 + [True] * 5}
    assert trim_search(lambda code: noisy[code]) == 10


def test_worst_threshold_keeps_sign_in_either_order():
    assert worst_threshold(1.2e-3, -2.5e-3) == -2.5e-3
    assert worst_threshold(-2.5e-3, 1.2e-3) == -2.5e-3
    assert worst_threshold(2.5e-3, -1.2e-3) == 2.5e-3
    assert worst_threshold(-1.2e-3, 2.5e-3) == 2.5e-3


@pytest.mark.parametrize("vtap, index", [(0.6625, 1), (1.0375, 31), (0.85, 16)])
def test_tap_index(vtap, index):
    assert tap_index(vtap) == index


@pytest.mark.parametrize("vtap", [0.65, 1.05, 0.668, 0.6])
def test_level_off_the_ladder_fails(vtap):
    with pytest.raises(SearchError):
        tap_index(vtap)


def test_decisions_read_before_each_next_edge():
    instants = decision_times(3)
    assert np.allclose(np.diff(instants), PERIOD)
    assert 2.9e-9 < instants[0] < 3e-9


@pytest.mark.parametrize("threshold", [-1.3e-3, 0.0, 0.4e-3, 1.4e-3])
def test_window_bisection_finds_threshold(threshold):
    found = bisect_near(comparator(threshold), 0.0, 1.5e-3)
    assert abs(found - threshold) <= RESOLUTION / 2


@pytest.mark.parametrize("threshold", [-2e-3, 1.6e-3, 30e-3])
def test_window_bisection_reports_a_miss(threshold):
    assert bisect_near(comparator(threshold), 0.0, 1.5e-3) is None


def stand_ins(index):
    """(group, tap, gain) of each stand-in slice in the deck lines for the slice at tap index."""
    text = other_slices(index)
    slices = re.findall(r"(?m)^x(below|above) \1_in tap(\d+) clk vbias cal mid0 mid1 mid2 mid3 t_\1 vdd vss slice$", text)
    gains = dict(re.findall(r"(?m)^f(below|above) vin vss vsense_\1 (-?\d+)$", text))
    return [(group, int(tap), int(gains[group])) for group, tap in slices]


def test_stand_ins_carry_the_other_thirty_slices():
    assert stand_ins(1) == [("above", 16, 29)]
    assert stand_ins(16) == [("below", 8, 14), ("above", 24, 14)]
    assert stand_ins(31) == [("below", 15, 29)]
    for index in range(1, 32):
        # each stand-in draws its own current once and its source the rest
        assert sum(gain + 1 for _, _, gain in stand_ins(index)) == 30
        for group, tap, _ in stand_ins(index):
            assert (tap < index) if group == "below" else (tap > index)


def test_stand_ins_sit_at_mid_code():
    levels = dict(re.findall(r"(?m)^vmid(\d) mid\1 0 \{(\d)\*vdd\}$", other_slices(5)))
    assert sum(int(levels[str(bit)]) << bit for bit in range(BITS)) == MID_CODE
