#!/usr/bin/env python3
"""Self-checking bench of the modulator logic around the model"""
import argparse
import contextlib
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import model_sim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "modulator_logic.sv")
ICARUS_BENCH = os.path.join(ROOT, "benches", "logic", "modulator_logic_tb.sv")
DECIMATION = 32
SINC5_FULL_SCALE = 10**6 * DECIMATION**5
DOUT_LATENCY_SEARCH = range(0, 97)
# edges from the last bit sampled at the pins that a dout word covers to its update
DOUT_LATENCY = 11
DOUT_WORDS = 60
CODES_CHECKED = (-32, -1, 0, 31)
SEARCH_GAINS_DB = (36.0, 42.0, 50.0)
SEARCH_SEEDS = (1, 2)
LOSS_LIMIT_DB = 0.5
LEAK = 0.99
LEAKY_BEST_CODE = 10
FULL_RATE_MARGIN_DB = 1.0
RESET_CYCLES = 2048


class BenchError(Exception):
    pass


def progress(text):
    print(f"logic_bench: {text}", file=sys.stderr, flush=True)


class Tally:
    """Checks made and failed, with a line for each miss."""

    def __init__(self):
        self.checks = 0
        self.failures = 0
        self.misses = []

    def check(self, name, passed, detail):
        self.checks += 1
        state = "pass" if passed else "MISS"
        progress(f"{state} {name}: {detail}")
        if not passed:
            self.failures += 1
            self.misses.append(f"{name}: {detail}")


# direct reference of the cancelled word

def bipolar(bits):
    return 2 * np.asarray(bits, dtype=np.int64) - 1


def delayed(values, cycles, fill):
    values = np.asarray(values, dtype=np.int64)
    return np.concatenate([np.full(cycles, fill, dtype=np.int64), values[: len(values) - cycles]])


def direct_cancelled_word(y1_bits, y2_bits, k):
    """10^6 Y with Y = z^-2 Y1 + H2 w, w = d1 Y2 - d0 z^-2 Y1, H2 = (1 - p z^-1)^2, p = 1 - k/1000.

    H2's taps are taken directly: 10^6 H2 = 10^6 - 2 (10^6 - 1000 k) z^-1 + (1000 - k)^2 z^-2.
    """
    y1 = bipolar(y1_bits)
    y2 = bipolar(y2_bits)
    w = 2 * y2 + 2 * delayed(y1, 2, -1)
    taps = np.array([10**6, -2 * (10**6 - 1000 * k), (1000 - k) ** 2], dtype=np.int64)
    filtered = np.convolve(w, taps)[: len(w)]
    return 10**6 * delayed(y1, 2, -1) + filtered


def sinc_kernel(order):
    kernel = np.array([1], dtype=np.int64)
    for _ in range(order):
        kernel = np.convolve(kernel, np.ones(DECIMATION, dtype=np.int64))
    return kernel


def sinc5_full_rate(word):
    """sinc5 sum at every cycle, exact in integers (object arithmetic avoids overflow)."""
    return np.convolve(np.asarray(word, dtype=object), sinc_kernel(5).astype(object))[: len(word)]


def dout_words(record):
    """dout at each valid pulse, with the cycle of the pulse."""
    valid = np.flatnonzero(record["dout_valid"] == 1)
    return record["cycle"][valid], record["dout"][valid]


def dout_latency(record, k, words=DOUT_WORDS):
    """The one latency at which every dout word equals the direct reference, or None."""
    reference = sinc5_full_rate(direct_cancelled_word(record["y1"], record["y2"], k))
    cycles, values = dout_words(record)
    cycles, values = cycles[:words], values[:words]
    if len(values) < 8:
        raise BenchError(f"only {len(values)} dout words in the record")
    index = {int(cycle): position for position, cycle in enumerate(record["cycle"])}
    found = []
    for latency in DOUT_LATENCY_SEARCH:
        rows = [index.get(int(cycle) - latency) for cycle in cycles]
        if any(row is None for row in rows):
            continue
        if all(int(reference[row]) == int(value) for row, value in zip(rows, values)):
            found.append(latency)
    return found


# figures from the model

def band_sndr(word, tone_bin, length):
    return model_sim.sndr(np.asarray(word, dtype=float), tone_bin, length)["sndr_db"]


