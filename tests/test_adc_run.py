import numpy as np
import pytest

from appdrop import adc_run, measure
from appdrop.adc_run import (BITS, LEVELS, SLICES, TAPS, TRIMS, analyse, cal_cycles, counted_cycles, frozen_codes,
                             read_table, tap_level, threshold, trim_errors)
from appdrop.measure import LSB, VREF_LOW, MeasureError

PERIOD = 2e-9
VDD = 1.2


def step_wave(time, changes, levels, slew=20e-12):
    """Logic waveform at levels[0] before changes[0], then levels[i] from changes[i - 1] on."""
    wave = np.full_like(time, levels[0], dtype=float)
    for moment, before, after in zip(changes, levels[:-1], levels[1:]):
        ramp = np.clip((time - moment) / slew, 0, 1)
        wave = np.where(time >= moment, before + (after - before) * ramp, wave)
    return wave


def converter_record(offsets_mv, codes_frozen, release_edge=3, done_edge=63, ramp_cycles=128, garble=None):
    """Records of a run with ideal slices at tap + offset, a ramp starting at the edge after done."""
    cycles = done_edge + ramp_cycles + 4
    edges = (np.arange(cycles) + 0.5) * PERIOD
    time = np.linspace(0, cycles * PERIOD, 40 * cycles + 1)
    clk = np.clip(0.5 + np.sin(2 * np.pi * (time - edges[0]) / PERIOD) * 5, 0, 1) * VDD

    lsb = LSB
    start, stop = edges[done_edge + 1], edges[done_edge + 1] + ramp_cycles * PERIOD
    vin = np.interp(time, [0, start, stop], [VREF_LOW - lsb / 2, VREF_LOW - lsb / 2, VREF_LOW + 32.5 * lsb])
    sampled = np.interp(edges, time, vin)

    # each slice decides at an edge, and the bank holds that decision from 0.4 ns after the next edge
    levels = {"time": time}
    thermometer = []
    for k in range(1, SLICES + 1):
        decisions = sampled > tap_level(k) + offsets_mv[k - 1] * 1e-3
        decisions[:done_edge + 1] = False
        thermometer.append(decisions)
        levels[f"v(t{k})"] = step_wave(time, edges[1:] + 0.4e-9, np.concatenate(([0], decisions[:-1] * VDD)))
    codes = np.sum(thermometer, axis=0)

    # register: the code of edge n appears after edge n + 2
    columns = {"time": time, "v(clk)": clk, "v(vsrc)": vin, "v(supply)": np.full_like(time, VDD)}
    for bit, name in zip(range(4, -1, -1), measure.BITS):
        levels_bit = ((codes >> bit) & 1) * VDD
        columns[name] = step_wave(time, edges[2:] + 0.2e-9, np.concatenate(([0], levels_bit[:-2])))

    release = edges[release_edge] - PERIOD / 2
    done_rise = edges[done_edge] + 50e-12
    levels["v(rst_n)"] = step_wave(time, [release], [0, VDD])
    levels["v(done)"] = step_wave(time, [done_rise], [0, VDD])
    levels["v(cal)"] = step_wave(time, [release + 4 * PERIOD, done_rise - 1.5 * PERIOD], [0, VDD, 0])
    levels["v(vin)"] = vin
    for k, code in enumerate(codes_frozen, start=1):
        for bit in range(BITS):
            level = VDD * (code >> bit & 1)
            levels[f"v(trim{4 * k - 4 + bit})"] = step_wave(time, [release + 20 * PERIOD], [VDD * (bit == 3), level])
    if garble:
        garble(columns, levels)
    return columns, levels


def test_threshold_halfway_between_last_low_and_first_high():
    inputs = np.arange(10) * 1e-3
    assert threshold(inputs, inputs > 4.5e-3) == pytest.approx(4.5e-3)
    # a chattering slice takes the middle of its undecided span
    assert threshold(inputs, [0, 0, 0, 1, 0, 1, 1, 1, 1, 1]) == pytest.approx(3.5e-3)
    assert threshold(inputs, np.zeros(10)) is None
    assert threshold(inputs, np.ones(10)) is None
    with pytest.raises(MeasureError):
        threshold(inputs, np.ones(9))


def test_trim_errors_counts_each_slice_off_its_tap_either_way():
    step = 3.2e-3
    levels = [tap_level(k) for k in range(1, SLICES + 1)]
    assert trim_errors(levels, step) == []
    levels[4] += step + 3.1e-3
    levels[20] -= step + 3.1e-3
    levels[9] += step + 2.9e-3
    levels[30] = None
    assert trim_errors(levels, step) == [5, 21, 31]


def test_trims_sent_to_the_neighbouring_slice_fail():
    # a slice frozen at its neighbour's code sits about two steps off for offsets four steps apart
    levels = [tap_level(k) + (12e-3 if k == 8 else 0) for k in range(1, SLICES + 1)]
    assert trim_errors(levels, 3.2e-3) == [8]


