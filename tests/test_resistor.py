# Poly resistor: drawn value, segments, layers, ports and rings

import json
import pathlib

import klayout.db as db
import pytest

from hodemir import design
from hodemir.checks import guard_ring
from hodemir.layout import cells
from hodemir.layout import resistor
from hodemir.layout.canvas import Canvas, new_layout

SIZING = pathlib.Path(__file__).parent / "cases" / "sizing_sky130.json"
BUILT_SIZING = pathlib.Path(__file__).parents[1] / "build" / "sky130" / "sizing.json"
DESIGN = design.from_sizing(design.read_sizing(SIZING, "sky130"))
KIT = DESIGN.kit
CELLS = {"filter_resistor": "RF1", "nulling_resistor": "RZ"}
LAYERS = ("poly", "rpm", "psdm", "npc")

# res_high_po in the kit's model library at the typical corner: body sheet (ohm/sq),
# width loss (um), length gain (um), and one head of rhead_ps (ohm um) over weff + 0.1558
SHEET_OHM = 325.0
WIDTH_LOSS_UM = 0.001
LENGTH_GAIN_UM = 0.247
HEAD_OHM_UM = 345.8312
HEAD_WIDTH_GAIN_UM = 0.1558


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*KIT.LAYERS[name]))).merged()


def bodies(layout):
    """(width_um, length_um, box) of every resistor body, read from its poly_rs."""
    found = []
    for polygon in region(layout, "poly_rs").each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((round(box.width(), 4), round(box.height(), 4), polygon))
    return found


def drawn_ohm(layout):
    """The resistance of the drawn bodies in series, worked from the model's law."""
    total = 0.0
    for width, length, _ in bodies(layout):
        weff = width - WIDTH_LOSS_UM - 0.0672 * max(0.69 - width, 0.0)
        total += HEAD_OHM_UM / (weff + HEAD_WIDTH_GAIN_UM) + SHEET_OHM * (length + LENGTH_GAIN_UM) / weff
    return total


def labels(layout):
    """{text: point} of every met1 label."""
    shapes = layout.top_cell().shapes(layout.layer(*KIT.LAYERS["met1_label"]))
    return {shape.text.string: shape.text.trans.disp for shape in shapes.each()}


def bare(width_um, length_um, segments):
    """A layout of the resistor alone, and what the primitive returned."""
    canvas = Canvas(KIT, new_layout(KIT), "bare")
    drawn = resistor.poly_resistor(canvas, width_um, length_um, segments)
    return canvas.layout, drawn


def missing_layers(layout):
    """One line for each body that a layer of the list does not cover by its rule, and for resistor poly outside rpm."""
    rules = {"poly": 0.0, "rpm": KIT.RULES["rpm.enclose_resistor"], "psdm": KIT.RULES["psdm.enclose_resistor"],
             "npc": KIT.RULES["npc.enclose_resistor"]}
    faults = []
    for name in LAYERS:
        cover = region(layout, name)
        grow = round(rules[name] / layout.dbu)
        for _, _, polygon in bodies(layout):
            if not (db.Region(polygon).sized(grow) - cover).is_empty():
                faults.append(f"{name} does not cover the body at {polygon.bbox()} by {rules[name]} um")
    if not (region(layout, "poly") - region(layout, "rpm")).is_empty():
        faults.append("resistor poly reaches out of rpm")
    return faults


# Drawn value against the sizing
@pytest.mark.parametrize("cell", CELLS)
def test_drawn_value_matches_the_sizing(cell):
    data = design.read_sizing(BUILT_SIZING, "sky130")
    entry = data["amplifier"]["resistors"][CELLS[cell]]
    layout = cells.build(design.from_sizing(data), cell)
    ohm = drawn_ohm(layout)
    error = ohm / entry["ohm"] - 1
    print(f"resistor: {cell} draws {len(bodies(layout))} bodies, {ohm:.1f} ohm against {entry['ohm']} ohm ({error:+.2%})")
    assert len(bodies(layout)) == entry["segments"]
    assert abs(error) <= 0.05


@pytest.mark.parametrize("width_um", [1.0, 1.415, 0.3])
def test_width_off_the_list_fails(width_um):
    with pytest.raises(ValueError, match=rf"resistor width {width_um:g} um is not one of the kit's widths \(0.35, 0.69, 1.41, 2.85, 5.73 um\)"):
        bare(width_um, 10.0, 1)
    print(f"resistor: width {width_um} um is refused")


