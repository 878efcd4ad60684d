"""Modulator bench figures"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import modulator_post as post  # noqa: E402

PERIOD = 100e-9
FIRST_RISING_EDGE = 50e-9
RISING_EDGES = FIRST_RISING_EDGE + PERIOD * np.arange(0, 300)


def ideal_states(input_fs, cycles, vref=post.VREF):
    """Integrator outputs at the end of each cycle and the bits held after it."""
    state = dict.fromkeys(post.GAINS, 0.0)
    states = {name: [] for name in post.GAINS}
    bits = {"y1": [], "y2": []}
    for _ in range(cycles):
        y1 = 1.0 if state["i2"] >= 0 else -1.0
        y2 = 1.0 if state["i4"] >= 0 else -1.0
        for name in post.GAINS:
            states[name].append(state[name])
        bits["y1"].append(y1)
        bits["y2"].append(y2)
        state = {
            "i1": state["i1"] + 0.25 * input_fs * vref - 0.25 * y1 * vref,
            "i2": state["i2"] + 0.5 * state["i1"] - 0.25 * y1 * vref,
            "i3": state["i3"] + 1.0 * state["i2"] - (0.375 * y1 + 0.25 * y2) * vref,
            "i4": state["i4"] + 0.5 * state["i3"] - 0.25 * y2 * vref,
        }
    return {k: np.array(v) for k, v in states.items()}, {k: np.array(v) for k, v in bits.items()}


def write_trace(path, dfast_by_cycle, cycles=210):
    with open(path, "w") as handle:
        handle.write("# cycle y1 y2 dfast dout dout_valid k\n")
        for cycle in range(1, cycles + 1):
            handle.write(f"{cycle} 1 0 {dfast_by_cycle(cycle)} 0 0 0\n")


def write_analog(path, input_fs, vdd=1.8, cycles=203, cm_offset=None):
    """Piecewise-constant waveforms: states change 5 ns before each cycle's end, bits a quarter period after it."""
    states, bits = ideal_states(input_fs, cycles + 1)
    time = np.arange(0, cycles * PERIOD, 1e-9)
    index = np.clip(np.floor((time + 5e-9) / PERIOD).astype(int), 0, cycles)
    bit_index = np.clip(np.floor((time - 0.25 * PERIOD) / PERIOD).astype(int), 0, cycles)
    columns = []
    for name in post.ANALOG_COLUMNS:
        if name in post.GAINS:
            wave = states[name][index]
        elif name.startswith("cm"):
            wave = np.full_like(time, post.VCM)
            if cm_offset is not None:
                wave = wave + cm_offset(time, int(name[2:]))
        elif name == "clk":
            # phase 2 (clock high) from 50 ns + n 100 ns, ending with cycle n + 1
            nanoseconds = np.rint(time * 1e9).astype(int)
            wave = np.where(np.mod(nanoseconds - 50, 100) < 50, vdd, 0.0)
            wave[nanoseconds < 50] = 0.0
        else:
            wave = np.where(bits[name][bit_index] > 0, vdd, 0.0)
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_conversion_error_known_answer():
    measured = 0.5 * post.DFAST_FULL_SCALE + 0.002 * post.DFAST_FULL_SCALE
    assert post.conversion_error_pct(measured / post.DFAST_FULL_SCALE, 0.5) == pytest.approx(0.2, abs=1e-9)
    # a sign slip shows as a 100 % error
    assert post.conversion_error_pct(-0.5, 0.5) == pytest.approx(100.0)


def test_dfast_at_cycle_200(tmp_path):
    trace = tmp_path / "logic_trace.txt"
    write_trace(trace, lambda cycle: cycle * 1000)
    words = post.read_trace(str(trace))
    assert post.dfast_at(words, 200) == pytest.approx(200000 / post.DFAST_FULL_SCALE)
    with pytest.raises(post.BenchError):
        post.dfast_at(words, 500)


def test_startup_picks_last_excursion_of_any_integrator():
    time = np.arange(0, 2e-6, 1e-9)
    good = np.full_like(time, post.VCM)
    late = np.where((time > 0.6e-6) & (time < 0.65e-6), post.VCM + 0.08, post.VCM)
    early = np.where(time < 0.2e-6, post.VCM - 0.06, post.VCM)
    # the late excursion ends at 0.65 us, inside cycle 7
    assert post.startup_cycles(time, [early, late], PERIOD) == 7
    assert post.startup_cycles(time, [late, early], PERIOD) == 7
    assert post.startup_cycles(time, [good, good], PERIOD) == 1


