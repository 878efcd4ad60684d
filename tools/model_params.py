#!/usr/bin/env python3
"""Model parameters from block figures"""
import math
import os
import re

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
OSR = 32
VREF = 0.6

# Sampling and integrating capacitors of the specification and the plan, per side
INT1_CS = 1e-12
SUM_RATIOS = {1: 0.25, 2: 0.75, 3: 1.625, 4: 0.75}
INTEGRATING_CAPS = {1: 4e-12, 2: 1e-12, 3: 0.4e-12, 4: 0.4e-12}
FIRST_SAMPLING_CAPS = {1: 1e-12, 2: 0.5e-12, 3: 0.4e-12, 4: 0.2e-12}
OTA_OF = {1: "ota1", 2: "ota2", 3: "ota3", 4: "ota3"}
SWING = {1: 0.72, 2: 0.72, 3: 0.69, 4: 0.69}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class ModelParamsError(Exception):
    pass


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        raise ModelParamsError(f"not a SPICE number: {word}")
    value = float(match[1])
    unit = match[2].lower()
    if unit.startswith("meg"):
        return value * 1e6
    if unit and unit[0] in SUFFIX:
        return value * SUFFIX[unit[0]]
    return value


def subcircuit_lines(text, cell):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            continue
        if inside and first == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    raise ModelParamsError(f"no subcircuit {cell} in the netlist")


def net_capacitance(text, cell, nets):
    """Sum of the plain capacitors of a subcircuit that touch any of the nets, in farads."""
    total = 0.0
    nets = {net.lower() for net in nets}
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        if {words[1].lower(), words[2].lower()} & nets:
            total += spice_number(words[3])
    return total


def device_size(text, cell, instance):
    """W, L and nf of one transistor instance of a subcircuit."""
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if words[0].lower() != instance:
            continue
        size = {}
        for word in words:
            key, _, value = word.partition("=")
            if key.lower() in ("w", "l", "nf") and value:
                size[key.lower()] = spice_number(value)
        if "w" not in size or "l" not in size:
            raise ModelParamsError(f"{cell}.{instance} has no W and L")
        size.setdefault("nf", 1)
        return size
    raise ModelParamsError(f"no instance {instance} in {cell}")


def fit_transfer(ideal_steps, transfer_pct, significance=2.0):
    """Odd fit of step transfer: actual = ideal (transfer_1 + transfer_3 ideal^2).

    The fit minimises the absolute step errors, so that small steps, whose
    relative error is mostly a fixed charge, do not dominate. The cubic term is
    kept only where it exceeds its standard error by the significance factor;
    otherwise the scatter of the steps, not their shape, sets it, and
    transfer_1 is fitted alone. With fewer than three step sizes only transfer_1 is
    fitted.
    """
    ideal = np.asarray(ideal_steps, dtype=float)
    transfer = np.asarray(transfer_pct, dtype=float)
    if ideal.size == 0 or np.any(ideal == 0) or ideal.shape != transfer.shape:
        raise ModelParamsError("the transfer fit needs nonzero steps, one error each")
    error = ideal * transfer / 100.0
    if np.unique(np.round(np.abs(ideal), 9)).size >= 3:
        basis = np.column_stack([ideal, ideal**3])
        (linear, cubic), *_ = np.linalg.lstsq(basis, error, rcond=None)
        residual = error - basis @ np.array([linear, cubic])
        variance = float(residual @ residual) / (ideal.size - 2)
        spread = math.sqrt(variance * np.linalg.inv(basis.T @ basis)[1, 1])
        if abs(cubic) > significance * spread:
            return 1.0 + float(linear), float(cubic)
    linear = float(np.dot(ideal, error) / np.dot(ideal, ideal))
    return 1.0 + linear, 0.0


def step_series(found, bench, ideal_pattern, transfer_pattern):
    """Ideal steps and transfer errors printed for n = 1, 2, ... by one bench."""
    ideal, transfer = [], []
    n = 1
    while (bench, ideal_pattern.format(n=n)) in found:
        key = (bench, transfer_pattern.format(n=n))
        if key not in found:
            raise ModelParamsError(f"{bench} printed {ideal_pattern.format(n=n)} but no {key[1]}")
        ideal.append(found[(bench, ideal_pattern.format(n=n))])
        transfer.append(found[key])
        n += 1
    if not ideal:
        raise ModelParamsError(f"{bench} printed no {ideal_pattern.format(n=1)}")
    return ideal, transfer


def noise_per_sample(temp_c, noise_band_uv, noise_wide_uv, parasitic_ratio, sum_ratio=SUM_RATIOS[1],
                     sampling_cap=INT1_CS):
    """Input-referred rms noise of one sample of an integrator, in volts differential.

    Sampling on Cs in phase 1 and the switches in phase 2 each leave kT/Cs a side,
    4kT/Cs differential in all. The OTA's output noise in phase 2, from .noise, is
    referred to its input by the feedback factor Ci/(Ci + Cs + Cp), where Cs is
    every capacitor on the virtual ground in that phase (sum_ratio Ci). Above the
    band it is sampled and folds evenly over the Nyquist band, so 1/OSR of it lies
    in band. The in-band part, mostly 1/f, stays in band whole, so it enters the
    white sequence OSR times larger. Behind the first integrator the deck gives
    that part as the white noise of equal power after the stage's shaping.
    """
    for name, value in (("noise_band_uv", noise_band_uv), ("noise_wide_uv", noise_wide_uv)):
        if not (value > 0 and math.isfinite(value)):
            raise ModelParamsError(f"{name} must be positive, found {value}")
    if not (sum_ratio > 0 and parasitic_ratio >= 0 and sampling_cap > 0):
        raise ModelParamsError(f"no feedback factor from sum ratio {sum_ratio} and parasitic ratio "
                               f"{parasitic_ratio} with Cs {sampling_cap}")
    kelvin = temp_c + 273.15
    feedback = 1.0 / (1.0 + sum_ratio + parasitic_ratio)
    switches = 4 * BOLTZMANN * kelvin / sampling_cap
    wide = (feedback * noise_wide_uv * 1e-6) ** 2
    band = (feedback * noise_band_uv * 1e-6) ** 2
    return math.sqrt(switches + wide + OSR * band)


