#!/usr/bin/env python3
"""Model parameters from block figures"""
import math
import os
import re
from dataclasses import dataclass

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
# gains from this value up are an ideal OTA in the model, which then adds no leak of its own
IDEAL_GAIN_DB = 200.0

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


# nets that hold still while INT1 transfers: supplies, references, inputs, clocks and the Cs bottom plates
TRANSFER_FIXED_NETS = ("vss", "vdd", "vicm", "vcm", "vrefp", "vrefn", "inp", "inn", "botp", "botn", "y1", "y1b",
                       "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db")
# nets that move against the virtual ground, so that a capacitor to them counts twice
TRANSFER_CROSSED_NETS = {"vgn": ("vgp", "topn"), "vgp": ("vgn", "topp")}


def fixed_capacitance(text, cell, net, fixed=TRANSFER_FIXED_NETS, crossed=()):
    """Capacitance of a net to fixed nets, and twice that to crossed nets, in farads.

    Capacitors to any other net (an output across Ci, a plate switched onto the net)
    leave the feedback factor as it is and are not counted.
    """
    total = 0.0
    net = net.lower()
    fixed = {name.lower() for name in fixed}
    crossed = {name.lower() for name in crossed}
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        ends = [words[1].lower(), words[2].lower()]
        if net not in ends or ends[0] == ends[1]:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        if other in fixed:
            total += spice_number(words[3])
        elif other in crossed:
            total += 2 * spice_number(words[3])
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


# terms of the cycle fit, the error of one cycle's end level against the ideal step
# (volts) in the start level v, the ideal step s and the change c of the input to the
# next cycle: t0 + k c + l1 v + (t1 - 1) s + t2 s^2 + t3 s^3 + ls v s + l2 v^2
CYCLE_TERMS = ("transfer_0", "input_change", "level_1", "transfer_1", "transfer_2", "transfer_3", "level_step",
               "level_2")
KEPT_TERMS = ("transfer_0", "input_change", "transfer_1")
# a cycle that starts or ends this far beyond its integrator's swing has a saturated OTA
SWING_MARGIN_V = 0.05
# the order in which terms go where the cycles cannot carry them all: the optional
# terms, highest order first, then the input change, which the model does not take
SHED_ORDER = tuple(reversed([term for term in CYCLE_TERMS if term not in KEPT_TERMS])) + ("input_change",)
# the model takes every term but the input change, which a slow input never shows
MODEL_TERMS = tuple(term for term in CYCLE_TERMS if term != "input_change")


@dataclass
class CycleFit:
    values: dict
    errors: dict
    rms_v: float
    cycles: int
    measured: int = 0


def cycle_basis(start, ideal, change):
    return np.column_stack([np.ones_like(start), change, start, ideal, ideal**2, ideal**3, start * ideal, start**2])


