# Layout primitives

import dataclasses

# Fixed offsets of a device row (um), all above the kit's minimum rules
CONTACT_STRIP = 0.29  # source or drain strip between two gates, licon centred
HEAD_GAP = 0.30  # diffusion edge to the gate-contact licon
STRAP = 0.26  # met1 strap and met2 track width, for a 0.15 via with 0.055 each side
TRACK_PITCH = 0.5
RING_WIDTH = 0.41  # tap, li and met1 of a guard ring, licon centred with 0.12 each side
STRAP_INSET = 0.04  # met1 strap end inside the diffusion edge


@dataclasses.dataclass
class Segment:
    """One continuous diffusion: the nets of its strips and of its gates, left to right."""

    type: str
    length: float
    strips: list
    gates: list

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError("a segment has one more strip than gates")


@dataclasses.dataclass
class Block:
    """A drawn cell as the top cell sees it: its outer box and the met2 exits on its left edge.

    exits maps each net to the y of the met2 tracks (STRAP wide) that end at
    the box's left edge, so the top cell can carry them on to its channel.
    """

    box: tuple
    exits: dict


@dataclasses.dataclass
class Row:
    box: tuple
    strips: list  # (x, net) of each source or drain strap
    gates: list  # (x, net) of each gate stub


def mosfet(device, source, drain, gate):
    """A multi-finger device with shared diffusion, a source at both ends for an even count."""
    strips = [source if finger % 2 == 0 else drain for finger in range(device.fingers + 1)]
    return Segment(device.type, device.length_um, strips, [gate] * device.fingers)


