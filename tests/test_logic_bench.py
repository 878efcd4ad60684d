"""Logic bench references and checks"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic_bench  # noqa: E402

import ideal_modulator as ideal  # noqa: E402


def random_bits(count, seed):
    generator = np.random.default_rng(seed)
    return generator.integers(0, 2, count), generator.integers(0, 2, count)


@pytest.mark.parametrize("k", [-32, -7, 0, 13, 31])
def test_direct_word_equals_the_expanded_one(k):
    print(f"comparing the direct H2 taps with 10^6 Y0 + 2000 k U + k^2 V at k = {k}")
    y1, y2 = random_bits(500, 3)
    direct = logic_bench.direct_cancelled_word(y1, y2, k)
    # the reference retimes by two edges, the direct word takes the pins as they are,
    # and the two fill their first samples differently
    expanded = ideal.cancelled_word(y1, y2, k)
    assert np.array_equal(direct[2:-2], expanded[4:])


def test_direct_word_tracks_a_sign_error():
    y1, y2 = random_bits(200, 4)
    assert not np.array_equal(logic_bench.direct_cancelled_word(y1, y2, 5),
                              logic_bench.direct_cancelled_word(y1, y2, -5))


def test_sinc5_of_a_constant():
    print("a constant 1 reaches 32^5 after 156 samples")
    result = logic_bench.sinc5_full_rate(np.ones(400, dtype=np.int64))
    assert result[155] == 32**5
    assert result[154] < 32**5


def record_with_latency(k, latency, count=1200, seed=5):
    """A record whose dout words follow the direct reference by a known number of edges."""
    y1, y2 = random_bits(count, seed)
    reference = logic_bench.sinc5_full_rate(logic_bench.direct_cancelled_word(y1, y2, k))
    cycle = np.arange(count)
    valid = np.zeros(count, dtype=np.int64)
    dout = np.zeros(count, dtype=object)
    for edge in range(200, count, 32):
        valid[edge] = 1
        dout[edge] = reference[edge - latency]
    return {"cycle": cycle, "y1": y1, "y2": y2, "dout_valid": valid, "dout": dout}


@pytest.mark.parametrize("latency", [11, 12])
def test_latency_is_found(latency):
    record = record_with_latency(7, latency)
    assert logic_bench.dout_latency(record, 7) == [latency]
    print("the same words against the wrong code match at no latency")
    assert logic_bench.dout_latency(record, -7) == []


def test_latency_needs_words():
    record = record_with_latency(0, 11, count=300)
    with pytest.raises(logic_bench.BenchError, match="dout words"):
        logic_bench.dout_latency(record, 0)


def test_tally_counts_misses():
    tally = logic_bench.Tally()
    tally.check("first", True, "fine")
    tally.check("second", False, "off by one")
    tally.check("third", False, "off by two")
    assert (tally.checks, tally.failures) == (3, 2)
    assert tally.misses == ["second: off by one", "third: off by two"]


def test_leaky_parameters_give_the_leak():
    params = logic_bench.leaky_params()
    for stage, ratio in ((1, 0.25), (2, 0.75)):
        gain = 10 ** (params[f"int{stage}_gain_mid_db"] / 20)
        leak = (1 + 1 / gain) / (1 + (1 + ratio) / gain)
        assert leak == pytest.approx(logic_bench.LEAK, abs=1e-12)
    assert params["int3_gain_mid_db"] == 200.0


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 1