def finite_gain_factor(gain_db, sum_ratio, parasitic_ratio):
    """Static transfer of a delaying integrator whose OTA has this DC gain."""
    return 1.0 / (1.0 + (1.0 + sum_ratio + parasitic_ratio) / 10 ** (gain_db / 20))


def model_parameters(records, netlist_text, temp_c, cells_dir=os.path.join(ROOT, "spice"), int1_steps=True,
                     comparators=True):
    """The model's parameter set from one run of the fixtures at one corner and seed.

    Without int1_steps, INT1's transfer is the finite-gain factor of its own OTA's
    mid-scale gain, and without comparators the comparators have no offset.
    """
    found = {(record["bench"], record["figure"]): record["value"] for record in records}

    def figure(bench, name):
        if (bench, name) not in found:
            raise ModelParamsError(f"the parameters hold no {bench}.{name}")
        return found[(bench, name)]

    # input capacitance of ota1 from int1_noise, scaled to the other OTAs by gate area
    with open(os.path.join(cells_dir, "ota1.spice")) as handle:
        ota1_pair = device_size(handle.read(), "ota1", "xmin1")
    input_per_area = figure("int1_noise", "pair_cin_ff") * 1e-15 / (ota1_pair["w"] * ota1_pair["l"])

    params = {}
    gains = {
        "ota1": ("ota1_dc", "gain_mid_db", "gain_neg_db", "gain_pos_db", "offset_mv"),
        "ota2": ("ota23_dc", "gain2_mid_db", "gain2_neg_db", "gain2_pos_db", "offset2_mv"),
        "ota3": ("ota23_dc", "gain3_mid_db", "gain3_neg_db", "gain3_pos_db", "offset3_mv"),
    }
    for n in (1, 2, 3, 4):
        ota = OTA_OF[n]
        bench, mid, neg, pos, offset = gains[ota]
        with open(os.path.join(cells_dir, f"{ota}.spice")) as handle:
            pair = device_size(handle.read(), ota, "xmin1")
        wiring = net_capacitance(netlist_text, "int1_sc", ["vgn"]) if n == 1 else 0.0
        gate = input_per_area * pair["w"] * pair["l"]
        params[f"int{n}_sum_ratio"] = SUM_RATIOS[n]
        params[f"int{n}_parasitic_ratio"] = (gate + wiring) / INTEGRATING_CAPS[n]
        params[f"int{n}_gain_mid_db"] = figure(bench, mid)
        params[f"int{n}_gain_neg_db"] = figure(bench, neg)
        params[f"int{n}_gain_pos_db"] = figure(bench, pos)
        params[f"int{n}_swing_v"] = SWING[n]
        params[f"int{n}_offset_v"] = figure(bench, offset) * 1e-3

    # transfer ratios from the step benches
    steps = {
        1: ("int1_step", "ideal_{n}_v", "transfer_{n}_pct"),
        2: ("int_steps", "ideal2_{n}_v", "transfer2_{n}_pct"),
        3: ("int_steps", "ideal3_{n}_v", "transfer3_{n}_pct"),
        4: ("int_steps", "ideal4_{n}_v", "transfer4_{n}_pct"),
    }
    for n, (bench, ideal_name, transfer_name) in steps.items():
        if n == 1 and not int1_steps:
            params["int1_transfer_1"] = finite_gain_factor(params["int1_gain_mid_db"], SUM_RATIOS[1],
                                                           params["int1_parasitic_ratio"])
            params["int1_transfer_3"] = 0.0
            continue
        ideal, transfer = step_series(found, bench, ideal_name, transfer_name)
        params[f"int{n}_transfer_1"], params[f"int{n}_transfer_3"] = fit_transfer(ideal, transfer)

    # noise: kT/C of the first sampling capacitor and the OTA's .noise in phase 2
    params["int1_noise_v"] = noise_per_sample(temp_c, figure("int1_noise", "noise_band_uv"),
                                              figure("int1_noise", "noise_wide_uv"), params["int1_parasitic_ratio"])
    for n in (2, 3, 4):
        params[f"int{n}_noise_v"] = noise_per_sample(
            temp_c, figure("int23_noise", f"noise{n}_shaped_uv"), figure("int23_noise", f"noise{n}_wide_uv"),
            params[f"int{n}_parasitic_ratio"], SUM_RATIOS[n], FIRST_SAMPLING_CAPS[n])

    params["cmp1_offset_v"] = figure("comparator", "offset1_mv") * 1e-3 if comparators else 0.0
    params["cmp2_offset_v"] = figure("comparator", "offset2_mv") * 1e-3 if comparators else 0.0
    return params
