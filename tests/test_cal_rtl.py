import json
import shutil
import subprocess
from pathlib import Path

import pytest

from appdrop import cal_flow
from appdrop.cal_rtl import ROOT, BenchError, parse_figures, run_bench

FAULT = ROOT / "tests" / "faults" / "search_keep_inverted.patch"


def copy_of_project(folder):
    for part in ("rtl", "benches/cal_rtl"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


# bench
def test_bench_passes(tmp_path):
    _, figures = run_bench(tmp_path / "run")
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["done_cycles"] == 61
    assert figures["codes_seen"] == 16


def test_inverted_keep_rule_fails_the_bench(tmp_path):
    copy = copy_of_project(tmp_path / "copy")
    for extra in (["--dry-run"], []):
        applied = subprocess.run(["patch", "-p1", *extra, "-i", str(FAULT)], cwd=copy,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "rtl/cal_ctrl.sv").read_text() != (ROOT / "rtl/cal_ctrl.sv").read_text()

    output, figures = run_bench(tmp_path / "run", root=copy)
    assert figures["failures"] > 0
    assert "froze code" in output


# Deliberate test bugs in tests/cases, each with a line that the bench must print and the figures that
# must not be zero
CONTROLLER_BUGS = [
    ("cal_ctrl_counts_one_cycle_early", "froze code", ["failures"]),
    ("cal_ctrl_window_one_cycle_early", "froze code X", ["failures", "unknown_outputs"]),
    ("cal_ctrl_code_not_reset", "is not 1000 during reset", ["unknown_outputs"]),
    ("cal_ctrl_trims_on_falling_edge", "trims change 1.00 ns after rising edge 19", ["failures"]),
]


@pytest.mark.parametrize("bug, message, raised", CONTROLLER_BUGS)
def test_controller_bug_fails_the_bench(tmp_path, bug, message, raised):
    copy = copy_of_project(tmp_path / "copy")
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / f"{bug}.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    output, figures = run_bench(tmp_path / "run", root=copy)
    for name in raised:
        assert figures[name] > 0, name
    assert message in output


def test_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, figures = run_bench("run")
    assert figures["failures"] == 0
    assert (tmp_path / "run" / "cal_rtl.log").exists()


# comparator model
# Rising edges at 1, 3, 5 ns and so on. All 31 slices decide high from the edge at 5 ns, so t must
# turn high after the edge at 7 ns. Slice 1's trim changes 1.0 ns before the edge at 9 ns, slice 2's
# 1.2 ns before the edge at 13 ns and slice 3's 0.05 ns after the edge at 15 ns.
PROBE = """
`timescale 1ns / 1ps
module probe;
    logic clk = 1'b0;
    logic cal = 1'b0;
    int vin_uv = 0;
    logic [31:1] bit3 = '1, bit2 = '0, bit1 = '0, bit0 = '0;
    logic [31:1] t;

    comparator_bank #(.NOISE_UV(0)) bank (
        .clk(clk), .cal(cal), .vin_uv(vin_uv),
        .trim_bit3(bit3), .trim_bit2(bit2), .trim_bit1(bit1), .trim_bit0(bit0), .t(t)
    );

    always #1 clk = ~clk;

    task automatic show();
        $display("at %0.2f t = %b", $realtime, t);
    endtask

    initial begin
        #0.5;
        for (int k = 1; k <= 31; k++) bank.offset_uv[k] = 0;
        #4.0 vin_uv = 500000;
        #2.6 show();
        #0.9 show();
        bit0[1] = 1'b1;
        #3.8 bit0[2] = 1'b1;
        #0.1 show();
        #2.0 show();
        #1.15 bit0[3] = 1'b1;
        #0.85 show();
        #2.0 show();
        #2.0 show();
        $finish;
    end
endmodule
"""


def probe_model(folder):
    folder.mkdir(parents=True)
    (folder / "probe.sv").write_text(PROBE)
    image = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "probe", "-o", str(image),
                    str(ROOT / "benches/cal_rtl/comparator_bank.sv"), str(folder / "probe.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    values = {}
    for line in output.splitlines():
        if line.startswith("at "):
            time, bits = line[3:].split(" t = ")
            values[time] = bits[::-1]
    return values


def test_model_banks_each_decision_for_one_cycle(tmp_path):
    t = probe_model(tmp_path / "probe")
    assert t["7.10"] == "0" * 31
    assert t["8.00"] == "1" * 31


def test_model_marks_trims_that_change_close_to_an_edge(tmp_path):
    t = probe_model(tmp_path / "probe")
    assert t["11.90"] == "x" + "1" * 30
    assert t["13.90"] == "1" * 31
    assert t["15.90"] == "1" * 31
    assert t["17.90"] == "11x" + "1" * 28
    assert t["19.90"] == "1" * 31


def test_compile_error_fails(tmp_path):
    copy = copy_of_project(tmp_path / "copy")
    source = copy / "rtl/cal_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(BenchError, match="iverilog"):
        run_bench(tmp_path / "run", root=copy)


# figures
def test_figures_are_read():
    text = "failure: slice 3 froze code 9\ncodes_seen = 16\nunknown_outputs = 0\nfailures = 12\n"
    assert parse_figures(text) == {"codes_seen": 16, "unknown_outputs": 0, "failures": 12}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="unknown_outputs"):
        parse_figures("failures = 0\n")
    with pytest.raises(BenchError, match="failures"):
        parse_figures("unknown_outputs = 0\nfailures = x\n")


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        parse_figures("failures = 0\nunknown_outputs = 0\nfailures = 3\n")


# flow reports
def write_reports(work, report=None, route=None, route_log=None):
    logs = work / "logs" / cal_flow.PLATFORM / cal_flow.DESIGN / "base"
    logs.mkdir(parents=True)
    if report is not None:
        (logs / "6_report.json").write_text(json.dumps(report))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if route_log is not None:
        (logs / "5_2_route.log").write_text(route_log)


def test_flow_figures(tmp_path):
    write_reports(tmp_path, {"finish__timing__setup__ws": 0.412, "finish__timing__hold__ws": -0.031},
                  {"detailedroute__route__drc_errors": 3})
    assert cal_flow.figures(tmp_path) == {"setup_slack_ns": 0.412, "hold_slack_ns": -0.031,
                                          "route_violations": 3}


def test_flow_violations_from_the_last_log_count(tmp_path):
    log = "[INFO DRT-0199]   Number of violations = 57.\n...\n[INFO DRT-0199]   Number of violations = 2.\n"
    write_reports(tmp_path, {"finish__timing__setup__ws": 0.2, "finish__timing__hold__ws": 0.1}, route_log=log)
    assert cal_flow.figures(tmp_path)["route_violations"] == 2


def test_flow_missing_reports_fail(tmp_path):
    write_reports(tmp_path, {"finish__timing__setup__ws": 0.2}, {"detailedroute__route__drc_errors": 0})
    with pytest.raises(cal_flow.FlowError, match="hold"):
        cal_flow.figures(tmp_path)
    with pytest.raises(cal_flow.FlowError, match="cannot read"):
        cal_flow.figures(tmp_path / "nothing")
