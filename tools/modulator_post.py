#!/usr/bin/env python3
"""Modulator bench figures"""
import math
import os
import sys

import numpy as np

VREF = 0.6
VCM = 0.8
CM_BAND = 0.05
DFAST_FULL_SCALE = 10**6 * 32**3
CHECK_FIRST, CHECK_LAST = 100, 200
BIT_DEADBAND = 0.01
PERIOD_TOLERANCE = 0.01

# integrator gains: input, y1 DAC, y2 DAC
GAINS = {
    "i1": (0.25, 0.25, 0.0),
    "i2": (0.5, 0.25, 0.0),
    "i3": (1.0, 0.375, 0.25),
    "i4": (0.5, 0.0, 0.25),
}
ANALOG_COLUMNS = ["i1", "i2", "i3", "i4", "cm1", "cm2", "cm3", "cm4", "y1", "y2", "clk"]


class BenchError(Exception):
    pass


def read_trace(path):
    """Logic trace: one line per rising clock edge, cycle y1 y2 dfast dout dout_valid k."""
    if not os.path.isfile(path):
        raise BenchError(f"no logic trace at {path}")
    words = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 7:
                raise BenchError(f"{path}:{number}: expected 7 fields, found {len(fields)}")
            try:
                values = [int(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path}:{number}: not an integer line: {line.strip()}")
            words[values[0]] = values[1:]
    if not words:
        raise BenchError(f"{path}: empty trace")
    return words


def dfast_at(words, cycle):
    if cycle not in words:
        raise BenchError(f"logic trace has no cycle {cycle} (last {max(words)})")
    return words[cycle][2] / DFAST_FULL_SCALE


def conversion_error_pct(measured_fs, input_fs):
    return abs(measured_fs - input_fs) * 100.0


def read_analog(path):
    """wrdata file: a time column before each of the ANALOG_COLUMNS vectors."""
    if not os.path.isfile(path):
        raise BenchError(f"no analog samples at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable: {error}")
    if data.shape[1] != 2 * len(ANALOG_COLUMNS) or data.shape[0] < 2:
        raise BenchError(f"{path}: expected {2 * len(ANALOG_COLUMNS)} columns, found {data.shape[1]}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time is not increasing")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(ANALOG_COLUMNS)}


def sample(time, values, instants):
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise BenchError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, values)


def startup_cycles(time, cm_traces, period, target=VCM, band=CM_BAND):
    """Cycles from time zero until every raw common-mode waveform stays within the band to the end."""
    outside = np.zeros_like(time, dtype=bool)
    for trace in cm_traces:
        outside |= np.abs(np.asarray(trace, dtype=float) - target) > band
    if outside[-1]:
        raise BenchError("a common mode is outside its band at the end of the run")
    index = np.flatnonzero(outside)
    if index.size == 0:
        return 1
    return int(math.ceil(time[index[-1] + 1] / period))


def clock_edges(time, clock, vdd):
    """Rising and falling edge times of the clock waveform, and its period."""
    rising = crossings(time, clock, vdd / 2, "rise")
    falling = crossings(time, clock, vdd / 2, "fall")
    if rising.size < 3 or falling.size < 3:
        raise BenchError("fewer than three clock edges in the analog samples")
    spacing = np.diff(rising)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > PERIOD_TOLERANCE * period):
        raise BenchError(f"clock period varies from {spacing.min():.4g} to {spacing.max():.4g} s")
    return rising, falling, period


def step_errors_pct(states, bits, input_volts, vref=VREF):
    """Per-cycle error of each integrator's step against its difference equation, in % of vref.

    states[name][n] is the integrator output at the end of cycle n, bits[name][n] the
    decision (+1 or -1) held during cycle n + 1.
    """
    feeds = {"i1": None, "i2": "i1", "i3": "i2", "i4": "i3"}
    errors = {}
    for name, (gain, gain_y1, gain_y2) in GAINS.items():
        state = np.asarray(states[name])
        source = input_volts * np.ones_like(state) if feeds[name] is None else np.asarray(states[feeds[name]])
        expected = gain * source[:-1] - (gain_y1 * bits["y1"][:-1] + gain_y2 * bits["y2"][:-1]) * vref
        errors[name] = (np.diff(state) - expected) / vref * 100.0
    return errors


