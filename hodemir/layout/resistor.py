# Poly resistor

import dataclasses
import math

from hodemir import design as designs
from hodemir.layout import primitives as prim


@dataclasses.dataclass
class Resistor:
    ends: tuple  # met1 boxes of the two free heads, first segment first
    box: tuple  # outer box, resistor implant included


def poly_resistor(canvas, width_um, length_um, segments, x0=0.0, y0=0.0):
    """Straight segments side by side, joined in met1 at alternate ends, with the outer box's corner at (x0, y0).

    Each segment is one resistor of width_um and a body (poly_rs) of length_um.
    """
    rule, kit = canvas.rule, canvas.kit
    widths = kit.RESISTOR_WIDTHS_UM
    if not any(abs(width_um - width) < 1e-9 for width in widths):
        raise ValueError(f"resistor width {width_um:g} um is not one of the kit's widths "
                         f"({', '.join(f'{width:g}' for width in widths)} um)")
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise ValueError(f"a resistor needs a whole number of segments, at least 1, not {segments}")
    if length_um <= 0:
        raise ValueError(f"resistor segment length {length_um:g} um is not positive")

    # The slot starts at the marker's edge, where the kit's own writer ends poly_rs, so the
    # contact run of the head counts 0.08 um of the marked body as Magic reads it
    enclose = rule("licon.slot_poly_enclose")
    head = round(rule("resistor.contact_run") - enclose, 6)
    pitch = round(width_um + rule("resistor.space_poly"), 6)
    span = round(segments * pitch - rule("resistor.space_poly"), 6)
    total = round(2 * head + length_um, 6)

    # Margins of the resistor implant, which also has a minimum width
    margin = rule("rpm.enclose_resistor")
    margin_x = max(margin, _ceil(canvas, (rule("rpm.width") - span) / 2))
    left, bottom = round(x0 + margin_x, 6), round(y0 + margin, 6)
    body = (round(bottom + head, 6), round(bottom + head + length_um, 6))
    top = round(bottom + total, 6)

    # Segments with their heads
    heads = []
    for index in range(segments):
        x = round(left + index * pitch, 6)
        canvas.rect("poly", x, bottom, x + width_um, top)
        canvas.rect("poly_rs", x, body[0], x + width_um, body[1])
        lower = (x, bottom, round(x + width_um, 6), body[0])
        upper = (x, body[1], round(x + width_um, 6), top)
        _head(canvas, lower, body[0] - rule("licon.slot_length"), body[0])
        _head(canvas, upper, body[1], body[1] + rule("licon.slot_length"))
        heads.append((lower, upper))

    # Joins in met1, top and bottom in turn
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = heads[index][side], heads[index + 1][side]
        canvas.rect("met1", first[0], first[1], second[2], second[3])
    last = heads[-1][1 if segments % 2 else 0]

    # Resistor implant, p+ implant and nitride cut over all of it
    outer = (x0, y0, round(left + span + margin_x, 6), round(top + margin, 6))
    canvas.rect("rpm", *outer)
    canvas.rect("psdm", *outer)
    grow = rule("npc.enclose_resistor")
    canvas.rect("npc", left - grow, bottom - grow, left + span + grow, top + grow)
    return Resistor((heads[0][0], last), outer)


def _head(canvas, box, slot_bottom, slot_top):
    """Contact slots across one head, with li, mcons and met1 over all of it."""
    rule = canvas.rule
    x0, y0, x1, y1 = box
    slot, space = rule("licon.slot_width"), rule("licon.slot_side_space")
    room = x1 - x0 - 2 * rule("licon.slot_poly_enclose")
    count = int((room + space) / (slot + space) + 1e-9)
    start = canvas.snap((x0 + x1 - (count * slot + (count - 1) * space)) / 2)
    for index in range(count):
        x = round(start + index * (slot + space), 6)
        canvas.rect("licon", x, slot_bottom, round(x + slot, 6), slot_top)
    canvas.rect("li", *box)
    inset = rule("met1.enclose_mcon")
    canvas.cuts("mcon", x0 + inset, y0 + inset, x1 - inset, y1 - inset, rule("mcon.size"), rule("mcon.space"))
    canvas.rect("met1", *box)


def _ceil(canvas, value):
    """Round up to the grid."""
    step = canvas.kit.GRID_UM
    return round(math.ceil(round(value / step, 6)) * step, 6)


# Cells


def filter_resistor(canvas, design, name="RF1", start="inp", end="inp_f"):
    """RF1 from inp to inp_f inside a p-tap ring on vss, or another resistor of the design between other nets."""
    return _ringed(canvas, design, name, start, end)


def nulling_resistor(canvas, design):
    """RZ from c to cz inside a p-tap ring on vss."""
    return _ringed(canvas, design, "RZ", "c", "cz")


def _ringed(canvas, design, name, start, end):
    entry, = designs.require(design, [name], "resistor")
    resistor = poly_resistor(canvas, entry.width_um, entry.segment_length_um, entry.segments)

    # Ring clear of the resistor's implant by an implant space, beyond the poly.9 space to tap
    rule = canvas.rule
    clearance = max(round(rule("implant.space") + rule("implant.enclose_diff"), 6),
                    round(rule("resistor.space_tap") - rule("rpm.enclose_resistor"), 6))
    x0, y0, x1, y1 = resistor.box
    ring = prim.guard_ring(canvas, "ptap", (x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance))

    # Port labels
    for net, (a, b, c, d) in zip((start, end), resistor.ends):
        canvas.label("met1", net, canvas.snap((a + c) / 2), canvas.snap((b + d) / 2))
    canvas.label("met1", "vss", canvas.snap(ring[0] + prim.RING_WIDTH / 2), canvas.snap((ring[1] + ring[3]) / 2))

    # Exits on met2 from both ends to the ring's left edge, a quarter of the head apart in height so that two ends
    # on one side of the resistor keep their tracks apart
    exits = {}
    for net, (a, b, c, d), share in zip((start, end), resistor.ends, (0.25, 0.75)):
        x, y = canvas.snap((a + c) / 2), canvas.snap(b + share * (d - b))
        prim.via(canvas, "via1", x, y)
        prim.track(canvas, "met2", y, ring[0], round(x + prim.STRAP / 2 + 0.03, 6))
        exits[net] = [y]
    exits["vss"] = [prim.ring_exit(canvas, ring)]
    return prim.Block(ring, exits)