def test_startup_sees_an_excursion_inside_phase_1():
    # 100 mV out for 20 ns of every phase 1 until 3 us, back at vcm by each cycle's end
    time = np.arange(0, 5e-6, 0.5e-9)
    phase = np.mod(time, PERIOD)
    trace = np.where((time < 3e-6) & (phase > 60e-9) & (phase < 80e-9), post.VCM + 0.1, post.VCM)
    assert post.startup_cycles(time, [trace], PERIOD) == 30


def test_startup_counts_a_short_kick():
    # a 2 ns kick of 80 mV at every cycle start until 3 us, then 30 mV kicks inside the band
    time = np.arange(0, 5e-6, 0.5e-9)
    phase = np.mod(time, PERIOD)
    depth = np.where(time < 3e-6, 0.08, 0.03)
    kicked = np.where((phase > 50e-9) & (phase < 52e-9), post.VCM - depth, post.VCM)
    assert post.startup_cycles(time, [kicked], PERIOD) == 30
    # the same kicks upward read alike
    assert post.startup_cycles(time, [2 * post.VCM - kicked], PERIOD) == 30


def test_startup_fails_when_never_settled():
    time = np.arange(0, 1e-6, 1e-9)
    bad = np.full_like(time, post.VCM + 0.2)
    with pytest.raises(post.BenchError):
        post.startup_cycles(time, [bad], PERIOD)


def test_clock_edges_from_waveform():
    time = np.arange(0, 1e-6, 0.5e-9)
    clock = np.where(np.mod(time - 20e-9, 80e-9) < 40e-9, 1.8, 0.0)
    clock[time < 20e-9] = 0.0
    rising, falling, period = post.clock_edges(time, clock, 1.8)
    assert period == pytest.approx(80e-9, rel=1e-3)
    assert rising[0] == pytest.approx(20e-9, abs=0.5e-9)
    assert falling[0] == pytest.approx(60e-9, abs=0.5e-9)


def test_clock_edges_fail_on_a_stretched_cycle():
    time = np.arange(0, 1e-6, 0.5e-9)
    clock = np.where(np.mod(time, 100e-9) < 50e-9, 1.8, 0.0)
    clock[(time > 400e-9) & (time < 520e-9)] = 1.8
    with pytest.raises(post.BenchError):
        post.clock_edges(time, clock, 1.8)
    with pytest.raises(post.BenchError):
        post.clock_edges(time, np.zeros_like(time), 1.8)


def test_ideal_steps_have_no_error():
    states, bits = ideal_states(0.5, 300)
    errors = post.step_errors_pct(states, bits, 0.5 * post.VREF)
    for values in errors.values():
        assert np.max(np.abs(values)) < 1e-9
    assert post.bit_errors(states, bits) == 0


def test_stuck_second_bit_is_caught():
    states, bits = ideal_states(0.5, 300)
    stuck = dict(bits, y2=np.ones_like(bits["y2"]))
    errors = post.step_errors_pct(states, stuck, 0.5 * post.VREF)
    # a stuck y2 against true states: INT3 and INT4 steps are off by a DAC step
    assert np.max(np.abs(errors["i4"])) == pytest.approx(50.0, rel=1e-6)
    assert post.bit_errors(states, stuck) > 0


def test_swapped_dac_sign_is_caught():
    states, bits = ideal_states(0.5, 300)
    flipped = dict(bits, y1=-bits["y1"])
    errors = post.step_errors_pct(states, flipped, 0.5 * post.VREF)
    assert np.max(np.abs(errors["i1"])) == pytest.approx(50.0, rel=1e-6)


def test_halved_integrator_gain_is_caught():
    states, bits = ideal_states(0.5, 300)
    scaled = dict(states, i2=states["i2"] * 0.5)
    errors = post.step_errors_pct(scaled, bits, 0.5 * post.VREF)
    assert np.max(np.abs(errors["i2"])) > 5.0


