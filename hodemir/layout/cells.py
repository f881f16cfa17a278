# Cells of the amplifier

import pathlib

import klayout.db as db

from hodemir import design as designs
from hodemir.layout import primitives as prim
from hodemir.layout import resistor
from hodemir.layout.canvas import Canvas, new_layout

CLEARANCE = 0.3  # content, implants included, to the inner edge of a guard ring
WELL_TO_RING = 0.4  # n-well edge to the inner edge of the substrate ring
END = 0.16  # track end past the centre of its last via, for 0.085 of met2 along the track

# Rings that each cell must hold, for the guard-ring check: (name, tap, net, devices enclosed)
RINGS = {
    "input_pair": [("pair_ntap", "ntap", "tail", "pmos"), ("pair_ptap", "ptap", "vss", "pmos")],
    "load_mirror": [("load_ptap", "ptap", "vss", "nmos")],
    "filter_resistor": [("filter_ptap", "ptap", "vss", "resistor")],
    "nulling_resistor": [("nulling_ptap", "ptap", "vss", "resistor")],
    "pmos_mirror": [("mirror_ntap", "ntap", "vdd", "pmos"), ("mirror_ptap", "ptap", "vss", "pmos")],
    "second_stage": [("stage_ptap", "ptap", "vss", "nmos")],
}

PORTS = {
    "input_pair": ["inp", "inn", "tail", "da", "db", "vss"],
    "load_mirror": ["a", "c", "casc", "vdd", "vss"],
    "filter_resistor": ["inp", "inp_f", "vss"],
    "nulling_resistor": ["c", "cz", "vss"],
    "pmos_mirror": ["ibias", "tail", "casc", "out", "vdd", "vss"],
    "second_stage": ["c", "casc", "out", "vss"],
}


def build(design, cell):
    """Return a klayout.db layout holding the named cell."""
    from hodemir.layout import blocks, top

    builders = {"input_pair": input_pair, "load_mirror": load_mirror,
                "filter_resistor": resistor.filter_resistor, "nulling_resistor": resistor.nulling_resistor,
                "pmos_mirror": blocks.pmos_mirror, "second_stage": blocks.second_stage, "emi_opamp": top.emi_opamp}
    if cell not in builders:
        raise designs.DesignError(f"no cell '{cell}'; cells are {', '.join(builders)}")
    layout = new_layout(design.kit)
    builders[cell](Canvas(design.kit, layout, cell), design)
    return layout


def write(design, cell, folder):
    path = pathlib.Path(folder) / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    # Leave out the time stamps, so that a rebuild gives the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    build(design, cell).write(str(path), options)
    return path


def input_pair(canvas, design):
    """MP1 (gate inn) and MP2 (gate inp) interdigitated in their own n-well on tail, inside an n-tap and a p-tap ring."""
    first, second = designs.require(design, ["MP1", "MP2"])
    width = first.finger_width_um
    segments = prim.interdigitated_pair(first, second, "tail", "da", "db", "inn", "inp", "tail", design.dummy_fingers)

    # Tracks over the diffusion and above the gate heads
    strip_tracks = _tracks(["da", "tail", "db"], width / 2)
    gate_tracks = _tracks(["inp", "inn", "tail"], width + 1.1, centred=False)
    row = prim.device_row(canvas, segments, 0.0, 0.0, width, strip_tracks, gate_tracks)

    # Well-tap ring on tail and the well as small as its rules allow
    inner = _grow(row.box, CLEARANCE)
    ntap = prim.guard_ring(canvas, "ntap", inner)
    well = _grow(ntap, canvas.rule("nwell.enclose_ntap"))
    canvas.rect("nwell", *well)

    # Substrate ring on vss outside the well
    ptap = prim.guard_ring(canvas, "ptap", _grow(well, WELL_TO_RING))

    # Tracks, each tail track tied to both sides of the well ring, and the strip and gate tracks carried out
    # over the rings to the left edge
    ends = _extents(row)
    for net, y in strip_tracks.items():
        prim.track(canvas, "met2", y, ptap[0], ntap[2] if net == "tail" else ends[("strip", net)][1])
    for net, y in gate_tracks.items():
        x0, x1 = (ntap[0], ntap[2]) if net == "tail" else (ptap[0], ends[("gate", net)][1])
        prim.track(canvas, "met2", y, x0, x1)
    for y in (strip_tracks["tail"], gate_tracks["tail"]):
        prim.ring_tie(canvas, ntap, y, "left")
        prim.ring_tie(canvas, ntap, y, "right")
    vss = prim.ring_exit(canvas, ptap)

    # Port labels
    for net in ("da", "db", "tail"):
        canvas.label("met2", net, ends[("strip", net)][0] + 0.2, strip_tracks[net])
    for net in ("inp", "inn"):
        canvas.label("met2", net, ends[("gate", net)][0] + 0.2, gate_tracks[net])
    canvas.label("met1", "vss", ptap[0] + prim.RING_WIDTH / 2, (ptap[1] + ptap[3]) / 2)
    exits = {net: [strip_tracks[net]] for net in ("da", "db", "tail")}
    exits.update({net: [gate_tracks[net]] for net in ("inp", "inn")})
    exits["vss"] = [vss]
    return prim.Block(ptap, exits)