def fit_cycles(start, ideal, change, end, leak=None, offset=0.0, significance=2.0, swing=None):
    """Least-squares fit of each cycle's error with a constant term, and the standard errors.

    leak, a function of the start level, gives the model's own leak from the OTA
    gain, and offset its own offset term in volts a cycle. Their part of the
    error is taken out first, so that the model does not count them twice.
    Terms other than KEPT_TERMS are dropped one at a time, the weakest first,
    while their estimate is below significance standard errors. With swing, a
    cycle that starts or ends more than SWING_MARGIN_V beyond it is left out: its
    OTA is saturated, which the transfer terms do not describe. Where the cycles
    left cannot tell every term apart, the terms of highest order go first, and
    then the input change, which the model does not take; the fit fails only
    where the constant and transfer_1 cannot be told apart.
    """
    start, ideal, change, end = (np.asarray(values, dtype=float) for values in (start, ideal, change, end))
    if not (start.shape == ideal.shape == change.shape == end.shape) or start.ndim != 1:
        raise ModelParamsError("the cycle fit needs one start, step, input change and end per cycle")
    if not np.all(np.isfinite(np.concatenate([start, ideal, change, end]))):
        raise ModelParamsError("the cycle fit holds a value that is not finite")
    measured = start.size
    if swing is not None:
        inside = (np.abs(start) <= swing + SWING_MARGIN_V) & (np.abs(end) <= swing + SWING_MARGIN_V)
        start, ideal, change, end = (values[inside] for values in (start, ideal, change, end))
    error = end - start - ideal
    if leak is not None:
        error -= (np.array([leak(level) for level in start]) - 1.0) * start
    error -= offset
    basis = cycle_basis(start, ideal, change)
    kept = list(range(len(CYCLE_TERMS)))
    while True:
        supported = start.size > len(kept) and np.linalg.matrix_rank(basis[:, kept]) == len(kept)
        if not supported:
            shed = [CYCLE_TERMS.index(term) for term in SHED_ORDER if CYCLE_TERMS.index(term) in kept]
            if not shed:
                raise ModelParamsError(f"the cycle fit's {start.size} of {measured} cycles within the swing "
                                       f"do not tell its {len(kept)} kept terms apart")
            kept.remove(shed[0])
            continue
        columns = basis[:, kept]
        coefficients, *_ = np.linalg.lstsq(columns, error, rcond=None)
        residual = error - columns @ coefficients
        variance = float(residual @ residual) / (start.size - len(kept))
        errors = np.sqrt(np.diag(np.linalg.inv(columns.T @ columns)) * variance)
        optional = [(abs(value) / spread if spread > 0 else math.inf, index)
                    for value, spread, index in zip(coefficients, errors, kept)
                    if CYCLE_TERMS[index] not in KEPT_TERMS]
        if not optional or min(optional)[0] >= significance:
            break
        kept.remove(min(optional)[1])
    values = {term: 0.0 for term in CYCLE_TERMS}
    spreads = {}
    for value, spread, index in zip(coefficients, errors, kept):
        values[CYCLE_TERMS[index]] = float(value)
        spreads[CYCLE_TERMS[index]] = float(spread)
    values["transfer_1"] += 1.0
    return CycleFit(values, spreads, math.sqrt(float(residual @ residual) / start.size), int(start.size),
                    int(measured))


def cycle_series(found, bench, prefix):
    """Start levels, ideal steps, input changes and end levels printed for cycles n = 1, 2, ..."""
    names = ("start", "ideal", "change", "end")
    series = {name: [] for name in names}
    n = 1
    while (bench, f"{prefix}_ideal_{n}_v") in found:
        for name in names:
            key = (bench, f"{prefix}_{name}_{n}_v")
            if key not in found:
                raise ModelParamsError(f"{bench} printed {prefix}_ideal_{n}_v but no {key[1]}")
            series[name].append(found[key])
        n += 1
    if n == 1:
        raise ModelParamsError(f"{bench} printed no {prefix}_ideal_1_v")
    return [series[name] for name in names]


def gain_leak(params, n):
    """The model's leak of integrator n as a function of its level, as delaying_integrator forms it."""
    def leak(volts):
        swing = params[f"int{n}_swing_v"]
        mid = params[f"int{n}_gain_mid_db"]
        edge = params[f"int{n}_gain_neg_db"] if volts < 0 else params[f"int{n}_gain_pos_db"]
        gain_db = mid + (edge - mid) * min(abs(volts) / swing, 1.0)
        gain = 10 ** (gain_db / 20)
        rho = params[f"int{n}_parasitic_ratio"]
        return (1 + (1 + rho) / gain) / (1 + (1 + params[f"int{n}_sum_ratio"] + rho) / gain)
    return leak


def noise_per_sample(temp_c, noise_band_uv, noise_wide_uv):
    """Input-referred rms noise of one sample of the first integrator, in volts differential.

    Sampling on Cs in phase 1 leaves kT/Cs a side, 2kT/Cs differential. In phase 2
    the OTA and the switches move the charge that Cs traps when the phase ends, and
    .noise gives it directly as the voltage across Cs, which is input-referred as it
    stands. Above the band it is sampled and folds evenly over the Nyquist band, so
    1/OSR of it lies in band. The in-band part, mostly 1/f, stays in band whole, so
    it enters the white sequence OSR times larger.
    """
    for name, value in (("noise_band_uv", noise_band_uv), ("noise_wide_uv", noise_wide_uv)):
        if not (value > 0 and math.isfinite(value)):
            raise ModelParamsError(f"{name} must be positive, found {value}")
    sampling = 2 * BOLTZMANN * (temp_c + 273.15) / INT1_CS
    wide = (noise_wide_uv * 1e-6) ** 2
    band = (noise_band_uv * 1e-6) ** 2
    return math.sqrt(sampling + wide + OSR * band)


