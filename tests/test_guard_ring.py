# Guard-ring check

import pytest

from hodemir import kits
from hodemir.checks import guard_ring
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
