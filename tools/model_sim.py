#!/usr/bin/env python3
"""Real-number model runs and their figures

The model binary (build/model/model_bench, from `make model-sim`) runs the
real-number cascade with modulator_logic and writes one record line per clock
cycle, with the columns of RECORD_COLUMNS. Cycles count rising edges from the
first one after reset release. Row n holds the bits y1 and y2 that edge n
samples, the logic's full-rate cancelled word and its Y0, U and V terms as
edge n takes them in (U and V in whole units, so that the word is
10^6 Y0 + 2000 k U + k^2 V), the logic's outputs, the four integrator outputs
in volts differential that the comparators decided on, and the differential
input in volts that edge n samples. The header gives the first row at which
cal_done reads high (-1 without a search) and the code then in use.

A replay file drives the integrator equations with recorded inputs and bits:

    # comment lines and blank lines are skipped
    start CYCLE V1 V2 V3 V4
    CYCLE INPUT_V Y1 Y2
    CYCLE+1 INPUT_V Y1 Y2
    ...

The start line gives the four integrator outputs in volts at edge CYCLE, and
each following line the differential input in volts and the bits (0 or 1) of
one cycle, in order without gaps. The comparators are overridden by these
bits. The replay output has one line "CYCLE V1 V2 V3 V4" per input line,
holding the integrator outputs after that cycle's update, so the first line
is for CYCLE + 1.
"""
import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "model_bench"

FULL_SCALE_V = 0.6
DECIMATION = 32
BAND_DIVISOR = 2 * DECIMATION
RECORD_CYCLES = 65536
TONE_LEVEL = 0.5
TONE_BIN = 101
SEARCH_LEVEL = 0.05
SETTLE_CYCLES = 1024
CODES = range(-32, 32)
HARMONICS = range(2, 10)

# a periodic 4-term Blackman-Harris window puts a coherent tone into exactly
# 7 bins and DC into bins 0 to 3
WINDOW_COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)
TONE_SIDE_BINS = 3
DC_BINS = 4

SUM_RATIOS = (0.25, 0.75, 1.625, 0.75)
STAGE_FIELDS = (
    "sum_ratio",
    "parasitic_ratio",
    "gain_mid_db",
    "gain_neg_db",
    "gain_pos_db",
    "swing_v",
    "transfer_0",
    "transfer_1",
    "transfer_2",
    "transfer_3",
    "level_1",
    "level_2",
    "level_step",
    "offset_v",
    "noise_v",
)
COMPARATOR_NAMES = ("cmp1_offset_v", "cmp2_offset_v")


def ideal_stage(sum_ratio):
    """Fields of one ideal integrator, in STAGE_FIELDS order."""
    return dict(zip(STAGE_FIELDS, (sum_ratio, 0.0, 200.0, 200.0, 200.0, 0.72, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)))


IDEAL = {f"int{stage}_{name}": value
         for stage, ratio in enumerate(SUM_RATIOS, 1)
         for name, value in ideal_stage(ratio).items()}
IDEAL.update({name: 0.0 for name in COMPARATOR_NAMES})

INTEGER_COLUMNS = ("cycle", "y1", "y2", "word", "y0", "u", "v", "k", "cal_done", "dout_valid",
                   "dout", "dfast")
REAL_COLUMNS = ("v1", "v2", "v3", "v4", "input")
RECORD_COLUMNS = INTEGER_COLUMNS + REAL_COLUMNS


class ModelError(Exception):
    pass


def progress(text):
    print(f"model_sim: {text}", flush=True)


# Parameter files

def check_params(params, source):
    names = set(params)
    missing = sorted(set(IDEAL) - names)
    unknown = sorted(names - set(IDEAL))
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{source}: unknown {', '.join(unknown)}")
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not a finite number: {value!r}")


