# Guard-ring check

import pytest

from hodemir import kits
from hodemir.checks import guard_ring
from hodemir.layout import primitives as prim
from hodemir.layout import resistor
from hodemir.layout.canvas import Canvas, new_layout
from tests.cases import rings

KIT = kits.load("sky130")


def run(tmp_path, plant=None, **options):
    path = rings.write(tmp_path / "case.gds", plant, **options)
    return guard_ring.check(KIT, path, rings.CELL, rings.RINGS)


def test_closed_ring_passes(tmp_path):
    assert run(tmp_path) == []


@pytest.mark.parametrize("plant", ["gap", "gap_tap_only"])
def test_gap_of_one_grid_step_fails(tmp_path, plant):
    failures = run(tmp_path, plant)
    assert failures == ["ring case_ptap (ptap on vss) is open: its tap has a gap, so it encloses nothing"]


def test_missing_ring_fails(tmp_path):
    assert run(tmp_path, "missing") == ["ring case_ptap (ptap on vss) is missing"]


def test_ring_on_another_net_fails(tmp_path):
    assert run(tmp_path, "wrong_net") == ["ring case_ptap (ptap on vss) is on net vdd"]


def test_unlabelled_ring_fails(tmp_path):
    assert run(tmp_path, "unlabelled") == ["ring case_ptap (ptap on vss) is on no labelled net"]


def test_ring_beside_the_device_fails(tmp_path):
    assert run(tmp_path, "outside") == ["ring case_ptap (ptap on vss) is missing"]


@pytest.mark.parametrize("second_first", [False, True])
def test_innermost_ring_is_judged_when_nested(tmp_path, second_first):
    assert run(tmp_path, second_net="vdd", second_first=second_first) == []


@pytest.mark.parametrize("second_first", [False, True])
def test_innermost_ring_on_another_net_fails_when_nested(tmp_path, second_first):
    failures = run(tmp_path, "wrong_net", second_net="vss", second_first=second_first)
    assert failures == ["ring case_ptap (ptap on vss) is on net vdd"]


def test_ring_without_metal_over_a_part_fails(tmp_path):
    assert run(tmp_path, "no_metal") == ["ring case_ptap (ptap on vss) is not covered by met1 over all of its tap"]


def test_missing_layout_fails(tmp_path):
    failures = guard_ring.check(KIT, tmp_path / "none.gds", rings.CELL, rings.RINGS)
    assert len(failures) == 1 and "no such layout" in failures[0]


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a layout" * 8)
    failures = guard_ring.check(KIT, path, rings.CELL, rings.RINGS)
    assert len(failures) == 1 and "not a readable layout" in failures[0]


def test_wrong_top_cell_fails(tmp_path):
    path = rings.write(tmp_path / "case.gds")
    assert guard_ring.check(KIT, path, "load_mirror") == [f"{path}: no top cell named load_mirror"]


def test_cell_without_listed_rings_fails(tmp_path):
    path = rings.write(tmp_path / "case.gds")
    assert guard_ring.check(KIT, path, rings.CELL) == ["ring_case: no guard ring is listed for this cell"]


# Rings around resistors
RESISTOR_RINGS = [("case_res", "ptap", "vss", "resistor")]


def resistor_case(tmp_path, plant=None):
    """A 1.41 x 10 um resistor of two segments inside a p-tap ring on vss, with the named change planted."""
    canvas = Canvas(KIT, new_layout(KIT), "resistor_case")
    drawn = resistor.poly_resistor(canvas, 1.41, 10.0, 2)
    x0, y0, x1, y1 = drawn.box
    inner = (x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
    if plant == "outside":
        inner = (x1 + 2.0, y0, x1 + 8.0, y1)
    if plant == "second_outside":
        resistor.poly_resistor(canvas, 1.41, 10.0, 1, x1 + 4.0, y0)
    outer = prim.guard_ring(canvas, "ptap", inner)
    canvas.label("met1", "vss", outer[0] + prim.RING_WIDTH / 2, canvas.snap((outer[1] + outer[3]) / 2))
    if plant == "no_marker":
        canvas.cell.shapes(canvas.layout.layer(*KIT.LAYERS["poly_rs"])).clear()
    path = tmp_path / "resistor_case.gds"
    canvas.layout.write(str(path))
    return path


def test_ring_around_a_resistor_passes(tmp_path):
    failures = guard_ring.check(KIT, resistor_case(tmp_path), "resistor_case", RESISTOR_RINGS)
    print(f"guard ring: resistor inside its ring gives {failures or 'pass'}")
    assert failures == []


@pytest.mark.parametrize("plant", ["outside", "second_outside"])
def test_resistor_outside_the_ring_fails(tmp_path, plant):
    failures = guard_ring.check(KIT, resistor_case(tmp_path, plant), "resistor_case", RESISTOR_RINGS)
    print(f"guard ring: {plant} gives {failures}")
    assert failures == ["ring case_res (ptap on vss) is missing"]


def test_poly_without_the_marker_is_no_resistor(tmp_path):
    failures = guard_ring.check(KIT, resistor_case(tmp_path, "no_marker"), "resistor_case", RESISTOR_RINGS)
    print(f"guard ring: resistor poly without poly_rs gives {failures}")
    assert failures == ["ring case_res: the cell has no resistor body for it to enclose"]


def test_gates_do_not_stand_for_a_resistor(tmp_path):
    path = rings.write(tmp_path / "case.gds")
    failures = guard_ring.check(KIT, path, rings.CELL, RESISTOR_RINGS)
    print(f"guard ring: NMOS case judged for a resistor gives {failures}")
    assert failures == ["ring case_res: the cell has no resistor body for it to enclose"]


def test_resistor_does_not_stand_for_a_gate(tmp_path):
    failures = guard_ring.check(KIT, resistor_case(tmp_path), "resistor_case", [("case_res", "ptap", "vss", "nmos")])
    print(f"guard ring: resistor case judged for NMOS gives {failures}")
    assert failures == ["ring case_res: the cell has no nmos gate for it to enclose"]


def test_unknown_device_kind_fails(tmp_path):
    failures = guard_ring.check(KIT, resistor_case(tmp_path), "resistor_case", [("case_res", "ptap", "vss", "diode")])
    print(f"guard ring: unknown device kind gives {failures}")
    assert failures == ["ring case_res: the kit sky130 has no device 'diode' for a ring to enclose"]
