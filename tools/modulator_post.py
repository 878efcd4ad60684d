#!/usr/bin/env python3
"""Modulator bench figures"""
import math
import os
import sys

import numpy as np

PERIOD = 100e-9
VREF = 0.6
VCM = 0.8
CM_BAND = 0.05
DFAST_FULL_SCALE = 10**6 * 32**3
CHECK_FIRST, CHECK_LAST = 100, 200
BIT_DEADBAND = 0.01
FIRST_RISING_EDGE = 50e-9

# integrator gains: input, y1 DAC, y2 DAC
GAINS = {
    "i1": (0.25, 0.25, 0.0),
    "i2": (0.5, 0.25, 0.0),
    "i3": (1.0, 0.375, 0.25),
    "i4": (0.5, 0.0, 0.25),
}
ANALOG_COLUMNS = ["i1", "i2", "i3", "i4", "cm1", "cm2", "cm3", "cm4", "y1", "y2"]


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


def startup_cycles(cm_by_cycle, first_cycle=1, target=VCM, band=CM_BAND):
    """First cycle from which every common mode stays within the band to the end.

    cm_by_cycle holds one row per integrator, one column per cycle from first_cycle on.
    """
    inside = np.all(np.abs(np.asarray(cm_by_cycle) - target) <= band, axis=0)
    if not inside[-1]:
        raise BenchError("a common mode is outside its band at the end of the run")
    outside = np.flatnonzero(~inside)
    return first_cycle if outside.size == 0 else int(outside[-1] + 1 + first_cycle)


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


def crossings(time, values, level):
    """Times at which a waveform crosses a level, either way, by linear interpolation."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def capture_margin_ns(transition_times, first_edge=FIRST_RISING_EDGE, period=PERIOD):
    """Least time between a bit transition and the nearest rising clock edge, before or after it."""
    times = np.asarray(transition_times, dtype=float)
    if times.size == 0:
        raise BenchError("no bit transition in the checked cycles")
    phase = np.mod(times - first_edge, period)
    return float(np.min(np.minimum(phase, period - phase)) * 1e9)


def figures(run_dir, input_fs, vdd):
    words = read_trace(os.path.join(run_dir, "logic_trace.txt"))
    result = {"err_pct_fs": conversion_error_pct(dfast_at(words, CHECK_LAST), input_fs)}

    time, analog = read_analog(os.path.join(run_dir, "analog.txt"))
    last = int(math.floor(time[-1] / PERIOD)) - 1
    if last < CHECK_LAST:
        raise BenchError(f"the run ends at cycle {last}, before cycle {CHECK_LAST}")
    cycles = np.arange(1, last + 1)

    # sample states at the end of phase 2, bits in the following phase 1
    state_instants = cycles * PERIOD - 1e-9
    bit_instants = cycles * PERIOD + 0.45 * PERIOD
    cms = [sample(time, analog[f"cm{index}"], state_instants) for index in range(1, 5)]
    result["startup_cycles"] = startup_cycles(cms, first_cycle=1)

    window = slice(CHECK_FIRST - 1, CHECK_LAST)
    states = {name: sample(time, analog[name], state_instants)[window] for name in GAINS}
    bits = {}
    for name in ("y1", "y2"):
        level = sample(time, analog[name], bit_instants)[window]
        bits[name] = np.where(level > vdd / 2, 1.0, -1.0)
    errors = step_errors_pct(states, bits, input_fs * VREF)
    for name, values in errors.items():
        result[f"step_err_{name}_pct"] = float(np.max(np.abs(values)))
    result["step_err_max_pct"] = max(result[f"step_err_{name}_pct"] for name in GAINS)
    result["bit_errors"] = bit_errors(states, bits)

    # bits must change well away from the rising edge that captures them
    start, stop = (CHECK_FIRST - 1) * PERIOD, CHECK_LAST * PERIOD
    transitions = []
    for name in ("y1", "y2"):
        times = crossings(time, analog[name], vdd / 2)
        transitions.extend(times[(times >= start) & (times <= stop)])
    result["capture_margin_ns"] = capture_margin_ns(transitions)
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
