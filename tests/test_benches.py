"""Modulator and model bench scripts"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402
import model_sim  # noqa: E402
import modulator_bench as bench  # noqa: E402
import modulator_post as post  # noqa: E402


# reset timing of the deck

def test_reset_release_is_read_from_the_deck():
    assert bench.reset_release_ns("x\nvreset rst_n 0 pwl(0 0 3.8u 0 3.801u {vdd})\n") == pytest.approx(3800)
    with pytest.raises(bench.BenchError, match="vreset"):
        bench.reset_release_ns("vreset rst_n 0 dc 0\n")


@pytest.mark.parametrize("release, edges", [(10, 0), (50, 0), (51, 1), (3800, 38), (4000, 40)])
def test_edges_before_release(release, edges):
    assert bench.edges_before(release) == edges


def test_deck_puts_a_dfast_word_on_cycle_200():
    print("the logic takes two edges to leave reset and decimates every 32 after its 34th edge")
    with open(bench.DECK) as handle:
        logic_cycle = post.CHECK_LAST - bench.edges_before(bench.reset_release_ns(handle.read()))
    assert logic_cycle >= 34 and (logic_cycle - 34) % 32 == 0


# supply power from the deck's log

def test_power_is_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x\npower_mw = 1.2520231200e+00\nWarning: power_mw is a scalar\n")
    assert bench.deck_power_mw(str(log)) == pytest.approx(1.25202312)


@pytest.mark.parametrize("text", ["no power here\n", "power_mw = 1\npower_mw = 2\n", "power_mw = fast\n"])
def test_power_missing_twice_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.deck_power_mw(str(log))


# replay of the transistor states

def test_replay_file_of_one_cycle():
    states = {"i1": [0.1, 0.2], "i2": [-0.3, 0.0], "i3": [0.5, 0.4], "i4": [0.0, -0.1]}
    bits = {"y1": [1.0, -1.0], "y2": [-1.0, 1.0]}
    text = bench.replay_lines(states, bits, 0.3, 1)
    assert text == "start 101 0.20000000000000001 0 0.40000000000000002 -0.10000000000000001\n101 0.29999999999999999 0 1\n"


def test_replay_errors_take_the_worst_cycle_in_either_order():
    states = {name: np.array([0.0, 0.1, 0.2, 0.3]) for name in ("i1", "i2", "i3", "i4")}
    replayed = np.tile(np.array([[0.1], [0.2], [0.3]]), (1, 4))
    replayed[0, 0] += 0.006
    replayed[2, 1] -= 0.003
    largest, rms = bench.replay_errors_pct(states, replayed)
    assert largest["i1"] == pytest.approx(1.0)
    assert largest["i2"] == pytest.approx(0.5)
    assert largest["i3"] == pytest.approx(0.0, abs=1e-12)
    assert rms["i1"] == pytest.approx(1.0 / 3**0.5)
    moved = np.tile(np.array([[0.1], [0.2], [0.3]]), (1, 4))
    moved[2, 0] -= 0.006
    moved[0, 1] += 0.003
    moved_largest, moved_rms = bench.replay_errors_pct(states, moved)
    assert moved_largest == pytest.approx(largest) and moved_rms == pytest.approx(rms)
    with pytest.raises(bench.BenchError, match="replay of i1"):
        bench.replay_errors_pct(states, replayed[:2])


def test_replay_ratio_of_model_to_ideal():
    ratios = bench.replay_ratios({"i1": 0.01, "i2": 0.05}, {"i1": 0.04, "i2": 0.05})
    assert ratios == {"i1": pytest.approx(0.25), "i2": pytest.approx(1.0)}
    with pytest.raises(bench.BenchError, match="i2"):
        bench.replay_ratios({"i1": 0.01, "i2": 0.05}, {"i1": 0.04, "i2": 0.0})
    with pytest.raises(bench.BenchError, match="i2"):
        bench.replay_ratios({"i1": 0.01, "i2": 0.05}, {"i1": 0.04})


def known_integrator(leak=0.998, gain=0.995, constant=-3e-4, scatter=1e-5, input_volts=0.3):
    generator = np.random.default_rng(1)
    y1 = np.where(generator.random(101) > 0.5, 1.0, -1.0)
    state = [0.05]
    for bit in y1[:-1]:
        state.append(leak * state[-1] + gain * (0.25 * input_volts - 0.25 * bit * 0.6) + constant
                     + scatter * generator.standard_normal())
    return {"i1": np.array(state)}, {"y1": y1, "y2": np.ones(101)}


def test_leak_and_gain_fit_recovers_a_known_integrator():
    print("INT1 with a = 0.998, b = 0.995 and c = -0.3 mV on random bits, 10 uV scatter")
    states, bits = known_integrator()
    start, step, end = bench.integrator_steps(states, bits, 0.3, "i1")
    fit = bench.fit_leak_gain(start, step, end)
    for term, value in (("leak", 0.998), ("gain", 0.995), ("constant", -3e-4)):
        print(f"  {term} {fit[term]:.6g} +- {fit[term + '_se']:.2g}")
        assert abs(fit[term] - value) < 4 * fit[f"{term}_se"]
    assert fit["constant"] == pytest.approx(-3e-4, abs=2e-5)
    assert 0 < fit["leak_se"] < 1e-3

    print("the same run at -0.3 V input gives the same leak")
    states, bits = known_integrator(input_volts=-0.3)
    other = bench.fit_leak_gain(*bench.integrator_steps(states, bits, -0.3, "i1"))
    assert abs(other["leak"] - fit["leak"]) < 4 * (fit["leak_se"] + other["leak_se"])

    with pytest.raises(bench.BenchError):
        bench.fit_leak_gain(start[:3], step[:3], end[:3])
    with pytest.raises(bench.BenchError):
        bench.fit_leak_gain(np.zeros(20), np.full(20, 0.1), np.ones(20))


@pytest.mark.parametrize("fit, model, floor, expected", [
    ((0.9990, 1e-4), (0.9998, 1e-4), 2e-4, 0.0008 / (3 * 2**0.5 * 1e-4)),
    ((0.9998, 1e-4), (0.9990, 1e-4), 2e-4, 0.0008 / (3 * 2**0.5 * 1e-4)),
    ((0.9990, 1e-6), (0.9991, 1e-6), 2e-4, 0.5),
])
def test_agreement_in_both_orders(fit, model, floor, expected):
    assert bench.agreement(fit, model, floor) == pytest.approx(expected)


def test_model_leak_formula():
    params = dict(model_sim.IDEAL, int1_gain_mid_db=40.0, int1_parasitic_ratio=0.2)
    assert bench.model_leak(params, 1) == pytest.approx((1 + 1.2 / 100) / (1 + 1.45 / 100))


# forced first-OTA gain

def test_forced_gain_rescales_the_measured_transfer():
    params = dict(model_sim.IDEAL, int1_gain_mid_db=60.0, int1_gain_pos_db=55.0, int1_gain_neg_db=56.0,
                  int1_transfer_1=0.997, int1_parasitic_ratio=0.2)
    forced = model_bench.forced_gain(params)
    assert forced["int1_gain_pos_db"] == forced["int1_gain_neg_db"] == forced["int1_gain_mid_db"] == 36.0
    expected = 0.997 * (1 / (1 + 1.45 / 10 ** 1.8)) / (1 / (1 + 1.45 / 1000))
    assert forced["int1_transfer_1"] == pytest.approx(expected, rel=1e-12)
    assert params["int1_gain_mid_db"] == 60.0


def test_floor_gains_force_every_integrator_with_its_own_ratios():
    print("the plan's leakage case: 36 dB first OTA, 45 dB for integrators 2 to 4")
    params = dict(model_sim.IDEAL, int1_gain_mid_db=60.0, int1_transfer_1=0.997, int1_parasitic_ratio=0.2,
                  int2_gain_mid_db=58.0, int2_transfer_1=0.996, int2_parasitic_ratio=0.1,
                  int3_gain_mid_db=62.0, int3_transfer_1=0.995, int3_parasitic_ratio=0.3,
                  int4_gain_mid_db=62.0, int4_transfer_1=0.998, int4_parasitic_ratio=0.3)
    forced = model_bench.floor_gains(params)
    assert forced["int1_gain_mid_db"] == 36.0
    for stage, gain, transfer, total in ((2, 58.0, 0.996, 1.85), (3, 62.0, 0.995, 2.925),
                                         (4, 62.0, 0.998, 2.05)):
        assert all(forced[f"int{stage}_gain_{level}_db"] == 45.0 for level in ("mid", "neg", "pos"))
        expected = transfer * (1 / (1 + total / 10 ** 2.25)) / (1 / (1 + total / 10 ** (gain / 20)))
        print(f"integrator {stage}: transfer {forced[f'int{stage}_transfer_1']:.6f}, expected {expected:.6f}")
        assert forced[f"int{stage}_transfer_1"] == pytest.approx(expected, rel=1e-12)
    assert forced["int1_transfer_1"] == pytest.approx(model_bench.forced_gain(params)["int1_transfer_1"])
    assert params["int3_gain_mid_db"] == 62.0


def test_benches_fail_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert bench.main() == 1