def read_params(path):
    """Read a 'name value' parameter file into a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file at {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', found {line.strip()!r}")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if name in params:
            raise ModelError(f"{path}:{number}: {name} given twice")
        params[name] = value
    check_params(params, path)
    return params


def write_params(path, params):
    """Write a complete parameter set, one 'name value' line each."""
    check_params(params, "parameter set")
    lines = ["# cascade_model parameters"]
    lines += [f"{name} {float(params[name])!r}" for name in IDEAL]
    Path(path).write_text("\n".join(lines) + "\n")


# Records

def read_record(path, cycles=None):
    """Parse a model record into numpy columns, its cal_done cycle and the k it found."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model record at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or lines[0] != "# cascade_model record":
        raise ModelError(f"{path}: not a cascade_model record")
    header = lines[1].split()
    if len(header) != 5 or header[1] != "cal_done_cycle" or header[3] != "k":
        raise ModelError(f"{path}: bad header line {lines[1]!r}")
    if lines[2].split()[1:] != list(RECORD_COLUMNS):
        raise ModelError(f"{path}: unexpected columns {lines[2]!r}")
    rows = lines[3:]
    if not rows:
        raise ModelError(f"{path}: no record lines")
    if cycles is not None and len(rows) != cycles:
        raise ModelError(f"{path}: {len(rows)} record lines where {cycles} were asked")
    for number, row in enumerate(rows, 4):
        if len(row.split()) != len(RECORD_COLUMNS):
            raise ModelError(f"{path}:{number}: expected {len(RECORD_COLUMNS)} fields: {row!r}")

    fields = np.array(" ".join(rows).split()).reshape(len(rows), len(RECORD_COLUMNS))
    try:
        integers = fields[:, : len(INTEGER_COLUMNS)].astype(np.int64)
        reals = fields[:, len(INTEGER_COLUMNS):].astype(float)
        cal_done_cycle = int(header[2])
        found_k = int(header[4])
    except ValueError as error:
        raise ModelError(f"{path}: garbled record: {error}") from None
    if not np.all(np.isfinite(reals)):
        raise ModelError(f"{path}: non-finite integrator output or input")

    record = {name: integers[:, index] for index, name in enumerate(INTEGER_COLUMNS)}
    record.update({name: reals[:, index] for index, name in enumerate(REAL_COLUMNS)})
    if np.any(np.diff(record["cycle"]) != 1):
        raise ModelError(f"{path}: cycles are not consecutive")
    record["states"] = reals[:, :4]
    record["cal_done_cycle"] = cal_done_cycle if cal_done_cycle >= 0 else None
    record["found_k"] = found_k
    return record


def model_command(params_path, out_path, seed, noise):
    if not BINARY.is_file():
        raise ModelError(f"no model binary at {BINARY}; run make model-sim")
    return [str(BINARY), f"+params={params_path}", f"+out={out_path}", f"+seed={int(seed)}",
            f"+noise={1 if noise else 0}"]


def execute(command, name, folder, timeout):
    log_path = Path(folder) / f"{name}.log"
    progress(f"{name}: {' '.join(command[1:])}")
    start = time.monotonic()
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: model_bench ran longer than {timeout} s") from None
    elapsed = time.monotonic() - start
    if done.returncode != 0:
        text = log_path.read_text().splitlines()
        reasons = [line for line in text if "Fatal" in line or "Error" in line] or text[-3:]
        raise ModelError(f"{name}: model_bench exited with {done.returncode}: {' / '.join(reasons)}")
    progress(f"{name}: done in {elapsed:.1f} s")
    return elapsed


def params_file(params, folder, name):
    """Use a parameter file as given, or write a dict into the run folder."""
    if isinstance(params, (str, Path)):
        return Path(params).resolve()
    path = Path(folder) / f"{name}.params"
    write_params(path, params)
    return path.resolve()


def run(params, folder, name="model", seed=1, noise=True, cycles=RECORD_CYCLES,
        settle=0, input="tone", level=TONE_LEVEL, tone_bin=TONE_BIN,
        tone_length=RECORD_CYCLES, search_level=SEARCH_LEVEL, k_force=None, calibrate=False,
        keep=True, timeout=900):
    """Run the model with the logic and return its parsed record.

    Without calibrate the code is forced (k_force, 0 if None) and the measured
    input starts at the first edge. With calibrate the logic searches k on a DC
    input of search_level, and the measured input starts at cal_done. Recording
    begins settle cycles after the measured input starts. A record of 65,536
    cycles takes about 11 MB, so keep=False deletes it once it is parsed.
    """
    if calibrate and k_force is not None:
        raise ModelError("calibrate and k_force exclude each other")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = params_file(params, folder, name)
    out_path = (folder / f"{name}.record").resolve()
    if out_path.exists():
        out_path.unlink()
    command = model_command(params_path, out_path, seed, noise)
    command += [f"+cycles={int(cycles)}", f"+settle={int(settle)}", f"+input={input}",
                f"+level={float(level)!r}", f"+tone_bin={int(tone_bin)}",
                f"+tone_length={int(tone_length)}", f"+search_level={float(search_level)!r}"]
    command.append("+calibrate" if calibrate else f"+k_force={0 if k_force is None else int(k_force)}")
    execute(command, name, folder, timeout)
    record = read_record(out_path, cycles)
    if not keep:
        out_path.unlink()
    return record


def dfast_at(record, cycle):
    """The dfast word of a record at one cycle."""
    rows = np.flatnonzero(record["cycle"] == cycle)
    if rows.size != 1:
        raise ModelError(f"the record holds no cycle {cycle} (cycles {record['cycle'][0]} to "
                         f"{record['cycle'][-1]})")
    return int(record["dfast"][rows[0]])