def test_figures_from_files(tmp_path):
    write_trace(tmp_path / "logic_trace.txt", lambda cycle: int(0.501 * post.DFAST_FULL_SCALE))
    write_analog(tmp_path / "analog.txt", 0.5)
    values = post.figures(str(tmp_path), 0.5, 1.8)
    assert values["err_pct_fs"] == pytest.approx(0.1, abs=1e-6)
    assert values["startup_cycles"] == 1
    assert values["step_err_max_pct"] < 1e-6
    assert values["bit_errors"] == 0
    assert 0.7 < values["y1_density"] < 0.8
    # bits change a quarter period after each cycle's end, 25 ns before the next rising edge
    assert values["capture_margin_ns"] == pytest.approx(25.0, abs=0.6)


def test_figures_startup_from_late_common_mode(tmp_path):
    write_trace(tmp_path / "logic_trace.txt", lambda cycle: 0)
    # integrator 3 settles at 4.0 us, integrator 1 at 2.0 us; 4.0 us ends cycle 40
    offset = lambda time, index: np.where(time < {1: 2.0e-6, 3: 4.0e-6}.get(index, 0.0), 0.3, 0.0)
    write_analog(tmp_path / "analog.txt", 0.5, cm_offset=offset)
    values = post.figures(str(tmp_path), 0.5, 1.8)
    assert values["startup_cycles"] == 41
    assert values["clock_period_ns"] == pytest.approx(100.0, rel=1e-3)
    assert values["err_pct_fs"] == pytest.approx(50.0)


def test_missing_files_fail(tmp_path):
    with pytest.raises(post.BenchError):
        post.figures(str(tmp_path), 0.5, 1.8)
    write_trace(tmp_path / "logic_trace.txt", lambda cycle: 0)
    with pytest.raises(post.BenchError):
        post.figures(str(tmp_path), 0.5, 1.8)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "logic_trace.txt"
    path.write_text("1 1 0 12 0 0 0\n2 1 0 x3 0 0 0\n")
    with pytest.raises(post.BenchError):
        post.read_trace(str(path))
    path.write_text("1 1 0 12 0 0\n")
    with pytest.raises(post.BenchError):
        post.read_trace(str(path))


def test_short_analog_run_fails(tmp_path):
    write_trace(tmp_path / "logic_trace.txt", lambda cycle: 0)
    write_analog(tmp_path / "analog.txt", 0.5, cycles=150)
    with pytest.raises(post.BenchError):
        post.figures(str(tmp_path), 0.5, 1.8)


def test_main_without_settings_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_INPUT_FS", raising=False)
    assert post.main() == 1


def test_crossings_both_ways():
    time = np.arange(0, 10e-9, 1e-9)
    values = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 0, 1.8, 1.8])
    found = post.crossings(time, values, 0.9)
    assert np.allclose(found, [1.5e-9, 4.5e-9, 7.5e-9])
    assert np.allclose(post.crossings(time, values, 0.9, "rise"), [1.5e-9, 7.5e-9])
    assert np.allclose(post.crossings(time, values, 0.9, "fall"), [4.5e-9])


def test_capture_margin_picks_the_transition_closest_to_an_edge():
    # edges at 50 ns + n 100 ns; a bit that changes 2 ns after the falling edge leaves 48 ns
    early = 100e-9 + 2e-9
    late = 300e-9 + 30e-9
    assert post.capture_margin_ns([early, late], RISING_EDGES) == pytest.approx(20.0)
    assert post.capture_margin_ns([late, early], RISING_EDGES) == pytest.approx(20.0)
    assert post.capture_margin_ns([early], RISING_EDGES) == pytest.approx(48.0)


def test_capture_margin_on_either_side_of_the_edge():
    # 1 ns after the rising edge races the capture as much as 1 ns before it
    assert post.capture_margin_ns([151e-9], RISING_EDGES) == pytest.approx(1.0)
    assert post.capture_margin_ns([149e-9], RISING_EDGES) == pytest.approx(1.0)
    # halfway between edges is the best place
    assert post.capture_margin_ns([100e-9], RISING_EDGES) == pytest.approx(50.0)


def test_capture_margin_without_transitions_fails():
    with pytest.raises(post.BenchError):
        post.capture_margin_ns([], RISING_EDGES)
