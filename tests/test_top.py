# Top cell: blocks, channel, rings, LEF and fault patches

import pathlib
import sys

import klayout.db as db
import pytest

from hodemir import design, schematic
from hodemir.checks import guard_ring
from hodemir.layout import cells, lef, top

from tests.test_lef import parse

SIZING = pathlib.Path(__file__).parent / "cases" / "sizing_sky130.json"
FAULTS = pathlib.Path(__file__).parent / "faults"
DESIGN = design.from_sizing(design.read_sizing(SIZING, "sky130"))
KIT = DESIGN.kit


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return cells.write(DESIGN, "emi_opamp", tmp_path_factory.mktemp("top"))


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labels(cell, layer):
    return {shape.text.string: shape.text.trans.disp for shape in cell.shapes(layer).each() if shape.is_text()}


# Blocks and channel
def test_each_block_is_placed_once(gds):
    layout = read(gds)
    parent = layout.cell("emi_opamp")
    placed = sorted(layout.cell(index).name for index in parent.each_child_cell())
    wanted = sorted(name for name, _, _ in top.parts(DESIGN))
    print(f"top: {len(placed)} blocks placed")
    assert placed == wanted
    assert sum(1 for _ in parent.each_inst()) == len(wanted)


def test_blocks_keep_their_gap(gds):
    layout = read(gds)
    parent = layout.cell("emi_opamp")
    boxes = sorted((inst.dbbox() for inst in parent.each_inst()), key=lambda box: box.bottom)
    gaps = [round(upper.bottom - lower.top, 3) for lower, upper in zip(boxes, boxes[1:])]
    print(f"top: least gap between blocks {min(gaps)} um")
    # Implants reach 0.125 um past a ring's outer edge on both sides
    assert min(gaps) >= top.BLOCK_GAP - 2 * 0.125 - 1e-6


def test_ports_are_labelled_on_the_channel(gds):
    layout = read(gds)
    found = labels(layout.cell("emi_opamp"), layout.layer(*KIT.LAYERS["met3_label"]))
    print(f"top: port labels {sorted(found)}")
    assert sorted(found) == sorted(net for net, _ in schematic.PORTS["emi_opamp"])
    assert all(point.x < 0 for point in found.values())


def test_an_exit_on_a_net_the_channel_lacks_fails(monkeypatch):
    def stray(canvas):
        block = top.mim_block(canvas, DESIGN, "CF1", "inp_f", "vss")
        return type(block)(block.box, {"stray": [0.0], **block.exits})

    monkeypatch.setattr(top, "parts", lambda sizes: [("stray_block", stray, {})])
    with pytest.raises(design.DesignError, match="block stray_block has an exit on stray"):
        cells.build(DESIGN, "emi_opamp")
    print("top: an exit on an unknown net is refused")


def test_a_channel_net_without_an_exit_fails(monkeypatch):
    only_cf1 = [("cf1", lambda canvas: top.mim_block(canvas, DESIGN, "CF1", "inp_f", "vss"), {})]
    monkeypatch.setattr(top, "parts", lambda sizes: only_cf1)
    with pytest.raises(design.DesignError, match="no block has an exit on inn_f"):
        cells.build(DESIGN, "emi_opamp")
    print("top: a channel line without an exit is refused")


# Guard rings of the blocks inside the top cell
def test_guard_rings_hold_in_the_top_cell(gds):
    failures = guard_ring.check(KIT, gds, "emi_opamp")
    print(f"top: guard-ring check gives {failures}")
    assert failures == []


def test_load_ring_removed_in_the_top_cell_fails(gds, tmp_path):
    layout = read(gds)
    load = layout.cell("load_mirror")
    for name in ("tap", "li", "met1"):
        shapes = load.shapes(layout.layer(*KIT.LAYERS[name]))
        ring = [shape for shape in shapes.each() if shape.is_box() and shape.box.width() > 5000 and shape.box.height() < 500]
        for shape in ring:
            shapes.erase(shape)
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    failures = guard_ring.check(KIT, broken, "emi_opamp")
    print(f"top: without the load's ring the check gives {failures}")
    assert any(line.startswith("emi_opamp/load_mirror: ring load_ptap") for line in failures)


def test_a_missing_block_fails(gds, tmp_path):
    layout = read(gds)
    parent = layout.cell("emi_opamp")
    for inst in list(parent.each_inst()):
        if inst.cell.name == "second_stage":
            inst.delete()
    layout.cell("second_stage").delete()
    broken = tmp_path / "no_stage.gds"
    layout.write(str(broken))
    failures = guard_ring.check(KIT, broken, "emi_opamp")
    print(f"top: without second_stage the check gives {failures}")
    assert f"emi_opamp/second_stage: {broken}: emi_opamp holds no block second_stage" in failures


# LEF of the top cell
def test_lef_pins_come_from_the_top_cell_labels(gds, tmp_path):
    text = lef.text(KIT, gds, "emi_opamp", schematic.PORTS["emi_opamp"])
    size, origin, pins, obstructions = parse(text)
    print(f"top: LEF pins {sorted(pins)}, obstructions on {sorted(obstructions)}")
    assert sorted(pins) == sorted(net for net, _ in schematic.PORTS["emi_opamp"])
    assert all(pin["layers"] == {"met3"} for pin in pins.values())


# Fault patches
def test_fault_patches_follow_the_sources(tmp_path, monkeypatch):
    monkeypatch.chdir(pathlib.Path(__file__).parents[1])
    sys.path.insert(0, str(FAULTS))
    try:
        import make_patches
    finally:
        sys.path.remove(str(FAULTS))
    make_patches.main(tmp_path)
    for name in make_patches.FAULTS:
        fresh, committed = (tmp_path / f"{name}.patch").read_text(), (FAULTS / f"{name}.patch").read_text()
        print(f"top: {name}.patch is {'current' if fresh == committed else 'stale'}")
        assert fresh == committed, f"run python3 tests/faults/make_patches.py: {name}.patch is stale"
