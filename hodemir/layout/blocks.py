# Transistor blocks of the top cell

from hodemir import design as designs
from hodemir.layout import cells
from hodemir.layout import primitives as prim


def pmos_mirror(canvas, design):
    """MPB, MPT, MPC and MP7 on gate ibias in one n-well on vdd, inside an n-tap ring on vdd and a p-tap ring on vss."""
    mpt, mpc, mpb, mp7 = designs.require(design, ["MPT", "MPC", "MPB", "MP7"])
    width = mpb.finger_width_um
    parts = [(mpt, "vdd", "tail", "ibias"), (mpc, "vdd", "casc", "ibias"), (mpb, "vdd", "ibias", "ibias"),
             (mp7, "vdd", "out", "ibias")]
    segments = chain(parts, mp7, "vdd", design.dummy_fingers)

    # Tracks over the diffusion and above the gate heads
    strip_tracks = cells._tracks(["tail", "casc", "vdd", "ibias", "out"], width / 2)
    gate_tracks = cells._tracks(["ibias", "vdd"], width + 1.1, centred=False)
    row = prim.device_row(canvas, segments, 0.0, 0.0, width, strip_tracks, gate_tracks)
    ends = cells._extents(row)

    # Riser joining the diode's drains to the gate track
    riser_x = round(row.box[2] + cells.CLEARANCE, 6)
    prim.riser(canvas, riser_x, strip_tracks["ibias"], gate_tracks["ibias"])
    for kind in ("strip", "gate"):
        ends[(kind, "ibias")] = (ends[(kind, "ibias")][0], round(riser_x + cells.END, 6))

    # Well ring on vdd, the well as small as its rules allow, and the substrate ring outside it
    content = (row.box[0], row.box[1], round(riser_x + prim.STRAP / 2, 6), row.box[3])
    ntap = prim.guard_ring(canvas, "ntap", cells._grow(content, cells.CLEARANCE))
    well = cells._grow(ntap, canvas.rule("nwell.enclose_ntap"))
    canvas.rect("nwell", *well)
    ptap = prim.guard_ring(canvas, "ptap", cells._grow(well, cells.WELL_TO_RING))

    # Port tracks out to the left edge, both vdd tracks tied to the well ring on each side
    exits = {}
    for net in ("tail", "casc", "out", "ibias"):
        kind, tracks = ("gate", gate_tracks) if net == "ibias" else ("strip", strip_tracks)
        prim.track(canvas, "met2", tracks[net], ptap[0], ends[(kind, net)][1])
        exits[net] = [tracks[net]]
    prim.track(canvas, "met2", strip_tracks["ibias"], *ends[("strip", "ibias")])
    prim.track(canvas, "met2", strip_tracks["vdd"], ptap[0], ntap[2])
    prim.track(canvas, "met2", gate_tracks["vdd"], ntap[0], ntap[2])
    for y in (strip_tracks["vdd"], gate_tracks["vdd"]):
        prim.ring_tie(canvas, ntap, y, "left")
        prim.ring_tie(canvas, ntap, y, "right")
    exits["vdd"] = [strip_tracks["vdd"]]
    exits["vss"] = [prim.ring_exit(canvas, ptap)]

    # Port labels
    for net in ("tail", "casc", "out", "vdd"):
        canvas.label("met2", net, ends[("strip", net)][0] + 0.2, strip_tracks[net])
    canvas.label("met2", "ibias", ends[("gate", "ibias")][0] + 0.2, gate_tracks["ibias"])
    canvas.label("met1", "vss", ptap[0] + prim.RING_WIDTH / 2, (ptap[1] + ptap[3]) / 2)
    return prim.Block(ptap, exits)


