"""Parameter script and mismatch bench"""
import json
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import mismatch  # noqa: E402
import params  # noqa: E402

LOGS = {name: f"params_{name}.log" for name in params.FIXTURES}


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


def fake_ngspice(folder, logs, status=0):
    """An ngspice stand-in that prints a case log chosen by the deck's name."""
    folder.mkdir(exist_ok=True)
    lines = ["#!/bin/sh", 'name=$(basename "$2" .sp)', 'case "$name" in']
    lines += [f'  {name}) cat "{case(log)}" ;;' for name, log in logs.items()]
    lines += ['  *) echo "Error: no case for $name" ;;', "esac", f"exit {status}", ""]
    script = folder / "ngspice"
    script.write_text("\n".join(lines))
    script.chmod(0o755)
    return str(folder)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A command bench's settings, with every fixture on the stand-in deck."""
    monkeypatch.setenv("SIGNOFF_HEADER", case("params_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", case("params_cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    fixtures = {name: params.Fixture("tests/cases/params_deck.sp", fixture.figures, fixture.steps)
                for name, fixture in params.FIXTURES.items()}
    monkeypatch.setattr(params, "FIXTURES", fixtures)

    def use(logs=LOGS, status=0):
        bin_folder = fake_ngspice(tmp_path / "bin", logs, status)
        monkeypatch.setenv("PATH", bin_folder + os.pathsep + os.environ["PATH"])
        return tmp_path / "run"

    return use


# figures of a log

def test_figures_keep_value_and_sign():
    print("params: reading the ota1_dc case log")
    figures = params.read_figures(read_case("params_ota1_dc.log"))
    assert figures["gain_min_db"] == pytest.approx(55.396771151, abs=1e-9)
    assert figures["gain_neg_db"] == pytest.approx(55.412873102, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(-0.7095294319, abs=1e-12)
    assert figures["iota"] == pytest.approx(-2.923858e-04, rel=1e-9)
    assert figures["h_casnp_neg"] == pytest.approx(0.04708583, rel=1e-9)
    assert "doing" not in figures and "no" not in figures


def test_empty_value_fails():
    with pytest.raises(params.ParamsError, match="offset_mv has no number"):
        params.read_figures(read_case("params_garbled.log"))


@pytest.mark.parametrize("word", ["nan", "failed", "$&settle", "1.0,0.0e+00"])
def test_unparsed_value_fails(word):
    with pytest.raises(params.ParamsError, match="settle_err_pct"):
        params.read_figures(f"settle_err_pct = {word}\n")


@pytest.mark.parametrize("first, second", [("1.5", "2.5"), ("2.5", "1.5")])
def test_name_printed_with_two_values_fails(first, second):
    with pytest.raises(params.ParamsError, match="printed twice"):
        params.read_figures(f"delay_ns = {first}\ndelay_ns = {second}\n")


def test_failed_measure_is_a_failure():
    failures = params.simulator_failures(read_case("params_failed_measure.log"))
    assert len(failures) == 2
    assert any("t_q_rise" in line and "failed!" in line for line in failures)
    assert params.simulator_failures(read_case("params_ota1_dc.log")) == []


# needed figures

def test_missing_figure_is_named():
    figures = params.read_figures(read_case("params_ota1_dc.log"))
    params.check_figures("ota1_dc", params.FIXTURES["ota1_dc"], figures)
    del figures["gain_neg_db"]
    with pytest.raises(params.ParamsError, match="ota1_dc printed no gain_neg_db$"):
        params.check_figures("ota1_dc", params.FIXTURES["ota1_dc"], figures)


def test_step_sizes_must_be_complete():
    fixture = params.FIXTURES["int1_step"]
    figures = params.read_figures(read_case("params_int1_step.log"))
    params.check_figures("int1_step", fixture, figures)

    # a size without its level
    without_level = {name: value for name, value in figures.items() if name != "level_2_v"}
    with pytest.raises(params.ParamsError, match="no level_2_v$"):
        params.check_figures("int1_step", fixture, without_level)

    # fewer than three sizes
    two_sizes = {name: value for name, value in figures.items() if not name.endswith("_3_pct") and name not in ("level_3_v", "ideal_3_v")}
    with pytest.raises(params.ParamsError, match="transfer_3_pct, level_3_v, ideal_3_v"):
        params.check_figures("int1_step", fixture, two_sizes)

    # a gap below the largest size
    with_gap = dict(figures, transfer_5_pct=-1.2, level_5_v=0.8, ideal_5_v=0.08)
    with pytest.raises(params.ParamsError, match="no transfer_4_pct, level_4_v, ideal_4_v$"):
        params.check_figures("int1_step", fixture, with_gap)


def test_cycles_must_be_complete():
    fixture = params.FIXTURES["int1_step"]
    figures = params.read_figures(read_case("params_int1_step.log"))
    params.check_figures("int1_step", fixture, figures)
    assert params.needed_figures(fixture, figures)[-1] == "cycle_end_10_v"

    # a cycle without its input change
    without_change = {name: value for name, value in figures.items() if name != "cycle_change_4_v"}
    with pytest.raises(params.ParamsError, match="no cycle_change_4_v$"):
        params.check_figures("int1_step", fixture, without_change)

    # fewer cycles than the fit needs
    few = {name: value for name, value in figures.items()
           if not re.fullmatch(r"cycle_\w+_(?:[5-9]|10)_v", name)}
    with pytest.raises(params.ParamsError, match="cycle_start_5_v, cycle_ideal_5_v, cycle_change_5_v"):
        params.check_figures("int1_step", fixture, few)

    # a garbled end level
    with pytest.raises(params.ParamsError, match="cycle_end_3_v has no number"):
        params.read_figures(read_case("params_int1_step.log").replace("cycle_end_3_v = ", "cycle_end_3_v = x"))


# deck on the header and netlist

def test_deck_takes_header_netlist_and_own_parents():
    header, netlist = case("params_header.spice"), case("params_cells.spice")
    text = params.compose_deck(case("params_deck.sp"), header, netlist, read_case("params_header.spice"),
                               read_case("params_cells.spice"))
    lines = text.splitlines()
    assert lines[0] == "* Fixture stand-in"
    assert lines[1] == f'.include "{header}"'
    assert lines[2] == f'.include "{netlist}"'

    # leaf cell dropped, parent made absolute from the project's root
    assert "params_leaf" not in text
    assert f'.include "{os.path.join(ROOT, "spice", "int2.spice")}"' in lines

    # corner parameters come from the header alone
    assert ".param step=0.3" in lines
    assert "vdd=1.8" not in text
    assert "vin in 0 pulse(0 {step} 1n 1n 1n 10n 20n) dc 0" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_deck_keeps_a_leaf_that_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench x\n.subckt ota1 a b\n.ends ota1\n")
    text = params.compose_deck(case("params_deck.sp"), case("params_header.spice"), str(netlist),
                               read_case("params_header.spice"), netlist.read_text())
    assert f'.include "{case("params_leaf.spice")}"' in text.splitlines()


@pytest.mark.parametrize("line, message", [
    (".temp 27", "temperature"),
    (".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt", "models"),
    (".include absent_cell.spice", "not there"),
])
def test_deck_lines_that_override_the_corner_fail(tmp_path, line, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n{line}\n.end\n")
    with pytest.raises(params.ParamsError, match=message):
        params.compose_deck(str(deck), "h.spice", "n.spice", ".param vdd=1.62\n", "")


def test_source_of_the_netlist():
    assert params.netlist_source(read_case("params_cells.spice")) == ("schematic", [])
    assert params.netlist_source(read_case("params_cells_extracted.spice")) == ("extracted", ["ota1"])


# whole runs with an ngspice stand-in

def test_run_writes_every_figure(bench, capsys):
    out = bench()
    print("params: running five fixtures on the stand-in")
    assert params.main(["--out", str(out)]) == 0
    result = json.loads((out / "params.json").read_text())
    assert (result["corner"], result["seed"], result["source"]) == ("ss_hot", 3, "schematic")
    assert set(result["seconds"]) == set(params.FIXTURES)
    records = {(record["bench"], record["figure"]): record for record in result["parameters"]}
    record = records[("ota23_dc", "offset3_mv")]
    assert record["value"] == pytest.approx(6.830812254)
    assert (record["corner"], record["seed"], record["source"]) == ("ss_hot", 3, "schematic")
    assert records[("ota1_dc", "power_mw")]["value"] == pytest.approx(0.473664996)
    assert (out / "comparator" / "comparator.sp").read_text().startswith("* Fixture stand-in\n")
    assert "comparator finished in" in capsys.readouterr().err


def test_run_fails_on_a_failed_measure(bench, capsys):
    out = bench(dict(LOGS, comparator="params_failed_measure.log"))
    out.mkdir()
    (out / "params.json").write_text("{}")
    assert params.main(["--out", str(out)]) == 1
    assert not (out / "params.json").exists()
    assert "FAILED comparator: ngspice failed" in capsys.readouterr().err


def test_run_fails_on_an_exit_code(bench, capsys):
    out = bench(status=1)
    assert params.main(["--out", str(out), "--fixtures", "ota1_dc"]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_run_fails_on_a_missing_figure(bench, capsys):
    out = bench(dict(LOGS, ota1_dc="params_int1_step.log"))
    assert params.main(["--out", str(out), "--fixtures", "ota1_dc,comparator"]) == 1
    error = capsys.readouterr().err
    assert "FAILED ota1_dc printed no gain_min_db" in error
    assert "comparator finished in" in error


def test_missing_deck_fails_before_any_run(bench, monkeypatch, capsys):
    out = bench()
    monkeypatch.setitem(params.FIXTURES, "ota23_dc", params.Fixture("benches/absent_deck.sp"))
    assert params.main(["--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "no deck benches/absent_deck.sp" in error
    assert "started" not in error


def test_run_outside_a_command_bench_fails(bench, monkeypatch, capsys):
    out = bench()
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert params.main(["--out", str(out)]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# mismatch bench

def test_mismatch_prints_the_model_figures(bench, capsys, tmp_path):
    bench()
    assert mismatch.main() == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(printed["ota1_gain_min_db"]) == pytest.approx(55.396771151)
    assert float(printed["ota1_offset_mv"]) == pytest.approx(-0.7095294319)
    assert float(printed["ota2_offset_mv"]) == pytest.approx(-3.626264528)
    assert float(printed["ota3_offset_mv"]) == pytest.approx(6.830812254)
    assert float(printed["ota2_gain_pos_db"]) == pytest.approx(49.154800336)
    assert float(printed["comparator1_offset_mv"]) == pytest.approx(2.15)
    assert float(printed["comparator2_offset_mv"]) == pytest.approx(-1.4)
    assert float(printed["comparator_errors"]) == 0
    print("a sample runs no INT1 step bench")
    assert not any(name.startswith("int1_transfer") for name in printed)
    assert not (tmp_path / "run" / "int1_step").exists()
    assert float(printed["int2_level_2_v"]) == pytest.approx(0.357)
    assert float(printed["int4_transfer_err_pct"]) == pytest.approx(0.414082)
    print("the model ran on these parameters")
    assert 40 < float(printed["sndr_db"]) < 100
    assert float(printed["sndr_70db_met"]) == float(float(printed["sndr_db"]) >= 70)
    assert -32 <= int(float(printed["calibration_k"])) <= 31
    assert "sample finished in" in captured.err


def test_mismatch_fails_without_a_model_figure(bench, capsys):
    bench()
    result = params.run(os.environ["SIGNOFF_DIR"], list(params.FIXTURES))
    records = [record for record in result["parameters"] if (record["bench"], record["figure"]) != ("comparator", "offset2_mv")]
    with pytest.raises(params.ParamsError, match="comparator.offset2_mv"):
        mismatch.model_figures(records)


def test_mismatch_fails_with_its_fixtures(bench, capsys):
    bench(dict(LOGS, int_steps="params_garbled.log"))
    assert mismatch.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FAILED int_steps" in captured.err