def stage_noise_per_sample(temp_c, noise_band_uv, noise_wide_uv, parasitic_ratio, sum_ratio, sampling_cap):
    """Input-referred rms noise of one sample of integrators 2 to 4, in volts differential.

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


CYCLES = {1: ("int1_step", "cycle"), 2: ("int_steps", "cycle2"), 3: ("int_steps", "cycle3"),
          4: ("int_steps", "cycle4")}


def cycle_fits(records, params):
    """The cycle fits of the integrators from the fixture records, on the model's own offset terms.

    INT1's fit also stands on the leak of its OTA's gain, which the model keeps
    so that the first OTA's gain can be forced. INT2 to INT4 take their whole
    leak from the fit: the DC gain of OTA2 and OTA3 over the swing, interpolated
    as the model does, bends their leak in a way that the cycles do not show.
    INT1's fit is left out when the records hold no int1_step cycles.
    """
    found = {(record["bench"], record["figure"]): record["value"] for record in records}
    return {n: fit_cycles(*cycle_series(found, bench, prefix), leak=gain_leak(params, n) if n == 1 else None,
                          offset=params[f"int{n}_sum_ratio"] * params[f"int{n}_offset_v"], swing=SWING[n])
            for n, (bench, prefix) in CYCLES.items() if n > 1 or (bench, f"{prefix}_ideal_1_v") in found}


def model_parameters(records, netlist_text, temp_c, cells_dir=os.path.join(ROOT, "spice"), int1_steps=True,
                     comparators=True):
    """The model's parameter set from one run of the fixtures at one corner and seed.

    Every integrator takes its transfer terms from the fit of its ordinary
    cycles, and INT2 to INT4 their leak too, so that their OTAs count as ideal
    in the model. Without int1_steps, INT1's transfer is the finite-gain factor of its
    own OTA's mid-scale gain, and without comparators the comparators have no
    offset.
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
        wiring = fixed_capacitance(netlist_text, "int1_sc", "vgn", crossed=TRANSFER_CROSSED_NETS["vgn"]) if n == 1 else 0.0
        gate = input_per_area * pair["w"] * pair["l"]
        params[f"int{n}_sum_ratio"] = SUM_RATIOS[n]
        params[f"int{n}_parasitic_ratio"] = (gate + wiring) / INTEGRATING_CAPS[n]
        params[f"int{n}_gain_mid_db"] = figure(bench, mid)
        params[f"int{n}_gain_neg_db"] = figure(bench, neg)
        params[f"int{n}_gain_pos_db"] = figure(bench, pos)
        params[f"int{n}_swing_v"] = SWING[n]
        params[f"int{n}_offset_v"] = figure(bench, offset) * 1e-3

    # transfer terms from the ordinary cycles
    for n in (1, 2, 3, 4):
        params.update({f"int{n}_{term}": 0.0 for term in MODEL_TERMS})
    if int1_steps:
        fits = cycle_fits(records, params)
        if 1 not in fits:
            raise ModelParamsError("the parameters hold no int1_step.cycle_ideal_1_v")
    else:
        fits = cycle_fits([record for record in records if record["bench"] != "int1_step"], params)
        params["int1_transfer_1"] = finite_gain_factor(params["int1_gain_mid_db"], SUM_RATIOS[1],
                                                       params["int1_parasitic_ratio"])
    for n, fit in fits.items():
        params.update({f"int{n}_{term}": fit.values[term] for term in MODEL_TERMS})
    for n in (2, 3, 4):
        params.update({f"int{n}_gain_{level}_db": IDEAL_GAIN_DB for level in ("mid", "neg", "pos")})

    # noise: kT/C of the first sampling capacitor and the OTA's .noise in phase 2
    params["int1_noise_v"] = noise_per_sample(temp_c, figure("int1_noise", "noise_band_uv"),
                                              figure("int1_noise", "noise_wide_uv"))
    for n in (2, 3, 4):
        params[f"int{n}_noise_v"] = stage_noise_per_sample(
            temp_c, figure("int23_noise", f"noise{n}_shaped_uv"), figure("int23_noise", f"noise{n}_wide_uv"),
            params[f"int{n}_parasitic_ratio"], SUM_RATIOS[n], FIRST_SAMPLING_CAPS[n])

    params["cmp1_offset_v"] = figure("comparator", "offset1_mv") * 1e-3 if comparators else 0.0
    params["cmp2_offset_v"] = figure("comparator", "offset2_mv") * 1e-3 if comparators else 0.0
    return params
