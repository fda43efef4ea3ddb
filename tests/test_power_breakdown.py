import numpy as np
import pytest

from appdrop import power_breakdown as pb
from appdrop.measure import MeasureError
from appdrop.power_breakdown import NetlistError

PERIOD = 2e-9
VDD = 1.2

SMALL_TOP = """* two blocks and a wire
.subckt appdrop a b vdd vss
xbias vbias vdd vss bias
xslice1 a vbias y1 vdd vss slice
xslice2 b vbias y2
+ vdd vss slice
cwire a vss 10f
.ends appdrop
"""


def elements_by_name(text):
    return {name: (nodes, rest) for name, nodes, rest in pb.read_subckt(text)[1]}


def test_every_instance_of_the_top_is_in_exactly_one_group():
    text = pb.TOP.read_text()
    instances = [name for name, _, _ in pb.read_subckt(text)[1] if name.startswith("x")]
    _, members = pb.split_top(text)
    assert sorted(members) == sorted(instances)
    assert len(instances) == 37
    for name in instances:
        assert [group for group, pattern in pb.GROUPS.items() if pb.re.fullmatch(pattern, name)] == [members[name]]
    assert sum(group == "slices" for group in members.values()) == 31
    assert {members[name] for name in ("xladder", "xbias", "xclock", "xcal", "xbank", "xencoder")} == \
        {"ladder", "bias", "clock", "cal", "bank", "encoder"}


def test_copy_of_the_top_differs_only_in_its_supply_nodes():
    text = pb.TOP.read_text()
    split, members = pb.split_top(text)
    ports, _ = pb.read_subckt(text)
    split_ports, _ = pb.read_subckt(split)
    assert split_ports == ports
    original, copy = elements_by_name(text), elements_by_name(split)

    sources = {name: copy.pop(name) for name in list(copy) if name.startswith("vgroup_")}
    assert set(copy) == set(original)
    for name, (nodes, rest) in original.items():
        copied_nodes, copied_rest = copy[name]
        assert copied_rest == rest
        expected = [f"vdd_{members[name]}" if node == "vdd" else node for node in nodes]
        assert copied_nodes == expected, name
        assert "vdd" not in copied_nodes

    supplied = {members[name] for name, (nodes, _) in original.items() if "vdd" in nodes}
    assert supplied == {"slices", "bias", "clock", "cal", "bank", "encoder"}
    assert sources == {f"vgroup_{group}": (["vdd", f"vdd_{group}"], ["0"]) for group in supplied}


def test_small_top_split_and_wrapped_lines():
    split, members = pb.split_top(SMALL_TOP, {"bias": r"xbias", "slices": r"xslice\d+"})
    assert members == {"xbias": "bias", "xslice1": "slices", "xslice2": "slices"}
    copy = elements_by_name(split)
    assert copy["xslice2"] == (["b", "vbias", "y2", "vdd_slices", "vss"], ["slice"])
    assert copy["cwire"] == (["a", "vss"], ["10f"])
    assert copy["vgroup_bias"] == (["vdd", "vdd_bias"], ["0"])
    assert pb.supplied_groups(members, SMALL_TOP) == ["slices", "bias"]


@pytest.mark.parametrize("text, groups, says", [
    (SMALL_TOP.replace("cwire", "xspare a vdd vss inv\ncwire"), None, "xspare matches 0"),
    (SMALL_TOP, {"bias": r"xbias", "slices": r"xslice\d+", "first": r"xslice1"}, "xslice1 matches 2"),
    (SMALL_TOP.replace("cwire a vss", "cwire a vdd"), None, "cwire on vdd"),
    (SMALL_TOP.replace(".ends appdrop", ""), None, "no .ends"),
    (SMALL_TOP.replace("appdrop a b", "other a b"), None, "0 definitions"),
    (SMALL_TOP.replace(" vdd vss\n", " vss\n", 1), None, "no vdd port"),
    (SMALL_TOP + SMALL_TOP, None, "2 definitions"),
])
def test_split_refuses_what_it_cannot_place(text, groups, says):
    with pytest.raises(NetlistError, match=says):
        pb.split_top(text, groups or {"bias": r"xbias", "slices": r"xslice\d+"})


