import shutil
from pathlib import Path

import numpy as np
import pytest

from model.blocks import (DELAY_BUS_LOSS, TAPS, BlockError, Corner, delay_deck, edited, feedthrough_deck, run_deck,
                          tap_figures, values)
from model.calibration import cal_thresholds, search
from model.converter import TERMS, dynamic_figures, encode, ladder_draw, metastable_band
from model.metrics import dnl_inl, sndr_db
from model.parameters import CYCLES, RECORD, Parameters

LSB = 0.0125
IDEAL = 0.65 + LSB * np.arange(1, TAPS + 1)


def parameters(**changes):
    ends = np.concatenate([[0.65], IDEAL, [1.05]])
    base = dict(taps=IDEAL.copy(), ladder_low=0.65, ladder_high=1.05, segment_sigma=0.0, ladder_sigma=0.0,
                end_thresholds=np.tile((np.arange(16) - 8) * 2.8e-3, (2, 1)), noise=0.0, gain=4.0,
                offset_sigma=0.0, tau=30e-12, resolve_1mv=300e-12, delays=np.zeros(TAPS), bus_loss_db=0.0,
                feedthrough=np.zeros(TAPS))
    assert ends.size == TAPS + 2
    base.update(changes)
    return Parameters(**base)


def quantise(x, levels=IDEAL):
    return np.searchsorted(levels, x)


# metrics

def test_ideal_levels_have_no_dnl_or_inl():
    dnl, inl = dnl_inl(IDEAL)
    assert np.abs(dnl).max() < 1e-12 and np.abs(inl).max() < 1e-12


def test_half_width_segment_moves_dnl():
    # a segment of twice the resistance (half the width) takes 2/33 of the span
    drops = np.full(32, 1.0)
    drops[16] = 2.0
    levels = 0.65 + 0.4 * np.cumsum(drops)[:-1] / drops.sum()
    dnl, inl = dnl_inl(levels)
    assert dnl[15] == pytest.approx(2 * 32 / 33 - 1, abs=0.02)
    assert np.abs(dnl).max() > 0.6


def test_dnl_sign_follows_a_wide_code():
    levels = IDEAL.copy()
    levels[10] += 0.5 * LSB
    dnl, _ = dnl_inl(levels)
    assert dnl[9] == pytest.approx(0.5, abs=0.02) and dnl[10] == pytest.approx(-0.5, abs=0.02)


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        dnl_inl(IDEAL[::-1])
    with pytest.raises(ValueError):
        dnl_inl(np.array([0.7, np.nan, 0.8]))


def test_ideal_quantiser_gives_its_sndr():
    n = np.arange(RECORD)
    x = 0.85 + 0.2 * np.sin(2 * np.pi * CYCLES * n / RECORD + 0.3)
    assert sndr_db(quantise(x), CYCLES) == pytest.approx(6.02 * 5 + 1.76, abs=0.3)


def test_sndr_halves_with_half_amplitude():
    n = np.arange(RECORD)
    full = sndr_db(quantise(0.85 + 0.2 * np.sin(2 * np.pi * CYCLES * n / RECORD + 0.3)), CYCLES)
    half = sndr_db(quantise(0.85 + 0.1 * np.sin(2 * np.pi * CYCLES * n / RECORD + 0.3)), CYCLES)
    assert full - half == pytest.approx(6.0, abs=1.0)


def test_sndr_rejects_a_bad_record():
    with pytest.raises(ValueError):
        sndr_db(np.zeros(16), 9)
    with pytest.raises(ValueError):
        sndr_db(np.zeros(64), 3)


# encoder

@pytest.mark.parametrize("count", range(32))
def test_encoder_counts_a_clean_thermometer(count):
    assert encode(np.arange(1, TAPS + 1) <= count) == count


def test_encoder_bubble_in_the_upper_half():
    # T18 low inside a count of 20: H = 1011000 gives 101 from the 7:3 encoder, so the tree reads 21
    thermometer = np.arange(1, TAPS + 1) <= 20
    thermometer[17] = False
    assert encode(thermometer) == 21


# search

def test_search_without_noise_finds_the_code_below_the_tap():
    rng = np.random.default_rng(0)
    thresholds = (np.arange(16) - 8) * 2.8e-3 + 4.1e-3
    code = search(cal_thresholds(thresholds), 0.0, rng)
    frozen = thresholds[code]
    assert abs(frozen) <= 1.4e-3 + 1e-9
    assert code == 7


def test_search_sign_for_both_offsets():
    rng = np.random.default_rng(0)
    up = search(cal_thresholds((np.arange(16) - 8) * 2.8e-3 - 6e-3), 0.0, rng)
    down = search(cal_thresholds((np.arange(16) - 8) * 2.8e-3 + 6e-3), 0.0, rng)
    assert up == 10 and down == 6