def load_mirror(canvas, design):
    """The cascoded load MN1 to MN4 with MN1C and MN4C, C1 (node A) and C2 (node B), inside a p-tap ring."""
    mn1, mn2, mn3, mn4, mn1c, mn4c = designs.require(design, ["MN1", "MN2", "MN3", "MN4", "MN1C", "MN4C"])
    c1, c2 = designs.require(design, ["C1", "C2"], "capacitor")
    width = mn1.finger_width_um

    # MN4C ahead of MN1C, so that the tracks of a and c share no stretch of the row
    segments = [
        *prim.interdigitated_pair(mn1, mn4, "vss", "na", "nc", "b", "b", "vss", design.dummy_fingers),
        *prim.matched_pair(mn4c, mn1c, "nc", "na", "c", "a", "casc"),
        prim.mosfet(mn3, "vss", "b", "b"),
        prim.mosfet(mn2, "b", "vdd", "a"),
    ]

    # Tracks over the diffusion and above the gate heads
    strip_tracks = _tracks(["vdd", "c", "nc", "vss", "na", "a", "b"], width / 2)
    gate_tracks = _tracks(["casc", "vss", "b", "a"], width + 1.1, centred=False)
    row = prim.device_row(canvas, segments, 0.0, 0.0, width, strip_tracks, gate_tracks)
    ends = _extents(row)

    # Risers from the gate tracks of a and b down to their strap tracks
    x = round(row.box[2] + CLEARANCE, 6)
    for net in ("a", "b"):
        prim.riser(canvas, x, strip_tracks[net], gate_tracks[net])
        ends[("strip", net)] = (ends[("strip", net)][0], round(x + END, 6))
        ends[("gate", net)] = (ends[("gate", net)][0], round(x + END, 6))
        x = round(x + 0.6, 6)

    # Filter capacitors, each top plate reached by a via stack on its node's track
    plates = []
    for capacitor, net in ((c1, "a"), (c2, "b")):
        stack_x = round(x + 0.4, 6)
        prim.stack(canvas, stack_x, strip_tracks[net])
        ends[("strip", net)] = (ends[("strip", net)][0], stack_x + 0.25)
        plate_x = round(stack_x + 0.25 + canvas.rule("mim.bottom_space_met3") + 0.1, 6)
        height = capacitor.rows * (capacitor.unit_um + 1.0) - 1.0 + 1.0
        plate, sheet = prim.mim_array(canvas, capacitor, plate_x, canvas.snap(width / 2 - height / 2))
        canvas.rect("met4", stack_x - 0.25, strip_tracks[net] - 0.25, sheet[0] + 0.1, strip_tracks[net] + 0.25)
        tie = round(plate_x + 0.5, 6)
        canvas.rect("met2", tie - 0.2, strip_tracks["vss"] - 0.2, tie + 0.2, strip_tracks["vss"] + 0.2)
        prim.via(canvas, "via2", tie, strip_tracks["vss"])
        ends[("strip", "vss")] = (ends[("strip", "vss")][0], tie + 0.2)
        plates.append(plate)
        x = round(plate[2] + 1.3, 6)

    # Substrate ring around devices and capacitors
    content = (row.box[0], min(row.box[1], *(p[1] for p in plates)), max(p[2] for p in plates), max(row.box[3], *(p[3] for p in plates)))
    ring = prim.guard_ring(canvas, "ptap", _grow(content, CLEARANCE))

    # Tracks, vss tied to the left side of the ring, and the ports' tracks carried out over the ring to the left edge
    outward = {("strip", "a"), ("strip", "c"), ("strip", "vdd"), ("gate", "casc")}
    for (kind, net), (x0, x1) in sorted(ends.items()):
        tracks = strip_tracks if kind == "strip" else gate_tracks
        if net == "vss":
            prim.ring_tie(canvas, ring, tracks[net], "left")
        if net == "vss" or (kind, net) in outward:
            x0 = ring[0]
        prim.track(canvas, "met2", tracks[net], x0, x1)

    # Port labels, node b for the benches, na and nc to name the cascode sources in extracted netlists
    for net in ("a", "c", "vdd", "b", "na", "nc"):
        canvas.label("met2", net, ends[("strip", net)][0] + 0.2, strip_tracks[net])
    canvas.label("met2", "casc", ends[("gate", "casc")][0] + 0.2, gate_tracks["casc"])
    canvas.label("met1", "vss", ring[0] + prim.RING_WIDTH / 2, (ring[1] + ring[3]) / 2)
    exits = {net: [strip_tracks[net]] for net in ("a", "c", "vdd", "vss")}
    exits["casc"] = [gate_tracks["casc"]]
    return prim.Block(ring, exits)


def _tracks(nets, start, centred=True):
    """Track centres at the standard pitch, centred on start or rising from it."""
    offset = (len(nets) - 1) * prim.TRACK_PITCH / 2 if centred else 0.0
    return {net: round(start - offset + index * prim.TRACK_PITCH, 6) for index, net in enumerate(nets)}


def _extents(row):
    """The x-range of the terminals of each net, with room for the via enclosure."""
    ends = {}
    for kind, terminals in (("strip", row.strips), ("gate", row.gates)):
        for x, net in terminals:
            low, high = ends.get((kind, net), (x, x))
            ends[(kind, net)] = (min(low, x), max(high, x))
    return {key: (round(low - END, 6), round(high + END, 6)) for key, (low, high) in ends.items()}


def _grow(box, by):
    return (round(box[0] - by, 6), round(box[1] - by, 6), round(box[2] + by, 6), round(box[3] + by, 6))