def dout_sndr(record, tone_bin, length):
    """SNDR of dout words over the whole decimated band, with the model's window and bin rules."""
    _, values = dout_words(record)
    words = length // DECIMATION
    if len(values) < words:
        raise BenchError(f"{len(values)} dout words, {words} needed")
    # the decimated band is the full-rate band, so the same routine applies with length 2 * words * 32
    spectrum_length = words
    signal = np.asarray(values[:words], dtype=float) / SINC5_FULL_SCALE
    window = model_sim.window(spectrum_length)
    power = np.abs(np.fft.rfft(signal * window)) ** 2
    tone = model_sim.tone_bins(tone_bin)
    noise = [b for b in range(model_sim.DC_BINS, spectrum_length // 2) if b not in tone]
    return 10 * math.log10(power[list(tone)].sum() / power[noise].sum())


def leaky_params():
    """Ideal parameters with both first-stage integrators leaking to a = 0.99 and no gain error."""
    params = dict(model_sim.IDEAL)
    for stage, ratio in ((1, 0.25), (2, 0.75)):
        # a = (1 + 1/A) / (1 + (1 + ratio)/A) solved for A
        gain = ((1 + ratio) * LEAK - 1) / (1 - LEAK)
        for level in ("mid", "neg", "pos"):
            params[f"int{stage}_gain_{level}_db"] = 20 * math.log10(gain)
    return params


def search_params(gain_db, noise_v):
    params = model_bench.forced_gain(dict(model_sim.IDEAL, int1_noise_v=noise_v), gain_db)
    return params


# Icarus reset test

def icarus_reset(folder, bits):
    """Compile the logic with its Icarus bench, run it through reset, and return reset_unknowns."""
    compiled = os.path.join(folder, "modulator_logic_tb.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", compiled, RTL, ICARUS_BENCH],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")
    bits_path = os.path.join(folder, "reset_bits.txt")
    with open(bits_path, "w") as handle:
        handle.write(f"cycles {len(bits)}\n" + "".join(f"{a} {b}\n" for a, b in bits))

    def run(extra):
        done = subprocess.run(["vvp", "-n", compiled, f"+bits={bits_path}",
                               f"+out={os.path.join(folder, 'reset_out.txt')}", *extra],
                              capture_output=True, text=True, timeout=600)
        match = re.search(r"^reset_unknowns = (\d+)$", done.stdout, re.MULTILINE)
        return done.returncode, (int(match[1]) if match else None), done.stdout

    status, unknowns, output = run([])
    if unknowns is None:
        raise BenchError(f"the Icarus bench printed no reset_unknowns (exit {status}): {output[-300:]}")
    skipped_status, skipped_unknowns, _ = run(["+skip_reset"])
    return unknowns, status, skipped_status, skipped_unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking logic bench")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    tally = Tally()
    try:
        if not args.out:
            raise BenchError("no run folder: give --out or run from a signoff command bench")
        folder = os.path.abspath(args.out)
        os.makedirs(folder, exist_ok=True)
        length = model_sim.RECORD_CYCLES
        tone = model_sim.TONE_BIN

        with contextlib.redirect_stdout(sys.stderr):
            # dout against the direct reference at extreme and ordinary codes
            for k in CODES_CHECKED:
                record = model_sim.run(model_sim.IDEAL, os.path.join(folder, f"dout_k{k}"), name=f"dout_k{k}",
                                       noise=False, cycles=4096, k_force=k, level=0.9)
                found = dout_latency(record, k)
                tally.check(f"dout_k{k}", found == [DOUT_LATENCY],
                            f"dout equals the direct H2 reference at latencies {found}, {DOUT_LATENCY} expected")

            # dout SNDR against the full-rate word
            record = model_sim.run(model_sim.IDEAL, os.path.join(folder, "tone"), name="tone", noise=False,
                                   cycles=length + 2048, k_force=0)
            full_rate = band_sndr(record["word"][-length:], tone, length)
            decimated = dout_sndr(record, tone, length)
            tally.check("dout_sndr", decimated >= full_rate - FULL_RATE_MARGIN_DB,
                        f"dout {decimated:.2f} dB, full-rate word {full_rate:.2f} dB")

            # the search against the exhaustive best
            for gain_db in SEARCH_GAINS_DB:
                for seed in SEARCH_SEEDS:
                    name = f"search_a{gain_db:g}_seed{seed}"
                    figures = model_sim.evaluate(search_params(gain_db, 3e-4), os.path.join(folder, name), seed)
                    tally.check(name, figures["calibration_loss_db"] <= LOSS_LIMIT_DB,
                                f"picked k = {figures['calibration_k']}, best {figures['best_k']}, "
                                f"loss {figures['calibration_loss_db']:.3f} dB in {figures['calibration_cycles']} cycles")

            # the leaky first stage of known best code
            figures = model_sim.evaluate(leaky_params(), os.path.join(folder, "leaky"), 1)
            tally.check("leaky_best", abs(figures["best_k"] - LEAKY_BEST_CODE) <= 1,
                        f"exhaustive best k = {figures['best_k']}, {LEAKY_BEST_CODE} expected")
            tally.check("leaky_search", abs(figures["calibration_k"] - figures["best_k"]) <= 1
                        and figures["calibration_loss_db"] <= LOSS_LIMIT_DB,
                        f"picked k = {figures['calibration_k']}, loss {figures['calibration_loss_db']:.3f} dB")

            # reset in Icarus, on model bits
            record = model_sim.run(model_sim.IDEAL, os.path.join(folder, "reset_bits"), name="reset_bits",
                                   noise=False, cycles=RESET_CYCLES, k_force=0, input="dc", level=0.05)
            bits = list(zip(record["y1"].tolist(), record["y2"].tolist()))
        unknowns, status, skipped_status, skipped_unknowns = icarus_reset(folder, bits)
        tally.check("reset", unknowns == 0 and status == 0, f"{unknowns} unknown output bits after reset")
        tally.check("reset_detector", skipped_status != 0 and (skipped_unknowns or 0) > 0,
                    f"a run without reset gave {skipped_unknowns} unknown bits and exit {skipped_status}")
    except (BenchError, model_sim.ModelError, subprocess.TimeoutExpired, OSError) as error:
        for line in str(error).splitlines():
            progress(f"FAILED {line}")
        return 1

    for miss in tally.misses:
        progress(f"listed miss: {miss}")
    print(f"checks = {tally.checks}")
    print(f"failures = {tally.failures}")
    print(f"reset_unknowns = {unknowns}")
    progress(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