def replay_text(start_cycle, states, inputs, y1, y2):
    """Replay file text from start states (volts) and per-cycle inputs and bits."""
    inputs = np.asarray(inputs, dtype=float)
    y1 = np.asarray(y1)
    y2 = np.asarray(y2)
    if len(states) != 4 or not (len(inputs) == len(y1) == len(y2)) or len(inputs) == 0:
        raise ModelError("a replay needs four start states and equal, non-empty input and bit series")
    if not np.all(np.isin(y1, (0, 1))) or not np.all(np.isin(y2, (0, 1))):
        raise ModelError("replay bits must be 0 or 1")
    lines = ["# cascade_model replay input",
             "start " + " ".join([str(int(start_cycle))] + [repr(float(value)) for value in states])]
    lines += [f"{start_cycle + index} {float(value)!r} {int(first)} {int(second)}"
              for index, (value, first, second) in enumerate(zip(inputs, y1, y2))]
    return "\n".join(lines) + "\n"


def replay_extent(text):
    """Start cycle and cycle count of a replay file's text."""
    lines = [line.split("#", 1)[0].split() for line in text.splitlines()]
    lines = [words for words in lines if words]
    if not lines or len(lines[0]) != 6 or lines[0][0] != "start":
        raise ModelError("a replay file begins with 'start CYCLE V1 V2 V3 V4'")
    try:
        start = int(lines[0][1])
    except ValueError:
        raise ModelError(f"bad replay start cycle {lines[0][1]!r}") from None
    if len(lines) < 2:
        raise ModelError("a replay file holds at least one cycle line")
    return start, len(lines) - 1


def read_replay_output(path, start_cycle, count):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no replay output at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != "# cascade_model replay":
        raise ModelError(f"{path}: not a cascade_model replay output")
    rows = [line.split() for line in lines[2:]]
    if len(rows) != count or any(len(row) != 5 for row in rows):
        raise ModelError(f"{path}: expected {count} lines of 5 fields")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ModelError(f"{path}: garbled replay output: {error}") from None
    if np.any(table[:, 0] != start_cycle + 1 + np.arange(count)):
        raise ModelError(f"{path}: cycles do not follow the replay input")
    return table[:, 1:]


def replay(params, folder, text, name="replay", noise=False, timeout=300):
    """Run a replay file's text; return the integrator outputs after each cycle (volts)."""
    start_cycle, count = replay_extent(text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = params_file(params, folder, name)
    input_path = (folder / f"{name}.input").resolve()
    out_path = (folder / f"{name}.output").resolve()
    input_path.write_text(text)
    if out_path.exists():
        out_path.unlink()
    command = model_command(params_path, out_path, 1, noise) + [f"+replay={input_path}"]
    execute(command, name, folder, timeout)
    return read_replay_output(out_path, start_cycle, count)


# Figures

def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    a0, a1, a2, a3 = WINDOW_COEFFICIENTS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def tone_bins(center):
    return np.arange(center - TONE_SIDE_BINS, center + TONE_SIDE_BINS + 1)


def sndr(word, tone_bin, length):
    """SNDR, HD3 and noise-only SNR in dB of the first length samples of a full-rate word.

    The band runs flat from DC to fs/64 (bin length/64). A periodic 4-term
    Blackman-Harris window is applied; the tone takes 7 bins (tone_bin +- 3)
    and DC 4 bins (0 to 3), both left out of the noise. SNDR counts every
    other in-band bin, harmonics included. The noise-only figure also leaves
    out the 7 bins of each in-band harmonic from the 2nd to the 9th. hd3_dbc
    is the third harmonic's 7 bins against the tone's.
    """
    word = np.asarray(word, dtype=float)
    if word.ndim != 1 or len(word) < length:
        raise ValueError(f"need {length} samples, got {word.shape}")
    if length % BAND_DIVISOR:
        raise ValueError(f"length {length} is not a multiple of {BAND_DIVISOR}")
    band = length // BAND_DIVISOR
    if tone_bin - TONE_SIDE_BINS < DC_BINS or 3 * tone_bin + TONE_SIDE_BINS > band:
        raise ValueError(f"tone bin {tone_bin} must lie above DC with its third harmonic in band "
                         f"(bin {band} and below)")
    samples = word[:length]
    if not np.all(np.isfinite(samples)):
        raise ValueError("the word holds non-finite samples")

    power = np.abs(np.fft.rfft(window(length) * samples)) ** 2
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS : band + 1] = True
    tone = tone_bins(tone_bin)
    in_band[tone] = False
    harmonic_bins = [tone_bins(order * tone_bin) for order in HARMONICS
                     if order * tone_bin + TONE_SIDE_BINS <= band]
    noise_only = in_band.copy()
    for bins in harmonic_bins:
        noise_only[bins] = False

    signal = power[tone].sum()
    if signal <= 0:
        raise ValueError("no tone in the word")
    distortion_and_noise = power[in_band].sum()
    noise = power[noise_only].sum()
    third = power[tone_bins(3 * tone_bin)].sum()
    return {
        "sndr_db": 10 * math.log10(signal / distortion_and_noise),
        "snr_db": 10 * math.log10(signal / noise),
        "hd3_dbc": 10 * math.log10(third / signal) if third > 0 else -math.inf,
    }


