#!/usr/bin/env python3
# Logic place and route

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
RTL = ROOT / "rtl" / "modulator_logic.sv"
DESIGN = "modulator_logic"
PLATFORM = "sky130hd"
LIBERTY_DIR = pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
INFINITE_SLACK = 1e29

CHECKS_TCL = """\
read_db {odb}

# Count antenna violations
set antenna_nets [check_antennas -report_file {report}]
puts "flow_check antenna_nets $antenna_nets"

# Count logic cells and their area
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master getType] eq "CORE"}} {{
    incr cells
    set area [expr {{$area + [$master getWidth] * [$master getHeight]}}]
  }}
}}
set microns [[$block getTech] getDbUnitsPerMicron]
puts "flow_check cells $cells"
puts "flow_check cell_area_um2 [expr {{$area / $microns / $microns}}]"
"""

TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

# Warn of unclocked or unconstrained paths
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -digits 3 -format full_clock_expanded > {paths}
report_checks -path_delay min -group_path_count 3 -digits 3 -format full_clock_expanded >> {paths}
report_checks -from [get_ports {{y1 y2}}] -path_delay min_max -digits 3 >> {paths}

# Print the worst slacks
puts "flow_timing setup_slack_ns [worst_slack -max]"
puts "flow_timing hold_slack_ns [worst_slack -min]"
"""


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def tagged_values(text, tag):
    """Return {name: value} from lines 'TAG name value', each name once."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != 3:
            raise FlowError(f"cannot read {line!r}")
        name, value = fields[1], fields[2]
        if name in values:
            raise FlowError(f"{name} is printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise FlowError(f"{name}: cannot read {value!r}") from None
        if not math.isfinite(values[name]):
            raise FlowError(f"{name}: {value} is not a number")
    return values


def parse_drc_report(text):
    """Return the number of violations in a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif count == 0:
            raise FlowError(f"DRC report does not start with a violation: {stripped!r}")
        elif not re.match(r"(srcs|bbox|congestion information|comment)\b", stripped):
            raise FlowError(f"DRC report line cannot be read: {stripped!r}")
    return count


def parse_checks(text):
    """Return antenna nets, cells and area from the check session's log."""
    values = tagged_values(text, "flow_check")
    for name in ("antenna_nets", "cells", "cell_area_um2"):
        if name not in values:
            raise FlowError(f"the check session printed no {name}")
        if values[name] < 0:
            raise FlowError(f"{name} is negative")
    if values["cells"] == 0:
        raise FlowError("the routed design has no cells")
    return values


def parse_timing(text):
    """Return setup and hold slack in ns from one corner's timing log."""
    for line in text.splitlines():
        if re.match(r"\[?(warning|error)", line.strip(), re.I):
            raise FlowError(f"the timing session warned: {line.strip()}")
    values = tagged_values(text, "flow_timing")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise FlowError(f"the timing session printed no {name}")
        if abs(values[name]) >= INFINITE_SLACK:
            raise FlowError(f"{name} is infinite, so no path was timed")
    return values


def worst_slacks(corners):
    """Return the least setup and hold slack over every corner of CORNERS."""
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"no timing at corner {', '.join(missing)}")
    setup = min(corners[corner]["setup_slack_ns"] for corner in CORNERS)
    hold = min(corners[corner]["hold_slack_ns"] for corner in CORNERS)
    return setup, hold


def run_flow(run, cores):
    """Run the stock flow from synthesis to the final report."""
    command = [
        "make", f"--file={os.environ['FLOW_HOME']}/Makefile",
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={run}",
        f"NUM_CORES={cores}",
    ]
    log_path = run / "flow.log"
    progress(f"running {' '.join(command)}")

    # Run from the run folder, so that files the tools drop in their working folder stay there.
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=run, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        stage = "set-up"
        for line in process.stdout:
            log.write(line)
            started = (re.match(r"Running \S+\.tcl, stage (\S+)", line)
                       or re.search(r"scripts/synth\.sh \S*?(\w+)\.tcl ", line))
            elapsed = re.match(r"Elapsed time: (\S+?)\[", line)
            if started:
                stage = started.group(1)
                progress(f"{stage} started")
            elif elapsed:
                progress(f"{stage} took {elapsed.group(1)}")
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow exited with {process.returncode}; see {log_path}")


def openroad(script_text, script_path, log_path, run):
    """Run one OpenROAD session and return its log."""
    script_path.write_text(script_text)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(script_path)], cwd=run, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{script_path.name} exited with {result.returncode}; see {log_path}")
    return log_path.read_text()


def required(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path,
                        help="run folder; default $SIGNOFF_DIR")
    parser.add_argument("--cores", type=int, default=os.cpu_count() or 2,
                        help="threads of the flow; default every core, for the router once the benches are done")
    args = parser.parse_args()

    # Prepare the run folder
    out = args.out or (pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        raise FlowError("give --out or set SIGNOFF_DIR")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    run = out.resolve()
    for stale in ("src", "logs", "objects", "reports", "results", "signoff"):
        shutil.rmtree(run / stale, ignore_errors=True)
    (run / "src").mkdir(parents=True)
    (run / "signoff").mkdir()
    shutil.copy2(RTL, run / "src" / RTL.name)
    os.environ["TMPDIR"] = "/tmp"
    os.environ["DESIGN_DIR"] = str(FLOW_DIR)
    progress(f"copied {RTL.relative_to(ROOT)} to {run / 'src'}")

    # Place and route
    start = time.monotonic()
    run_flow(run, args.cores)
    minutes = (time.monotonic() - start) / 60
    progress(f"flow done in {minutes:.1f} minutes")

    # Read the router's DRC report
    results = run / "results" / PLATFORM / DESIGN / "base"
    reports = run / "reports" / PLATFORM / DESIGN / "base"
    odb = required(results / "6_final.odb")
    spef = required(results / "6_final.spef")
    drc = parse_drc_report(required(reports / "5_route_drc.rpt").read_text())
    progress(f"detailed-route DRC violations: {drc}")

    # Check antennas of the final database and count cells
    checks = parse_checks(openroad(
        CHECKS_TCL.format(odb=odb, report=run / "signoff" / "antennas.rpt"),
        run / "signoff" / "checks.tcl", run / "signoff" / "checks.log", run))
    progress(f"antenna nets: {checks['antenna_nets']:.0f}, cells: {checks['cells']:.0f}, "
             f"cell area: {checks['cell_area_um2']:.0f} um2")

    # Time each corner on its own
    corners = {}
    for corner, liberty in CORNERS.items():
        folder = run / "signoff"
        text = openroad(
            TIMING_TCL.format(liberty=pathlib.Path(os.environ["PDK_ROOT"]) / LIBERTY_DIR / liberty,
                              odb=odb, sdc=FLOW_DIR / "constraint.sdc", spef=spef,
                              paths=folder / f"paths_{corner}.rpt"),
            folder / f"timing_{corner}.tcl", folder / f"timing_{corner}.log", run)
        corners[corner] = parse_timing(text)
        progress(f"{corner}: setup slack {corners[corner]['setup_slack_ns']:.3f} ns, "
                 f"hold slack {corners[corner]['hold_slack_ns']:.3f} ns")
    setup, hold = worst_slacks(corners)

    # Print the figures
    print(f"route_violations = {drc + int(checks['antenna_nets'])}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"cells = {checks['cells']:.0f}")
    print(f"cell_area_um2 = {checks['cell_area_um2']:.0f}")
    print(f"flow_minutes = {minutes:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
