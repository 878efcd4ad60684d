"""Modulator logic against the ideal cascade, in Icarus and through ngspice."""

import shutil
import sys
import subprocess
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


def run_tool(command, cwd=None):
    print("running", " ".join(str(part) for part in command))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)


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
            lines = [f"cycles {len(y1)}"] + [f"{a} {b}" for a, b in zip(y1, y2)]
            bits_text = "\n".join(lines) + "\n"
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


def words_from_rows(rows):
    """Split bench rows into dout words, dfast words and the cycles flagged valid."""
    dout = [rows[32 * m + 32][1] for m in range((len(rows) - 33) // 32 + 1)]
    dfast = [rows[32 * m + 31][3] for m in range((len(rows) - 32) // 32 + 1)]
    valid_cycles = [row[0] for row in rows if row[2] == 1]
    return dout, dfast, valid_cycles


def tone_input():
    cycles = np.arange(TONE_CYCLES)
    return 0.5 * np.sin(2 * np.pi * TONE_BIN * cycles / (TONE_WORDS * ideal.DECIMATION))


def sndr_db(words):
    values = np.array(words[SETTLE_WORDS : SETTLE_WORDS + TONE_WORDS], dtype=float)
    power = np.abs(np.fft.rfft(values)) ** 2
    signal = power[TONE_BIN]
    return 10 * np.log10(signal / (power[1:].sum() - signal))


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
    ones = np.ones(1024, dtype=np.int64)
    assert ideal.decimated(ones, 5, 26)[5] == 32**5
    assert ideal.decimated(ones, 5, 26)[4] < 32**5
    assert ideal.decimated(ones, 3, 28)[3] == 32**3


# Icarus bench

@pytest.mark.parametrize("k", [0, 5, -7])
def test_logic_matches_reference_bit_exactly(bench, k):
    print(f"running a -6 dBFS tone at k = {k}")
    y1, y2, _ = ideal.modulate(tone_input())
    result, rows = bench(y1, y2, k=None if k == 0 else k)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(rows) == TONE_CYCLES
    dout, dfast, valid_cycles = words_from_rows(rows)
    dout_expected, dfast_expected = ideal.reference_words(y1, y2, k)
    print(f"comparing {len(dout)} dout words and {len(dfast)} dfast words")
    assert dout == dout_expected[: len(dout)]
    assert dfast == dfast_expected[: len(dfast)]
    assert valid_cycles == [32 * m + 32 for m in range(ideal.FILL_WORDS, len(dout))]
    assert all(row[4] == k and row[5] == 0 and row[6] == 0 for row in rows)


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


@pytest.mark.parametrize(
    "case, text",
    [
        ("no_count", "0 1\n1 0\n"),
        ("bad_value", "cycles 3\n0 1\n1 2\n0 0\n"),
        ("unknown_value", "cycles 3\n0 1\nx 0\n0 0\n"),
        ("extra_field", "cycles 2\n0 1 1\n1 0\n"),
        ("truncated", "cycles 5\n0 1\n1 0\n"),
        ("too_long", "cycles 1\n0 1\n1 0\n"),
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

    # Compare the outputs with the reference from the first edge after reset release
    first = next(c for c in range(1, 251) if smoke_edge_ns(c) > SMOKE_RELEASE_NS)
    after = rows[first - 1:]
    y1 = np.array([row[1] for row in after])
    y2 = np.array([row[2] for row in after])
    dout_expected, dfast_expected = ideal.reference_words(y1, y2, SMOKE_K)
    dfast_words = (len(after) - 32) // 32 + 1
    dout_words = (len(after) - 33) // 32 + 1
    print(f"first edge after reset is cycle {first}, comparing {dfast_words} dfast words")
    assert [after[32 * m + 31][3] for m in range(dfast_words)] == dfast_expected[:dfast_words]
    assert [after[32 * m + 32][4] for m in range(dout_words)] == dout_expected[:dout_words]
    valid = [row[0] for row in rows if row[5] == 1]
    assert valid == [first + 32 * m + 32 for m in range(ideal.FILL_WORDS, dout_words)]
    assert valid, "no valid word in the smoke run"
    assert all(row[6] == SMOKE_K for row in rows)