def code_sweep(y0, u, v, tone_bin, length):
    """SNDR at every pole code k of the word 10^6 Y0 + 2000 k U + k^2 V."""
    y0 = np.asarray(y0, dtype=float)
    u = np.asarray(u, dtype=float)
    v = np.asarray(v, dtype=float)
    return {k: sndr(1e6 * y0 + 2000.0 * k * u + k * k * v, tone_bin, length)["sndr_db"]
            for k in CODES}


def best_code(sweep):
    """Code of the highest SNDR, and that SNDR."""
    if not sweep:
        raise ValueError("empty code sweep")
    code = max(sweep, key=lambda k: sweep[k])
    return code, sweep[code]


def noise_db(params, level=TONE_LEVEL):
    """In-band SNR set by the first integrator's input-referred noise alone."""
    noise = params["int1_noise_v"]
    if noise == 0:
        return math.inf
    signal = (level * FULL_SCALE_V) ** 2 / 2
    return 10 * math.log10(signal / (noise**2 / DECIMATION))


def evaluate(params, folder, seed, k_force=None, level=TONE_LEVEL, tone_bin=TONE_BIN,
             search_level=SEARCH_LEVEL, keep_records=False):
    """Calibrated SNDR, the noiseless code sweep and the calibration figures."""
    folder = Path(folder)
    if k_force is None:
        record = run(params, folder, name="calibrated", seed=seed, settle=SETTLE_CYCLES,
                     level=level, tone_bin=tone_bin, search_level=search_level, calibrate=True,
                     keep=keep_records)
        if record["cal_done_cycle"] is None:
            raise ModelError("the calibrated record has no cal_done cycle")
        calibration_k = record["found_k"]
    else:
        record = run(params, folder, name="forced", seed=seed, settle=SETTLE_CYCLES,
                     level=level, tone_bin=tone_bin, k_force=k_force, keep=keep_records)
        calibration_k = int(k_force)
    figures = sndr(record["word"], tone_bin, RECORD_CYCLES)

    quiet = run(params, folder, name="noiseless", noise=False, settle=SETTLE_CYCLES, level=level,
                tone_bin=tone_bin, k_force=0, keep=keep_records)
    sweep = code_sweep(quiet["y0"], quiet["u"], quiet["v"], tone_bin, RECORD_CYCLES)
    best_k, best_db = best_code(sweep)

    # The loss is judged on the calibrated run's own bits, with their noise: the
    # exhaustive noiseless search only names the best code. A calibrated word
    # that beats the best code's counts as no loss.
    rebuilt = 1e6 * record["y0"].astype(float) + 2000.0 * calibration_k * record["u"] + calibration_k**2 * record["v"]
    if not np.array_equal(rebuilt, record["word"].astype(float)):
        raise ModelError("the logic's word differs from 10^6 Y0 + 2000 k U + k^2 V at the calibrated code")
    at_best = sndr(1e6 * record["y0"].astype(float) + 2000.0 * best_k * record["u"] + best_k**2 * record["v"],
                   tone_bin, RECORD_CYCLES)["sndr_db"]
    result = {
        "sndr_db": figures["sndr_db"],
        "snr_db": figures["snr_db"],
        "hd3_dbc": figures["hd3_dbc"],
        "noise_db": noise_db(params, level),
        "calibration_cycles": record["cal_done_cycle"],
        "calibration_k": calibration_k,
        "best_k": best_k,
        "sndr_best_db": best_db,
        "sndr_noiseless_db": sweep[calibration_k],
        "sndr_at_best_k_db": at_best,
        "calibration_loss_db": max(0.0, at_best - figures["sndr_db"]),
        "calibration_loss_noiseless_db": best_db - sweep[calibration_k],
        "sndr_by_code": sweep,
    }
    progress(f"sndr {result['sndr_db']:.2f} dB, hd3 {result['hd3_dbc']:.1f} dBc, "
             f"k {calibration_k}, best k {best_k} at {best_db:.2f} dB noiseless, "
             f"loss {result['calibration_loss_db']:.2f} dB")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="parameter file")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--k-force", type=int, help="use this code and skip the search")
    options = parser.parse_args(argv)
    try:
        params = read_params(options.params)
        result = evaluate(params, options.folder, options.seed, k_force=options.k_force)
    except ModelError as error:
        print(f"model_sim: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name != "sndr_by_code":
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
