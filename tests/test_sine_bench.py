"""Sine check of the model against the transistors"""
import os
import sys

import numpy as np
import pytest

import ideal_modulator as ideal

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sine_bench  # noqa: E402


def test_cancellation_terms_match_the_reference():
    print("random bits through the bench's terms and the reference cascade's")
    generator = np.random.default_rng(4)
    y1 = generator.integers(0, 2, 500)
    y2 = generator.integers(0, 2, 500)
    ours = sine_bench.cancellation_terms(y1, y2)
    reference = ideal.cancellation_terms(y1, y2)
    for mine, theirs in zip(ours, reference):
        assert np.array_equal(mine, theirs)
    # swapping y1 and y2 must change the terms
    assert not np.array_equal(sine_bench.cancellation_terms(y2, y1)[0], ours[0])


def test_short_records_widen_the_band():
    assert sine_bench.analysis_band(2048) == (32, True)
    assert sine_bench.analysis_band(1536) == (24, True)
    assert sine_bench.analysis_band(320) == (24, False)
    with pytest.raises(sine_bench.SineError):
        sine_bench.analysis_band(300)


def tone_word(length, third=0.0, noise=0.0, seed=3):
    cycles = np.arange(length)
    phase = 2 * np.pi * sine_bench.TONE_BIN * cycles / length
    rng = np.random.default_rng(seed)
    return 1e6 * (np.sin(phase + 0.2) + third * np.sin(3 * phase) + noise * rng.standard_normal(length))


def test_spectrum_figures_known_answer():
    print("a tone with a third harmonic at -60 dBc and white noise 1e-4 of it")
    sndr, hd3 = sine_bench.spectrum_figures(tone_word(2048, third=1e-3), sine_bench.TONE_BIN, 2048)
    assert hd3 == pytest.approx(-60.0, abs=0.2)
    assert sndr == pytest.approx(60.0, abs=0.2)
    short_sndr, short_hd3 = sine_bench.spectrum_figures(tone_word(320, third=1e-3), sine_bench.TONE_BIN, 320)
    assert short_hd3 == pytest.approx(-60.0, abs=0.3)


def figures(best_code, best_db, hd3=-100.0):
    return {k: (best_db - 3.0 * abs(k - best_code), hd3) for k in range(-32, 32)}


def test_judge_in_both_orders():
    transistor = figures(2, 75.0)
    model = figures(3, 74.5)
    verdict = sine_bench.judge(transistor, model)
    assert verdict["code_difference"] == 1 and verdict["code_met"]
    assert verdict["sndr_difference_db"] == pytest.approx(-3.5)
    assert not verdict["sndr_met"]
    assert not verdict["hd3_judged"] and verdict["hd3_met"]
    swapped = sine_bench.judge(model, transistor)
    assert swapped["code_difference"] == -1
    assert swapped["sndr_difference_db"] == pytest.approx(-2.5)


def test_judge_holds_hd3_above_the_floor():
    verdict = sine_bench.judge(figures(0, 75.0, hd3=-95.0), figures(0, 74.0, hd3=-85.0))
    assert verdict["hd3_judged"] and not verdict["hd3_met"]
    assert verdict["sndr_met"] and verdict["code_met"]
    verdict = sine_bench.judge(figures(0, 75.0, hd3=-86.0), figures(0, 74.0, hd3=-88.0))
    assert verdict["hd3_met"]


def test_bits_from_a_missing_or_garbled_file_fail(tmp_path):
    with pytest.raises(sine_bench.SineError, match="no bits"):
        sine_bench.transistor_bits(str(tmp_path), 1.8, 4, 8)
    (tmp_path / "bits.txt").write_text("0 1 0 1\n1 x 2 0\n")
    with pytest.raises(sine_bench.SineError):
        sine_bench.transistor_bits(str(tmp_path), 1.8, 4, 8)


def test_bits_are_read_in_phase_one(tmp_path):
    print("a clock of 100 ns with y1 high in every odd cycle and y2 high from cycle 6")
    time = np.arange(0, 2.0e-6, 0.5e-9)
    clock = np.where((time % 100e-9) >= 50e-9, 1.8, 0.0)
    cycle = np.floor((time - 50e-9) / 100e-9)
    y1 = np.where(cycle % 2 == 1, 1.8, 0.0)
    y2 = np.where(cycle >= 6, 1.8, 0.0)
    np.savetxt(tmp_path / "bits.txt", np.column_stack([time, y1, time, y2, time, clock]))
    first, second = sine_bench.transistor_bits(str(tmp_path), 1.8, 2, 8)
    assert list(first) == [1, 0, 1, 0, 1, 0, 1, 0]
    assert list(second) == [0, 0, 0, 0, 0, 1, 1, 1]
    with pytest.raises(sine_bench.SineError, match="cycles"):
        sine_bench.transistor_bits(str(tmp_path), 1.8, 2, 40)
