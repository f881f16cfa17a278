# Planted guard-ring cases
#
# Each case draws one NMOS device inside a p-tap ring with the project's own
# primitives, then plants one change. The tests write the layouts to a
# temporary folder, so no GDS is kept in the repository.

import klayout.db as db

from hodemir import kits
from hodemir.layout import primitives as prim
from hodemir.layout.canvas import Canvas, new_layout

CELL = "ring_case"
RINGS = [("case_ptap", "ptap", "vss", "nmos")]
GRID = 5  # nm, one grid step of the kit


def layout(plant=None, second_net=None, second_first=False):
    """Return a layout of the case, with the named change planted.

    With second_net, a second p-tap ring labelled with that net is drawn 2 um
    outside the first, before it when second_first is set.
    """
    kit = kits.load("sky130")
    canvas = Canvas(kit, new_layout(kit), CELL)
    segment = prim.Segment("nmos", 0.5, ["vss", "d", "vss"], ["g", "g"])
    row = prim.device_row(canvas, [segment], 0.0, 0.0, 5.0, {"vss": 2.0, "d": 3.0}, {"g": 6.1})
    inner = (row.box[0] - 0.6, row.box[1] - 0.6, row.box[2] + 0.6, row.box[3] + 0.6)
    if plant == "outside":
        inner = (row.box[2] + 2.0, row.box[1], row.box[2] + 6.0, row.box[3])
    if second_net and second_first:
        _second_ring(canvas, inner, second_net)
    outer = inner
    if plant != "missing":
        outer = prim.guard_ring(canvas, "ptap", inner)
    if second_net and not second_first:
        _second_ring(canvas, inner, second_net)
    prim.track(canvas, "met2", 2.0, outer[0], row.strips[-1][0] + 0.16)
    prim.ring_tie(canvas, outer, 2.0, "left")
    canvas.label("met1", "vdd" if plant == "wrong_net" else "vss", outer[0] + prim.RING_WIDTH / 2, (outer[1] + outer[3]) / 2)
    if plant == "unlabelled":
        _clear(canvas, "met1_label")
    if plant in ("gap", "gap_tap_only"):
        layers = ["tap"] if plant == "gap_tap_only" else ["tap", "li", "met1"]
        _cut(canvas, layers, db.Box(round((outer[2] - prim.RING_WIDTH) * 1000) - 10, round(inner[1] * 1000) + 1000,
                                    round(outer[2] * 1000) + 10, round(inner[1] * 1000) + 1000 + GRID))
    if plant == "no_metal":
        _cut(canvas, ["met1"], db.Box(round(outer[0] * 1000) - 10, round(inner[1] * 1000) + 1000,
                                      round(outer[0] * 1000) + round(prim.RING_WIDTH * 1000) + 10, round(inner[1] * 1000) + 1000 + GRID))
    return canvas.layout


def write(path, plant=None, second_net=None, second_first=False):
    layout(plant, second_net, second_first).write(str(path))
    return path


def _second_ring(canvas, inner, net):
    """A p-tap ring 2 um outside the first, labelled on its left side."""
    box = (inner[0] - prim.RING_WIDTH - 2.0, inner[1] - prim.RING_WIDTH - 2.0, inner[2] + prim.RING_WIDTH + 2.0, inner[3] + prim.RING_WIDTH + 2.0)
    outer = prim.guard_ring(canvas, "ptap", box)
    canvas.label("met1", net, outer[0] + prim.RING_WIDTH / 2, (outer[1] + outer[3]) / 2)


def _cut(canvas, layers, box):
    """Remove a box from each named layer."""
    for name in layers:
        index = canvas.layout.layer(*canvas.kit.LAYERS[name])
        shapes = canvas.cell.shapes(index)
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def _clear(canvas, name):
    canvas.cell.shapes(canvas.layout.layer(*canvas.kit.LAYERS[name])).clear()
