#!/usr/bin/env python3
"""Noiseless sine record of the transistors beside the model"""
import contextlib
import json
import math
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params  # noqa: E402
import model_sim  # noqa: E402
import modulator_post as post  # noqa: E402
import params  # noqa: E402

ROOT = params.ROOT
DECK = os.path.join(ROOT, "benches", "modulator_sine.sp")
CLOCK_HZ = 10e6
PERIOD_NS = 100.0
AMPLITUDE_FS = 0.5
DEFAULT_CYCLES = 2048
DEFAULT_SETTLE = 256
# a coherent prime bin whose third harmonic stays in band from 1,536 cycles up
TONE_BIN = 7
FULL_CYCLES = 2048
SNDR_LIMIT_DB = 2.0
CODE_LIMIT = 1
HD3_LIMIT_DB = 3.0
HD3_FLOOR_DBC = -90.0
TRANSISTOR_MINUTES = 150

# retiming flops ahead of the cancellation logic, and the words it starts from
RETIME_CYCLES = 2


class SineError(Exception):
    pass


def progress(text):
    print(f"sine_bench: {text}", file=sys.stderr, flush=True)


def delayed(values, cycles, fill):
    head = np.full(cycles, fill, dtype=np.int64)
    return np.concatenate([head, np.asarray(values, dtype=np.int64)[: len(values) - cycles]])


def cancellation_terms(y1_bits, y2_bits):
    """Full-rate Y0, U and V of modulator_logic from the bits (0 or 1) that its edges sample."""
    y1 = delayed(2 * np.asarray(y1_bits, dtype=np.int64) - 1, RETIME_CYCLES, -1)
    y2 = delayed(2 * np.asarray(y2_bits, dtype=np.int64) - 1, RETIME_CYCLES, -1)
    w = 2 * y2 + 2 * delayed(y1, 2, -1)
    w_last = delayed(w, 1, -4)
    w_before = delayed(w, 2, -4)
    y0 = delayed(y1, 2, -1) + w - 2 * w_last + w_before
    return y0, w_last - w_before, w_before


def analysis_band(length, tone_bin=TONE_BIN):
    """Bins of the band for a record length; a short record widens it to hold the tone and HD3."""
    if length % model_sim.BAND_DIVISOR:
        raise SineError(f"the record of {length} cycles is not a multiple of {model_sim.BAND_DIVISOR}")
    band = length // model_sim.BAND_DIVISOR
    needed = 3 * tone_bin + model_sim.TONE_SIDE_BINS
    return max(band, needed), band >= needed


def spectrum_figures(word, tone_bin, length):
    """SNDR and HD3 of a full-rate word, as model_sim.sndr forms them over analysis_band."""
    band, full_band = analysis_band(length, tone_bin)
    if full_band:
        figures = model_sim.sndr(word, tone_bin, length)
        return figures["sndr_db"], figures["hd3_dbc"]
    samples = np.asarray(word[:length], dtype=float)
    power = np.abs(np.fft.rfft(model_sim.window(length) * samples)) ** 2
    in_band = np.zeros(len(power), dtype=bool)
    in_band[model_sim.DC_BINS: band + 1] = True
    tone = model_sim.tone_bins(tone_bin)
    in_band[tone] = False
    signal = power[tone].sum()
    third = power[model_sim.tone_bins(3 * tone_bin)].sum()
    if signal <= 0:
        raise SineError("no tone in the word")
    return 10 * math.log10(signal / power[in_band].sum()), 10 * math.log10(third / signal)


def code_figures(y0, u, v, tone_bin, length):
    """SNDR and HD3 at every pole code k."""
    y0, u, v = (np.asarray(values, dtype=float) for values in (y0, u, v))
    return {k: spectrum_figures(1e6 * y0 + 2000.0 * k * u + k * k * v, tone_bin, length) for k in model_sim.CODES}


def best(figures):
    code = max(figures, key=lambda k: figures[k][0])
    return code, figures[code][0]


def judge(transistor, model):
    """Verdicts of the model against the transistors: SNDR at the same code, best code, HD3."""
    code_t, _ = best(transistor)
    code_m, _ = best(model)
    sndr_t, hd3_t = transistor[code_t]
    sndr_m, hd3_m = model[code_t]
    hd3_judged = max(hd3_t, hd3_m) > HD3_FLOOR_DBC
    return {
        "sndr_difference_db": sndr_m - sndr_t,
        "sndr_met": abs(sndr_m - sndr_t) <= SNDR_LIMIT_DB,
        "code_difference": code_m - code_t,
        "code_met": abs(code_m - code_t) <= CODE_LIMIT,
        "hd3_difference_db": hd3_m - hd3_t,
        "hd3_judged": hd3_judged,
        "hd3_met": (abs(hd3_m - hd3_t) <= HD3_LIMIT_DB) if hd3_judged else True,
    }


