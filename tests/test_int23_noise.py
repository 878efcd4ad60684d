"""Shaped in-band noise of the int23_noise deck on known spectra"""
import math
import os
import re
import subprocess

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECK = os.path.join(ROOT, "benches", "int23_noise.sp")
BOLTZMANN = 1.380649e-23


def control_block():
    with open(DECK) as handle:
        text = handle.read()
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert match, "int23_noise has no .control block"
    return match[0]


def run_deck(tmp_path, capacitors):
    """Each output pair as a 1 kohm resistor, with this capacitor across it where given."""
    lines = ["* known noise spectra", "vrefpsrc refpsrc 0 dc 0 ac 1", "rref refpsrc 0 1k"]
    for n in (2, 3, 4):
        lines += [f"r{n} o{n}p 0 1k", f"v{n} o{n}n 0 0"]
        if capacitors.get(n):
            lines.append(f"c{n} o{n}p 0 {capacitors[n]}")
    deck = tmp_path / "int23_noise_known.sp"
    deck.write_text("\n".join(lines) + "\n" + control_block() + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(noise\d_\w+_uv)\s*=\s*(\S+)$", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures, done.stdout + done.stderr


def test_white_noise_keeps_its_band_figure(tmp_path):
    print("a bare resistor is white, so every shaping leaves the band figure")
    figures, log = run_deck(tmp_path, {})
    for n in (2, 3, 4):
        assert f"noise{n}_shaped_uv" in figures, log[-2000:]
        assert figures[f"noise{n}_shaped_uv"] == pytest.approx(figures[f"noise{n}_band_uv"], rel=0.01)
    # 4kTR of 1 kohm at 27 C over 150 Hz to 150 kHz
    assert figures["noise2_band_uv"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * 1e3 * 149850) * 1e6,
                                                      rel=0.01)


def test_low_frequency_noise_is_weighted_down_by_the_order(tmp_path):
    print("1 kohm with 15.9 nF, a 10 kHz corner, weighted by (f/fb)^2k for k = 1, 2 and 3")
    figures, log = run_deck(tmp_path, {2: "15.915n", 3: "15.915n", 4: "15.915n"})
    assert {"noise2_shaped_uv", "noise3_shaped_uv", "noise4_shaped_uv"} <= set(figures), log[-2000:]
    frequency = np.geomspace(150, 150e3, 200001)
    density = 4 * BOLTZMANN * 300.15 * 1e3 / (1 + (frequency / 10e3) ** 2)
    for n, order in ((2, 1), (3, 2), (4, 3)):
        weight = (frequency / frequency[-1]) ** (2 * order)
        expected = math.sqrt((2 * order + 1) * np.trapezoid(density * weight, frequency)) * 1e6
        assert figures[f"noise{n}_shaped_uv"] == pytest.approx(expected, rel=0.02)
    # a higher order weights the low corner down further
    assert figures["noise2_shaped_uv"] > figures["noise3_shaped_uv"] > figures["noise4_shaped_uv"]
    assert figures["noise2_shaped_uv"] < 0.5 * figures["noise2_band_uv"]
