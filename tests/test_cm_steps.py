"""Common-mode figures of the cm_steps bench on drawn waveforms"""
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECK = os.path.join(ROOT, "benches", "cm_steps.sp")
FIGURES = ("cm_kick1_mv", "cm_kick2_mv", "cm_kick3_mv", "cm_return1_mv", "cm_return2_mv", "cm_return3_mv",
           "cm_kick23_mv", "cm_return23_mv", "judged_cycles", "step_kick1_mv", "step_kick2_mv", "step_kick3_mv",
           "step_return1_mv", "step_return2_mv", "step_return3_mv")


def control_block():
    with open(DECK) as handle:
        text = handle.read()
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert match, "cm_steps has no .control block"
    return match[0]


def bump(cycle, start_ns, level, width_ns=4.0):
    """A triangle of this height in one cycle, as (time, value) corners in ns and volts."""
    at = cycle * 100 + start_ns
    return [(at, 0.0), (at + width_ns / 2, level), (at + width_ns, 0.0)]


def waveform(events, steps=()):
    """Corners of a common-mode waveform: triangles plus levels that hold from a time on."""
    points = {0.0: 0.0, 1800.0: 0.0}
    for at, level in steps:
        points[at - 0.1] = None
        points[at] = None
    for corner_list in events:
        for at, _ in corner_list:
            points[at] = None
    times = sorted(points)

    def level_at(t):
        value = sum(level for at, level in steps if t >= at)
        for corners in events:
            (t0, _), (t1, peak), (t2, _) = corners
            if t0 <= t <= t1:
                value += peak * (t - t0) / (t1 - t0)
            elif t1 < t <= t2:
                value += peak * (t2 - t) / (t2 - t1)
        return value

    return [(t, level_at(t)) for t in times]


def pwl(points, offset):
    return "pwl(" + " ".join(f"{t:.3f}n {offset + v:.6f}" for t, v in points) + ")"


def run_deck(tmp_path, common, p2d="pulse(0 1.8 52n 1n 1n 46n 100n)"):
    """Outputs at 0.8 V plus each common mode, with a 0.6 V differential swing every cycle."""
    lines = ["* drawn common modes", "vdd vdd 0 1.8", "vcm vcm 0 0.8",
             "vp2 p2 0 pulse(0 1.8 50n 1n 1n 49n 100n)", f"vp2d p2d 0 {p2d}",
             "vdiff diff 0 pulse(-0.3 0.3 55n 5n 5n 45n 200n)"]
    for n in (1, 2, 3, 4):
        lines.append(f"vcm{n} cm{n} 0 {pwl(common.get(n, [(0.0, 0.0), (1800.0, 0.0)]), 0.8)}")
        lines.append(f"bo{n}p o{n}p 0 v = v(cm{n}) + v(diff)/2")
        lines.append(f"bo{n}n o{n}n 0 v = v(cm{n}) - v(diff)/2")
    deck = tmp_path / "cm_steps_drawn.sp"
    deck.write_text("\n".join(lines) + "\n" + control_block() + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                          cwd=tmp_path)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
    return figures, done.stdout + done.stderr


def drawn_case(third, fourth):
    return {
        # a warm-up kick and a phase-1 kick fall outside the judged windows
        1: waveform([bump(5, 60, 0.1), bump(12, 55.5, 0.030)], [(1570.0, 0.0015)]),
        2: waveform([bump(9, 55.5, -0.025), bump(12, 20, 0.05)]),
        3: waveform([bump(10, 56, third)], [(1400.0, 0.003)]),
        4: waveform([bump(11, 56, fourth)], [(1600.0, 0.004)]),
    }


def test_known_kicks_and_returns(tmp_path):
    print("drawn kicks of 30, -25, -20 and +35 mV with standing levels of 1.5, 3 and 4 mV")
    figures, log = run_deck(tmp_path, drawn_case(-0.020, 0.035))
    assert set(FIGURES) <= set(figures), log[-2000:]
    assert figures["judged_cycles"] == 10
    assert figures["cm_kick1_mv"] == pytest.approx(30.0, abs=0.5)
    assert figures["cm_kick2_mv"] == pytest.approx(25.0, abs=0.5)
    assert figures["cm_kick3_mv"] == pytest.approx(35.0, abs=0.5)
    assert figures["cm_return1_mv"] == pytest.approx(1.5, abs=0.05)
    assert figures["cm_return2_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["cm_return3_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["cm_kick23_mv"] == pytest.approx(35.0, abs=0.5)
    assert figures["cm_return23_mv"] == pytest.approx(4.0, abs=0.05)
    # against the level at p2 rising, a standing level counts once, in the cycle it starts
    assert figures["step_kick3_mv"] == pytest.approx(35.0, abs=0.5)
    assert figures["step_return1_mv"] == pytest.approx(1.5, abs=0.05)


def test_worst_of_int3_and_int4_in_either_order(tmp_path):
    print("the OTA3 figures take the worse of INT3 and INT4 whichever holds it")
    figures, log = run_deck(tmp_path, drawn_case(0.035, -0.020))
    assert "cm_kick3_mv" in figures, log[-2000:]
    assert figures["cm_kick3_mv"] == pytest.approx(35.0, abs=0.5)
    assert figures["cm_return3_mv"] == pytest.approx(4.0, abs=0.05)


# p2d stuck low, and p2d that stops after cycle 12
STOPPED = "pwl(" + " ".join(f"{k * 100 + 52}n 0 {k * 100 + 53}n 1.8 {k * 100 + 99}n 1.8 {k * 100 + 100}n 0"
                            for k in range(13)) + ")"


@pytest.mark.parametrize("p2d", ["dc 0", STOPPED])
def test_missing_phase_edges_print_no_figure(tmp_path, p2d):
    print(f"p2d as {p2d}: no judged window may reuse an earlier cycle's edge")
    figures, _ = run_deck(tmp_path, drawn_case(-0.020, 0.035), p2d=p2d)
    assert "cm_kick1_mv" not in figures and "cm_return23_mv" not in figures