def transistor_bits(run_dir, vdd, settle, cycles):
    """Bits that rising edges settle to settle + cycles - 1 sample, from the deck's bits.txt."""
    path = os.path.join(run_dir, "bits.txt")
    if not os.path.isfile(path):
        raise SineError(f"no bits at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SineError(f"{path}: unreadable: {error}")
    if data.shape[1] != 6 or data.shape[0] < 2:
        raise SineError(f"{path}: expected 6 columns, found {data.shape[1]}")
    time_s = data[:, 0]
    y1, y2, clock = data[:, 1], data[:, 3], data[:, 5]
    try:
        _, falling, period = post.clock_edges(time_s, clock, vdd)
    except post.BenchError as error:
        raise SineError(str(error))
    # edge n + 1 samples the bits that phase 1 after falling edge n holds
    if falling.size < settle + cycles:
        raise SineError(f"the run holds {falling.size} cycles, {settle + cycles} needed")
    instants = falling[settle - 1: settle - 1 + cycles] + 0.45 * period
    bits = {}
    for name, trace in (("y1", y1), ("y2", y2)):
        level = np.interp(instants, time_s, trace)
        bits[name] = (level > vdd / 2).astype(np.int64)
    return bits["y1"], bits["y2"]


def run_transistors(run_dir, header_path, netlist_path, settle, cycles, tone_hz):
    with open(header_path) as handle:
        header_text = handle.read()
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    text = params.compose_deck(DECK, header_path, netlist_path, header_text, netlist_text)
    stop_ns = (settle + cycles + 2) * PERIOD_NS
    text = text.replace("$AMPLITUDE", repr(AMPLITUDE_FS)).replace("$TONE_HZ", repr(tone_hz))
    text = text.replace("$STOP", f"{stop_ns:g}n")
    deck = os.path.join(run_dir, "sine.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(run_dir, "sine.log")
    progress(f"transistor run of {settle + cycles} cycles started")
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=TRANSISTOR_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SineError(f"the transistor run passed {TRANSISTOR_MINUTES} minutes")
    with open(log_path, "w") as handle:
        handle.write(done.stdout)
    progress(f"transistor run finished in {time.monotonic() - started:.0f} s")
    failures = params.simulator_failures(done.stdout)
    if failures:
        raise SineError(f"ngspice failed ({'; '.join(failures[:3])}), see {log_path}")
    if done.returncode != 0:
        raise SineError(f"ngspice exited with {done.returncode}, see {log_path}")


def model_record(run_dir, params_set, settle, cycles):
    record = model_sim.run(params_set, os.path.join(run_dir, "model"), name="sine", noise=False, cycles=cycles,
                           settle=settle, level=AMPLITUDE_FS, tone_bin=TONE_BIN, tone_length=cycles, k_force=0)
    y0, u, v = cancellation_terms(record["y1"], record["y2"])
    # the logic's own terms and this module's must agree once the fill has passed
    skip = 2 * RETIME_CYCLES + 4
    for name, ours in (("y0", y0), ("u", u), ("v", v)):
        if not np.array_equal(ours[skip:], record[name][skip:]):
            raise SineError(f"the cancellation terms differ from the logic's {name} in the model record")
    return record


def result_lines(corner, settle, cycles, full_band, transistor, model, verdict, source):
    code_t, sndr_t = best(transistor)
    code_m, sndr_m = best(model)
    lines = [f"sine check at {corner}: {cycles} cycles after {settle}, tone bin {TONE_BIN}, "
             f"{AMPLITUDE_FS:g} FS, noiseless ({source} cells, model with its noise off)"]
    if not full_band:
        lines.append("short record: the band is widened to hold the tone and HD3, so the figures check "
                     "the tooling only and are not judged")
    lines += [
        f"transistors: best k {code_t}, SNDR {sndr_t:.2f} dB, HD3 {transistor[code_t][1]:.1f} dBc at k {code_t}",
        f"model: best k {code_m}, SNDR {sndr_m:.2f} dB, SNDR {model[code_t][0]:.2f} dB and HD3 "
        f"{model[code_t][1]:.1f} dBc at k {code_t}",
        f"SNDR difference at k {code_t}: {verdict['sndr_difference_db']:+.2f} dB (within {SNDR_LIMIT_DB:g} dB: "
        f"{'met' if verdict['sndr_met'] else 'missed'})",
        f"best code difference: {verdict['code_difference']:+d} (within {CODE_LIMIT}: "
        f"{'met' if verdict['code_met'] else 'missed'})",
        f"HD3 difference: {verdict['hd3_difference_db']:+.1f} dB ("
        + (f"within {HD3_LIMIT_DB:g} dB: {'met' if verdict['hd3_met'] else 'missed'})" if verdict["hd3_judged"]
           else f"both below {HD3_FLOOR_DBC:g} dBc, not judged)"),
    ]
    if full_band:
        met = verdict["sndr_met"] and verdict["code_met"] and verdict["hd3_met"]
        lines.append(f"verdict: {'MET' if met else 'MISSED'}")
    else:
        lines.append("verdict: NOT JUDGED (short record)")
    return lines


def main():
    started = time.monotonic()
    try:
        run_dir = params.setting("SIGNOFF_DIR")
        header_path = params.setting("SIGNOFF_HEADER")
        netlist_path = params.setting("SIGNOFF_NETLIST")
        corner = params.setting("SIGNOFF_CORNER")
        try:
            vdd = float(params.setting("SIGNOFF_VDD"))
            temp = float(params.setting("SIGNOFF_TEMP"))
            cycles = int(float(os.environ.get("SIGNOFF_CYCLES") or DEFAULT_CYCLES))
            settle = int(float(os.environ.get("SINE_SETTLE") or DEFAULT_SETTLE))
        except ValueError as error:
            raise SineError(f"bad bench setting: {error}")
        if settle < 1 or cycles < model_sim.BAND_DIVISOR:
            raise SineError(f"settle must be at least 1 and cycles at least {model_sim.BAND_DIVISOR}")
        _, full_band = analysis_band(cycles)
        os.makedirs(run_dir, exist_ok=True)
        tone_hz = TONE_BIN / cycles * CLOCK_HZ
        progress(f"corner {corner}, {cycles} cycles after {settle}, tone {tone_hz:.1f} Hz")

        # transistors in the background, the block fixtures and the model meanwhile
        with open(netlist_path) as handle:
            netlist_text = handle.read()
        source, _ = params.netlist_source(netlist_text)
        worker = subprocess.Popen([sys.executable, __file__, "--transistors", str(settle), str(cycles), repr(tone_hz)],
                                  env=dict(os.environ))
        try:
            result = params.run(os.path.join(run_dir, "params"), list(params.FIXTURES))
            params_set = model_params.model_parameters(result["parameters"], netlist_text, temp)
            with contextlib.redirect_stdout(sys.stderr):
                record = model_record(run_dir, params_set, settle, cycles)
        except Exception:
            worker.kill()
            raise
        if worker.wait() != 0:
            raise SineError("the transistor run failed")

        y1, y2 = transistor_bits(run_dir, vdd, settle, cycles)
        transistor = code_figures(*cancellation_terms(y1, y2), TONE_BIN, cycles)
        model = code_figures(record["y0"], record["u"], record["v"], TONE_BIN, cycles)
        verdict = judge(transistor, model)
    except (SineError, params.ParamsError, model_params.ModelParamsError, model_sim.ModelError) as error:
        for line in str(error).splitlines():
            progress(f"FAILED {line}")
        return 1

    lines = result_lines(corner, settle, cycles, full_band, transistor, model, verdict, source)
    with open(os.path.join(run_dir, "sine_result.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(run_dir, "sine_result.json"), "w") as handle:
        json.dump({"corner": corner, "cycles": cycles, "settle": settle, "full_band": full_band,
                   "transistor": {str(k): value for k, value in transistor.items()},
                   "model": {str(k): value for k, value in model.items()}, "verdict": verdict}, handle, indent=1)
    for line in lines:
        progress(line)
    code_t, sndr_t = best(transistor)
    code_m, sndr_m = best(model)
    printed = {"transistor_sndr_db": sndr_t, "transistor_best_k": code_t, "transistor_hd3_dbc": transistor[code_t][1],
               "model_sndr_db": sndr_m, "model_best_k": code_m, "model_sndr_at_k_db": model[code_t][0],
               "model_hd3_dbc": model[code_t][1], "sndr_difference_db": verdict["sndr_difference_db"],
               "code_difference": verdict["code_difference"], "hd3_difference_db": verdict["hd3_difference_db"],
               "judged": float(full_band),
               "met": float(full_band and verdict["sndr_met"] and verdict["code_met"] and verdict["hd3_met"])}
    for name, value in printed.items():
        print(f"{name} = {value:.6g}", flush=True)
    progress(f"done in {time.monotonic() - started:.0f} s")
    return 0


def transistors_only(argv):
    """The transistor run alone, started by main beside the fixtures."""
    try:
        settle, cycles, tone_hz = int(argv[0]), int(argv[1]), float(argv[2])
        run_transistors(params.setting("SIGNOFF_DIR"), params.setting("SIGNOFF_HEADER"),
                        params.setting("SIGNOFF_NETLIST"), settle, cycles, tone_hz)
    except (SineError, params.ParamsError, ValueError, IndexError) as error:
        progress(f"FAILED {error}")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--transistors":
        sys.exit(transistors_only(sys.argv[2:]))
    sys.exit(main())