def test_search_with_noise_stays_within_a_step():
    rng = np.random.default_rng(3)
    thresholds = (np.arange(16) - 8) * 2.8e-3 + rng.normal(0, 3e-3, (500, 1))
    code = search(cal_thresholds(thresholds), 1e-3, rng)
    frozen = np.take_along_axis(thresholds, code[:, None], axis=1)[:, 0]
    assert np.abs(frozen).max() < 2.8e-3
    assert np.mean(np.abs(frozen) > 1.4e-3) < 0.2


def test_search_needs_odd_votes():
    with pytest.raises(ValueError):
        search(np.zeros(16), 0.0, np.random.default_rng(0), votes=10)


# ladder and metastability

def test_ladder_draw_keeps_nominal_taps_without_mismatch():
    taps = ladder_draw(parameters(), np.random.default_rng(0), 3)
    assert np.allclose(taps, IDEAL)


def test_metastable_band_grows_with_tau():
    short = metastable_band(parameters(tau=20e-12))
    long = metastable_band(parameters(tau=60e-12))
    assert 0 < short < long < 1e-3
    assert short == pytest.approx(1e-3 * np.exp(-(1e-9 - 300e-12) / 20e-12))


def test_values_reads_lines_and_skips_text():
    found = values("bus_loss_db = 1.25\nnoise 3\nAPERTURE_TAP1_PS = -4e-1\n")
    assert found == {"bus_loss_db": 1.25, "aperture_tap1_ps": -0.4}


# converter fixture runs

def log_of_taps(figures, pattern="delay_tap{}_ps"):
    return "".join(f"{pattern.format(k)} = {value}\n" for k, value in enumerate(figures, start=1))


def test_tap_figures_read_every_tap_in_order():
    figures = 10 + np.arange(TAPS) / 4
    found = tap_figures(values(log_of_taps(figures)), "delay_tap{}_ps", "slice_delay")
    assert np.allclose(found, figures)


def test_tap_figures_fail_on_a_missing_or_garbled_tap():
    lines = log_of_taps(np.ones(TAPS)).splitlines()
    with pytest.raises(BlockError):
        tap_figures(values("\n".join(lines[:-1])), "delay_tap{}_ps", "slice_delay")
    lines[12] = "delay_tap13_ps = nan"
    with pytest.raises(BlockError):
        tap_figures(values("\n".join(lines)), "delay_tap{}_ps", "slice_delay")


@pytest.mark.parametrize("order", [1, -1])
def test_feedthrough_figure_is_the_worst_tap(order):
    taps = np.full(TAPS, 1e-3)
    taps[2], taps[28] = (2.5e-3, 2.0e-3)[::order]
    printed = parameters(feedthrough=taps).printed()
    assert printed["feedthrough_mv"] == pytest.approx(2.5)


def test_deck_edits_fail_on_a_changed_bench():
    with pytest.raises(BlockError):
        edited("let fin = 240e6\n", "let fin = 250e6\n", "let fin = 2e8\n", "slice_delay.sp")
    with pytest.raises(BlockError):
        edited("tran 1\ntran 1\n", "tran 1\n", "tran 2\n", "slice_delay.sp")


def test_decks_take_the_benches_transients():
    corner = Corner(Path("run"), Path("run/header.spice"), Path("run/cells.spice"), 1.2, 27, "tt", 0.65, 1.05)
    delay = delay_deck(corner, 249.88e6)
    assert "let fin = 2.4988e+08" in delay and "print bus_bandwidth_mhz bus_load_pf" in delay
    assert delay.index("ac dec") < delay.index("tran 2p") and "\nop\n" not in delay
    assert delay.count("tran 2p 10.2n") == 1 and "save v(src) v(vin)" in delay
    assert delay.index("tran 2p") < delay.index("bus_loss_db =") < delay.index(".endc")
    feedthrough = feedthrough_deck(corner)
    assert ".include run/cells.spice" in feedthrough and "let edges = 25" in feedthrough
    assert "cells/slice.spice" not in delay + feedthrough


