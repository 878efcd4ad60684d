"""Model parameters from block figures"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_params  # noqa: E402
import params  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def records_from_cases():
    records = []
    for name in params.FIXTURES:
        with open(os.path.join(CASES, f"params_{name}.log")) as handle:
            figures = params.read_figures(handle.read())
        records += [{"bench": name, "figure": figure, "value": value} for figure, value in figures.items()]
    return records


# numbers and netlists

@pytest.mark.parametrize("word, value", [("2.69e-18", 2.69e-18), ("5f", 5e-15), ("1.5p", 1.5e-12),
                                         ("2meg", 2e6), ("3k", 3e3), ("0.42", 0.42)])
def test_spice_numbers(word, value):
    assert model_params.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "f5", "1..2", "x"])
def test_garbled_spice_number_fails(word):
    with pytest.raises(model_params.ModelParamsError):
        model_params.spice_number(word)


NETLIST = """* cells
.subckt int1_sc vgn vgp outp
Cw0 vgn outp 2f
Cw1 vss vgn 3e-15
Cw2 vgp outp 7f
xcip1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends int1_sc
.subckt ota1 inp inn
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt W=136 L=1 nf=2
+ ad=1 as=1
.ends ota1
"""


def test_net_capacitance_counts_only_plain_capacitors_on_the_net():
    print("summing the capacitors on vgn")
    assert model_params.net_capacitance(NETLIST, "int1_sc", ["vgn"]) == pytest.approx(5e-15)
    assert model_params.net_capacitance(NETLIST, "int1_sc", ["vgp"]) == pytest.approx(7e-15)


FIXED_NETLIST = """
.subckt int1_sc vgn vgp outp
Cw0 vgn outp 188f
Cw1 vss vgn 23f
Cw2 vgn botp 9f
Cw3 vgp vgn 4f
Cw4 topp vgn 27f
Cw5 vgp outn 50f
.ends int1_sc
"""


def test_fixed_capacitance_leaves_out_the_feedback_path():
    print("vgn to vss and botp once, to vgp twice, to outp and topp not at all")
    found = model_params.fixed_capacitance(FIXED_NETLIST, "int1_sc", "vgn", crossed=("vgp", "topn"))
    assert found == pytest.approx(23e-15 + 9e-15 + 2 * 4e-15)
    assert model_params.fixed_capacitance(FIXED_NETLIST, "int1_sc", "vgp", crossed=("vgn",)) == pytest.approx(8e-15)
    with pytest.raises(model_params.ModelParamsError):
        model_params.fixed_capacitance(FIXED_NETLIST, "int9", "vgn")


def test_device_size_reads_continued_lines():
    assert model_params.device_size(NETLIST, "ota1", "xmin1") == {"w": 136.0, "l": 1.0, "nf": 2.0}
    with pytest.raises(model_params.ModelParamsError, match="no instance xmin2"):
        model_params.device_size(NETLIST, "ota1", "xmin2")
    with pytest.raises(model_params.ModelParamsError, match="no subcircuit ota9"):
        model_params.device_size(NETLIST, "ota9", "xmin1")


# cycle fit of the integrators

def cycle_set(count=30, seed=2, **terms):
    """Cycles at start levels 0, +-0.36 and +-0.6 V with steps up to 0.3 V, and their end levels."""
    rng = np.random.default_rng(seed)
    start = rng.choice([0.0, 0.36, -0.36, 0.6, -0.6], count) + rng.uniform(-0.05, 0.05, count)
    ideal = rng.choice([0.3, -0.3, 0.15, -0.15, 0.075, -0.075, 0.24, -0.24], count)
    change = rng.choice([0.0, 0.6, -0.6, 1.2, -1.2, 0.3], count)
    values = dict(transfer_0=0.0, input_change=0.0, level_1=0.0, transfer_1=1.0, transfer_2=0.0, transfer_3=0.0,
                  level_step=0.0, level_2=0.0)
    values.update(terms)
    error = (values["transfer_0"] + values["input_change"] * change + values["level_1"] * start
             + (values["transfer_1"] - 1) * ideal + values["transfer_2"] * ideal**2 + values["transfer_3"] * ideal**3
             + values["level_step"] * start * ideal + values["level_2"] * start**2)
    scatter = 5e-6 * rng.standard_normal(count)
    return start, ideal, change, start + ideal + error + scatter


def test_cycle_fit_recovers_known_terms():
    print("30 cycles made from t0 = -0.3 mV, k = -0.002, l1 = -1.4e-4, t1 = 0.993, t3 = -0.05 per V^2, 5 uV scatter")
    known = dict(transfer_0=-3e-4, input_change=-2e-3, level_1=-1.4e-4, transfer_1=0.993, transfer_3=-0.05)
    fit = model_params.fit_cycles(*cycle_set(**known))
    for term, value in known.items():
        print(f"  {term}: {fit.values[term]:.6g} +- {fit.errors[term]:.2g} against {value:g}")
        assert abs(fit.values[term] - value) < 4 * fit.errors[term]
    # a sign slip of the constant or a halved gain error would lie far outside
    assert fit.values["transfer_0"] == pytest.approx(-3e-4, abs=1e-5)
    assert fit.values["transfer_1"] == pytest.approx(0.993, abs=1e-4)
    for term in ("transfer_2", "level_step", "level_2"):
        assert fit.values[term] == 0.0 and term not in fit.errors
    assert 2e-6 < fit.rms_v < 1e-5
    assert fit.cycles == 30


def test_cycle_fit_takes_out_the_gain_leak():
    print("a leak of 0.9995 from the gain leaves level_1 at zero once taken out")
    start, ideal, change, end = cycle_set(level_1=-5e-4, transfer_1=0.998)
    plain = model_params.fit_cycles(start, ideal, change, end)
    net = model_params.fit_cycles(start, ideal, change, end, leak=lambda volts: 0.9995)
    assert plain.values["level_1"] == pytest.approx(-5e-4, abs=3e-6)
    assert abs(net.values["level_1"]) < 3e-6

    print("an offset term of 0.1 mV a cycle comes out of the constant")
    shifted = model_params.fit_cycles(start, ideal, change, end + 1e-4, offset=1e-4)
    assert shifted.values["transfer_0"] == pytest.approx(plain.values["transfer_0"], abs=1e-9)


def test_cycle_fit_in_both_orders():
    start, ideal, change, end = cycle_set(transfer_0=1e-4, level_step=0.02, transfer_1=0.997)
    forward = model_params.fit_cycles(start, ideal, change, end)
    order = np.arange(start.size)[::-1]
    backward = model_params.fit_cycles(start[order], ideal[order], change[order], end[order])
    for term in model_params.CYCLE_TERMS:
        assert backward.values[term] == pytest.approx(forward.values[term], rel=1e-9, abs=1e-12)
    assert forward.values["level_step"] == pytest.approx(0.02, rel=0.1)


def test_cycle_fit_leaves_out_saturated_cycles():
    print("30 cycles of t1 = 0.995 and 6 more stuck near -1.5 V, beyond a swing of 1 V")
    start, ideal, change, end = cycle_set(transfer_1=0.995)
    stuck_start = np.array([-1.30, -1.45, -1.52, -1.55, -1.56, 0.5])
    stuck_end = np.array([-1.45, -1.52, -1.55, -1.56, -1.56, -1.3])
    stuck_ideal = np.full(6, -0.3)
    series = (np.concatenate([start, stuck_start]), np.concatenate([ideal, stuck_ideal]),
              np.concatenate([change, np.zeros(6)]), np.concatenate([end, stuck_end]))
    fit = model_params.fit_cycles(*series, swing=1.0)
    print(f"  t1 = {fit.values['transfer_1']:.6f} from {fit.cycles} of {fit.measured} cycles")
    assert (fit.cycles, fit.measured) == (30, 36)
    assert fit.values["transfer_1"] == pytest.approx(0.995, abs=1e-4)
    assert fit.values["level_1"] == pytest.approx(0.0, abs=1e-4)
    # without the swing the stuck cycles pull the fit far off
    whole = model_params.fit_cycles(*series)
    assert abs(whole.values["transfer_1"] - 0.995) > 1e-3 or abs(whole.values["level_1"]) > 1e-3


def test_cycle_fit_on_few_cycles_drops_high_orders_first():
    print("6 cycles for 8 terms: the fit keeps the constant, input change and gain")
    start, ideal, change, end = (values[:6] for values in cycle_set(transfer_0=2e-4, transfer_1=0.99))
    fit = model_params.fit_cycles(start, ideal, change, end)
    assert fit.cycles == 6
    assert fit.values["transfer_1"] == pytest.approx(0.99, abs=2e-4)
    assert fit.values["transfer_0"] == pytest.approx(2e-4, abs=3e-5)
    assert fit.values["level_2"] == 0.0 and "level_2" not in fit.errors


def test_cycle_fit_on_three_cycles_drops_the_input_change():
    print("3 cycles for 8 terms: the fit keeps the constant and the gain alone")
    start, ideal, change, end = (values[:3] for values in cycle_set(transfer_0=2e-4, transfer_1=0.99))
    fit = model_params.fit_cycles(start, ideal, change, end)
    assert fit.cycles == 3
    assert sorted(fit.errors) == ["transfer_0", "transfer_1"]
    assert fit.values["transfer_1"] == pytest.approx(0.99, abs=2e-4)
    assert fit.values["transfer_0"] == pytest.approx(2e-4, abs=3e-5)
    assert fit.values["input_change"] == 0.0


@pytest.mark.parametrize("change", ["short", "nan", "few", "alike"])
def test_cycle_fit_rejects_bad_series(change):
    start, ideal, steps, end = cycle_set()
    if change == "short":
        end = end[:-1]
    elif change == "nan":
        end = end.copy()
        end[3] = float("nan")
    elif change == "few":
        start, ideal, steps, end = (values[:2] for values in (start, ideal, steps, end))
    else:
        start = np.zeros_like(start)
        ideal = np.full_like(ideal, 0.3)
    with pytest.raises(model_params.ModelParamsError):
        model_params.fit_cycles(start, ideal, steps, end)


def test_cycle_series_needs_every_figure():
    found = {("int1_step", f"cycle_{name}_{n}_v"): 0.1 for n in (1, 2) for name in ("start", "ideal", "change", "end")}
    assert model_params.cycle_series(found, "int1_step", "cycle") == [[0.1, 0.1]] * 4
    del found[("int1_step", "cycle_end_2_v")]
    with pytest.raises(model_params.ModelParamsError, match="no cycle_end_2_v"):
        model_params.cycle_series(found, "int1_step", "cycle")
    with pytest.raises(model_params.ModelParamsError, match="no cycle2_ideal_1_v"):
        model_params.cycle_series(found, "int_steps", "cycle2")


# noise

def test_noise_per_sample_known_answer():
    print("2kT/Cs alone at 27 C, then the trapped wide and in-band parts")
    k_t = 1.380649e-23 * 300.15
    sampling_only = model_params.noise_per_sample(27.0, 1e-9, 1e-9)
    assert sampling_only == pytest.approx(math.sqrt(2 * k_t / 1e-12), rel=1e-6)

    # the voltage across Cs is input-referred as it stands
    wide = model_params.noise_per_sample(27.0, 1e-9, 100.0)
    assert wide == pytest.approx(math.sqrt(2 * k_t / 1e-12 + (100e-6) ** 2), rel=1e-6)

    # the in-band part counts 32 times
    band = model_params.noise_per_sample(27.0, 10.0, 1e-9)
    assert band == pytest.approx(math.sqrt(2 * k_t / 1e-12 + 32 * (10e-6) ** 2), rel=1e-6)

    # a hotter corner raises the sampling part only
    hot = model_params.noise_per_sample(105.0, 1e-9, 1e-9)
    assert hot == pytest.approx(math.sqrt(2 * 1.380649e-23 * 378.15 / 1e-12), rel=1e-6)


def test_noise_of_a_later_stage_known_answer():
    print("INT3: 4kT/0.4 pF and the OTA's noise through 1/(1 + 1.625 + 0.375)")
    k_t = 1.380649e-23 * 300.15
    result = model_params.stage_noise_per_sample(27.0, 10.0, 200.0, 0.375, 1.625, 0.4e-12)
    expected = math.sqrt(4 * k_t / 0.4e-12 + (200e-6 / 3) ** 2 + 32 * (10e-6 / 3) ** 2)
    assert result == pytest.approx(expected, rel=1e-6)
    # the sum ratio counts: INT2's 0.75 passes more of the same OTA noise
    int2 = model_params.stage_noise_per_sample(27.0, 1e-9, 200.0, 0.0, 0.75, 0.4e-12)
    int3 = model_params.stage_noise_per_sample(27.0, 1e-9, 200.0, 0.0, 1.625, 0.4e-12)
    assert int2 > int3


@pytest.mark.parametrize("band, wide", [(0.0, 100.0), (10.0, -1.0), (float("nan"), 100.0)])
def test_noise_rejects_missing_figures(band, wide):
    with pytest.raises(model_params.ModelParamsError):
        model_params.noise_per_sample(27.0, band, wide)


@pytest.mark.parametrize("sum_ratio, parasitic_ratio, sampling_cap", [(0.0, 0.1, 1e-12), (0.75, -0.1, 1e-12),
                                                                      (0.75, 0.1, 0.0), (float("nan"), 0.1, 1e-12)])
def test_noise_rejects_a_bad_stage(sum_ratio, parasitic_ratio, sampling_cap):
    with pytest.raises(model_params.ModelParamsError):
        model_params.stage_noise_per_sample(27.0, 10.0, 100.0, parasitic_ratio, sum_ratio, sampling_cap)


# whole parameter set

def test_parameters_from_the_fixture_cases():
    print("mapping the fixture cases to the model's parameters")
    result = model_params.model_parameters(records_from_cases(), NETLIST, 105.0)
    assert result["int1_gain_mid_db"] > 40
    assert result["int2_offset_v"] == pytest.approx(-3.626264528e-3)
    assert result["cmp1_offset_v"] == pytest.approx(2.15e-3)
    assert result["cmp2_offset_v"] == pytest.approx(-1.4e-3)
    # the cycle cases are made from t0 = -0.3 mV and t1 = 0.993 (INT1), t1 = 0.9987
    # (INT2), 0.996 (INT3) and 0.997 (INT4), with about 1 uV of scatter
    assert result["int1_transfer_1"] == pytest.approx(0.993, abs=1e-4)
    # the OTA's own offset term is taken out of the constant, as the model adds it
    assert result["int1_transfer_0"] == pytest.approx(-3e-4 - 0.25 * result["int1_offset_v"], abs=2e-5)
    assert abs(result["int1_offset_v"]) > 1e-4
    assert result["int1_transfer_3"] == 0.0
    assert result["int2_transfer_1"] == pytest.approx(0.9987, abs=1e-4)
    assert result["int3_transfer_1"] == pytest.approx(0.996, abs=2e-4)
    # INT2 to INT4 take their leak from the fit alone, INT1 keeps its OTA's gain
    assert result["int2_level_1"] == pytest.approx(-4e-4, abs=5e-5)
    assert result["int2_gain_mid_db"] == result["int4_gain_neg_db"] == model_params.IDEAL_GAIN_DB
    assert result["int1_gain_mid_db"] < 100
    assert result["int4_transfer_1"] == pytest.approx(0.997, abs=2e-4)
    # ota1's 570 fF and 3 fF of wiring to vss on 4 pF (the 2 fF to outp lies across Ci),
    # and ota2's pair scaled by gate area from ota1's on 1 pF
    assert result["int1_parasitic_ratio"] == pytest.approx((0.57012 + 0.003) / 4, rel=1e-6)
    cells = os.path.join(model_params.ROOT, "spice")
    ota1 = model_params.device_size(open(os.path.join(cells, "ota1.spice")).read(), "ota1", "xmin1")
    ota2 = model_params.device_size(open(os.path.join(cells, "ota2.spice")).read(), "ota2", "xmin1")
    area_ratio = ota2["w"] * ota2["l"] / (ota1["w"] * ota1["l"])
    assert result["int2_parasitic_ratio"] == pytest.approx(0.57012 * area_ratio / 1.0, rel=1e-6)
    assert result["int1_noise_v"] > result["int2_noise_v"] / 2
    assert set(result) >= {f"int{n}_{name}" for n in range(1, 5) for name in
                           ("sum_ratio", "parasitic_ratio", "gain_mid_db", "gain_neg_db", "gain_pos_db",
                            "swing_v", "transfer_0", "transfer_1", "transfer_2", "transfer_3", "level_1",
                             "level_2", "level_step", "offset_v", "noise_v")}


def test_later_stages_take_their_own_ota_noise():
    print("integrators 2 to 4 from the int23_noise case at 105 C, in-band parts after their shaping")
    result = model_params.model_parameters(records_from_cases(), NETLIST, 105.0)
    k_t = 1.380649e-23 * 378.15
    # INT2: 0.5 pF, 55.40 uV shaped in band and 478.39 uV above it, through 1/(1.75 + Cp/Ci)
    feedback = 1 / (1.75 + result["int2_parasitic_ratio"])
    expected = math.sqrt(4 * k_t / 0.5e-12 + (feedback * 478.3903e-6) ** 2 + 32 * (feedback * 55.39603e-6) ** 2)
    assert result["int2_noise_v"] == pytest.approx(expected, rel=1e-6)
    # INT3 and INT4 share OTA3 but not their noise: 92.26 and 62.39 uV shaped in band
    feedback = 1 / (2.625 + result["int3_parasitic_ratio"])
    expected = math.sqrt(4 * k_t / 0.4e-12 + (feedback * 749.4919e-6) ** 2 + 32 * (feedback * 92.26332e-6) ** 2)
    assert result["int3_noise_v"] == pytest.approx(expected, rel=1e-6)
    feedback = 1 / (1.75 + result["int4_parasitic_ratio"])
    expected = math.sqrt(4 * k_t / 0.2e-12 + (feedback * 632.0496e-6) ** 2 + 32 * (feedback * 62.38687e-6) ** 2)
    assert result["int4_noise_v"] == pytest.approx(expected, rel=1e-6)
    # each is above its kT/C alone
    for n, capacitance in ((2, 0.5e-12), (3, 0.4e-12), (4, 0.2e-12)):
        assert result[f"int{n}_noise_v"] > 1.2 * math.sqrt(4 * k_t / capacitance)


def test_parameters_fail_without_a_later_stage_figure():
    for name in ("noise3_wide_uv", "noise4_shaped_uv"):
        records = [record for record in records_from_cases() if record["figure"] != name]
        with pytest.raises(model_params.ModelParamsError, match=f"int23_noise.{name}"):
            model_params.model_parameters(records, NETLIST, 27.0)


def test_parameters_fail_without_a_figure():
    records = [record for record in records_from_cases() if record["figure"] != "noise_wide_uv"]
    with pytest.raises(model_params.ModelParamsError, match="int1_noise.noise_wide_uv"):
        model_params.model_parameters(records, NETLIST, 27.0)


def test_parameters_without_the_int1_steps_or_comparators():
    print("INT1 takes the finite-gain factor of its own gain, the comparators no offset")
    records = [record for record in records_from_cases() if record["bench"] not in ("int1_step", "comparator")]
    result = model_params.model_parameters(records, NETLIST, 105.0, int1_steps=False, comparators=False)
    gain = 10 ** (result["int1_gain_mid_db"] / 20)
    assert result["int1_transfer_1"] == pytest.approx(1 / (1 + (1.25 + result["int1_parasitic_ratio"]) / gain))
    assert result["int1_transfer_3"] == 0.0
    assert result["cmp1_offset_v"] == result["cmp2_offset_v"] == 0.0
    with pytest.raises(model_params.ModelParamsError, match="int1_step"):
        model_params.model_parameters(records, NETLIST, 105.0, comparators=False)
