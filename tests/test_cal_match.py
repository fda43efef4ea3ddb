import re
from pathlib import Path

import pytest

from appdrop.cal_match import (BISECTIONS, FIXTURE, RAMP_STEP, RESOLUTION, WINDOW_V, conversion_threshold,
                               nearest_edge, printed, shift_parts, shunt_through, summary)
from appdrop.slice_trim import SearchError


class ModelSlice:
    """A comparator whose threshold rises by hysteresis after a high decision, as a bench's run() reports it."""

    def __init__(self, threshold, hysteresis=0.0):
        self.threshold, self.hysteresis, self.calls = threshold, hysteresis, []

    def code_settings(self, code):
        return {"code": code}

    def run(self, count, level, previous, **settings):
        self.calls.append((level, previous))
        first = previous > self.threshold
        second = level > self.threshold - (self.hysteresis if first else 0)
        return [first, second][:count]


@pytest.mark.parametrize("threshold", [-6.1e-3, -0.4e-3, 2.73e-3, 9.9e-3, 15.2e-3])
def test_threshold_within_resolution(threshold):
    bench = ModelSlice(threshold)
    assert abs(conversion_threshold(bench, 8) - threshold) <= RESOLUTION / 2


def test_fixed_number_of_transients():
    for threshold in (-5e-3, 1e-3, 12e-3):
        bench = ModelSlice(threshold)
        conversion_threshold(bench, 8)
        assert len(bench.calls) == BISECTIONS + 2


def test_previous_sample_one_ramp_step_lower():
    bench = ModelSlice(3e-3, hysteresis=1e-3)
    conversion_threshold(bench, 8)
    assert all(abs(level - previous - RAMP_STEP) < 1e-12 for level, previous in bench.calls)
    # near the threshold the previous decision is low, so the hysteresis never acts
    assert abs(conversion_threshold(ModelSlice(3e-3, hysteresis=1e-3), 8) - 3e-3) <= RESOLUTION / 2


def test_ramp_step_of_adc_run():
    assert RAMP_STEP == pytest.approx(3.223e-3, abs=1e-6)


@pytest.mark.parametrize("threshold", [WINDOW_V[0] - 1e-3, WINDOW_V[1] + 1e-3])
def test_threshold_outside_window_fails(threshold):
    with pytest.raises(SearchError):
        conversion_threshold(ModelSlice(threshold), 8)


def test_nearest_edge():
    edges = [(1e-3, -2.0e-3, 2.2e-3), (4e-3, -2.5e-3, 2.1e-3), (3.1e-3, -2.4e-3, 2.3e-3)]
    assert nearest_edge(edges, 3.0e-3) == (-2.4e-3, 2.3e-3)


def test_shift_parts_add_up():
    parts = shift_parts(alone=2.7e-3, loaded=7.9e-3, alone_stiff=2.4e-3, loaded_stiff=3.0e-3)
    assert parts["shift"] == pytest.approx(5.2e-3)
    assert parts["bus_part"] == pytest.approx(4.9e-3 - 0.3e-3)
    assert parts["bus_part"] + parts["ladder_part"] == pytest.approx(parts["shift"])


def test_summary_at_the_converter_code():
    results = {
        "alone": {"tap_dc": 2.2e-3, "code": 8, "threshold_8": 2.7e-3, "stiff_8": 2.4e-3,
                  "threshold_7": 5.5e-3, "stiff_7": 5.1e-3},
        "loaded": {"tap_dc": 2.2e-3, "code": 7, "threshold_7": 8.0e-3, "bus_7": -3.0e-3, "stiff_7": 5.6e-3},
    }
    lines = dict(line.split(" = ") for line in summary(results))
    assert float(lines["alone_residual_mv"]) == pytest.approx(0.5)
    assert float(lines["loaded_residual_mv"]) == pytest.approx(5.8)
    assert float(lines["loaded_residual_on_bus_mv"]) == pytest.approx(2.8)
    assert float(lines["shift_mv"]) == pytest.approx(2.5)
    assert float(lines["bus_part_mv"]) == pytest.approx(2.0)


def test_printed_levels_in_millivolts():
    lines = printed("loaded", {"code": 7, "threshold_7": 8.01e-3, "transients": 44, "cpu": 1733.4})
    assert lines == ["loaded_code = 7", "loaded_threshold_7_mv = 8.0100", "loaded_transients = 44",
                     "loaded_cpu_s = 1733"]


def test_fixture_holds_what_the_searches_alter():
    deck = FIXTURE.read_text()
    for source in ("vinsrc insrc 0 dc", "vcal cal 0", "vtrim0 trim0 0", "vtrim3 trim3 0", "rin insrc vin 200"):
        assert re.search(rf"(?m)^{source}", deck), source
    assert len(re.findall(r"(?m)^vinsrc .* pwl 0 \S+ 1.5n \S+ 1.6n \S+$", deck)) == 1
    slices = re.findall(r"(?m)^xslice(\d+) vin tap(\d+) clk vbias cal trim0 trim1 trim2 trim3 t(\d+) ", deck)
    assert [tuple(map(int, row)) for row in slices] == [(k, k, k) for k in range(1, 32)]


def test_shunt_moves_only_the_calibration_shunt():
    text = (Path(__file__).parent / "cases" / "slice_shunt.spice").read_text()
    edited = shunt_through(text, 6200).splitlines()
    assert "X2 inp calb tapcal inp sg13_lv_pmos w=3u l=0.13u" in edited
    assert "X3 tapcal calb inp inp sg13_lv_pmos w=3u l=0.13u" in edited
    # the series gate, the replica, the cal inverter and other subcircuits stay as they were
    for name in ("X1", "X4", "X5", "X9"):
        assert [line for line in edited if line.startswith(name + " ")] == \
            [line for line in text.splitlines() if line.startswith(name + " ")]
    assert edited.index("rshunt_cal tap tapcal 6200") == edited.index(".ends slice") - 1


def test_shunt_without_a_shunt_fails():
    with pytest.raises(SearchError):
        shunt_through(".subckt slice vin tap\nX1 inp calt vin inp sg13_lv_pmos\n.ends slice\n", 6200)
    with pytest.raises(SearchError):
        shunt_through(".subckt ladder a b\n.ends ladder\n", 6200)
