import re
import shutil
import subprocess

import pytest

from appdrop import cal_power as cp
from appdrop.cal_power import PowerError

PERIOD = 2e-9
CORNER = "tt"


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    cells, outputs = cp.read_netlist(cp.synthesize(folder))
    return folder, cells, outputs


@pytest.fixture(scope="module")
def after_search(mapped):
    folder, cells, outputs = mapped
    nets = sorted({net for _, _, pins in cells for net in pins.values()} | {"cal", "done"})
    levels, changed = cp.gate_level_run(folder, nets, PERIOD)
    return nets, levels, changed


# stimulus
def test_one_t_changes_after_every_edge():
    for cycle in range(200):
        changed = [k for k in range(1, cp.SLICES + 1) if (cp.level_at(cycle) >= k) != (cp.level_at(cycle + 1) >= k)]
        assert len(changed) == 1


def test_t_changes_after_its_edge():
    changes = cp.t_changes(5, 0, 70, PERIOD)
    assert changes
    for time, _ in changes:
        edge = round(time / PERIOD - 0.5 - cp.T_DELAY / PERIOD)
        assert time == pytest.approx((edge + 0.5) * PERIOD + cp.T_DELAY)
    assert [high for _, high in changes][:2] == [True, False]


def test_runs_start_after_a_falling_edge_past_done():
    start = cp.start_time(PERIOD) / PERIOD
    assert start - int(start) == pytest.approx(0.25)
    assert start > cp.RESET_CYCLES + cp.DONE_EDGE


# clock tree
def flops_on(net, count):
    return [(f"flop{index}", cp.FLOP, {"CLK": net, "D": "net9", "Q": f"net{100 + index}", "RESET_B": "net8"})
            for index in range(count)]


def test_clock_port_gets_the_root_buffer_and_leaves_of_at_most_eight():
    cells, carries = cp.clock_tree(flops_on("clk", 20), {cp.FLOP: {"Q"}})
    buffers = cells[20:]
    assert len(buffers) == 4
    assert [pins for _, _, pins in buffers if pins["A"] == "clk"] == [{"A": "clk", "X": "clk_root"}]
    leaves = [pins["X"] for _, kind, pins in buffers if kind == cp.LEAF_BUFFER]
    assert len(leaves) == 3
    sinks = [pins["CLK"] for _, _, pins in cells[:20]]
    assert set(sinks) == set(leaves)
    assert max(sinks.count(leaf) for leaf in leaves) <= cp.CLUSTER
    assert set(carries.values()) == {"clk"} and set(carries) == {"clk_root", *leaves}


def test_small_clock_net_is_left_alone():
    cells, carries = cp.clock_tree(flops_on("net7", 3), {cp.FLOP: {"Q"}})
    assert carries == {}
    assert [pins["CLK"] for _, _, pins in cells] == ["net7"] * 3


# the mapped controller
def test_mapped_controller_holds_its_registers_and_the_clock_gate(mapped):
    _, cells, outputs = mapped
    kinds = [kind for _, kind, _ in cells]
    assert kinds.count(cp.FLOP) == 267
    assert kinds.count("sg13g2_lgcp_1") == 1
    assert outputs[cp.FLOP] == {"Q"} and outputs["sg13g2_lgcp_1"] == {"GCLK"}
    nets = {net for _, _, pins in cells for net in pins.values()}
    assert {"clk", "rst_n", "t1", "t31", "trim0", "trim123", "done"} <= nets


def test_gate_level_run_ends_with_done_and_the_trims_held(after_search):
    nets, levels, changed = after_search
    assert set(levels) == set(nets)
    assert levels["done"] == 1 and levels["cal"] == 0
    assert "clk" in changed
    assert not {net for net in changed if net.startswith("trim")}


def test_after_the_search_only_the_clock_root_and_t_move(mapped, after_search):
    _, cells, outputs = mapped
    _, levels, changed = after_search
    cells, carries = cp.clock_tree([(label, kind, dict(pins)) for label, kind, pins in cells], dict(outputs))
    moving = {net for net in changed} | {net for net, carried in carries.items() if carried in changed}
    moving_cells, still_cells = cp.split(cells, moving)
    assert len(moving_cells) < 40
    assert sum(kind == cp.FLOP for _, kind, _ in moving_cells) == 2
    assert len(moving_cells) + len(still_cells) == len(cells)
    assert not [label for label, kind, _ in moving_cells if kind == cp.LEAF_BUFFER]


