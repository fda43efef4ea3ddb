import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from appdrop import measure
from appdrop.measure import LSB, VREF_LOW, CodeCheck, MeasureError, code_errors, codes_figures

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2e-9
VDD = 1.2


def quantise(level):
    return np.clip(np.floor((np.asarray(level) - VREF_LOW) / LSB), 0, 31).astype(int)


def write_record(folder, inputs, codes, levels=None, period=PERIOD, vdd=VDD, kick=False):
    """A bench record with input inputs[k] at rising edge k and code codes[k] registered after it.

    levels overrides a bit's level in one cycle, as {(cycle, bit): volts} with bit 4 the MSB.
    kick pulls every bit to vdd/2 within 0.05 periods of each rising edge.
    """
    cycles = len(inputs)
    edges = (np.arange(cycles) + 0.5) * period
    time = np.linspace(0, (cycles + 0.5) * period, 40 * cycles + 21)
    slew = period / 40

    # clock crossing vdd/2 exactly at each edge
    clock_times = np.stack((edges - slew, edges + slew, edges + period / 2 - slew, edges + period / 2 + slew), axis=1)
    clock_levels = np.tile([0.0, vdd, vdd, 0.0], (cycles, 1))
    clk = np.interp(time, clock_times.ravel(), clock_levels.ravel())

    vsrc = np.interp(time, edges, inputs)

    # bits change 0.2 to 0.25 ns after their edge and hold for the rest of the cycle
    changes = np.stack((edges + 0.1 * period, edges + 0.1 * period + slew), axis=1).ravel()
    bits = []
    for bit in (4, 3, 2, 1, 0):
        level = ((np.asarray(codes) >> bit) & 1) * vdd
        for (cycle, which), volts in (levels or {}).items():
            if which == bit:
                level[cycle] = volts
        before = np.concatenate(([0.0], level[:-1]))
        bits.append(np.interp(time, changes, np.stack((before, level), axis=1).ravel()))

    if kick:
        distance = np.abs((time - edges[0] + period / 2) % period - period / 2)
        pull = np.clip(1 - distance / (0.05 * period), 0, 1)
        bits = [bit + (vdd / 2 - bit) * pull for bit in bits]

    table = np.column_stack([time, clk, *bits, vsrc, np.full_like(time, vdd)])
    header = " ".join(f"{name:<15}" for name in measure.COLUMNS)
    path = Path(folder) / measure.RECORD
    np.savetxt(path, table, fmt="% .8e", delimiter="  ", header=f" {header}", comments="")
    return path


def registered(inputs, latency=measure.LATENCY_CYCLES):
    """Codes an ideal converter puts out, each latency cycles after its input."""
    codes = quantise(inputs)
    return np.concatenate((np.zeros(latency, dtype=int), codes[:len(codes) - latency]))


def ramp(cycles=128, low=0.64, high=1.06):
    return np.linspace(low, high, cycles)


def turning_ramp():
    """A full-scale ramp up, then down to a turn 1 mV under the code 15 to 16 threshold and up again.

    Only the turning sample reads 15 and its neighbours read 16, so a code paired with the wrong
    edge lands on the wrong side of the turn. A slow sine can't show this, because it turns in
    the end codes or moves far less than an LSB in the cycles around its turn.
    """
    turn = VREF_LOW + 16 * LSB - 1e-3
    return np.concatenate((ramp(), np.linspace(1.06, turn, 65)[1:], np.linspace(turn, 1.06, 65)[1:]))


def swap_after(codes, code):
    """Swap the last cycle of code with the cycle after it."""
    last = np.flatnonzero(codes == code)[-1]
    codes[[last, last + 1]] = codes[[last + 1, last]]


def run_command(folder, *deck):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "appdrop.measure", "codes", *deck], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# Known answer on a ramp

def test_ideal_ramp_has_every_code(tmp_path):
    inputs = ramp()
    write_record(tmp_path, inputs, registered(inputs))
    found = codes_figures(tmp_path)
    assert found == {"code_errors": 0, "codes_seen": 32, "cycles": 126, "missing_codes": 0, "reversals": 0}


def test_dropped_code_is_one_missing(tmp_path):
    inputs = ramp()
    codes = registered(inputs)
    codes[codes == 13] = 12
    write_record(tmp_path, inputs, codes)
    found = codes_figures(tmp_path)
    assert (found["missing_codes"], found["reversals"], found["codes_seen"]) == (1, 0, 31)
    assert found["code_errors"] == 1


@pytest.mark.parametrize("swaps", [1, 2])
def test_swapped_samples_are_reversals(tmp_path, swaps):
    inputs = ramp()
    codes = registered(inputs)
    for code in (12, 20)[:swaps]:
        swap_after(codes, code)
    write_record(tmp_path, inputs, codes)
    found = codes_figures(tmp_path)
    assert (found["reversals"], found["missing_codes"], found["code_errors"]) == (swaps, 0, swaps)


def test_falling_ramp(tmp_path):
    inputs = ramp()[::-1]
    codes = registered(inputs)
    write_record(tmp_path, inputs, codes)
    assert codes_figures(tmp_path)["code_errors"] == 0

    swap_after(codes, 20)
    write_record(tmp_path, inputs, codes)
    assert codes_figures(tmp_path)["reversals"] == 1