def second_stage(canvas, design):
    """MN6 under its cascode MN6C, and the cascode bias MNC over MND, in one NMOS row inside a p-tap ring on vss."""
    mn6, mn6c, mnc, mnd = designs.require(design, ["MN6", "MN6C", "MNC", "MND"])
    width = mn6.finger_width_um
    parts = [(mn6, "vss", "x", "c"), (mn6c, "x", "out", "casc"), (mnc, "nd", "casc", "casc"), (mnd, "vss", "nd", "casc")]
    segments = chain(parts, mn6, "vss", design.dummy_fingers)

    # Tracks over the diffusion and above the gate heads
    strip_tracks = cells._tracks(["x", "vss", "out", "nd", "casc"], width / 2)
    gate_tracks = cells._tracks(["c", "casc", "vss"], width + 1.1, centred=False)
    row = prim.device_row(canvas, segments, 0.0, 0.0, width, strip_tracks, gate_tracks)
    ends = cells._extents(row)

    # Riser joining the diode's drains to the gate track
    riser_x = round(row.box[2] + cells.CLEARANCE, 6)
    prim.riser(canvas, riser_x, strip_tracks["casc"], gate_tracks["casc"])
    for kind in ("strip", "gate"):
        ends[(kind, "casc")] = (ends[(kind, "casc")][0], round(riser_x + cells.END, 6))

    # Substrate ring around the row and the riser
    content = (row.box[0], row.box[1], round(riser_x + prim.STRAP / 2, 6), row.box[3])
    ring = prim.guard_ring(canvas, "ptap", cells._grow(content, cells.CLEARANCE))

    # Port tracks out to the left edge, vss tied to the ring there
    exits = {}
    for kind, net in (("gate", "c"), ("gate", "casc"), ("strip", "out"), ("strip", "vss"), ("gate", "vss")):
        tracks = gate_tracks if kind == "gate" else strip_tracks
        prim.track(canvas, "met2", tracks[net], ring[0], ends[(kind, net)][1])
        exits.setdefault(net, []).append(tracks[net])
    for y in exits["vss"]:
        prim.ring_tie(canvas, ring, y, "left")
    for net in ("x", "nd", "casc"):
        prim.track(canvas, "met2", strip_tracks[net], *ends[("strip", net)])

    # Port labels, x and nd to name the inner nodes in extracted netlists
    for net in ("out", "x", "nd"):
        canvas.label("met2", net, ends[("strip", net)][0] + 0.2, strip_tracks[net])
    for net in ("c", "casc"):
        canvas.label("met2", net, ends[("gate", net)][0] + 0.2, gate_tracks[net])
    canvas.label("met1", "vss", ring[0] + prim.RING_WIDTH / 2, (ring[1] + ring[3]) / 2)
    return prim.Block(ring, exits)


def chain(parts, like, dummy_net, dummies):
    """Segments of devices in one row, left to right, between dummies of the size of like. Return the segments.

    parts holds (device, source, drain, gate). A device joins the diffusion on
    its left where the lengths match and the facing strips are on one net.
    Otherwise it starts its own, turned so that its right end can take the next
    device or the dummies.
    """
    end = [dummy_net] * (dummies + 1)
    segments = [prim.Segment(like.type, like.length_um, list(end), [dummy_net] * dummies)]

    # Ways to lay out each device, and the dummies on the right
    items = []
    for device, source, drain, gate in parts:
        strips = prim.mosfet(device, source, drain, gate).strips
        ways = [strips, strips[::-1]]
        if device.fingers % 2 == 0:
            ways.append(prim.mosfet(device, drain, source, gate).strips)
        items.append((device, source, ways, [gate] * device.fingers))
    items.append((like, dummy_net, [end], [dummy_net] * dummies))

    # Join the segment on the left where a way fits, else open a new one
    for index, (device, source, ways, gates) in enumerate(items):
        following = {way[0] for way in items[index + 1][2]} if index + 1 < len(items) else set()
        last = segments[-1]
        joining = [way for way in ways if way[0] == last.strips[-1]]
        if device.length_um != last.length or device.type != last.type:
            joining = []
        best = max(joining or ways, key=lambda way: (way[-1] in following, way[-1] == source))
        if joining:
            last.strips += best[1:]
            last.gates += gates
        else:
            segments.append(prim.Segment(device.type, device.length_um, list(best), list(gates)))
    return segments