def bit_errors(states, bits, deadband=BIT_DEADBAND):
    """Decisions that disagree with the sign of the integrator they quantise."""
    count = 0
    for integrator, bit in (("i2", "y1"), ("i4", "y2")):
        level = np.asarray(states[integrator])
        decided = np.asarray(bits[bit])
        clear = np.abs(level) > deadband
        count += int(np.sum(clear & (np.sign(level) != decided)))
    return count


def crossings(time, values, level, direction="either"):
    """Times at which a waveform crosses a level ("rise", "fall" or "either"), by linear interpolation."""
    values = np.asarray(values)
    above = values > level
    if direction == "rise":
        changed = above[1:] & ~above[:-1]
    elif direction == "fall":
        changed = above[:-1] & ~above[1:]
    elif direction == "either":
        changed = above[1:] != above[:-1]
    else:
        raise ValueError(f"unknown crossing direction {direction!r}")
    index = np.flatnonzero(changed)
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def capture_margin_ns(transition_times, edges):
    """Least time between a bit transition and the nearest rising clock edge, before or after it."""
    times = np.asarray(transition_times, dtype=float)
    if times.size == 0:
        raise BenchError("no bit transition in the checked cycles")
    edges = np.asarray(edges, dtype=float)
    distance = np.abs(times[:, None] - edges[None, :])
    return float(np.min(distance) * 1e9)


def cycle_states(time, analog, falling, period, vdd):
    """Ends of cycles CHECK_FIRST to CHECK_LAST, the integrator states after each and the bits held after each.

    States are sampled 1 ns before phase 1 ends, where the next integrator and
    the comparators take them, bits in the same phase 1. The end of phase 2 is
    no state: the bottom plates then swing from the reference to the input and
    couple part of that swing into Ci, which phase 1 holds.
    """
    ends = falling[CHECK_FIRST - 1:CHECK_LAST]
    instants = ends + period / 2 - 1e-9
    states = {name: sample(time, analog[name], instants) for name in GAINS}
    bits = {}
    for name in ("y1", "y2"):
        level = sample(time, analog[name], ends + 0.45 * period)
        bits[name] = np.where(level > vdd / 2, 1.0, -1.0)
    return ends, states, bits


def figures(run_dir, input_fs, vdd):
    words = read_trace(os.path.join(run_dir, "logic_trace.txt"))
    result = {"err_pct_fs": conversion_error_pct(dfast_at(words, CHECK_LAST), input_fs)}

    time, analog = read_analog(os.path.join(run_dir, "analog.txt"))
    rising, falling, period = clock_edges(time, analog["clk"], vdd)
    result["clock_period_ns"] = period * 1e9
    result["startup_cycles"] = startup_cycles(time, [analog[f"cm{index}"] for index in range(1, 5)], period)

    # cycle n ends with the n-th falling edge, where phase 2 ends
    last = falling.size - 1
    if last < CHECK_LAST:
        raise BenchError(f"the run ends at cycle {last}, before cycle {CHECK_LAST}")

    ends, states, bits = cycle_states(time, analog, falling, period, vdd)
    errors = step_errors_pct(states, bits, input_fs * VREF)
    for name, values in errors.items():
        result[f"step_err_{name}_pct"] = float(np.max(np.abs(values)))
    result["step_err_max_pct"] = max(result[f"step_err_{name}_pct"] for name in GAINS)
    result["bit_errors"] = bit_errors(states, bits)

    # bits must change well away from the rising edge that captures them
    start, stop = ends[0], ends[-1]
    transitions = []
    for name in ("y1", "y2"):
        times = crossings(time, analog[name], vdd / 2)
        transitions.extend(times[(times >= start) & (times <= stop)])
    result["capture_margin_ns"] = capture_margin_ns(transitions, rising)
    result["y1_density"] = float(np.mean(bits["y1"] > 0))
    return result


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        input_fs = float(os.environ["SIGNOFF_INPUT_FS"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"modulator_post: missing or bad bench setting: {error}", file=sys.stderr)
        return 1
    print(f"modulator_post: reading {run_dir} at input_fs {input_fs}", file=sys.stderr)
    try:
        values = figures(run_dir, input_fs, vdd)
    except BenchError as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