def test_bits_are_read_clear_of_the_edges(tmp_path):
    inputs = ramp()
    write_record(tmp_path, inputs, registered(inputs), kick=True)
    assert codes_figures(tmp_path)["code_errors"] == 0


def test_ramp_at_750_mhz(tmp_path):
    inputs = ramp()
    write_record(tmp_path, inputs, registered(inputs), period=4e-9 / 3)
    assert codes_figures(tmp_path)["code_errors"] == 0


@pytest.mark.parametrize("code, offset, errors", [
    (4, 0.09, 1), (4, 0.11, 0), (3, -0.09, 1), (3, -0.11, 0), (3, 0.09, 1), (4, -0.09, 1)])
def test_bit_near_half_supply_is_undecided(tmp_path, code, offset, errors):
    inputs = ramp()
    codes = registered(inputs)
    cycle = np.flatnonzero(codes == code)[1]
    write_record(tmp_path, inputs, codes, levels={(cycle, 2): VDD / 2 + offset * VDD})
    assert codes_figures(tmp_path)["code_errors"] == errors


def test_each_undecided_bit_counts(tmp_path):
    inputs = ramp()
    codes = registered(inputs)
    write_record(tmp_path, inputs, codes, levels={(40, 4): VDD / 2, (40, 0): VDD / 2, (90, 1): VDD / 2})
    assert codes_figures(tmp_path)["code_errors"] == 3


def test_ramp_short_of_full_scale_counts_absent_codes(tmp_path):
    inputs = ramp(high=0.945)
    write_record(tmp_path, inputs, registered(inputs))
    found = codes_figures(tmp_path)
    assert (found["missing_codes"], found["codes_seen"]) == (8, 24)


# Latency

def test_turn_with_right_latency(tmp_path):
    inputs = turning_ramp()
    write_record(tmp_path, inputs, registered(inputs))
    found = codes_figures(tmp_path)
    assert (found["code_errors"], found["codes_seen"]) == (0, 32)


@pytest.mark.parametrize("latency", [1, 3])
def test_turn_with_wrong_latency(tmp_path, latency):
    inputs = turning_ramp()
    write_record(tmp_path, inputs, registered(inputs, latency))
    found = codes_figures(tmp_path)
    assert (found["reversals"], found["code_errors"]) == (1, 1)


# Counts over several segments, in both orders

def test_reversals_add_over_rising_and_falling():
    rising = ramp(64)
    falling = rising[::-1]
    rising_codes = quantise(rising)
    falling_codes = quantise(falling)
    swap_after(rising_codes, 10)
    swap_after(falling_codes, 10)
    swap_after(falling_codes, 20)

    up_down = code_errors(np.concatenate((rising_codes, falling_codes)), np.concatenate((rising, falling)))
    down_up = code_errors(np.concatenate((falling_codes, rising_codes)), np.concatenate((falling, rising)))
    assert up_down.reversals == down_up.reversals == 3
    assert up_down.missing == down_up.missing == 0


def test_missing_add_over_full_scale_segments():
    rising = ramp(128)
    falling = rising[::-1]
    rising_codes = quantise(rising)
    falling_codes = quantise(falling)
    rising_codes[rising_codes == 5] = 4
    falling_codes[falling_codes == 9] = 10
    falling_codes[falling_codes == 25] = 26

    up_down = code_errors(np.concatenate((rising_codes, falling_codes)), np.concatenate((rising, falling)))
    down_up = code_errors(np.concatenate((falling_codes, rising_codes)), np.concatenate((falling, rising)))
    assert up_down.missing == down_up.missing == 3
    assert up_down.reversals == down_up.reversals == 0


def test_steps_under_a_tenth_of_a_millivolt_are_flat():
    approach = ramp(32, 0.64, 0.8501)
    codes = quantise(approach)

    # a 0.05 mV dip stays in the rising segment, so the code may still rise
    dip = code_errors(np.append(codes, codes[-1] + 1), np.append(approach, 0.8501 - 0.05e-3))
    assert dip.reversals == 0

    # a 0.2 mV drop turns the input round, so the code may fall
    drop = code_errors(np.append(codes, codes[-1] - 1), np.append(approach, 0.8501 - 0.2e-3))
    assert drop.reversals == 0

    # a hold before the ramp belongs to it
    held = code_errors(np.concatenate(([1, 0], codes)), np.concatenate(([0.64, 0.64], approach)))
    assert held.reversals == 1


@pytest.mark.parametrize("end", ["top", "bottom"])
@pytest.mark.parametrize("short_of_end, missing", [(0.4, 1), (0.6, 0)])
def test_full_scale_needs_half_an_lsb_past_the_end_thresholds(end, short_of_end, missing):
    if end == "top":
        tested = np.linspace(measure.VREF_HIGH - short_of_end * LSB, 0.64, 128)
        back = ramp()[1:]
    else:
        tested = np.linspace(VREF_LOW + short_of_end * LSB, 1.06, 128)
        back = ramp()[::-1][1:]
    tested_codes = quantise(tested)
    tested_codes[tested_codes == 10] = 9 if end == "bottom" else 11
    check = code_errors(np.concatenate((tested_codes, quantise(back))), np.concatenate((tested, back)))
    assert (check.missing, check.reversals) == (missing, 0)


