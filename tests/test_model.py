"""Real-number model against the ideal cascade, and the figures drawn from it."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ideal_modulator as ideal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_sim  # noqa: E402

CASES = ROOT / "tests" / "cases"
LENGTH = model_sim.RECORD_CYCLES
TONE_BIN = model_sim.TONE_BIN
SKIP = 1024
# the reference as the testbench forms it, vrefp - vrefn
REFERENCE = 1.1 - 0.5

GAINS = {1: (0.25, 0.25, 0.0), 2: (0.5, 0.25, 0.0), 3: (1.0, 0.375, 0.25), 4: (0.5, 0.0, 0.25)}
# Margin beyond the swing within which the model holds its fitted polynomial terms
FIT_MARGIN_V = 0.05

# every term of the integrator equation away from its ideal value
ROUGH = {
    1: dict(parasitic_ratio=0.1, gain_neg_db=30.0, gain_mid_db=40.0, gain_pos_db=50.0, swing_v=0.3,
            transfer_1=0.98, transfer_3=-0.4, offset_v=2e-3, transfer_0=-3e-4, level_1=-2e-3,
            transfer_2=0.02, level_2=-0.01, level_step=0.03),
    2: dict(parasitic_ratio=0.05, gain_neg_db=45.0, gain_mid_db=48.0, gain_pos_db=42.0,
            swing_v=0.5, transfer_1=0.99, transfer_3=0.3, offset_v=-3e-3, transfer_0=2e-4, level_1=1e-3,
            transfer_2=-0.01, level_2=0.02, level_step=-0.02),
    3: dict(parasitic_ratio=0.2, gain_neg_db=46.0, gain_mid_db=50.0, gain_pos_db=44.0, swing_v=0.6,
            transfer_1=0.995, transfer_3=-0.1, offset_v=1e-3),
    4: dict(parasitic_ratio=0.1, gain_neg_db=47.0, gain_mid_db=52.0, gain_pos_db=49.0,
            swing_v=0.69, transfer_1=1.01, transfer_3=0.05, offset_v=-2e-3),
}
ROUGH_COMPARATORS = dict(cmp1_offset_v=5e-3, cmp2_offset_v=-4e-3)


def with_params(stages=None, **changes):
    params = dict(model_sim.IDEAL)
    for stage, fields in (stages or {}).items():
        params.update({f"int{stage}_{name}": value for name, value in fields.items()})
    params.update(changes)
    return params


def rough_params():
    return with_params(ROUGH, **ROUGH_COMPARATORS)


def gain36_params():
    return with_params({1: dict(gain_neg_db=36.0, gain_mid_db=36.0, gain_pos_db=36.0)})


def bipolar(bits):
    return 2.0 * np.asarray(bits) - 1.0


def expected_next(record, params, stage):
    """The integrator equation written out in volts, for rows 0 to N-2."""
    gain, first_dac, second_dac = GAINS[stage]
    states = record["states"]
    state = states[:-1, stage - 1]
    source = record["input"][:-1] if stage == 1 else states[:-1, stage - 2]
    first = record["y2"][:-1] if stage == 4 else record["y1"][:-1]
    step = (gain * source - first_dac * bipolar(first) * REFERENCE
            - second_dac * bipolar(record["y2"][:-1]) * REFERENCE)

    def field(name):
        return params[f"int{stage}_{name}"]

    fraction = np.clip(state / field("swing_v"), -1.0, 1.0)
    gain_db = np.where(fraction < 0,
                       field("gain_mid_db") - fraction * (field("gain_neg_db") - field("gain_mid_db")),
                       field("gain_mid_db") + fraction * (field("gain_pos_db") - field("gain_mid_db")))
    open_loop = 10 ** (gain_db / 20)
    leak = ((1 + (1 + field("parasitic_ratio")) / open_loop)
            / (1 + (1 + field("sum_ratio") + field("parasitic_ratio")) / open_loop))
    # The polynomial terms see the state and step held within the fitted range
    limit = field("swing_v") + FIT_MARGIN_V
    held, held_step = np.clip(state, -limit, limit), np.clip(step, -limit, limit)
    return (leak * state
            + step * (field("transfer_1") + field("transfer_2") * held_step + field("transfer_3") * held_step**2)
            + field("transfer_0") + field("level_1") * held + field("level_2") * held**2
            + field("level_step") * held * held_step + field("sum_ratio") * field("offset_v"))


@pytest.fixture(scope="module")
def binary():
    print("building the model with make model-sim")
    done = subprocess.run(["make", "-j1", "model-sim"], cwd=ROOT, capture_output=True, text=True,
                          timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    assert model_sim.BINARY.is_file()
    return model_sim.BINARY


# Independent check against the ideal cascade

def test_ideal_model_matches_python_cascade(binary, tmp_path):
    record = model_sim.run(model_sim.IDEAL, tmp_path, cycles=SKIP + LENGTH, settle=0, k_force=0)
    cycles = np.arange(SKIP + LENGTH)
    tone = 0.5 * 0.6 * np.sin(2 * np.pi * TONE_BIN * cycles / LENGTH)
    assert record["cycle"][0] == 0
    assert np.max(np.abs(record["input"] - tone)) < 1e-12

    y1, y2, _ = ideal.modulate(record["input"] / REFERENCE)
    print(f"bits differing: y1 {np.count_nonzero(record['y1'] != y1)}, "
          f"y2 {np.count_nonzero(record['y2'] != y2)} of {len(y1)}")
    assert np.array_equal(record["y1"], y1)
    assert np.array_equal(record["y2"], y2)

    model_db = model_sim.sndr(record["word"][SKIP:], TONE_BIN, LENGTH)["sndr_db"]
    python_word = ideal.cancelled_word(y1, y2, 0)
    python_db = model_sim.sndr(python_word[SKIP:], TONE_BIN, LENGTH)["sndr_db"]
    print(f"ideal SNDR at k = 0: model {model_db:.3f} dB, Python cascade {python_db:.3f} dB")
    assert abs(model_db - python_db) < 0.05
    assert 86.0 < model_db < 89.0


# Known answers of the SNDR measurement

SYNTHETIC_LENGTH = 2**20
SYNTHETIC_BIN = 1601


def synthetic_word(amplitude, noise_rms, third=0.0, dc=0.0, seed=5):
    cycles = np.arange(SYNTHETIC_LENGTH)
    phase = 2 * np.pi * SYNTHETIC_BIN * cycles / SYNTHETIC_LENGTH
    noise = np.random.default_rng(seed).standard_normal(SYNTHETIC_LENGTH)
    return amplitude * np.sin(phase + 0.3) + third * np.sin(3 * phase + 1.1) + dc + noise_rms * noise


def expected_db(amplitude, noise_rms):
    # white noise puts 1/32 of its power below fs/64
    return 10 * math.log10((amplitude**2 / 2) / (noise_rms**2 / 32))


def test_sndr_of_tone_in_white_noise():
    figures = model_sim.sndr(synthetic_word(5e5, 1e3), SYNTHETIC_BIN, SYNTHETIC_LENGTH)
    doubled = model_sim.sndr(synthetic_word(5e5, 2e3), SYNTHETIC_BIN, SYNTHETIC_LENGTH)
    print(f"SNDR {figures['sndr_db']:.3f} dB against {expected_db(5e5, 1e3):.3f} dB, "
          f"{doubled['sndr_db']:.3f} dB with twice the noise")
    assert abs(figures["sndr_db"] - expected_db(5e5, 1e3)) < 0.2
    assert abs(figures["snr_db"] - figures["sndr_db"]) < 0.05
    assert abs(figures["sndr_db"] - doubled["sndr_db"] - 6.02) < 0.2


def test_sndr_counts_the_third_harmonic():
    figures = model_sim.sndr(synthetic_word(5e5, 1.0, third=50.0), SYNTHETIC_BIN,
                             SYNTHETIC_LENGTH)
    print(f"HD3 {figures['hd3_dbc']:.3f} dBc, SNDR {figures['sndr_db']:.3f} dB, "
          f"noise only {figures['snr_db']:.3f} dB")
    assert abs(figures["hd3_dbc"] + 80.0) < 0.1
    assert abs(figures["sndr_db"] - 80.0) < 0.1
    assert abs(figures["snr_db"] - expected_db(5e5, 1.0)) < 0.2


def test_sndr_ignores_dc():
    plain = model_sim.sndr(synthetic_word(5e5, 1e3), SYNTHETIC_BIN, SYNTHETIC_LENGTH)
    shifted = model_sim.sndr(synthetic_word(5e5, 1e3, dc=2e5), SYNTHETIC_BIN, SYNTHETIC_LENGTH)
    assert abs(plain["sndr_db"] - shifted["sndr_db"]) < 0.01


def test_sndr_rejects_bad_input():
    word = synthetic_word(5e5, 1e3)
    with pytest.raises(ValueError):
        model_sim.sndr(word[:1000], SYNTHETIC_BIN, SYNTHETIC_LENGTH)
    with pytest.raises(ValueError):
        model_sim.sndr(word, SYNTHETIC_LENGTH // 64 // 3 + 1, SYNTHETIC_LENGTH)
    with pytest.raises(ValueError):
        model_sim.sndr(np.where(np.arange(len(word)) == 7, np.nan, word), SYNTHETIC_BIN,
                       SYNTHETIC_LENGTH)
    with pytest.raises(ValueError):
        model_sim.sndr(np.zeros(SYNTHETIC_LENGTH), SYNTHETIC_BIN, SYNTHETIC_LENGTH)


@pytest.mark.parametrize("planted", [7, -5])
def test_code_sweep_finds_planted_code(planted):
    # the U term cancels the Y0 noise exactly at the planted code
    cycles = np.arange(LENGTH)
    rng = np.random.default_rng(11)
    cancelled = 1e-3 * rng.standard_normal(LENGTH)
    y0 = 0.5 * np.sin(2 * np.pi * TONE_BIN * cycles / LENGTH) + cancelled
    y0 += 1e-6 * rng.standard_normal(LENGTH)
    u = -500.0 / planted * cancelled
    sweep = model_sim.code_sweep(y0, u, np.zeros(LENGTH), TONE_BIN, LENGTH)
    best, best_db = model_sim.best_code(sweep)
    print(f"planted {planted}: best {best} at {best_db:.1f} dB, k = 0 at {sweep[0]:.1f} dB")
    assert best == planted
    assert best_db > sweep[planted - 1] + 3 and best_db > sweep[planted + 1] + 3


def test_best_code_in_both_orders():
    assert model_sim.best_code({-3: 70.0, 4: 75.0}) == (4, 75.0)
    assert model_sim.best_code({4: 70.0, -3: 75.0}) == (-3, 75.0)
    with pytest.raises(ValueError):
        model_sim.best_code({})


# Integrator equations

def test_integrators_follow_their_equations(binary, tmp_path):
    params = rough_params()
    record = model_sim.run(params, tmp_path, noise=False, cycles=4096, settle=0, k_force=0)
    states = record["states"]
    for stage in range(1, 5):
        error = np.max(np.abs(states[1:, stage - 1] - expected_next(record, params, stage)))
        print(f"int{stage}: largest error {error:.2e} V")
        assert error < 1e-12

    # Check that the first integrator reaches both held ends of its gain curve
    swing = params["int1_swing_v"]
    assert np.count_nonzero(states[:, 0] > swing) > 0
    assert np.count_nonzero(states[:, 0] < -swing) > 0
    assert np.array_equal(record["y1"], states[:, 1] >= 5e-3)
    assert np.array_equal(record["y2"], states[:, 3] >= -4e-3)


def test_leak_of_a_36_db_first_ota(binary, tmp_path):
    params = gain36_params()
    record = model_sim.run(params, tmp_path, noise=False, settle=SKIP, k_force=0)
    gain = 10 ** (36 / 20)
    leak = (1 + 1 / gain) / (1 + 1.25 / gain)
    v1 = record["states"][:, 0]
    step = 0.25 * record["input"][:-1] - 0.25 * bipolar(record["y1"][:-1]) * REFERENCE
    large = np.abs(v1[:-1]) > 0.05
    measured = (v1[1:] - step)[large] / v1[:-1][large]
    print(f"leak {leak:.6f}, measured {measured.min():.9f} to {measured.max():.9f}")
    assert np.max(np.abs(measured - leak)) < 1e-9

    sweep = model_sim.code_sweep(record["y0"], record["u"], record["v"], TONE_BIN, LENGTH)
    best, best_db = model_sim.best_code(sweep)
    print(f"best code {best} at {best_db:.2f} dB, k = 0 at {sweep[0]:.2f} dB")
    assert 1 <= best <= 6
    assert best_db > sweep[0] + 3


def test_noise_sequences(binary, tmp_path):
    params = with_params({1: dict(noise_v=1e-3), 2: dict(noise_v=2e-3)})
    record = model_sim.run(params, tmp_path, name="seed3", seed=3, cycles=16384, settle=0, k_force=0)
    states = record["states"]
    first_step = 0.25 * record["input"][:-1] - 0.25 * bipolar(record["y1"][:-1]) * REFERENCE
    second_step = 0.5 * states[:-1, 0] - 0.25 * bipolar(record["y1"][:-1]) * REFERENCE
    first = (np.diff(states[:, 0]) - first_step) / 0.25
    second = (np.diff(states[:, 1]) - second_step) / 0.75
    correlation = np.corrcoef(first, second)[0, 1]
    lag = np.corrcoef(first[1:], first[:-1])[0, 1]
    print(f"noise rms {first.std():.4e} and {second.std():.4e} V, cross {correlation:.4f}, "
          f"lag-1 {lag:.4f}")
    assert abs(first.std() / 1e-3 - 1) < 0.03
    assert abs(second.std() / 2e-3 - 1) < 0.03
    assert abs(first.mean()) < 5e-5
    assert abs(correlation) < 0.03 and abs(lag) < 0.03

    again = model_sim.run(params, tmp_path, name="seed3_again", seed=3, cycles=16384, settle=0,
                          k_force=0)
    other = model_sim.run(params, tmp_path, name="seed4", seed=4, cycles=16384, settle=0, k_force=0)
    quiet = model_sim.run(params, tmp_path, name="quiet", noise=False, cycles=16384, settle=0,
                          k_force=0)
    assert np.array_equal(again["states"], states)
    assert not np.array_equal(other["states"], states)
    quiet_first = np.diff(quiet["states"][:, 0]) - (
        0.25 * quiet["input"][:-1] - 0.25 * bipolar(quiet["y1"][:-1]) * REFERENCE)
    assert np.max(np.abs(quiet_first)) < 1e-15


def test_thermal_noise_sets_the_sndr(binary, tmp_path):
    noise = math.sqrt(32 * (0.3**2 / 2) / 1e7)
    params = with_params({1: dict(noise_v=noise)})
    result = model_sim.evaluate(params, tmp_path, seed=2, k_force=0)
    combined = -10 * math.log10(10 ** (-result["noise_db"] / 10)
                                + 10 ** (-result["sndr_noiseless_db"] / 10))
    print(f"noise_db {result['noise_db']:.2f}, noiseless {result['sndr_noiseless_db']:.2f}, "
          f"expected {combined:.2f}, SNDR {result['sndr_db']:.2f} dB")
    assert abs(result["noise_db"] - 70.0) < 1e-9
    assert abs(result["sndr_db"] - combined) < 0.5
    assert result["calibration_k"] == 0 and result["calibration_cycles"] is None
    assert not list(tmp_path.glob("*.record"))


# Garbled inputs

@pytest.mark.parametrize("case, message", [
    ("model_params_missing.txt", "int3_swing_v missing"),
    ("model_params_unknown.txt", "unknown parameter int5_gain_mid_db"),
    ("model_params_garbled.txt", "int2_transfer_1 is not a number"),
])
def test_garbled_parameter_file_fails(binary, tmp_path, case, message):
    path = CASES / case
    done = subprocess.run([str(binary), f"+params={path}", f"+out={tmp_path / 'out.record'}",
                           "+cycles=10"], capture_output=True, text=True, timeout=60)
    print(done.stdout.strip().splitlines()[0] if done.stdout.strip() else done.stderr)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    with pytest.raises(model_sim.ModelError, match=message):
        model_sim.run(path, tmp_path, cycles=10)
    with pytest.raises(model_sim.ModelError):
        model_sim.read_params(path)


def test_parameter_sets_are_checked(binary, tmp_path):
    missing = dict(model_sim.IDEAL)
    del missing["cmp2_offset_v"]
    with pytest.raises(model_sim.ModelError, match="missing cmp2_offset_v"):
        model_sim.run(missing, tmp_path, cycles=10)
    with pytest.raises(model_sim.ModelError, match="unknown"):
        model_sim.write_params(tmp_path / "p", with_params(int1_gain_db=40.0))
    with pytest.raises(model_sim.ModelError, match="not a finite number"):
        model_sim.write_params(tmp_path / "p", with_params(int1_offset_v=math.nan))
    with pytest.raises(model_sim.ModelError, match="cannot open"):
        model_sim.run(tmp_path / "absent.params", tmp_path, cycles=10)
    model_sim.write_params(tmp_path / "round.params", rough_params())
    assert model_sim.read_params(tmp_path / "round.params") == rough_params()


@pytest.mark.parametrize("code", [-7, 13])
def test_record_terms_rebuild_the_word(binary, tmp_path, code):
    record = model_sim.run(model_sim.IDEAL, tmp_path, cycles=4096, settle=SKIP, k_force=code)
    rebuilt = 10**6 * record["y0"] + 2000 * code * record["u"] + code * code * record["v"]
    assert np.all(record["k"] == code)
    assert np.array_equal(record["word"], rebuilt)
    reference = ideal.cancelled_word(record["y1"], record["y2"], code)
    assert np.array_equal(record["word"][8:], reference[8:])


def test_record_parser_rejects_short_and_garbled_records(binary, tmp_path):
    model_sim.run(model_sim.IDEAL, tmp_path, cycles=4, settle=222)
    path = tmp_path / "model.record"
    record = model_sim.read_record(path, 4)
    assert list(record["cycle"]) == [222, 223, 224, 225]
    dfast = [int(line.split()[11]) for line in path.read_text().splitlines()[3:]]
    print(f"dfast at cycles 222 to 225: {dfast}")
    assert model_sim.dfast_at(record, 224) == dfast[2] != 0
    with pytest.raises(model_sim.ModelError, match="no cycle 226"):
        model_sim.dfast_at(record, 226)
    lines = path.read_text().splitlines()

    short = tmp_path / "short.record"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_sim.ModelError, match="3 record lines where 4"):
        model_sim.read_record(short, 4)

    garbled = tmp_path / "garbled.record"
    fields = lines[4].split()
    fields[3] = "12x4"
    garbled.write_text("\n".join(lines[:4] + [" ".join(fields)] + lines[5:]) + "\n")
    with pytest.raises(model_sim.ModelError, match="garbled"):
        model_sim.read_record(garbled, 4)

    cut = tmp_path / "cut.record"
    cut.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:-2])]) + "\n")
    with pytest.raises(model_sim.ModelError, match="fields"):
        model_sim.read_record(cut, 4)

    with pytest.raises(model_sim.ModelError, match="no model record"):
        model_sim.read_record(tmp_path / "absent.record", 4)


# Replay

def test_replay_reproduces_the_record(binary, tmp_path):
    params = rough_params()
    start, count = 100, 1000
    record = model_sim.run(params, tmp_path, noise=False, cycles=start + count + 1, settle=0,
                           k_force=0)
    span = slice(start, start + count)
    text = model_sim.replay_text(start, record["states"][start], record["input"][span],
                                 record["y1"][span], record["y2"][span])
    replayed = model_sim.replay(params, tmp_path, text)
    error = np.max(np.abs(replayed - record["states"][start + 1 : start + count + 1]))
    print(f"replay of cycles {start} to {start + count - 1}: largest error {error:.2e} V")
    assert error < 1e-9

    flipped = record["y1"][span].copy()
    flipped[400] ^= 1
    text = model_sim.replay_text(start, record["states"][start], record["input"][span], flipped,
                                 record["y2"][span])
    changed = model_sim.replay(params, tmp_path, text, name="flipped")
    assert np.max(np.abs(changed - replayed)) > 1e-2


def test_replay_rejects_a_gap(binary, tmp_path):
    path = tmp_path / "gap.input"
    path.write_text("start 10 0 0 0 0\n10 0.01 1 0\n12 0.01 0 1\n")
    model_sim.write_params(tmp_path / "ideal.params", model_sim.IDEAL)
    done = subprocess.run([str(binary), f"+params={tmp_path / 'ideal.params'}",
                           f"+out={tmp_path / 'gap.output'}", f"+replay={path}"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cycle 12 where 11 was due" in done.stdout + done.stderr
    with pytest.raises(model_sim.ModelError, match="model_bench exited"):
        model_sim.replay(model_sim.IDEAL, tmp_path, path.read_text(), name="gap")
    with pytest.raises(model_sim.ModelError, match="0 or 1"):
        model_sim.replay_text(10, [0.0] * 4, [0.0], [2], [0])
    with pytest.raises(model_sim.ModelError, match="begins with"):
        model_sim.replay(model_sim.IDEAL, tmp_path, "10 0.01 1 0\n")


# Calibration through the logic's search

def test_calibration_lands_on_the_best_code(binary, tmp_path):
    result = model_sim.evaluate(gain36_params(), tmp_path, seed=1, keep_records=True)
    print(f"cal_done at cycle {result['calibration_cycles']}, k {result['calibration_k']}, "
          f"best {result['best_k']}, loss {result['calibration_loss_db']:.2f} dB")
    assert result["calibration_cycles"] < 65536
    assert abs(result["calibration_k"] - result["best_k"]) <= 1
    assert result["calibration_loss_db"] <= 0.5

    record = model_sim.read_record(tmp_path / "calibrated.record", LENGTH)
    assert np.all(record["k"] == result["calibration_k"])
    assert np.all(record["cal_done"] == 1)


def test_calibration_loss_is_judged_on_the_noisy_bits(binary, tmp_path):
    print("a code forced away from the best loses SNDR on the same noisy record")
    params = dict(gain36_params(), int1_noise_v=3e-4)
    result = model_sim.evaluate(params, tmp_path, seed=2, k_force=-10)
    assert result["best_k"] > 0
    assert result["calibration_loss_db"] == pytest.approx(result["sndr_at_best_k_db"] - result["sndr_db"])
    assert result["calibration_loss_db"] > 1.0
    assert result["calibration_loss_noiseless_db"] == pytest.approx(
        result["sndr_best_db"] - result["sndr_by_code"][-10])
    assert result["calibration_loss_noiseless_db"] > 1.0
    print("the best code itself loses nothing")
    result = model_sim.evaluate(params, tmp_path, seed=2, k_force=result["best_k"])
    assert result["calibration_loss_db"] == 0.0
    assert result["calibration_loss_noiseless_db"] == 0.0
