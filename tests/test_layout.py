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
    # a finger count of the script's own
    wide = int1.fet(devices, "xm", 2)
    assert len(wide.gates) == 2 and wide.wf == pytest.approx(38.0)
    # a mirror of 20 units keeps one unit a finger
    devices["xm"][2].update(w=270.0, nf=20)
    assert len(int1.fet(devices, "xm").gates) == 20
    with pytest.raises(ValueError):
        int1.fet(devices, "xm", 10)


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


def drawn_fets(monkeypatch):
    rows = []
    original = int1.draw_row

    def spy(sheet, fets, *args, **kwargs):
        rows.append(fets)
        return original(sheet, fets, *args, **kwargs)

    monkeypatch.setattr(int1, "draw_row", spy)
    int1.ota1()
    return [one for row in rows for one in row]


def test_ota1_fingers_fill_the_tap_reach_and_units_mirror(monkeypatch):
    devices = int1.read_devices(ROOT / "spice" / "ota1.spice", "ota1")
    drawn = drawn_fets(monkeypatch)
    print(f"ota1: {sum(len(one.gates) for one in drawn)} fingers in {len(drawn)} diffusions")

    # cascodes and input pair
    tallest = int1.TAP_REACH - int1.TAP_MIDDLE
    cascodes = [one for one in drawn if set(one.gates) == {"vbpc"}]
    assert len(cascodes) == 2
    for one in cascodes:
        assert 0.9 * tallest <= one.wf <= tallest
        assert len(one.gates) * one.wf == pytest.approx(devices["xmcaspp"][2]["w"], rel=0.001)
    (pair,) = [one for one in drawn if "inp" in one.gates]
    assert 0.9 * tallest <= pair.wf <= tallest
    assert pair.gates.count("inp") == pair.gates.count("inn")
    assert centre(pair.gates, "inp") == centre(pair.gates, "inn")
    assert pair.gates.count("inp") * pair.wf == pytest.approx(devices["xmin1"][2]["w"], rel=0.001)

    # mirrors of a unit, one unit a finger
    units = {}
    for nets, _, sizes in devices.values():
        if sizes.get("nf", 1) > 1:
            width, count = units.get(nets[1], (None, 0))
            units[nets[1]] = (sizes["w"] / sizes["nf"], count + int(sizes["nf"]))
    assert set(units) == {"vbp", "vbn", "cmfb"}
    for gate, (width, count) in units.items():
        fingers = [one for one in drawn if gate in one.gates]
        assert all(one.wf == pytest.approx(width, abs=int1.GRID) for one in fingers), gate
        assert sum(one.gates.count(gate) for one in fingers) == count, gate


def test_switches_face_across_their_shared_plate():
    devices = int1.read_devices(ROOT / "spice" / "ota1.spice", "ota1")
    (first, second), net = int1.facing(devices, "xmr0n", "xms0n")
    assert net == "sharep"
    assert first.strips == ["vcm", "sharep"] and first.gates == ["p2"]
    assert second.strips == ["sharep", "outp"] and second.gates == ["p1"]
    with pytest.raises(ValueError):
        int1.facing(devices, "xmr0n", "xmr3n")


def test_columns_of_a_local_net_must_be_neighbours():
    sheet = int1.Sheet("probe")
    apart = int1.Fet("sky130_fd_pr__nfet_01v8", 0.42, 0.15, ["g", "g"], ["a", "b", "a"])
    with pytest.raises(ValueError):
        int1.draw_row(sheet, [apart], "vss", 0.0, [], local=["a"])
    joined = int1.Fet("sky130_fd_pr__nfet_01v8", 0.42, 0.15, ["g"], ["a", "b"])
    groups = []
    _, _, joints = int1.draw_row(sheet, [joined, joined.mirrored()], "vss", 0.0, groups, local=["b"])
    assert list(joints) == ["b"] and joints["b"][0] == pytest.approx(0.0, abs=int1.GRID)
    assert all("b" not in group.nets for group in groups)


def test_spine_order_must_hold_every_shared_net():
    sheet = int1.Sheet("probe")
    first, second = int1.Group(["a", "b"], 0.0), int1.Group(["a", "b"], -5.0)
    for group in (first, second):
        for net in group.nets:
            group.add(net, 0.0, "via1")
    with pytest.raises(ValueError):
        int1.finish(sheet, [first, second], [], 3.0, ["a"])
    assert int1.finish(sheet, [first, second], [], 3.0, ["b", "a"]) == []


def test_switched_plates_stay_local_and_outputs_are_shielded(monkeypatch):
    seen = {}
    original = int1.finish

    def spy(sheet, groups, ports, start, order=None):
        seen["nets"] = {net for group in groups for net in group.nets}
        seen["order"] = order
        return original(sheet, groups, ports, start, order)

    monkeypatch.setattr(int1, "finish", spy)
    int1.ota1()
    print(f"ota1 spines: {seen['order']}")
    assert not seen["nets"] & {"sharep", "refp", "sharen", "refn"}
    order = seen["order"]
    for net in ("outp", "outn", "inp", "inn"):
        if net in order:
            i = order.index(net)
            assert not {"foldp", "foldn", "cmsense", "cmfb"} & set(order[max(i - 1, 0):i + 2]), net

    # common-mode sense and control, apart
    assert "cmfb" not in order
    i = order.index("cmsense")
    assert not {"foldp", "foldn", "outp", "outn"} & set(order[i - 1:i + 2])
