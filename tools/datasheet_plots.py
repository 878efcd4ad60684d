#!/usr/bin/env python3
"""Datasheet plots from the model at one corner"""
import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_sim  # noqa: E402

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4.5, -3, -2)
CLOCK_HZ = 10e6


def progress(text):
    print(f"datasheet_plots: {text}", file=sys.stderr, flush=True)


def spectrum_dbfs(word, length):
    """Windowed power spectrum of the full-rate word in dB relative to a full-scale sine."""
    window = model_sim.window(length)
    values = np.asarray(word[:length], dtype=float) / 1e6
    power = np.abs(np.fft.rfft(values * window)) ** 2
    full_scale = (np.sum(window) / 2) ** 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def plot_spectrum(record, path, label):
    length = model_sim.RECORD_CYCLES
    spectrum = spectrum_dbfs(record["word"], length)
    frequency = np.arange(spectrum.size) * CLOCK_HZ / length
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency[1:], spectrum[1:], linewidth=0.6)
    axis.axvline(CLOCK_HZ / 64, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS, 4-term Blackman-Harris)")
    axis.set_title(label, fontsize=9)
    axis.set_ylim(-180, 5)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_levels(levels, sndr_values, path, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(levels, sndr_values, marker="o", markersize=3)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 156.25 kHz (dB)")
    axis.set_title(label, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_codes(sweep, picked, path, label):
    codes = sorted(sweep)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(codes, [-sweep[k] for k in codes], marker=".", markersize=3)
    axis.axvline(picked, color="tab:red", linestyle="--", linewidth=0.8, label=f"search picked k = {picked}")
    axis.set_xlabel("pole code k")
    axis.set_ylabel("in-band noise and distortion (dBc)")
    axis.set_title(label, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the model")
    parser.add_argument("--params", required=True, help="model parameter file from a model bench run")
    parser.add_argument("--run", required=True, help="name of the run that made the parameters, for the titles")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--work", default="build/datasheet")
    args = parser.parse_args(argv)
    params = model_sim.read_params(args.params)
    os.makedirs(args.out, exist_ok=True)

    # calibrated tone run
    progress("calibrated -6 dBFS tone")
    record = model_sim.run(params, args.work, name="calibrated", seed=args.seed, settle=model_sim.SETTLE_CYCLES,
                           calibrate=True)
    picked = int(record["k"][-1])
    tone = model_sim.sndr(np.asarray(record["word"], dtype=float), model_sim.TONE_BIN, model_sim.RECORD_CYCLES)
    plot_spectrum(record, os.path.join(args.out, "spectrum_tt.png"),
                  f"model, {args.run}: -6 dBFS at 15.4 kHz, k = {picked}, SNDR {tone['sndr_db']:.1f} dB")

    # SNDR against level at the picked code
    values = []
    for level_db in LEVELS_DBFS:
        level = 10 ** (level_db / 20)
        progress(f"tone at {level_db} dBFS")
        run = model_sim.run(params, args.work, name="level", seed=args.seed, settle=model_sim.SETTLE_CYCLES,
                            level=level, k_force=picked)
        values.append(model_sim.sndr(np.asarray(run["word"], dtype=float), model_sim.TONE_BIN,
                                     model_sim.RECORD_CYCLES)["sndr_db"])
        progress(f"SNDR {values[-1]:.1f} dB")
    plot_levels(LEVELS_DBFS, values, os.path.join(args.out, "sndr_level_tt.png"),
                f"model, {args.run}: calibrated k = {picked}")

    # noiseless code sweep
    progress("noiseless code sweep")
    quiet = model_sim.run(params, args.work, name="quiet", seed=args.seed, noise=False,
                          settle=model_sim.SETTLE_CYCLES, k_force=0)
    sweep = model_sim.code_sweep(quiet["y0"], quiet["u"], quiet["v"], model_sim.TONE_BIN, model_sim.RECORD_CYCLES)
    best, best_sndr = model_sim.best_code(sweep)
    plot_codes(sweep, picked, os.path.join(args.out, "code_sweep_tt.png"),
               f"model, {args.run}: noiseless -6 dBFS tone, best k = {best} ({best_sndr:.1f} dB)")
    for level_db, value in zip(LEVELS_DBFS, values):
        print(f"sndr_at_{str(level_db).replace('-', 'minus_').replace('.', 'p')}_dbfs = {value:.2f}")
    print(f"picked_k = {picked}\nbest_k = {best}\nsndr_tone_db = {tone['sndr_db']:.2f}")
    if not all(math.isfinite(value) for value in values):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
