"""First integrator layout script"""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import int1  # noqa: E402

CASES = ROOT / "tests" / "cases"


def centre(items, wanted):
    places = [i for i, item in enumerate(items) if item == wanted]
    return sum(places) / len(places)


def test_netlist_sizes_are_read():
    devices = int1.read_devices(CASES / "layout_pair.spice", "pair")
    nets, model, sizes = devices["xm1"]
    assert nets == ["d1", "g1", "s", "s"]
    assert model == "sky130_fd_pr__pfet_01v8_lvt"
    assert (sizes["w"], sizes["l"]) == (24.0, 0.75)
    # a continuation line carries the sizes of xm3
    assert devices["xm3"][2]["w"] == 20.0
    assert devices["xc1"][0] == ["d1", "vdd"] and devices["xc1"][2]["l"] == 5.0


def test_missing_cell_or_garbled_size_fails(tmp_path):
    with pytest.raises(ValueError):
        int1.read_devices(CASES / "layout_pair.spice", "other")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt pair a\nxm1 a a a a sky130_fd_pr__nfet_01v8 W=wide L=1\n.ends\n")
    with pytest.raises(ValueError):
        int1.read_devices(garbled, "pair")
    with pytest.raises(FileNotFoundError):
        int1.read_devices(tmp_path / "absent.spice", "pair")


def test_wide_device_is_folded_without_losing_width():
    devices = {"xm": (["d", "g", "s", "b"], "sky130_fd_pr__pfet_01v8_lvt", {"w": 76.0, "l": 1.0, "nf": 1})}
    one = int1.fet(devices, "xm")
    assert len(one.gates) == 6 and one.wf <= int1.WIDEST_FINGER
    assert len(one.gates) * one.wf == pytest.approx(76.0, rel=0.001)
    assert one.strips[:3] == ["s", "d", "s"] and one.kind == "p" and one.lvt
    # narrow enough fingers stay as the netlist has them
    devices["xm"][2].update(w=270.0, nf=20)
    assert len(int1.fet(devices, "xm").gates) == 20


def test_input_pair_is_interleaved_about_one_centre():
    devices = int1.read_devices(CASES / "layout_pair.spice", "pair")
    one = int1.interleaved(devices, "xm1", "xm2", 2)
    assert one.gates == ["g1", "g1", "g2", "g2", "g2", "g2", "g1", "g1"]
    assert centre(one.gates, "g1") == centre(one.gates, "g2")
    assert one.strips[::2] == ["s"] * 5
    assert one.strips[1::2] == ["d1", "d2", "d2", "d1"]
    assert one.wf * 4 == pytest.approx(24.0)
    with pytest.raises(ValueError):
        int1.interleaved(devices, "xm1", "xm3", 2)


def test_array_is_common_centroid_with_the_netlist_units():
    letters = "".join(int1.PATTERN)
    devices = int1.read_devices(ROOT / "spice" / "int1_sc.spice", "int1_sc")
    for letter, (top, bottom) in int1.PLATES.items():
        if letter == "D":
            continue
        units = sum(1 for nets, model, _ in devices.values() if "cap_mim" in model and nets == [top, bottom])
        assert letters.count(letter) == units, letter
        rows = [r for r, row in enumerate(int1.PATTERN) for c in row if c == letter]
        columns = [c for row in int1.PATTERN for c, here in enumerate(row) if here == letter]
        assert sum(rows) / len(rows) == pytest.approx((len(int1.PATTERN) - 1) / 2), letter
        assert sum(columns) / len(columns) == pytest.approx((len(int1.PATTERN[0]) - 1) / 2), letter


def test_differential_pairs_lie_mirror_wise():
    order = int1.symmetric(["outp", "vdd", "foldp", "foldn", "outn", "tail"])
    assert order == ["outp", "foldp", "vdd", "tail", "foldn", "outn"]
    assert int1.symmetric(["vgp", "vss", "vgn"]) == ["vgp", "vss", "vgn"]


def shapes(sheet, layer):
    number, kind = int1.LAYER[layer]
    return [p for p in sheet.cell.polygons if (p.layer, p.datatype) == (number, kind)]


def test_cells_are_on_grid_with_every_port_labelled():
    for make, cell in ((int1.int1_sc, "int1_sc"), (int1.ota1, "ota1")):
        sheet = make()
        print(f"{cell}: {len(sheet.cell.polygons)} shapes")
        for polygon in sheet.cell.polygons:
            for x, y in polygon.points:
                assert abs(x / int1.GRID - round(x / int1.GRID)) < 1e-6
                assert abs(y / int1.GRID - round(y / int1.GRID)) < 1e-6
        ports = int1.port_names(ROOT / "spice" / f"{cell}.spice", cell)
        assert {label.text for label in sheet.cell.labels} == set(ports)
    units = shapes(int1.int1_sc(), "capm")
    assert len(units) == (len(int1.PATTERN) + 2) * (len(int1.PATTERN[0]) + 2)


def test_a_resized_netlist_redraws(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    for cell in ("ota1", "int1_sc"):
        shutil.copy(ROOT / "spice" / f"{cell}.spice", tmp_path / "spice")
    path = tmp_path / "spice" / "ota1.spice"
    path.write_text(re.sub(r"^(xccp .*) w=\S+ l=\S+", r"\1 w=10 l=7", path.read_text(), flags=re.M))
    monkeypatch.setattr(int1, "ROOT", tmp_path)
    sizes = set()
    for polygon in shapes(int1.ota1(), "capm"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        sizes.add((round(x1 - x0, 3), round(y1 - y0, 3)))
    assert (10.0, 7.0) in sizes
