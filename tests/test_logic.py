"""Modulator logic against the ideal cascade, in Icarus and through ngspice."""

import re
import shutil
import sys
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import ideal_modulator as ideal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import modulator_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "modulator_logic.sv"
BENCH = ROOT / "benches" / "logic" / "modulator_logic_tb.sv"
WRAPPER = ROOT / "benches" / "cosim" / "logic_cosim.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

TONE_WORDS = 256
SETTLE_WORDS = 8
TONE_BIN = 7
TONE_CYCLES = (TONE_WORDS + SETTLE_WORDS + 1) * ideal.DECIMATION

# The reset synchroniser holds the logic for two edges after rst_n rises,
# and dout follows its decimation edge by three edges.
SYNC_CYCLES = 2
DOUT_DELAY = 3

SEARCH_CYCLES = 62_100
SEARCH_LIMIT = 62_000
SEARCH_DC = 0.05


def run_tool(command, cwd=None):
    print("running", " ".join(str(part) for part in command))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


def bits_lines(y1, y2):
    return [f"{a} {b}" for a, b in zip(y1, y2)]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Compile the testbench and return a function that runs it on a bit stream."""
    folder = tmp_path_factory.mktemp("logic_bench")
    compiled = folder / "modulator_logic_tb.vvp"
    result = run_tool(["iverilog", "-g2012", "-Wall", "-o", compiled, RTL, BENCH])
    assert result.returncode == 0, result.stderr
    runs = iter(range(1000))

    def run(y1, y2, k=None, bits_text=None, extra=()):
        number = next(runs)
        bits_path = folder / f"bits_{number}.txt"
        out_path = folder / f"out_{number}.txt"
        if bits_text is None:
            bits_text = "\n".join([f"cycles {len(y1)}"] + bits_lines(y1, y2)) + "\n"
        bits_path.write_text(bits_text)
        command = ["vvp", "-n", compiled, f"+bits={bits_path}", f"+out={out_path}", *extra]
        if k is not None:
            command.append(f"+k_force={k}")
        result = run_tool(command)
        rows = []
        if result.returncode == 0:
            rows = [
                [int(field) for field in line.split()]
                for line in out_path.read_text().splitlines()
                if not line.startswith("#")
            ]
        return result, rows

    return run


def decimation_row(m):
    """Row of the trace whose edge decimates word m (row r follows edge r + 1)."""
    return SYNC_CYCLES + 32 * m + 31


def words_from_rows(rows):
    """Split bench rows into dout words, dfast words and the cycles flagged valid."""
    dfast_count = (len(rows) - decimation_row(0) - 1) // 32 + 1
    dout_count = (len(rows) - decimation_row(0) - DOUT_DELAY - 1) // 32 + 1
    dout = [rows[decimation_row(m) + DOUT_DELAY][1] for m in range(dout_count)]
    dfast = [rows[decimation_row(m)][3] for m in range(dfast_count)]
    valid_cycles = [row[0] for row in rows if row[2] == 1]
    return dout, dfast, valid_cycles


def seen_bits(y1, y2):
    """Drop the bits that arrive while the reset synchroniser still holds the logic."""
    return np.asarray(y1)[SYNC_CYCLES:], np.asarray(y2)[SYNC_CYCLES:]


def tone_input():
    cycles = np.arange(TONE_CYCLES)
    return 0.5 * np.sin(2 * np.pi * TONE_BIN * cycles / (TONE_WORDS * ideal.DECIMATION))


def sndr_db(words):
    values = np.array(words[SETTLE_WORDS : SETTLE_WORDS + TONE_WORDS], dtype=float)
    power = np.abs(np.fft.rfft(values)) ** 2
    signal = power[TONE_BIN]
    return 10 * np.log10(signal / (power[1:].sum() - signal))


# Direct reference for H2

def sinc_kernel_direct(order):
    kernel = np.ones(1, dtype=np.int64)
    for _ in range(order):
        kernel = np.convolve(kernel, np.ones(32, dtype=np.int64))
    return kernel


def direct_words(y1_bits, y2_bits, k):
    """Return dout and dfast from H1 = z^-2 and H2 = (1 - p z^-1)^2 applied as filters.

    The bits are those the logic acts on. Every flop of the bit path starts
    at 0 after reset, so each bit taken as +1 or -1 is -1 before the first.
    """
    count = len(y1_bits)
    y1 = 2 * np.asarray(y1_bits, dtype=np.int64) - 1
    y2 = 2 * np.asarray(y2_bits, dtype=np.int64) - 1

    # Retime both bits by two flops, and delay y1 by two more for H1
    y1_retimed = np.concatenate([[-1, -1], y1[: count - 2]])
    y2_retimed = np.concatenate([[-1, -1], y2[: count - 2]])
    y1_late = np.concatenate([[-1, -1], y1_retimed[: count - 2]])

    # Apply H2 to the second-stage input with coefficients scaled by 10^6
    p = Fraction(1000 - k, 1000)
    taps = [Fraction(1), -2 * p, p * p]
    scaled = [int(tap * 10**6) for tap in taps]
    assert all(Fraction(value, 10**6) == tap for value, tap in zip(scaled, taps))
    w = np.concatenate([[-4, -4], 2 * y2_retimed + 2 * y1_late])
    h2_w = scaled[0] * w[2:] + scaled[1] * w[1:-1] + scaled[2] * w[:-2]
    cancelled = 10**6 * y1_late + h2_w

    # Decimate with sinc5 and sinc3 by direct convolution
    sinc5 = np.convolve(cancelled, sinc_kernel_direct(5))[:count]
    sinc3 = np.convolve(cancelled, sinc_kernel_direct(3))[:count]
    dout = [int(value) for value in sinc5[26::32]]
    dfast = [int(value) for value in sinc3[28::32]]
    return dout, dfast


# Extreme bit streams

def linear_response(term, which, count=64):
    """Full-rate response of a term to one bit (0 y1, 1 y2) set against all zeros."""
    start = 8
    base = np.zeros(count, dtype=np.int64)
    impulse = base.copy()
    impulse[start] = 1
    pair = (impulse, base) if which == 0 else (base, impulse)
    return ((term(*pair) - term(base, base)) // 2)[start:]


def extreme_window(term, order, sign, count=64):
    """Bits that drive the decimated term to its largest value of one sign.

    Returns the y1 and y2 bits of the window, whose last bit is the last one
    the word filters, and the magnitude that the word then reaches. count
    must hold the term's whole response to one bit.
    """
    kernel = sinc_kernel_direct(order)
    responses = [np.convolve(linear_response(term, which, count), kernel) for which in (0, 1)]
    length = max(len(response) for response in responses)
    window = []
    for response in responses:
        padded = np.zeros(length, dtype=np.int64)
        padded[: len(response)] = response
        window.append((sign * padded[::-1] > 0).astype(np.int64))
    swing = sum(int(np.abs(response).sum()) for response in responses)
    return window[0], window[1], swing


def chain_term(index):
    return lambda y1, y2: ideal.cancellation_terms(y1, y2)[index]


def third_difference(term):
    """Word-rate third difference of a term, as a full-rate sequence before sinc5."""
    def difference(y1, y2):
        values = term(y1, y2)
        for _ in range(3):
            values = values - np.concatenate([np.zeros(32, dtype=np.int64), values[:-32]])
        return values
    return difference


def extreme_stream(k):
    """Full-scale, alternating and worst-case streams, one after another, for code k."""
    rng = np.random.default_rng(11)
    segments = []
    count = 8 * 32
    segments.append((np.ones(count, np.int64), np.ones(count, np.int64)))
    segments.append((np.zeros(count, np.int64), np.zeros(count, np.int64)))
    alternate = np.arange(count) % 2
    segments.append((alternate, alternate))
    segments.append((alternate, 1 - alternate))
    pairs = (np.arange(count) // 2) % 2
    segments.append((pairs, pairs))
    segments.append(((np.arange(count) // 80) % 2, (np.arange(count) // 80) % 2))
    y1 = np.concatenate([segment[0] for segment in segments])
    y2 = np.concatenate([segment[1] for segment in segments])

    # Drive each chain, dout and dfast to both extremes in turn
    cancelled = lambda a, b: ideal.cancelled_word(a, b, k)  # noqa: E731
    targets = [(chain_term(index), 5) for index in range(3)]
    targets += [(cancelled, 5), (cancelled, 3)]
    swings = []
    for term, order in targets:
        for sign in (1, -1):
            window_y1, window_y2, swing = extreme_window(term, order, sign)
            # End the window on the sample that a word filters last
            offset = SYNC_CYCLES + (26 if order == 5 else 28)
            pad = (offset - (len(y1) + 64 + len(window_y1) - 1)) % 32
            gap = rng.integers(0, 2, size=(2, 64 + pad))
            y1 = np.concatenate([y1, gap[0], window_y1])
            y2 = np.concatenate([y2, gap[1], window_y2])
            swings.append(swing)
    tail = rng.integers(0, 2, size=(2, 8 * 32))
    return np.concatenate([y1, tail[0]]), np.concatenate([y2, tail[1]]), swings


# Search reference for the logic's arithmetic

ALPHA_SHIFT, BETA_SHIFT, GAMMA_SHIFT = 15, 8, 2
SUM_SHIFTS = {"alpha_beta": 11, "beta_beta": 14, "alpha_gamma": 12, "beta_gamma": 14,
              "gamma_gamma": 16}
FIT_LIMIT = 2**28


def logic_sums(differences):
    """The four search sums as the logic accumulates them, with its dropped bits."""
    sums = [0, 0, 0, 0]
    for dy0, du, dv in differences:
        assert du % 4 == 0 and dv % 4 == 0, "U and V move in steps of 4"
        alpha = (250000 * dy0) >> ALPHA_SHIFT
        beta = (2000 * (du // 4)) >> BETA_SHIFT
        gamma = (dv // 4) >> GAMMA_SHIFT
        sums[0] += (alpha * beta) >> SUM_SHIFTS["alpha_beta"]
        sums[1] += (beta * beta) >> SUM_SHIFTS["beta_beta"]
        sums[1] += (alpha * gamma) >> SUM_SHIFTS["alpha_gamma"]
        sums[2] += (beta * gamma) >> SUM_SHIFTS["beta_gamma"]
        sums[3] += (gamma * gamma) >> SUM_SHIFTS["gamma_gamma"]
    return sums


def logic_pick(sums):
    """Normalise the sums and scan the codes as the logic does; return sums and code."""
    while not all(-FIT_LIMIT <= value < FIT_LIMIT for value in sums):
        sums = [value >> 1 for value in sums]
    best = None
    for k in ideal.CODES:
        value = sums[3]
        for coefficient in (sums[2], sums[1], sums[0]):
            value = coefficient + ((k * value) >> 5)
        power = (k * value) >> 5
        if best is None or power < best[0]:
            best = (power, k)
    return sums, best[1]


def reported_sums(stdout, state):
    match = re.search(rf"search {state} at cycle (\d+) sums (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
                      stdout)
    assert match, f"the bench reported no entry into {state}"
    return int(match.group(1)), [int(value) for value in match.groups()[1:]]


def search_stream(leak=1.0, dc=SEARCH_DC, cycles=SEARCH_CYCLES):
    y1, y2, _ = ideal.modulate(np.full(cycles, dc), leak)
    return y1, y2


SEARCH_CASES = {
    "ideal": dict(leak=1.0),
    "leak_0.99": dict(leak=0.99),
    "leak_0.98": dict(leak=0.98),
    "leak_1.01": dict(leak=1.01),
}


@pytest.fixture(scope="module")
def search_runs(bench):
    """Run the search once on each stream and keep the bits, rows and bench output."""
    runs = {}

    def get(name):
        if name not in runs:
            print(f"running the search on the {name} stream")
            y1, y2 = search_stream(**SEARCH_CASES[name])
            result, rows = bench(y1, y2)
            assert result.returncode == 0, result.stdout + result.stderr
            runs[name] = (y1, y2, result.stdout, rows)
        return runs[name]

    return get


def check_search_run(y1, y2, stdout, rows):
    """Check the sums, the pick, the timing and the outputs of one search run."""
    differences = ideal.search_differences(*seen_bits(y1, y2))
    powers = ideal.in_band_powers(differences)
    expected = ideal.best_code(powers)

    # Compare the sums bit for bit, before and after normalisation
    _, accumulated = reported_sums(stdout, "Normalise")
    _, normalised = reported_sums(stdout, "Scan")
    model_sums = logic_sums(differences)
    assert accumulated == model_sums
    model_normalised, model_pick = logic_pick(model_sums)
    assert normalised == model_normalised

    done_row = next((row[0] for row in rows if row[6] == 1), None)
    assert done_row is not None, "cal_done never rose"
    picked = rows[done_row][4]
    ranked = sorted(ideal.CODES, key=lambda code: powers[code])
    margin = powers[ranked[1]] / powers[ranked[0]] - 1 if powers[ranked[0]] else 0.0
    print(f"picked k = {picked}, exact least power at k = {expected} (next code "
          f"{margin * 100:.2f} % higher), cal_done at edge {done_row + 1}")
    assert picked == expected == model_pick
    assert done_row + 1 < SEARCH_LIMIT

    # Check the outputs around the search
    before, after = rows[SYNC_CYCLES:done_row], rows[done_row:]
    assert all(row[5] == 1 and row[6] == 0 and row[4] == 0 and row[2] == 0 for row in before)
    assert all(row[5] == 0 and row[6] == 1 and row[4] == picked for row in after)
    assert all(row[5] == 0 and row[6] == 0 for row in rows[:SYNC_CYCLES])

    # Expect the first valid word five words after cal_done, then one every 32 cycles
    first_word = (done_row - decimation_row(0)) // 32
    assert decimation_row(first_word) == done_row, "cal_done off a word boundary"
    valid = [row[0] for row in rows if row[2] == 1]
    expected_valid = list(range(decimation_row(first_word + ideal.FILL_WORDS) + DOUT_DELAY,
                                len(rows), 32))
    assert valid == expected_valid and valid

    # Compare the valid words with the reference at the code found
    dout, _, _ = words_from_rows(rows)
    dout_expected, _ = ideal.reference_words(*seen_bits(y1, y2), picked)
    for cycle in valid:
        m = (cycle - DOUT_DELAY - decimation_row(0)) // 32
        assert dout[m] == dout_expected[m]
    return picked, powers


# Reference model

def test_ideal_cascade_cancels_first_stage():
    print("checking Y0 = z^-4 X + 2 (1 - z^-1)^4 E2 on the ideal cascade")
    x = tone_input()[:4096]
    y1, y2, error2 = ideal.modulate(x)
    y0, _, _ = ideal.cancellation_terms(y1, y2)

    # Undo the two retiming cycles before comparing with the ideal identity
    expected = np.zeros(len(x))
    expected[4:] = x[:-4]
    expected += 2 * np.convolve(error2, [1, -4, 6, -4, 1])[: len(x)]
    residual = y0[12:] - expected[10:-2]
    assert np.max(np.abs(residual)) < 1e-9


def test_sinc_reference_known_answers():
    print("checking the sinc kernels and a constant input")
    for order in (3, 5):
        kernel = ideal.sinc_kernel(order)
        assert len(kernel) == 31 * order + 1
        assert int(kernel.sum()) == 32**order
        assert np.array_equal(kernel, sinc_kernel_direct(order))
    ones = np.ones(1024, dtype=np.int64)
    assert ideal.decimated(ones, 5, 26)[5] == 32**5
    assert ideal.decimated(ones, 5, 26)[4] < 32**5
    assert ideal.decimated(ones, 3, 28)[3] == 32**3


def test_leak_defaults_to_the_ideal_cascade():
    print("checking the leak argument of the reference modulator")
    x = tone_input()[:2048]
    ideal_bits = ideal.modulate(x)
    assert all(np.array_equal(a, b) for a, b in zip(ideal_bits, ideal.modulate(x, leak=1.0)))
    leaky = ideal.modulate(x, leak=0.99)
    assert not np.array_equal(ideal_bits[0], leaky[0])


def test_direct_reference_agrees_with_expansion():
    print("checking the direct H2 filter against the expansion at three codes")
    rng = np.random.default_rng(3)
    y1, y2 = rng.integers(0, 2, size=(2, 2048))
    for k in (-32, 7, 31):
        assert direct_words(y1, y2, k) == ideal.reference_words(y1, y2, k)
    dout_ideal, _ = ideal.reference_words(y1, y2, 0)
    assert direct_words(y1, y2, 0)[0] == dout_ideal
    assert direct_words(y1, y2, 5)[0] != dout_ideal


def test_search_reference_known_answers():
    print("checking the exact search reference on hand-made differences")
    # Place the least power outside the codes, on either side
    assert ideal.best_code(ideal.in_band_powers([(1, -1, 0)])) == 31
    assert ideal.best_code(ideal.in_band_powers([(1, 1, 0)])) == -32

    # Make each word's error 10^4 (k - 10)^2, zero at k = 10 alone
    powers = ideal.in_band_powers([(1, -100, 10**4)] * 3)
    assert ideal.best_code(powers) == 10 and powers[10] == 0
    assert powers[9] == powers[11] == 3 * 10**8

    # Keep the lower code of a tie
    assert ideal.best_code(ideal.in_band_powers([(10**2, 0, -(10**6))])) == -10
    assert ideal.best_code(ideal.in_band_powers([(0, 0, 0)])) == -32
    powers = {k: (k - 3) ** 2 for k in ideal.CODES}
    assert ideal.best_code(powers) == 3
    powers[-5] = 0
    powers[20] = 0
    assert ideal.best_code(powers) == -5
    with pytest.raises(ValueError):
        ideal.search_differences(np.zeros(1000, np.int64), np.zeros(1000, np.int64))


def test_search_differences_are_third_differences(monkeypatch):
    print("checking the search differences on words that follow m^3, m^2 and an impulse")
    words = {"cube": np.arange(2000, dtype=np.int64) ** 3,
             "square": np.arange(2000, dtype=np.int64) ** 2,
             "impulse": (np.arange(2000) == 1000).astype(np.int64)}
    bits = np.zeros(2000 * 32, np.int64)
    for name, expected in (("cube", {6}), ("square", {0})):
        monkeypatch.setattr(ideal, "decimated", lambda *_, values=words[name]: values)
        differences = ideal.search_differences(bits, bits)
        assert len(differences) == ideal.SEARCH_WORDS
        assert {value for difference in differences for value in difference} == expected
    monkeypatch.setattr(ideal, "decimated", lambda *_: words["impulse"])
    differences = [difference[0] for difference in ideal.search_differences(bits, bits)]
    assert differences[1000 - ideal.SEARCH_SETTLE_WORDS : 1004 - ideal.SEARCH_SETTLE_WORDS] == [1, -3, 3, -1]
    assert sum(abs(value) for value in differences) == 8


def test_search_model_keeps_exact_pick():
    print("checking that the dropped bits keep the exact pick on more streams")
    for leak, dc in ((0.995, 0.05), (0.97, 0.03), (1.02, -0.05), (1.03, 0.07)):
        y1, y2 = search_stream(leak=leak, dc=dc)
        differences = ideal.search_differences(y1, y2)
        powers = ideal.in_band_powers(differences)
        _, picked = logic_pick(logic_sums(differences))
        print(f"leak {leak}, input {dc} FS: model k = {picked}, exact k = "
              f"{ideal.best_code(powers)}")
        assert picked == ideal.best_code(powers)


# Icarus bench

@pytest.mark.parametrize("k", [0, 5, -7])
def test_logic_matches_reference_bit_exactly(bench, k):
    print(f"running a -6 dBFS tone at k = {k}")
    y1, y2, _ = ideal.modulate(tone_input())
    result, rows = bench(y1, y2, k=k)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(rows) == TONE_CYCLES
    dout, dfast, valid_cycles = words_from_rows(rows)
    dout_expected, dfast_expected = ideal.reference_words(*seen_bits(y1, y2), k)
    print(f"comparing {len(dout)} dout words and {len(dfast)} dfast words")
    assert dout == dout_expected[: len(dout)]
    assert dfast == dfast_expected[: len(dfast)]
    assert valid_cycles == [decimation_row(m) + DOUT_DELAY
                            for m in range(ideal.FILL_WORDS, len(dout))]
    assert all(row[4] == k for row in rows[SYNC_CYCLES:])
    assert all(row[5] == 0 and row[6] == 0 for row in rows)


@pytest.mark.parametrize("k", [-32, 31])
def test_full_scale_streams_match_direct_h2(bench, k):
    y1, y2, swings = extreme_stream(k)
    print(f"running {len(y1)} cycles of full-scale and worst-case bits at k = {k}")

    # Check that the stream reaches past a chain one bit narrower
    w0, w1, w2, dout_swing, dfast_swing = swings[0], swings[2], swings[4], swings[6], swings[8]
    print(f"largest Y0 word {w0}, U word {w1}, V word {w2}, dout {dout_swing}, "
          f"dfast {dfast_swing}")
    assert w0 > 2**25 and w1 // 4 > 2**20 and w2 // 4 >= 2**25
    assert dout_swing > 2**44 and dfast_swing > 2**34

    result, rows = bench(y1, y2, k=k)
    assert result.returncode == 0, result.stdout + result.stderr
    dout, dfast, _ = words_from_rows(rows)
    dout_expected, dfast_expected = direct_words(*seen_bits(y1, y2), k)
    print(f"comparing {len(dout)} dout words and {len(dfast)} dfast words, largest "
          f"{max(map(abs, dout))} and {max(map(abs, dfast))}")
    assert dout == dout_expected[: len(dout)]
    assert dfast == dfast_expected[: len(dfast)]
    assert max(map(abs, dout)) > 2**44 and max(map(abs, dfast)) > 2**34


def test_dc_input_settles_to_half_scale(bench):
    print("running a -6 dBFS DC input")
    y1, y2, _ = ideal.modulate(np.full(2048, 0.5))
    result, rows = bench(y1, y2)
    assert result.returncode == 0, result.stdout + result.stderr
    dout, dfast, _ = words_from_rows(rows)
    settled = np.array(dout[SETTLE_WORDS:], dtype=float) / ideal.FULL_SCALE_SINC5
    print(f"worst settled dout error {np.max(np.abs(settled - 0.5)) * 100:.5f} % FS")
    assert np.all(np.abs(settled - 0.5) < 1e-4)
    assert abs(dfast[SETTLE_WORDS] / ideal.FULL_SCALE_SINC3 - 0.5) < 1e-3
    # the modulator bench reads the RTL's dfast with its own full-scale constant
    assert abs(dfast[SETTLE_WORDS] / modulator_post.DFAST_FULL_SCALE - 0.5) < 1e-3


def test_reset_leaves_no_unknown_output(bench):
    print("checking outputs through and after reset")
    y1, y2, _ = ideal.modulate(np.full(256, 0.05))
    result, rows = bench(y1, y2)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "reset_unknowns = 0" in result.stdout

    print("checking that a run without reset is caught")
    result, _ = bench(y1, y2, extra=["+skip_reset"])
    assert result.returncode != 0
    assert "reset_unknowns = 0" not in result.stdout


@pytest.mark.parametrize("fault", ["swapped", "y2_inverted"])
def test_bit_slip_moves_result(bench, fault):
    y1, y2, _ = ideal.modulate(tone_input())
    result, rows = bench(y1, y2)
    assert result.returncode == 0
    good = sndr_db(words_from_rows(rows)[0])
    print(f"tone SNDR with correct bits {good:.1f} dB")
    assert good > 90

    wrong_y1, wrong_y2 = (y2, y1) if fault == "swapped" else (y1, 1 - y2)
    result, rows = bench(wrong_y1, wrong_y2)
    assert result.returncode == 0
    bad = sndr_db(words_from_rows(rows)[0])
    print(f"tone SNDR with {fault} bits {bad:.1f} dB")
    assert bad < 70


@pytest.mark.parametrize("k, expected_db", [(10, 95.1), (0, 75.3), (-10, 69.3)])
def test_leaky_first_stage_known_answer(bench, k, expected_db):
    print(f"running a -6 dBFS tone through a first stage with leak 0.99 at k = {k}")
    y1, y2, _ = ideal.modulate(tone_input(), leak=0.99)
    result, rows = bench(y1, y2, k=k)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = sndr_db(words_from_rows(rows)[0])
    print(f"dout SNDR {measured:.2f} dB, expected about {expected_db} dB")
    assert abs(measured - expected_db) < 1.0


@pytest.mark.parametrize("name", list(SEARCH_CASES))
def test_search_picks_least_power(search_runs, name):
    y1, y2, stdout, rows = search_runs(name)
    picked, _ = check_search_run(y1, y2, stdout, rows)
    if name == "leak_0.99":
        assert picked in (9, 10, 11)


def test_search_survives_worst_case_differences(bench):
    print("running the search on bits that drive each third difference of the words to its extremes")
    rng = np.random.default_rng(17)
    y1, y2 = rng.integers(0, 2, size=(2, SEARCH_CYCLES))
    swings = []
    for index in range(3):
        for sign in (1, -1):
            window_y1, window_y2, swing = extreme_window(third_difference(chain_term(index)), 5,
                                                         sign, count=160)
            word = 20 + 12 * len(swings)
            end = SYNC_CYCLES + 26 + 32 * word
            y1[end - len(window_y1) + 1 : end + 1] = window_y1
            y2[end - len(window_y2) + 1 : end + 1] = window_y2
            swings.append(swing)
    print(f"largest third differences: Y0 {swings[0]}, U {swings[2]}, V {swings[4]}")
    assert swings[0] > 2**26 and swings[2] // 4 > 2**22 and swings[4] // 4 > 2**26

    differences = ideal.search_differences(*seen_bits(y1, y2))
    for index in range(3):
        assert max(abs(difference[index]) for difference in differences) == swings[2 * index]
    result, rows = bench(y1, y2)
    assert result.returncode == 0, result.stdout + result.stderr
    check_search_run(y1, y2, result.stdout, rows)


def test_search_keeps_first_code_on_tie(bench):
    print("running the search on alternating bits, whose words never change")
    alternate = np.arange(SEARCH_CYCLES) % 2
    result, rows = bench(alternate, alternate)
    assert result.returncode == 0, result.stdout + result.stderr
    powers = ideal.in_band_powers(ideal.search_differences(*seen_bits(alternate, alternate)))
    assert len(set(powers.values())) == 1
    picked, _ = check_search_run(alternate, alternate, result.stdout, rows)
    assert picked == -32


def test_reset_mid_run_restarts_search(bench, search_runs):
    y1, y2, _, reference_rows = search_runs("ideal")
    leaky_y1, leaky_y2 = search_stream(leak=0.99)
    reset_cycles = 3
    partial = 4000

    # Reset after a finished search, again in the middle of one, then search afresh
    lines = [f"cycles {len(leaky_y1) + 2 * reset_cycles + partial + len(y1)}"]
    lines += bits_lines(leaky_y1, leaky_y2) + [f"reset {reset_cycles}"]
    lines += bits_lines(y1[:reset_cycles + partial], y2[:reset_cycles + partial])
    lines += [f"reset {reset_cycles}"] + bits_lines(y1[:reset_cycles], y2[:reset_cycles])
    lines += bits_lines(y1, y2)
    print(f"running {len(lines) - 3} cycles with two resets")
    result, rows = bench(None, None, bits_text="\n".join(lines) + "\n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "reset_unknowns = 0" in result.stdout

    first_reset = len(leaky_y1)
    second_reset = first_reset + reset_cycles + partial
    restart = second_reset + reset_cycles
    finished = rows[first_reset - 1]
    assert finished[6] == 1 and finished[4] == 10, "the first search did not finish at k = 10"
    middle = rows[second_reset - 1]
    assert middle[5] == 1 and middle[6] == 0, "the second reset came outside a search"

    # Expect every output cleared while rst_n is low
    for start in (first_reset, second_reset):
        for row in rows[start : start + reset_cycles]:
            assert row[1:] == [0, 0, 0, 0, 0, 0], row

    # Expect the run after the last release to repeat a run from power-up
    after = [row[1:] for row in rows[restart:]]
    assert len(after) == len(reference_rows)
    assert after == [row[1:] for row in reference_rows]
    print(f"{len(after)} rows after the last reset repeat the run from power-up")


@pytest.mark.parametrize(
    "case, text",
    [
        ("no_count", "0 1\n1 0\n"),
        ("bad_value", "cycles 3\n0 1\n1 2\n0 0\n"),
        ("unknown_value", "cycles 3\n0 1\nx 0\n0 0\n"),
        ("extra_field", "cycles 2\n0 1 1\n1 0\n"),
        ("truncated", "cycles 5\n0 1\n1 0\n"),
        ("too_long", "cycles 1\n0 1\n1 0\n"),
        ("zero_reset", "cycles 2\nreset 0\n0 1\n1 0\n"),
        ("garbled_reset", "cycles 2\nreset x\n0 1\n1 0\n"),
        ("reset_at_end", "cycles 2\n0 1\n1 0\nreset 2\n"),
    ],
)
def test_garbled_bit_stream_fails(bench, case, text):
    print(f"feeding a bit stream with {case.replace('_', ' ')}")
    result, _ = bench(None, None, bits_text=text)
    assert result.returncode != 0
    assert "logic bench done" not in result.stdout


def test_missing_bit_stream_fails(tmp_path):
    print("running the bench on a missing file")
    compiled = tmp_path / "tb.vvp"
    assert run_tool(["iverilog", "-g2012", "-o", compiled, RTL, BENCH]).returncode == 0
    result = run_tool(["vvp", "-n", compiled, f"+bits={tmp_path / 'none.txt'}",
                       f"+out={tmp_path / 'out.txt'}"])
    assert result.returncode != 0
    assert "logic bench done" not in result.stdout


# Lint

def test_rtl_compiles_without_warnings(tmp_path):
    result = run_tool(["iverilog", "-g2012", "-Wall", "-o", tmp_path / "rtl.vvp", RTL])
    assert result.returncode == 0 and result.stdout + result.stderr == ""
    result = run_tool(["verilator", "--lint-only", "-Wall", RTL])
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stdout + result.stderr


# ngspice co-simulation

SMOKE_CYCLES = 250
SMOKE_RELEASE_NS = 2000
SMOKE_K = 5


def smoke_edge_ns(cycle):
    return 50 + 100 * (cycle - 1)


def smoke_pin(cycle, delay_ns, high_ns, period_ns):
    time = smoke_edge_ns(cycle) - delay_ns
    return int(time > 0 and time % period_ns < high_ns)


def test_cosim_smoke(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    print("compiling the co-simulation wrapper")
    result = run_tool(["iverilog", "-g2012", "-Wall", "-s", "logic_cosim",
                       "-o", tmp_path / "logic_cosim.vvp", RTL, WRAPPER])
    assert result.returncode == 0 and result.stderr == "", result.stderr

    print("running the smoke deck in ngspice")
    result = run_tool(["ngspice", "-b", SMOKE_DECK], cwd=tmp_path)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()

    trace = tmp_path / "logic_trace.txt"
    assert trace.exists(), "the logic wrote no trace"
    rows = [[int(field) for field in line.split()]
            for line in trace.read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == list(range(1, SMOKE_CYCLES + 1))

    # Compare the captured bits with the pulse sources
    assert [row[1] for row in rows] == [smoke_pin(c, 100, 200, 500) for c in range(1, 251)]
    assert [row[2] for row in rows] == [smoke_pin(c, 200, 300, 700) for c in range(1, 251)]

    # Compare the outputs with the reference from the first edge the logic acts on
    first = next(c for c in range(1, 251) if smoke_edge_ns(c) > SMOKE_RELEASE_NS)
    after = rows[first - 1 + SYNC_CYCLES:]
    y1 = np.array([row[1] for row in after])
    y2 = np.array([row[2] for row in after])
    dout_expected, dfast_expected = ideal.reference_words(y1, y2, SMOKE_K)
    dfast_words = (len(after) - 32) // 32 + 1
    dout_words = (len(after) - 32 - DOUT_DELAY) // 32 + 1
    print(f"first edge after reset is cycle {first}, comparing {dfast_words} dfast words")
    assert [after[32 * m + 31][3] for m in range(dfast_words)] == dfast_expected[:dfast_words]
    assert [after[32 * m + 31 + DOUT_DELAY][4] for m in range(dout_words)] == \
        dout_expected[:dout_words]
    valid = [row[0] for row in rows if row[5] == 1]
    assert valid == [first + SYNC_CYCLES + 32 * m + 31 + DOUT_DELAY
                     for m in range(ideal.FILL_WORDS, dout_words)]
    assert valid, "no valid word in the smoke run"
    assert all(row[6] == SMOKE_K for row in rows[first - 1 + SYNC_CYCLES:])