def interdigitated_pair(first, second, common, drain_first, drain_second, gate_first, gate_second, dummy_gate, dummies=1):
    """Two devices in one row of two-finger units on a common source, dummies at both ends. Return its segments.

    Each unit is a drain strip between two gates of one device, so both devices
    have one drain strip for every two fingers, and the dummies sit between
    source strips. The units run A B B A ... and mirror about the centre of the
    row. The larger device's extra units sit beside the centre, and an odd one
    at the centre itself.
    """
    for device in (first, second):
        if device.fingers % 2 or device.fingers < 2:
            raise ValueError(f"{device.name} ({device.fingers}) is drawn in two-finger units, so it needs an even finger count")
    if first.length_um != second.length_um or first.type != second.type:
        raise ValueError(f"{first.name} and {second.name} need one length and one type to share a row")

    # Units of each device, at most one odd count, which takes the centre
    units = {"first": first.fingers // 2, "second": second.fingers // 2}
    odd = [key for key, count in units.items() if count % 2]
    if len(odd) == 2:
        raise ValueError(f"{first.name} ({first.fingers}) and {second.name} ({second.fingers}) are both an odd number of "
                         "two-finger units, so the row cannot mirror about its centre; one of them needs a multiple of four "
                         "fingers")

    # Half row from the outer end: A B B A A B ..., then the extra units
    shared = min(units.values()) // 2
    half = ["first" if index % 4 in (0, 3) else "second" for index in range(2 * shared)]
    larger = max(units, key=units.get)
    half += [larger] * (units[larger] // 2 - shared)
    order = half + odd + half[::-1]

    # Strips and gates, left to right
    nets = {"first": (drain_first, gate_first), "second": (drain_second, gate_second)}
    strips, gates = [common], []
    for _ in range(dummies):
        strips.append(common)
        gates.append(dummy_gate)
    for unit in order:
        drain, gate = nets[unit]
        strips += [drain, common]
        gates += [gate, gate]
    for _ in range(dummies):
        strips.append(common)
        gates.append(dummy_gate)
    return [Segment(first.type, first.length_um, strips, gates)]


def matched_pair(first, second, source_first, source_second, drain_first, drain_second, gate):
    """Two matched devices on one gate net that share no diffusion, each its own segment. Return the segments."""
    if first.fingers != second.fingers or first.fingers % 2:
        raise ValueError(f"{first.name} ({first.fingers}) and {second.name} ({second.fingers}) need equal, even finger counts")
    if first.length_um != second.length_um or first.type != second.type:
        raise ValueError(f"{first.name} and {second.name} need one length and one type to match")
    return [mosfet(first, source_first, drain_first, gate), mosfet(second, source_second, drain_second, gate)]


def device_row(canvas, segments, x0, y0, width, strip_tracks, gate_tracks, gap=1.0):
    """Draw segments side by side on one diffusion height, with their straps dropped onto tracks.

    strip_tracks and gate_tracks map each net to the y of its met2 track. A strap
    gets a via1 only on the track of its own net.
    """
    rule = canvas.rule
    kinds = {segment.type for segment in segments}
    if len(kinds) != 1:
        raise ValueError("a device row holds one device type")
    strips, gates, x = [], [], x0
    top = y0 + width
    head = top + HEAD_GAP
    licon = rule("licon.size")
    pad = rule("li.enclose_licon") + 2 * canvas.kit.GRID_UM  # two grid steps over the rule, for li.area
    stub = rule("via1.size") / 2 + rule("met1.enclose_via1")

    for segment in segments:
        fingers = len(segment.gates)
        length = segment.length
        right = round(x + (fingers + 1) * CONTACT_STRIP + fingers * length, 6)
        canvas.rect("diff", x, y0, right, top)

        # Gates and their contact heads
        for index, net in enumerate(segment.gates):
            left = round(x + (index + 1) * CONTACT_STRIP + index * length, 6)
            centre = round(left + length / 2, 6)
            canvas.rect("poly", left, y0 - rule("poly.endcap"), left + length, head + licon + rule("licon.poly_enclose"))
            heads = canvas.cuts("licon", left + rule("licon.poly_enclose"), head, left + length - rule("licon.poly_enclose"), head + licon,
                                licon, rule("licon.space"))
            span = heads * licon + (heads - 1) * rule("licon.space")
            left_edge = canvas.snap(centre - span / 2)
            canvas.rect("li", left_edge, head - pad, round(left_edge + span, 6), head + licon + pad)
            canvas.rect("mcon", centre - licon / 2, head, centre + licon / 2, head + licon)
            gates.append((centre, net))

        # Gate-contact implant blocker over the whole segment
        canvas.rect("npc", x + CONTACT_STRIP - rule("npc.enclose_licon"), head - rule("npc.enclose_licon"),
                    right - CONTACT_STRIP + rule("npc.enclose_licon"), head + licon + rule("npc.enclose_licon"))

        # Source and drain straps
        for index, net in enumerate(segment.strips):
            left = round(x + index * (CONTACT_STRIP + length), 6)
            centre = round(left + CONTACT_STRIP / 2, 6)
            canvas.cuts("licon", centre - licon / 2, y0 + rule("licon.diff_enclose"), centre + licon / 2, top - rule("licon.diff_enclose"),
                        licon, rule("licon.space"))
            canvas.rect("li", centre - licon / 2, y0 + rule("licon.diff_enclose") - rule("li.enclose_licon"),
                        centre + licon / 2, top - rule("licon.diff_enclose") + rule("li.enclose_licon"))
            inset = STRAP_INSET + rule("met1.enclose_mcon")
            canvas.cuts("mcon", centre - licon / 2, y0 + inset, centre + licon / 2, top - inset, rule("mcon.size"), rule("mcon.space"))
            canvas.rect("met1", centre - STRAP / 2, y0 + STRAP_INSET, centre + STRAP / 2, top - STRAP_INSET)
            strips.append((centre, net))
        x = round(right + gap, 6)

    # Implant over every diffusion of the row
    right = round(x - gap, 6)
    enclose = rule("implant.enclose_diff")
    canvas.rect(canvas.kit.IMPLANT[kinds.pop()], x0 - enclose, y0 - enclose, right + enclose, top + enclose)

    # Vias onto the tracks
    for centre, net in strips:
        if net in strip_tracks:
            via(canvas, "via1", centre, strip_tracks[net])
    for centre, net in gates:
        if net not in gate_tracks:
            raise ValueError(f"gate net {net} has no track")
        track = gate_tracks[net]
        canvas.rect("met1", centre - STRAP / 2, head - rule("met1.enclose_mcon"), centre + STRAP / 2, track + stub)
        via(canvas, "via1", centre, track)

    ceiling = max([*gate_tracks.values(), head + licon]) + stub
    box = (x0 - enclose, y0 - rule("poly.endcap"), right + enclose, ceiling)
    return Row(box, strips, gates)


def via(canvas, layer, x, y):
    size = canvas.rule(f"{layer}.size")
    canvas.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def track(canvas, layer, y, x0, x1, width=STRAP):
    """A horizontal wire of the given width, centred on y."""
    canvas.rect(layer, x0, y - width / 2, x1, y + width / 2)


def riser(canvas, x, y0, y1):
    """A vertical met1 wire with a via1 at each end, joining two met2 tracks."""
    low, high = sorted((y0, y1))
    stub = canvas.rule("via1.size") / 2 + canvas.rule("met1.enclose_via1")
    canvas.rect("met1", x - STRAP / 2, low - stub, x + STRAP / 2, high + stub)
    via(canvas, "via1", x, y0)
    via(canvas, "via1", x, y1)


def ring_exit(canvas, ring, end=0.16):
    """A via1 on a ring's bottom left corner and a met2 stub from it to the ring's left edge. Return its y."""
    y = round(ring[1] + RING_WIDTH / 2, 6)
    ring_tie(canvas, ring, y, "left")
    track(canvas, "met2", y, ring[0], round(ring[0] + RING_WIDTH / 2 + end, 6))
    return y


def guard_ring(canvas, kind, box, width=RING_WIDTH):
    """A closed tap ring around box (x0, y0, x1, y1, the inner edge), with licons, li, mcons and met1 over all of it.

    kind is 'ptap' (substrate tap) or 'ntap' (well tap). Return the outer box.
    """
    rule = canvas.rule
    x0, y0, x1, y1 = box
    outer = (round(x0 - width, 6), round(y0 - width, 6), round(x1 + width, 6), round(y1 + width, 6))
    sides = [
        (outer[0], outer[1], outer[2], y0),  # bottom, corners included
        (outer[0], y1, outer[2], outer[3]),  # top, corners included
        (outer[0], y0, x0, y1),  # left
        (x1, y0, outer[2], y1),  # right
    ]
    for side in sides:
        canvas.rect("tap", *side)
        canvas.rect("li", *side)
        canvas.rect("met1", *side)

    # Contacts along the centre line of each side
    inset = (width - rule("licon.size")) / 2
    for index, (a, b, c, d) in enumerate(sides):
        if index < 2:
            canvas.cuts("licon", a + inset, b + inset, c - inset, d - inset, rule("licon.size"), rule("licon.space"))
            canvas.cuts("mcon", a + inset, b + inset, c - inset, d - inset, rule("mcon.size"), rule("mcon.space"))
        else:
            canvas.cuts("licon", a + inset, b + 0.2, c - inset, d - 0.2, rule("licon.size"), rule("licon.space"))
            canvas.cuts("mcon", a + inset, b + 0.2, c - inset, d - 0.2, rule("mcon.size"), rule("mcon.space"))

    # Implant ring
    enclose = rule("implant.enclose_diff")
    implant = canvas.kit.IMPLANT[kind]
    grown = (outer[0] - enclose, outer[1] - enclose, outer[2] + enclose, outer[3] + enclose)
    inner = (x0 + enclose, y0 + enclose, x1 - enclose, y1 - enclose)
    canvas.rect(implant, grown[0], grown[1], grown[2], inner[1])
    canvas.rect(implant, grown[0], inner[3], grown[2], grown[3])
    canvas.rect(implant, grown[0], inner[1], inner[0], inner[3])
    canvas.rect(implant, inner[2], inner[1], grown[2], inner[3])
    return outer


def ring_tie(canvas, ring_outer, y, side):
    """Extend a met2 track at y over the left or right side of a ring and drop a via1 onto its met1."""
    x0, _, x1, _ = ring_outer
    centre = x0 + RING_WIDTH / 2 if side == "left" else x1 - RING_WIDTH / 2
    via(canvas, "via1", round(centre, 6), y)
    return x0 if side == "left" else x1


def mim_array(canvas, capacitor, x0, y0, space=1.0, tab=1.5):
    """Unit MIM capacitors in a grid on one met3 bottom plate, top plates strapped in one met4 sheet.

    (x0, y0) is the lower-left corner of the bottom plate. The plate reaches tab
    um left of the first unit column, where its ties land. Return the boxes of the
    bottom plate and of the top plate.
    """
    rule = canvas.rule
    unit = capacitor.unit_um
    margin = 0.5
    left, bottom = round(x0 + tab, 6), round(y0 + margin, 6)
    for column in range(capacitor.columns):
        for row in range(capacitor.rows):
            ux, uy = round(left + column * (unit + space), 6), round(bottom + row * (unit + space), 6)
            canvas.rect("capm", ux, uy, ux + unit, uy + unit)
            inset = rule("capm.enclose_via3")
            canvas.cuts("via3", ux + inset, uy + inset, ux + unit - inset, uy + unit - inset, rule("via3.size"), 0.6)
    right = round(left + capacitor.columns * (unit + space) - space, 6)
    top = round(bottom + capacitor.rows * (unit + space) - space, 6)
    plate = canvas.rect("met3", x0, y0, right + margin, top + margin)
    sheet = canvas.rect("met4", left, bottom, right, top)
    return plate, sheet


def stack(canvas, x, y, low="met2", high="met4", pad=0.5):
    """A via stack from met2 up to met4 at (x, y), with square pads on each metal."""
    metals = ["met2", "met3", "met4"]
    for metal in metals[metals.index(low):metals.index(high) + 1]:
        size = 0.4 if metal == "met2" else pad
        canvas.rect(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for layer in ("via2", "via3")[metals.index(low):metals.index(high)]:
        via(canvas, layer, x, y)