def test_held_inputs_read_sources_and_held_outputs_drive_their_own_nodes():
    cells = [("cell0", "sg13g2_inv_1", {"A": "net1", "Y": "net2"}), ("cell1", "sg13g2_inv_1", {"A": "net2", "Y": "net3"})]
    outputs = {"sg13g2_inv_1": {"Y"}}
    order = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    lines = cp.cell_lines(cells, outputs, order, changed={"net2"})
    assert lines == ["xcell0 net2 held_net1 supply 0 sg13g2_inv_1", "xcell1 out_cell1_Y net2 supply 0 sg13g2_inv_1"]
    assert cp.held_sources(cells, outputs, {"net2"}, {"net1": 1, "net2": 0, "net3": 1}, 1.2) == \
        ["vheld_net1 held_net1 0 1.2"]


def test_unknown_cell_fails():
    with pytest.raises(PowerError, match="no subcircuit"):
        cp.cell_lines([("cell0", "sg13g2_nokit_1", {"A": "net1"})], {"sg13g2_nokit_1": set()}, {}, set())


def test_moving_deck_keeps_vdd_off_its_lines(mapped, after_search):
    _, cells, outputs = mapped
    _, levels, changed = after_search
    cells, carries = cp.clock_tree([(label, kind, dict(pins)) for label, kind, pins in cells], dict(outputs))
    changed = set(changed) | {net for net, carried in carries.items() if carried in changed}
    for net, carried in carries.items():
        levels[net] = levels[carried]
    moving, _ = cp.split(cells, changed)
    deck = cp.moving_deck(moving, outputs, cp.cell_ports((cp.pdk_root() / cp.SPICE).read_text()), changed, levels,
                          carries, cp.pdk_root() / cp.SPICE, CORNER, PERIOD)
    assert not re.search(r"(?m)^x.* vdd ", deck)
    assert re.search(r"(?m)^\.meas tran moving_mw avg .* from=2e-09 to=1e-08$", deck)
    assert re.search(r"(?m)^vclock clksrc 0 pulse 0 1.2 5e-10 ", deck)


# measures and the converter log
def test_measures_are_read_with_their_windows():
    log = "supply_mw           =  6.066254e+00 from=  2.000000e-09 to=  1.000000e-08\nstill_mw = -3.3e-04\n"
    assert dict(re.findall(cp.MEASURE, log)) == {"supply_mw": "6.066254e+00", "still_mw": "-3.3e-04"}


def test_analog_power_is_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code_errors = 0\nanalog_power_mw     =  1.13900e+01 from=  8.00000e-09 to=  2.64000e-07\n")
    assert cp.analog_power(log) == pytest.approx(11.39)


@pytest.mark.parametrize("text", ["power_mw = 11.0\n", "analog_power_mw = 11\nanalog_power_mw = 12\n"])
def test_analog_power_missing_or_twice_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(PowerError, match="analog_power_mw"):
        cp.analog_power(log)


def test_converter_option_needs_the_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cp.main(["--converter"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# a deliberate test bug in tests/cases: with the gate always open, the registers move after the search
def test_open_clock_gate_keeps_every_register_moving(tmp_path):
    shutil.copytree(cp.ROOT / "rtl", tmp_path / "rtl")
    patch = cp.ROOT / "tests" / "cases" / "cal_ctrl_clock_not_gated.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    cells, outputs = cp.read_netlist(cp.synthesize(tmp_path / "run", tmp_path / "rtl" / "cal_ctrl.sv"))
    nets = sorted({net for _, _, pins in cells for net in pins.values()} | {"cal", "done"})
    levels, changed = cp.gate_level_run(tmp_path / "run", nets, PERIOD)
    assert levels["done"] == 1
    cells, carries = cp.clock_tree(cells, outputs)
    changed |= {net for net, carried in carries.items() if carried in changed}
    moving, _ = cp.split(cells, changed)
    assert sum(kind == cp.FLOP for _, kind, _ in moving) == 267