def test_width_off_the_list_fails_through_the_cell(tmp_path):
    data = json.loads(SIZING.read_text())
    data["amplifier"]["resistors"]["RZ"]["width_um"] = 1.0
    with pytest.raises(ValueError, match="resistor width 1 um is not one of the kit's widths"):
        cells.build(design.from_sizing(data), "nulling_resistor")
    print("resistor: nulling_resistor with RZ 1 um wide is refused")


def test_missing_resistor_fails():
    data = json.loads(SIZING.read_text())
    del data["amplifier"]["resistors"]["RF1"]
    with pytest.raises(design.DesignError, match="the design has no resistor RF1"):
        cells.build(design.from_sizing(data), "filter_resistor")
    print("resistor: filter_resistor without RF1 is refused")


# Segments and their joins
@pytest.mark.parametrize("segments", [1, 2, 3])
def test_segments_draw_equal_bodies_with_two_free_ends(segments):
    layout, drawn = bare(1.41, 10.0, segments)
    sizes = {(width, length) for width, length, _ in bodies(layout)}

    # Heads on each merged met1 shape: one for a free end, two for a join
    heads = (region(layout, "poly") & region(layout, "rpm")) - region(layout, "poly_rs")
    counts = [heads.interacting(db.Region(polygon)).count() for polygon in region(layout, "met1").each()]
    ends = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, "met1").each()
            if heads.interacting(db.Region(polygon)).count() == 1]
    returned = [db.DBox(*box) for box in drawn.ends]
    print(f"resistor: {segments} segments draw {len(bodies(layout))} bodies of {sizes}, met1 shapes over {counts} heads")
    assert len(bodies(layout)) == segments
    assert sizes == {(1.41, 10.0)}
    assert sorted(counts) == [1, 1] + [2] * (segments - 1)
    assert sorted(ends, key=str) == sorted(returned, key=str)


@pytest.mark.parametrize("width_um", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_width_holds_its_slots(width_um):
    layout, drawn = bare(width_um, 5.0, 1)
    slots = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, "licon").each()]
    shapes = {(round(box.width(), 4), round(box.height(), 4)) for box in slots}
    outer = db.DBox(*drawn.box)
    print(f"resistor: {width_um} um wide draws {len(slots)} slots of {shapes}, outer box {outer.width():.3f} um wide")
    assert shapes == {(KIT.RULES["licon.slot_width"], KIT.RULES["licon.slot_length"])}
    assert outer.width() >= KIT.RULES["rpm.width"] - 1e-9
    assert missing_layers(layout) == []


# Layers over every body
@pytest.mark.parametrize("cell", CELLS)
def test_every_layer_covers_each_body(cell):
    layout = cells.build(DESIGN, cell)
    faults = missing_layers(layout)
    print(f"resistor: {cell} covers {len(bodies(layout))} bodies with {', '.join(LAYERS)}, {len(faults)} faults")
    assert bodies(layout)
    assert faults == []


@pytest.mark.parametrize("name", LAYERS)
def test_layer_removed_is_found(name):
    layout, _ = bare(1.41, 10.0, 2)
    layout.top_cell().shapes(layout.layer(*KIT.LAYERS[name])).clear()
    faults = missing_layers(layout)
    print(f"resistor: without {name}, {len(faults)} faults")
    assert faults and all(fault.startswith(name) or "out of rpm" in fault for fault in faults)


# Ports and rings
@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_labelled_on_its_own_met1(cell):
    layout = cells.build(DESIGN, cell)
    found = labels(layout)
    met1 = list(region(layout, "met1").each())
    shapes = {net: [index for index, polygon in enumerate(met1) if polygon.inside(point)] for net, point in found.items()}
    print(f"resistor: {cell} labels {sorted(found)} on met1 shapes {shapes}")
    assert set(cells.PORTS[cell]) <= set(found)
    assert all(len(shapes[net]) == 1 for net in cells.PORTS[cell])
    assert len({shapes[net][0] for net in cells.PORTS[cell]}) == len(cells.PORTS[cell])


@pytest.mark.parametrize("cell", CELLS)
def test_guard_ring_check_passes(cell, tmp_path):
    gds = cells.write(DESIGN, cell, tmp_path)
    failures = guard_ring.check(KIT, gds, cell)
    print(f"resistor: {cell} guard rings {cells.RINGS[cell]}, {failures or 'pass'}")
    assert failures == []
