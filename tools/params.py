#!/usr/bin/env python3
"""Block parameters from the fixture decks"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
LEAST_STEPS = 3
LEAST_CYCLES = 8
DEFAULT_MINUTES = 20

# ngspice output that voids a run; a failed measure shows as "failed!" or "Error: measure"
FAILURES = re.compile(
    r"^\s*(?:error\b|fatal\b)|\bfailed!|simulation\(s\) aborted|timestep too small|"
    r"no such (?:vector|variable)|unable to open|could not find|undefined parameter|unknown subckt|"
    r"too (?:few|many) parameters|non-existent node|not a valid|warning from checkvalid",
    re.IGNORECASE,
)


@dataclass(frozen=True)
class Fixture:
    deck: str
    figures: tuple = ()
    steps: tuple = ()
    cycles: tuple = ()


# steps holds names printed for each step size n = 1, 2, 3 ..., cycles those of
# each ordinary clock cycle n = 1, 2, 3 ... of the transfer fit
FIXTURES = {
    "ota1_dc": Fixture(
        "benches/ota1_dc.sp",
        ("gain_min_db", "gain_mid_db", "gain_neg_db", "gain_pos_db", "offset_mv", "headroom_min_v"),
    ),
    "int1_step": Fixture(
        "benches/int1_step.sp",
        ("settle_err_pct",),
        ("transfer_{n}_pct", "level_{n}_v", "ideal_{n}_v"),
        ("cycle_start_{n}_v", "cycle_ideal_{n}_v", "cycle_change_{n}_v", "cycle_end_{n}_v"),
    ),
    "int_steps": Fixture(
        "benches/int_steps.sp",
        ("transfer_err_max_pct", "transfer2_err_pct", "transfer3_err_pct", "transfer4_err_pct",
         "settle_err_max_pct"),
        ("transfer2_{n}_pct", "level2_{n}_v", "ideal2_{n}_v"),
        tuple(f"cycle{stage}_{name}_{{n}}_v" for stage in (2, 3, 4) for name in ("start", "ideal", "change", "end")),
    ),
    "ota23_dc": Fixture(
        "benches/ota23_dc.sp",
        ("gain2_min_db", "gain2_mid_db", "gain2_neg_db", "gain2_pos_db", "offset2_mv",
         "gain3_min_db", "gain3_mid_db", "gain3_neg_db", "gain3_pos_db", "offset3_mv"),
    ),
    "comparator": Fixture(
        "benches/comparator.sp",
        ("offset1_mv", "offset2_mv", "resolve_errors", "delay_ns"),
    ),
    "int1_noise": Fixture(
        "benches/int1_noise.sp",
        ("pair_cin_ff", "noise_band_uv", "noise_wide_uv"),
    ),
    "int23_noise": Fixture(
        "benches/int23_noise.sp",
        ("noise2_band_uv", "noise2_shaped_uv", "noise2_wide_uv", "noise3_band_uv", "noise3_shaped_uv",
         "noise3_wide_uv", "noise4_band_uv", "noise4_shaped_uv", "noise4_wide_uv"),
    ),
}


class ParamsError(Exception):
    pass


def progress(text):
    print(f"params: {text}", file=sys.stderr, flush=True)


def read_figures(text):
    """Every 'name = number' line of an ngspice log, as {name: value}."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not NUMBER.fullmatch(word):
            raise ParamsError(f"{name} has no number: '{line.strip()}'")
        value = float(word)
        if not math.isfinite(value):
            raise ParamsError(f"{name} is not finite: '{line.strip()}'")
        if name in figures and not math.isclose(figures[name], value, rel_tol=1e-5, abs_tol=1e-12):
            raise ParamsError(f"{name} is printed twice with different values ({figures[name]:g} and {value:g})")
        figures[name] = value
    return figures


def simulator_failures(text):
    return [line.strip() for line in text.splitlines() if FAILURES.search(line)]


def numbered_names(patterns, figures, least):
    """Every name of the patterns for n = 1 up to the largest n printed, and at least up to least."""
    shapes = [re.compile(re.escape(pattern).replace(re.escape("{n}"), r"(\d+)")) for pattern in patterns]
    sizes = [int(match[1]) for name in figures for shape in shapes if (match := shape.fullmatch(name))]
    last = max(sizes + [least]) if patterns else 0
    return [pattern.format(n=n) for n in range(1, last + 1) for pattern in patterns]


def needed_figures(fixture, figures):
    """The names that the fixture must print, including those of each step size and cycle."""
    return (list(fixture.figures) + numbered_names(fixture.steps, figures, LEAST_STEPS)
            + numbered_names(fixture.cycles, figures, LEAST_CYCLES))


def check_figures(name, fixture, figures):
    missing = [figure for figure in needed_figures(fixture, figures) if figure not in figures]
    if missing:
        raise ParamsError(f"{name} printed no {', '.join(missing)}")


def subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def netlist_source(text):
    """'extracted' when any cell of the netlist comes from a layout, with those cells."""
    extracted = re.findall(r"(?m)^\*\s*(\S+), extracted by", text)
    return ("extracted" if extracted else "schematic"), extracted


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def resolve_include(word, deck_path):
    word = os.path.expandvars(word.strip("'\""))
    for place in (os.path.join(os.path.dirname(deck_path), word), os.path.join(ROOT, word)):
        if os.path.isfile(place):
            return os.path.abspath(place)
    raise ParamsError(f"{os.path.relpath(deck_path, ROOT)} includes {word}, which is not there")