def test_code_check_sums_its_parts():
    assert CodeCheck(cycles=10, codes_seen=8, missing=2, reversals=3, undecided=4).errors == 9


def test_rising_edges_interpolate():
    time = np.arange(6.0)
    clk = np.array([0, 0.3, 0.9, 1.2, 0.2, 0.9])
    assert measure.rising_edges(time, clk, 0.6) == pytest.approx([1.5, 4 + 0.4 / 0.7])


# Inputs that must fail

def test_good_record_prints_figures(tmp_path):
    inputs = ramp()
    write_record(tmp_path, inputs, registered(inputs))
    done = run_command(tmp_path, "benches/adc_ramp.sp")
    assert done.returncode == 0, done.stderr
    assert "code_errors = 0" in done.stdout.splitlines()
    assert "codes_seen = 32" in done.stdout.splitlines()


def test_missing_file_fails(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr


def test_garbled_line_fails(tmp_path):
    inputs = ramp()
    path = write_record(tmp_path, inputs, registered(inputs))
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:40] + "x" + lines[300][41:]
    path.write_text("\n".join(lines) + "\n")
    done = run_command(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_column_fails(tmp_path):
    inputs = ramp()
    path = write_record(tmp_path, inputs, registered(inputs))
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:7] + row[8:]) for row in rows) + "\n")
    done = run_command(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "v(vsrc)" in done.stderr


def edit_record(folder, edit):
    inputs = ramp()
    path = write_record(folder, inputs, registered(inputs))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: lines[:1],
    lambda lines: lines[:1] + [lines[1] + " 1.0"] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace("0.00000000e+00", "nan", 1)] + lines[2:],
    lambda lines: lines[:120],
], ids=["empty", "header only", "extra value", "nan", "few edges"])
def test_bad_record_raises(tmp_path, edit):
    edit_record(tmp_path, edit)
    with pytest.raises(MeasureError):
        codes_figures(tmp_path)


def test_eight_edges_are_needed(tmp_path):
    inputs = ramp(8)
    columns = measure.read_columns(write_record(tmp_path, inputs, registered(inputs)))
    assert measure.check_codes(columns).cycles == 6

    columns = measure.read_columns(write_record(tmp_path, inputs[:7], registered(inputs[:7])))
    with pytest.raises(MeasureError, match="edges"):
        measure.check_codes(columns)


def test_uneven_clock_raises(tmp_path):
    inputs = ramp(16)
    path = write_record(tmp_path, inputs, registered(inputs))
    columns = measure.read_columns(path)
    time = columns["time"]
    stretched = time > 20e-9
    columns["time"] = np.where(stretched, time + 0.08 * (time - 20e-9), time)
    with pytest.raises(MeasureError, match="spreads"):
        measure.check_codes(columns)


def ramp_codes(shifts=None):
    codes = np.repeat(np.arange(measure.CODES), 4)
    for code, shift in (shifts or {}).items():
        first = np.flatnonzero(codes == code)[0]
        if shift > 0:
            codes[first:first + shift] = code - 1
        else:
            codes[first + shift:first] = code
    return codes


def test_same_ramp_has_no_shift():
    assert measure.transition_shift(ramp_codes(), ramp_codes()) == 0


@pytest.mark.parametrize("shifts, expected", [({5: 1}, 1), ({17: 2, 3: -1}, 2), ({30: -3}, 3)])
def test_shift_is_the_largest_move_either_way(shifts, expected):
    assert measure.transition_shift(ramp_codes(), ramp_codes(shifts)) == expected
    assert measure.transition_shift(ramp_codes(shifts), ramp_codes()) == expected


def test_ramp_short_of_a_code_cannot_be_compared():
    short = ramp_codes()
    short[short == 31] = 30
    with pytest.raises(measure.MeasureError):
        measure.transition_shift(ramp_codes(), short)


def test_records_of_different_length_cannot_be_compared():
    with pytest.raises(measure.MeasureError):
        measure.transition_shift(ramp_codes(), ramp_codes()[:-4])


def test_compare_command_reads_two_records(tmp_path, capsys):
    inputs = measure.VREF_LOW + (np.arange(128) + 0.5) * measure.LSB / 4
    codes = np.repeat(np.arange(measure.CODES), 4)
    moved = codes.copy()
    moved[40] = 9
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    write_record(tmp_path / "a", inputs, codes)
    write_record(tmp_path / "b", inputs, moved)
    status = measure.main(["compare", str(tmp_path / "a" / measure.RECORD), str(tmp_path / "b" / measure.RECORD)])
    assert status == 0
    assert "transition_shift_samples = 1" in capsys.readouterr().out


def test_compare_command_fails_on_missing_record(tmp_path):
    assert measure.main(["compare", str(tmp_path / "none.txt"), str(tmp_path / "none.txt")]) == 1