def test_cal_cycles_counts_edges_between_release_and_done():
    edges = (np.arange(100) + 0.5) * PERIOD
    assert cal_cycles(edges, edges[3] - PERIOD / 4, edges[63] + 50e-12) == 61
    assert counted_cycles(edges, edges[63] + 50e-12) == 66


def test_frozen_codes_read_lsb_first_and_slice_one_first():
    time = np.linspace(0, 10e-9, 101)
    codes = [(k * 5) % 16 for k in range(1, SLICES + 1)]
    trims = []
    for k, code in enumerate(codes, start=1):
        for bit in range(BITS):
            trims.append(np.full_like(time, VDD * (code >> bit & 1)))
    assert frozen_codes(time, trims, 1e-9, VDD) == codes
    trims[7] = step_wave(time, [5e-9], [0, VDD])
    with pytest.raises(MeasureError, match="moves after done"):
        frozen_codes(time, trims, 1e-9, VDD)
    with pytest.raises(MeasureError):
        frozen_codes(time, trims[:-1], 1e-9, VDD)


def test_whole_run_reads_codes_cycles_trims_and_thresholds():
    offsets = [0.0] * SLICES
    offsets[9] = 2.0
    offsets[14] = -9.0
    codes_frozen = [(k * 3) % 16 for k in range(1, SLICES + 1)]
    figures = analyse(*converter_record(offsets, codes_frozen))
    assert figures["cal_cycles"] == 61
    assert figures["check"].errors == 0
    assert figures["check"].codes_seen == 32
    assert figures["codes"] == codes_frozen
    assert figures["step"] == pytest.approx(32.5 * LSB / 128, rel=0.02)
    assert figures["trim_errors"] == [15]
    assert figures["thresholds"][9] - tap_level(10) == pytest.approx(2e-3, abs=figures["step"] / 2 + 1e-4)


def test_codes_before_done_do_not_count():
    # a wrong code before done is ignored; one after done is a reversal
    def early(columns, levels):
        time = columns["time"]
        window = (time > 99.2e-9) & (time < 100.8e-9)
        columns["v(b4)"][window] = VDD
    assert analyse(*converter_record([0.0] * SLICES, [8] * SLICES, garble=early))["check"].errors == 0

    def late(columns, levels):
        time = columns["time"]
        window = (time > 139.2e-9) & (time < 140.8e-9)
        columns["v(b4)"][window] = VDD
    assert analyse(*converter_record([0.0] * SLICES, [8] * SLICES, garble=late))["check"].errors > 0


def test_missing_done_or_undecided_trim_fails():
    def no_done(columns, levels):
        levels["v(done)"][:] = 0
    with pytest.raises(MeasureError, match="done never rises"):
        analyse(*converter_record([0.0] * SLICES, [8] * SLICES, garble=no_done))

    def half_trim(columns, levels):
        levels["v(trim5)"][:] = VDD / 2
    with pytest.raises(MeasureError, match="undecided"):
        analyse(*converter_record([0.0] * SLICES, [8] * SLICES, garble=half_trim))


def test_read_table_refuses_missing_columns_and_garbage(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" time v(cal)\n 0 0\n 1e-9 1.2\n")
    with pytest.raises(MeasureError, match="no column"):
        read_table(path, ["v(cal)", "v(done)"])
    path.write_text(" time v(cal)\n 0 0\n 1e-9 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path, ["v(cal)"])
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt", ["v(cal)"])


def test_levels_list_every_slice_and_trim():
    assert len(TAPS) == SLICES and len(TRIMS) == SLICES * BITS
    assert set(TAPS + TRIMS) <= set(LEVELS)
    assert adc_run.first_counted_edge() == pytest.approx((3 + 61 + 0.5) * PERIOD)


def test_nyquist_pairs_each_bus_sample_with_its_own_code():
    from appdrop.nyquist import sampled
    columns, levels = converter_record([0.0] * SLICES, [8] * SLICES)
    bus, codes, trims = sampled(columns, levels, samples=100)
    assert trims == [8] * SLICES
    ideal = np.clip(np.floor((bus - VREF_LOW) / LSB), 0, 31)
    assert np.array_equal(codes, ideal)
    assert bus[0] == pytest.approx(VREF_LOW - LSB / 2, abs=1e-4)
    with pytest.raises(MeasureError, match="needed"):
        sampled(columns, levels, samples=200)


def test_a_decision_still_resolving_is_left_out_of_the_threshold():
    offsets = [0.0] * SLICES
    offsets[3] = 1.0

    def slow(columns, levels):
        # slice 4 still at vdd/2 at one read instant near its threshold
        time = columns["time"]
        wave = levels["v(t4)"]
        high = np.flatnonzero(wave > VDD / 2)[0]
        window = (time > time[high] - 0.2e-9) & (time < time[high] + 2.2e-9)
        wave[window] = VDD / 2
    figures = analyse(*converter_record(offsets, [8] * SLICES, garble=slow))
    assert figures["trim_errors"] == []
    assert figures["thresholds"][3] - tap_level(4) == pytest.approx(1e-3, abs=figures["step"] + 1e-4)
