#!/usr/bin/env python3
"""Modulator bench on transistors, with the model beside it"""
import contextlib
import math
import os
import re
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
DECK = os.path.join(ROOT, "benches", "modulator.sp")
TRANSISTOR_MINUTES = 30
REPLAY_FIRST, REPLAY_LAST = post.CHECK_FIRST, post.CHECK_LAST
PERIOD_NS = 100.0
FIRST_EDGE_NS = 50.0
MODEL_SEED = 1

# The cycle-200 word and the replay, which takes the transistors' own bits, barely move
# with the comparator offsets, so that bench is left out.
FIXTURES = [name for name in params.FIXTURES if name != "comparator"]

# Floors of the leak and gain agreement, below which a difference does not matter:
# 2e-4 is a fifth of the pole code's step of 0.001 in leak, and 0.1 % of gain a fifth
# of the 0.5 % transfer error that the int2_transfer row allows.
LEAK_FLOOR = 2e-4
GAIN_FLOOR = 1e-3
SPREADS = 3.0


class BenchError(Exception):
    pass


def progress(text):
    print(f"modulator_bench: {text}", file=sys.stderr, flush=True)


def reset_release_ns(deck_text):
    """Time at which the deck's rst_n source starts to rise, in ns."""
    match = re.search(r"(?im)^vreset\s+rst_n\s+0\s+pwl\(\s*0\s+0\s+([\d.]+)u\s+0\s", deck_text)
    if not match:
        raise BenchError("the modulator deck has no 'vreset rst_n 0 pwl(0 0 Tu 0 ...' line")
    return float(match[1]) * 1000.0


def edges_before(release_ns, first_ns=FIRST_EDGE_NS, period_ns=PERIOD_NS):
    """Rising clock edges of the run that come before the reset release."""
    if release_ns <= first_ns:
        return 0
    return int(np.floor((release_ns - first_ns) / period_ns)) + 1


def compose(run_dir, header_path, netlist_path):
    with open(header_path) as handle:
        header_text = handle.read()
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    text = params.compose_deck(DECK, header_path, netlist_path, header_text, netlist_text)
    text = text.replace("$ROOT", ROOT)
    path = os.path.join(run_dir, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path, netlist_text


def finish_transistors(process, log_path, started):
    try:
        output, _ = process.communicate(timeout=max(1.0, TRANSISTOR_MINUTES * 60 - (time.monotonic() - started)))
    except subprocess.TimeoutExpired:
        process.kill()
        raise BenchError(f"the transistor run passed {TRANSISTOR_MINUTES} minutes")
    with open(log_path, "w") as handle:
        handle.write(output)
    progress(f"transistor run finished in {time.monotonic() - started:.0f} s")
    failures = params.simulator_failures(output)
    if failures:
        raise BenchError(f"ngspice failed ({'; '.join(failures[:3])}), see {log_path}")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log_path}")


def replay_lines(states, bits, input_volts, index, first=REPLAY_FIRST):
    """Replay file of one cycle: the run's states at its start, then its input and bits."""
    names = ["i1", "i2", "i3", "i4"]
    cycle = first + index
    y1 = int(bits["y1"][index] > 0)
    y2 = int(bits["y2"][index] > 0)
    return (f"start {cycle} " + " ".join(f"{states[name][index]:.17g}" for name in names) + "\n"
            + f"{cycle} {input_volts:.17g} {y1} {y2}\n")


def replay_cycles(params_set, folder, states, bits, input_volts):
    """Each cycle's outputs from the model's equations, started from the run's own states."""
    predicted = []
    for index in range(len(states["i1"]) - 1):
        text = replay_lines(states, bits, input_volts, index)
        outputs = model_sim.replay(params_set, os.path.join(folder, f"cycle_{REPLAY_FIRST + index}"), text)
        if len(outputs) != 1:
            raise BenchError(f"the replay of cycle {REPLAY_FIRST + index} gave {len(outputs)} rows")
        predicted.append(np.asarray(outputs[0], dtype=float))
    return np.array(predicted)


def deck_power_mw(log_path):
    """The supply power that the deck prints."""
    with open(log_path) as handle:
        values = re.findall(r"(?m)^power_mw\s*=\s*(\S+)\s*$", handle.read())
    if len(values) != 1:
        raise BenchError(f"{log_path} holds {len(values)} 'power_mw = number' lines, one expected")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{log_path}: power_mw is not a number: {values[0]}")