def test_bus_loss_of_an_rc_bus(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = ("* bus loss of 200 ohm into 2 pF\nvsrc src 0 sin(0.85 0.2 250e6)\nrsrc src vin 200\ncbus vin 0 2p\n"
            ".control\nset num_threads=1\nsetplot const\nlet fin = 250e6\nsave v(src) v(vin)\ntran 2p 10.2n 0 5p\n"
            + DELAY_BUS_LOSS + ".endc\n.end\n")
    found = run_deck(deck, tmp_path, "bus_loss")
    expected = 10 * np.log10(1 + (2 * np.pi * 250e6 * 200 * 2e-12) ** 2)
    assert found["bus_loss_db"] == pytest.approx(expected, abs=0.01)
    with pytest.raises(BlockError):
        run_deck(deck.replace("save v(src) v(vin)", "save v(vin)"), tmp_path, "bus_loss_unsaved")


# terms left out of the SNDR

def spread_delays():
    return np.random.default_rng(5).normal(0, 30e-12, TAPS)


def test_leaving_out_a_term_equals_a_model_without_it():
    with_delays = parameters(delays=spread_delays(), noise=0.3e-3)
    without, _ = dynamic_figures(with_delays, 3, 2, RECORD, CYCLES, 500e6, without=("aperture",))
    reference, _ = dynamic_figures(parameters(noise=0.3e-3), 3, 2, RECORD, CYCLES, 500e6)
    spread, _ = dynamic_figures(with_delays, 3, 2, RECORD, CYCLES, 500e6)
    assert np.allclose(without, reference)
    assert spread.min() < reference.min() - 1


def test_every_term_can_be_left_out_and_no_other():
    model = parameters(delays=spread_delays(), noise=0.3e-3, feedthrough=np.full(TAPS, 1e-3), bus_loss_db=1.5)
    for term in TERMS:
        sndr, _ = dynamic_figures(model, 1, 2, RECORD, CYCLES, 500e6, without=(term,))
        assert np.isfinite(sndr).all()
    with pytest.raises(ValueError):
        dynamic_figures(model, 1, 2, RECORD, CYCLES, 500e6, without=("jitter",))


# comparison with the transistor converter

def test_compare_refuses_a_garbled_record(tmp_path):
    from model.compare import CompareError, read_record
    with pytest.raises(CompareError):
        read_record(tmp_path)
    (tmp_path / "nyquist.json").write_text('{"corner": "tt", "fclk": 5e8, "trim_codes": [8], "input_v": [], "codes": []}')
    with pytest.raises(CompareError):
        read_record(tmp_path)


def test_compare_fits_the_sampled_sine():
    from model.compare import fit_sine
    n = np.arange(512)
    inputs = 0.85 + 0.19 * np.sin(2 * np.pi * 255 / 512 * n + 1.1)
    inputs[0] = 0.85
    fit, _ = fit_sine(inputs, 500e6, 500e6 * 255 / 512)
    assert fit[1] == pytest.approx(0.19, rel=1e-6)
    assert fit[0] == pytest.approx(0.85, abs=1e-9)
    assert fit[3] == pytest.approx(1.1, abs=1e-6)


def test_compare_finds_a_known_sampling_delay():
    from model.compare import fit_sine, sampling_delay, seen_inputs
    model = parameters(delays=np.full(TAPS, 200e-12))
    n = np.arange(81)
    frequency = 500e6 * 40 / 81
    inputs = 0.85 + 0.17 * np.sin(2 * np.pi * frequency * n / 500e6 + 0.3)
    fit, times = fit_sine(inputs, 500e6, frequency)
    codes = encode(seen_inputs(inputs, fit, times, np.full(TAPS, -125e-12)) > IDEAL[None, :])
    assert sampling_delay(inputs, fit, times, model, IDEAL, codes) == pytest.approx(325e-12, abs=6e-12)


def test_expected_differing_counts_samples_near_a_level():
    from model.compare import expected_differing
    distance = np.full((10, TAPS), 1.0)
    distance[:4, 3] = 0.0
    assert expected_differing(distance, np.full((1, TAPS), 1e-3), 0.0) == pytest.approx(2.0)


# agreement with the slice benches

def test_level_error_takes_the_model_trim_from_mid_code():
    from model.vs_slices import level_errors
    results = [{"anchor": 1e-3, "code": 10, "frozen": 1e-3 + 2 * 2.8e-3}] * TAPS
    assert np.allclose(level_errors(parameters(), results), 0, atol=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_level_errors_keep_each_slice(order):
    from model.vs_slices import level_errors
    results = [{"anchor": 0.0, "code": 8, "frozen": 0.0}] * TAPS
    results = list(results)
    results[3] = {"anchor": 0.0, "code": 8, "frozen": order * 2e-3}
    results[20] = {"anchor": 0.0, "code": 8, "frozen": -order * 1e-3}
    errors = level_errors(parameters(), results)
    assert errors.max() == pytest.approx(2e-3) and errors[20] == pytest.approx(1e-3)


def test_compare_needs_the_run_simulator_settings(tmp_path, monkeypatch):
    from model.compare import CompareError, corner_from_run
    run = tmp_path / "spec" / "nyquist" / "tt"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(".param vdd=1.2\n.param vrefl=0.65\n.param vrefh=1.05\n.temp 27\n")
    (run / "cells.spice").write_text("* cells\n")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(CompareError):
        corner_from_run(run, "tt")


def test_corner_reaches_workers_through_the_environment(tmp_path, monkeypatch):
    corner = Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.08, 100.0, "ss_hot", 0.65, 1.05)
    for name, value in corner.environment().items():
        monkeypatch.setenv(name, value)
    assert Corner.from_environment() == corner