def compose_deck(deck_path, header_path, netlist_path, header_text, netlist_text):
    """The fixture deck on the corner's header and the bench's cells, as signoff would run it."""
    with open(deck_path) as handle:
        lines = logical_lines(handle.read())
    if not lines:
        raise ParamsError(f"{deck_path} is empty")
    cells = subcircuits(netlist_text)
    corner_params = {name.lower() for name in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=", header_text)}
    shown = os.path.relpath(deck_path, ROOT)
    body = []
    for line in lines[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".end":
            continue
        if first == ".lib":
            raise ParamsError(f"{shown}: '{line.strip()}': the corner's header gives the models")
        if first == ".temp":
            raise ParamsError(f"{shown}: '{line.strip()}': the corner sets the temperature")
        if first.startswith(".inc") and len(words) > 1:
            path = resolve_include(words[1], deck_path)
            with open(path) as handle:
                own = subcircuits(handle.read())
            # Drop an include of cells that the bench's netlist already holds
            if own and own <= cells:
                continue
            line = f'.include "{path}"'
        if first == ".param":
            # Take out the deck's own defaults of corner parameters, as the last .param wins in signoff
            pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[len(words[0]):])
            kept = [f"{key}={value}" for key, value in pairs if key.lower() not in corner_params]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        body.append(line)
    head = [lines[0], f'.include "{header_path}"', f'.include "{netlist_path}"']
    return "\n".join(head + body + [".end", ""])


def run_fixture(name, fixture, out, header_path, netlist_path, minutes):
    """Run one fixture in its own ngspice start; returns its figures and seconds."""
    with open(header_path) as handle:
        header_text = handle.read()
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    folder = os.path.join(out, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(compose_deck(os.path.join(ROOT, fixture.deck), header_path, netlist_path, header_text, netlist_text))

    progress(f"{name} started")
    start = time.monotonic()
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ParamsError(f"{name} ran past {minutes} minutes")
    seconds = time.monotonic() - start
    with open(log, "w") as handle:
        handle.write(done.stdout)
    progress(f"{name} finished in {seconds:.1f} s")

    shown = os.path.relpath(log, ROOT)
    failures = simulator_failures(done.stdout)
    if failures:
        raise ParamsError(f"{name}: ngspice failed ({'; '.join(failures[:3])}), see {shown}")
    if done.returncode != 0:
        raise ParamsError(f"{name}: ngspice exited with {done.returncode}, see {shown}")
    if "No. of Data Rows" not in done.stdout:
        raise ParamsError(f"{name}: ngspice ran no analysis, see {shown}")
    try:
        figures = read_figures(done.stdout)
    except ParamsError as error:
        raise ParamsError(f"{name}: {error}, see {shown}")
    check_figures(name, fixture, figures)
    return figures, seconds


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ParamsError(f"{name} is not set: run this from a signoff command bench")
    return value


def run(out, names, minutes=DEFAULT_MINUTES):
    """Run the fixtures one after another, write params.json in out and return its content."""
    if not names:
        raise ParamsError("no fixture named")
    unknown = [name for name in names if name not in FIXTURES]
    if unknown:
        raise ParamsError(f"no fixture {', '.join(unknown)} (known: {', '.join(FIXTURES)})")
    absent = [FIXTURES[name].deck for name in names if not os.path.isfile(os.path.join(ROOT, FIXTURES[name].deck))]
    if absent:
        raise ParamsError(f"no deck {', '.join(absent)}")
    header_path = setting("SIGNOFF_HEADER")
    netlist_path = setting("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
    with open(netlist_path) as handle:
        source, extracted = netlist_source(handle.read())
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)

    # Remove an earlier result, so that a failed run leaves none behind
    target = os.path.join(out, "params.json")
    if os.path.exists(target):
        os.remove(target)
    progress(f"{len(names)} fixtures at {corner}, seed {seed}, {source}")

    # Run every fixture before failing, so that one run names every fault
    records, seconds, errors = [], {}, []
    for name in names:
        try:
            figures, seconds[name] = run_fixture(name, FIXTURES[name], out, header_path, netlist_path, minutes)
        except ParamsError as error:
            errors.append(str(error))
            continue
        records += [{"bench": name, "figure": figure, "value": value, "corner": corner, "seed": seed,
                     "source": source, "run": os.path.relpath(out, ROOT)} for figure, value in figures.items()]
    if errors:
        raise ParamsError("\n".join(errors))

    result = {"corner": corner, "seed": seed, "source": source, "extracted_cells": extracted,
              "seconds": seconds, "parameters": records}
    with open(target, "w") as handle:
        json.dump(result, handle, indent=1)
    progress(f"{len(records)} figures written to {os.path.relpath(target, ROOT)}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block parameters from the fixture decks")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--fixtures", default=",".join(FIXTURES), help="comma-separated fixture names")
    parser.add_argument("--minutes", type=float, default=DEFAULT_MINUTES, help="time-out of one fixture")
    args = parser.parse_args(argv)
    try:
        if not args.out:
            raise ParamsError("no run folder: give --out or run from a signoff command bench")
        run(args.out, [name for name in args.fixtures.split(",") if name], args.minutes)
    except ParamsError as error:
        for line in str(error).splitlines():
            progress(f"FAILED {line}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