def replay_errors_pct(states, replayed, vref=post.VREF):
    """Largest and rms difference of each integrator between the run and its replay, in % of vref."""
    largest, rms = {}, {}
    for index, name in enumerate(["i1", "i2", "i3", "i4"]):
        measured = np.asarray(states[name][1:])
        model = np.asarray(replayed[:, index])
        if measured.shape != model.shape or measured.size == 0:
            raise BenchError(f"replay of {name} has {model.size} cycles where the run has {measured.size}")
        difference = model - measured
        largest[name] = float(np.max(np.abs(difference)) / vref * 100.0)
        rms[name] = float(np.sqrt(np.mean(difference**2)) / vref * 100.0)
    return largest, rms


def replay_ratios(model_rms, ideal_rms):
    """The model's rms replay residual over that of the ideal equations, for each integrator."""
    ratios = {}
    for name, value in model_rms.items():
        if not ideal_rms.get(name, 0.0) > 0.0:
            raise BenchError(f"the ideal equations replay {name} with no residual, so no ratio")
        ratios[name] = value / ideal_rms[name]
    return ratios


def integrator_steps(states, bits, input_volts, name, vref=post.VREF):
    """Each cycle's start level and ideal step of one integrator, with the level after it."""
    gain, gain_y1, gain_y2 = post.GAINS[name]
    feeds = {"i1": None, "i2": "i1", "i3": "i2", "i4": "i3"}
    state = np.asarray(states[name], dtype=float)
    source = np.full_like(state, input_volts) if feeds[name] is None else np.asarray(states[feeds[name]])
    step = gain * source[:-1] - (gain_y1 * np.asarray(bits["y1"][:-1]) + gain_y2 * np.asarray(bits["y2"][:-1])) * vref
    return state[:-1], step, state[1:]


def fit_leak_gain(start, step, end):
    """Leak a, gain b and constant c of end = a start + b step + c, with their standard errors."""
    start, step, end = (np.asarray(values, dtype=float) for values in (start, step, end))
    if not (start.shape == step.shape == end.shape) or start.size < 4:
        raise BenchError("the leak fit needs at least four cycles, each with a start, a step and an end")
    basis = np.column_stack([start, step, np.ones_like(start)])
    if np.linalg.matrix_rank(basis) < 3:
        raise BenchError("the cycles do not tell leak, gain and constant apart")
    coefficients, *_ = np.linalg.lstsq(basis, end, rcond=None)
    residual = end - basis @ coefficients
    variance = float(residual @ residual) / (start.size - 3)
    errors = np.sqrt(np.diag(np.linalg.inv(basis.T @ basis)) * variance)
    return {"leak": float(coefficients[0]), "gain": float(coefficients[1]), "constant": float(coefficients[2]),
            "leak_se": float(errors[0]), "gain_se": float(errors[1]), "constant_se": float(errors[2])}


def agreement(fit, bench, floor, spreads=SPREADS):
    """|fit - bench| over the larger of spreads standard errors of the two fits and a floor: at most 1 agrees."""
    allowed = max(spreads * math.hypot(fit[1], bench[1]), floor)
    return abs(fit[0] - bench[0]) / allowed


def model_leak(params_set, n):
    """The model's leak at mid-scale, from its OTA gain, sum of ratios and Cp/Ci."""
    gain = 10 ** (params_set[f"int{n}_gain_mid_db"] / 20)
    rho = params_set[f"int{n}_parasitic_ratio"]
    total = params_set[f"int{n}_sum_ratio"]
    return (1 + (1 + rho) / gain) / (1 + (1 + total + rho) / gain)


def transistor_states(run_dir, vdd):
    """Integrator states at the end of cycles 100 to 200 and the bits held after each."""
    sample_time, analog = post.read_analog(os.path.join(run_dir, "analog.txt"))
    _, falling, period = post.clock_edges(sample_time, analog["clk"], vdd)
    if falling.size - 1 < REPLAY_LAST:
        raise BenchError(f"the run ends before cycle {REPLAY_LAST}")
    _, states, bits = post.cycle_states(sample_time, analog, falling, period, vdd)
    return states, bits


