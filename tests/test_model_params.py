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


def test_device_size_reads_continued_lines():
    assert model_params.device_size(NETLIST, "ota1", "xmin1") == {"w": 136.0, "l": 1.0, "nf": 2.0}
    with pytest.raises(model_params.ModelParamsError, match="no instance xmin2"):
        model_params.device_size(NETLIST, "ota1", "xmin2")
    with pytest.raises(model_params.ModelParamsError, match="no subcircuit ota9"):
        model_params.device_size(NETLIST, "ota9", "xmin1")


# transfer fit

def test_transfer_fit_recovers_a_known_odd_curve():
    print("fitting steps made from transfer_1 = 0.997 and transfer_3 = -0.02 per V^2")
    ideal = np.array([0.3, -0.3, 0.15, -0.15, 0.075, 0.6, -0.6])
    actual = ideal * (0.997 - 0.02 * ideal**2)
    transfer_pct = (actual / ideal - 1) * 100
    linear, cubic = model_params.fit_transfer(ideal, transfer_pct)
    assert linear == pytest.approx(0.997, abs=1e-9)
    assert cubic == pytest.approx(-0.02, abs=1e-9)


def test_transfer_fit_drops_a_cubic_lost_in_scatter():
    print("a 0.5 mV scatter on nine steps hides a cubic of 0.01 per V^2")
    ideal = np.array([0.3, 0.3, -0.3, -0.15, -0.075, -0.3, 0.3, 0.15, 0.075])
    scatter = 0.5e-3 * np.array([1, -1, 0.5, -0.5, 1, -1, 0.3, -0.3, 0.2])
    actual = ideal * (0.998 + 0.01 * ideal**2) + scatter
    linear, cubic = model_params.fit_transfer(ideal, (actual / ideal - 1) * 100)
    assert cubic == 0.0
    assert abs(linear - 0.998) < 0.003

    print("the same cubic at 0.5 per V^2 stands out of the scatter")
    actual = ideal * (0.998 + 0.5 * ideal**2) + scatter
    linear, cubic = model_params.fit_transfer(ideal, (actual / ideal - 1) * 100)
    assert cubic == pytest.approx(0.5, rel=0.2)


def test_transfer_fit_weighs_absolute_errors():
    print("a fixed 1 mV charge on a 10 mV step must not set the slope")
    ideal = np.array([0.01, 0.3, 0.6])
    actual = ideal * 0.998 + np.array([0.001, 0.0, 0.0])
    linear, _ = model_params.fit_transfer(ideal, (actual / ideal - 1) * 100)
    assert abs(linear - 0.998) < 0.003


def test_transfer_fit_with_two_steps_is_linear():
    linear, cubic = model_params.fit_transfer([0.6, -0.3], [-0.5, -0.5])
    assert (linear, cubic) == (pytest.approx(0.995), 0.0)


@pytest.mark.parametrize("ideal, transfer", [([], []), ([0.0, 0.3, 0.6], [1, 1, 1]), ([0.3, 0.6], [1])])
def test_transfer_fit_rejects_bad_series(ideal, transfer):
    with pytest.raises(model_params.ModelParamsError):
        model_params.fit_transfer(ideal, transfer)


# noise

def test_noise_per_sample_known_answer():
    print("4kT/Cs alone at 27 C, then the OTA's wide and in-band parts")
    k_t = 1.380649e-23 * 300.15
    switches_only = model_params.noise_per_sample(27.0, 1e-9, 1e-9, 0.0)
    assert switches_only == pytest.approx(math.sqrt(4 * k_t / 1e-12), rel=1e-6)

    # feedback factor 4 / 5.5 with Cp/Ci = 0.125
    wide = model_params.noise_per_sample(27.0, 1e-9, 100.0, 0.125)
    expected = math.sqrt(4 * k_t / 1e-12 + (100e-6 * 4 / 5.5) ** 2)
    assert wide == pytest.approx(expected, rel=1e-6)

    # the in-band part counts 32 times
    band = model_params.noise_per_sample(27.0, 10.0, 1e-9, 0.0)
    assert band == pytest.approx(math.sqrt(4 * k_t / 1e-12 + 32 * (10e-6 * 0.8) ** 2), rel=1e-6)


def test_noise_of_a_later_stage_known_answer():
    print("INT3: 4kT/0.4 pF and the OTA's noise through 1/(1 + 1.625 + 0.375)")
    k_t = 1.380649e-23 * 300.15
    result = model_params.noise_per_sample(27.0, 10.0, 200.0, 0.375, 1.625, 0.4e-12)
    expected = math.sqrt(4 * k_t / 0.4e-12 + (200e-6 / 3) ** 2 + 32 * (10e-6 / 3) ** 2)
    assert result == pytest.approx(expected, rel=1e-6)
    # the sum ratio counts: INT2's 0.75 passes more of the same OTA noise
    int2 = model_params.noise_per_sample(27.0, 1e-9, 200.0, 0.0, 0.75, 0.4e-12)
    int3 = model_params.noise_per_sample(27.0, 1e-9, 200.0, 0.0, 1.625, 0.4e-12)
    assert int2 > int3


@pytest.mark.parametrize("band, wide", [(0.0, 100.0), (10.0, -1.0), (float("nan"), 100.0)])
def test_noise_rejects_missing_figures(band, wide):
    with pytest.raises(model_params.ModelParamsError):
        model_params.noise_per_sample(27.0, band, wide, 0.1)


@pytest.mark.parametrize("sum_ratio, parasitic_ratio, sampling_cap", [(0.0, 0.1, 1e-12), (0.75, -0.1, 1e-12),
                                                                      (0.75, 0.1, 0.0), (float("nan"), 0.1, 1e-12)])
def test_noise_rejects_a_bad_stage(sum_ratio, parasitic_ratio, sampling_cap):
    with pytest.raises(model_params.ModelParamsError):
        model_params.noise_per_sample(27.0, 10.0, 100.0, parasitic_ratio, sum_ratio, sampling_cap)


# whole parameter set

def test_parameters_from_the_fixture_cases():
    print("mapping the fixture cases to the model's parameters")
    result = model_params.model_parameters(records_from_cases(), NETLIST, 105.0)
    assert result["int1_gain_mid_db"] > 40
    assert result["int2_offset_v"] == pytest.approx(-3.626264528e-3)
    assert result["cmp1_offset_v"] == pytest.approx(2.15e-3)
    assert result["cmp2_offset_v"] == pytest.approx(-1.4e-3)
    # the int1 case's steps are all 0.24 V, with errors -0.412, -0.538 and -0.971 %
    assert result["int1_transfer_1"] == pytest.approx(1 - (0.412 + 0.538 + 0.971) / 300)
    assert result["int1_transfer_3"] == 0.0
    assert result["int3_transfer_3"] == 0.0
    # ota1's 570 fF on 4 pF, and ota2's pair at 40.8 x 0.75 of 136 x 1 on 1 pF
    assert result["int1_parasitic_ratio"] == pytest.approx((0.57012 + 0.005) / 4, rel=1e-6)
    assert result["int2_parasitic_ratio"] == pytest.approx(0.57012 * 40.8 * 0.75 / 136 / 1.0, rel=1e-6)
    assert result["int1_noise_v"] > result["int2_noise_v"] / 2
    assert set(result) >= {f"int{n}_{name}" for n in range(1, 5) for name in
                           ("sum_ratio", "parasitic_ratio", "gain_mid_db", "gain_neg_db", "gain_pos_db",
                            "swing_v", "transfer_1", "transfer_3", "offset_v", "noise_v")}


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