def test_average_by_trapezoid_with_interpolated_ends():
    time = np.linspace(0, 10, 11)
    assert pb.average(time, 3 * time, 2, 6) == pytest.approx(12)
    assert pb.average(time, 3 * time, 2.5, 3.5) == pytest.approx(9)
    with pytest.raises(MeasureError):
        pb.average(time, time, 5, 11)
    with pytest.raises(MeasureError):
        pb.average(time, time, 6, 5)


def record(slices_ma=5.0, clock_ma=8.0, ladder_ma=2.8, unassigned_ma=0.0, cycles=10):
    """Columns of a run: slices draw a steady current, the clock a pulse over the first quarter of each cycle."""
    time = np.linspace(0, cycles * PERIOD, 400 * cycles + 1)
    phase = (time / PERIOD) % 1
    clk = np.clip(np.sin(2 * np.pi * (time / PERIOD - 0.5)) * 20 + 0.5, 0, 1) * VDD
    slices = np.full_like(time, slices_ma * 1e-3)
    clock = np.where(phase < 0.25, clock_ma * 1e-3, 0.0)
    high, low = np.full_like(time, 1.05), np.full_like(time, 0.65)
    ladder = np.full_like(time, ladder_ma * 1e-3)
    power = 1e3 * (VDD * (slices + clock + unassigned_ma * 1e-3) + (high - low) * ladder)
    return {"time": time, "v(clk)": clk, "v(supply)": np.full_like(time, VDD), "v(power)": power,
            "v(highsrc)": high, "i(vhigh)": -ladder, "v(lowsrc)": low, "i(vlow)": ladder,
            pb.branch("slices"): slices, pb.branch("clock"): clock}


def test_breakdown_of_a_known_record():
    figures = pb.breakdown(record(), ["slices", "clock"], 1, 6)
    assert figures["slices"] == pytest.approx(6.0, rel=1e-3)
    assert figures["clock"] == pytest.approx(2.4, rel=1e-3)
    assert figures["ladder"] == pytest.approx(1.12, rel=1e-3)
    assert figures["total"] == pytest.approx(9.52, rel=1e-3)
    assert abs(figures["unassigned"]) < 1e-3
    pb.check_sum(figures)


def test_ladder_sources_swapped_give_no_positive_ladder():
    columns = record()
    columns["i(vhigh)"], columns["i(vlow)"] = columns["i(vlow)"], columns["i(vhigh)"]
    assert pb.breakdown(columns, ["slices", "clock"], 1, 6)["ladder"] == pytest.approx(-1.12, rel=1e-3)


def test_groups_that_miss_part_of_the_total_fail():
    figures = pb.breakdown(record(unassigned_ma=0.05), ["slices", "clock"], 1, 6)
    assert figures["unassigned"] == pytest.approx(0.06, rel=1e-3)
    with pytest.raises(MeasureError, match="unassigned"):
        pb.check_sum(figures)
    figures = pb.breakdown(record(), ["slices"], 1, 6)
    with pytest.raises(MeasureError, match="unassigned"):
        pb.check_sum(figures)


def test_window_counts_whole_cycles_and_needs_the_edges():
    columns = record(cycles=10)
    start, stop = pb.window(columns["time"], columns["v(clk)"], VDD, 1, 6)
    assert stop - start == pytest.approx(6 * PERIOD, rel=1e-3)
    assert start == pytest.approx(1.5 * PERIOD, abs=0.01 * PERIOD)
    with pytest.raises(MeasureError, match="rising clock edges"):
        pb.window(columns["time"], columns["v(clk)"], VDD, 4, 8)


def test_record_with_a_missing_or_garbled_column_fails(tmp_path):
    names = pb.vectors(["slices", "clock"])
    path = tmp_path / pb.RECORD
    header = " time " + " ".join(names[:-1]) + "\n"
    path.write_text(header + " 0" * len(names) + "\n 1" + " 1" * (len(names) - 1) + "\n")
    with pytest.raises(MeasureError, match="no column"):
        pb.read_table(path, names)
    path.write_text(" time " + " ".join(names) + "\n" + " 0" * (len(names) + 1) + "\n 1" + " x" * len(names) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        pb.read_table(path, names)


def test_total_that_is_not_positive_fails():
    with pytest.raises(MeasureError, match="not positive"):
        pb.check_sum({"total": 0.0, "unassigned": 0.0})