def model_figures(run_dir, params_set, deck_text, input_fs, states, bits, transistor_dfast):
    figures = {}

    # model word at the transistors' cycle 200, same logic cycle after reset
    logic_cycle = post.CHECK_LAST - edges_before(reset_release_ns(deck_text))
    record = model_sim.run(params_set, os.path.join(run_dir, "model"), input="dc", level=input_fs,
                           cycles=logic_cycle + 1, k_force=0, seed=MODEL_SEED, noise=True)
    model_dfast = model_sim.dfast_at(record, logic_cycle) / post.DFAST_FULL_SCALE
    figures["model_dfast_fs"] = model_dfast
    figures["transistor_dfast_fs"] = transistor_dfast
    figures["model_err_pct_fs"] = abs(model_dfast - transistor_dfast) * 100.0

    # cycles 100 to 200 through the model's and the ideal equations, each from the run's own states
    input_volts = input_fs * post.VREF
    replayed = replay_cycles(params_set, os.path.join(run_dir, "replay"), states, bits, input_volts)
    ideal = replay_cycles(model_sim.IDEAL, os.path.join(run_dir, "replay_ideal"), states, bits, input_volts)
    largest, model_rms = replay_errors_pct(states, replayed)
    _, ideal_rms = replay_errors_pct(states, ideal)
    ratios = replay_ratios(model_rms, ideal_rms)
    for name in largest:
        figures[f"replay_err_{name}_pct"] = largest[name]
        figures[f"replay_rms_{name}_pct"] = model_rms[name]
        figures[f"replay_ideal_rms_{name}_pct"] = ideal_rms[name]
        figures[f"replay_ratio_{name}"] = ratios[name]
    figures["replay_err_max_pct"] = max(largest.values())
    figures["replay_ratio_max"] = max(ratios.values())

    # leak and gain of INT1 and INT2 from the run, beside the same fit of the model's replay
    levels = {name: replayed[:, index] for index, name in enumerate(["i1", "i2", "i3", "i4"])}
    worst = 0.0
    for n, name in ((1, "i1"), (2, "i2")):
        start, step, end = integrator_steps(states, bits, input_volts, name)
        fit = fit_leak_gain(start, step, end)
        bench = fit_leak_gain(start, step, levels[name])
        figures[f"int{n}_start_min_v"] = float(np.min(start))
        figures[f"int{n}_start_max_v"] = float(np.max(start))
        for term in ("leak", "gain", "constant"):
            figures[f"int{n}_{term}_fit"] = fit[term]
            figures[f"int{n}_{term}_fit_se"] = fit[f"{term}_se"]
            figures[f"int{n}_{term}_bench"] = bench[term]
            figures[f"int{n}_{term}_bench_se"] = bench[f"{term}_se"]
        figures[f"int{n}_leak_model"] = model_leak(params_set, n) + params_set[f"int{n}_level_1"]
        figures[f"int{n}_gain_model"] = params_set[f"int{n}_transfer_1"]
        for term, floor in (("leak", LEAK_FLOOR), ("gain", GAIN_FLOOR)):
            value = agreement((fit[term], fit[f"{term}_se"]), (bench[term], bench[f"{term}_se"]), floor)
            figures[f"int{n}_{term}_agreement"] = value
            worst = max(worst, value)
    figures["leak_gain_agreement_max"] = worst
    return figures


def main():
    try:
        run_dir = params.setting("SIGNOFF_DIR")
        header_path = params.setting("SIGNOFF_HEADER")
        netlist_path = params.setting("SIGNOFF_NETLIST")
        try:
            input_fs = float(params.setting("SIGNOFF_INPUT_FS"))
            vdd = float(params.setting("SIGNOFF_VDD"))
            temp = float(params.setting("SIGNOFF_TEMP"))
        except ValueError as error:
            raise BenchError(f"bad bench setting: {error}")
        os.makedirs(run_dir, exist_ok=True)
        deck_path, netlist_text = compose(run_dir, header_path, netlist_path)
        with open(DECK) as handle:
            deck_text = handle.read()

        # transistors in the background, the block fixtures meanwhile
        progress(f"transistor run started at {os.environ.get('SIGNOFF_CORNER')}, input {input_fs} FS")
        started = time.monotonic()
        log_path = os.path.join(run_dir, "run.log")
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path], cwd=run_dir,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        try:
            result = params.run(os.path.join(run_dir, "params"), FIXTURES)
        except params.ParamsError:
            process.kill()
            raise
        params_set = model_params.model_parameters(result["parameters"], netlist_text, temp, comparators=False)
        finish_transistors(process, log_path, started)

        figures = {"power_mw": deck_power_mw(log_path)}
        figures.update(post.figures(run_dir, input_fs, vdd))
        words = post.read_trace(os.path.join(run_dir, "logic_trace.txt"))
        states, bits = transistor_states(run_dir, vdd)
        with contextlib.redirect_stdout(sys.stderr):
            figures.update(model_figures(run_dir, params_set, deck_text, input_fs, states, bits,
                                         post.dfast_at(words, post.CHECK_LAST)))
    except (BenchError, post.BenchError, params.ParamsError, model_params.ModelParamsError,
            model_sim.ModelError) as error:
        for line in str(error).splitlines():
            progress(f"FAILED {line}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
