# Guard-ring check

import pathlib

import klayout.db as db

from hodemir.layout.cells import RINGS

# Top cells, whose rings are those of their blocks
TOP_CELLS = ("emi_opamp",)

# Conductors from tap up to met2, each joined to the next by its cut
STACK = [("li", "licon"), ("met1", "mcon"), ("met2", "via1")]
LABELS = ("li", "met1", "met2")


def check(kit, gds, cell, rings=None, inside=None):
    """Return one line for each fault of the cell's rings. An empty list is a pass.

    Each ring must be a closed loop of tap of its kind, covered by met1 and
    contacted, on the named net, and with every gate of its device type (nmos,
    pmos) or every resistor body (poly under poly_rs) inside it.
    """
    # A top cell is checked block by block, each against the rings of the cell it was drawn as
    if rings is None and cell in TOP_CELLS:
        failures = []
        for block, kind in _blocks(cell).items():
            failures += [f"{cell}/{block}: {line}" for line in check(kit, gds, block, RINGS[kind], inside=cell)]
        return failures

    rings = RINGS.get(cell) if rings is None else rings
    if not rings:
        return [f"{cell}: no guard ring is listed for this cell"]
    layout, failures = _read(gds)
    if failures:
        return failures
    if inside is None:
        top = next((c for c in layout.top_cells() if c.name == cell), None)
        if top is None:
            return [f"{gds}: no top cell named {cell}"]
    else:
        parent = next((c for c in layout.top_cells() if c.name == inside), None)
        if parent is None:
            return [f"{gds}: no top cell named {inside}"]
        top = layout.cell(cell)
        if top is None or top.cell_index() not in set(parent.each_child_cell()):
            return [f"{gds}: {inside} holds no block {cell}"]

    # Layers
    def region(name):
        layer, datatype = kit.LAYERS[name]
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    nwell, tap, diff, poly, met1, licon = (region(name) for name in ("nwell", "tap", "diff", "poly", "met1", "licon"))
    implants = {kind: region(kit.IMPLANT[kind]) for kind in ("ptap", "ntap", "nmos", "pmos")}
    taps = {"ptap": (tap & implants["ptap"]) - nwell, "ntap": tap & implants["ntap"] & nwell}
    gates = {"nmos": (poly & diff & implants["nmos"]) - nwell, "pmos": poly & diff & implants["pmos"] & nwell}
    if "poly_rs" in kit.LAYERS:
        gates["resistor"] = poly & region("poly_rs")
    nets = _connectivity(kit, layout, top)

    for name, kind, net, devices in rings:
        if devices not in gates:
            failures.append(f"ring {name}: the kit {kit.NAME} has no device '{devices}' for a ring to enclose")
            continue
        found = taps[kind].merged()
        enclosed = gates[devices]
        if enclosed.is_empty():
            what = "resistor body" if devices == "resistor" else f"{devices} gate"
            failures.append(f"ring {name}: the cell has no {what} for it to enclose")
            continue

        # Closed loops of this tap kind around every gate of the device type
        loops = [polygon for polygon in found.each() if polygon.holes() > 0 and (enclosed - _holes(polygon)).is_empty()]
        if not loops:
            if any(enclosed.bbox().inside(polygon.bbox()) for polygon in found.each()):
                failures.append(f"ring {name} ({kind} on {net}) is open: its tap has a gap, so it encloses nothing")
            else:
                failures.append(f"ring {name} ({kind} on {net}) is missing")
            continue
        loop = db.Region(min(loops, key=lambda polygon: polygon.area()))

        # Metal and contacts over the whole ring
        if not (loop - met1).is_empty():
            failures.append(f"ring {name} ({kind} on {net}) is not covered by met1 over all of its tap")
        if (licon & loop).is_empty():
            failures.append(f"ring {name} ({kind} on {net}) has no contact")

        # Net of the ring
        found_net = nets(kind, loop)
        if found_net is None:
            failures.append(f"ring {name} ({kind} on {net}) is on no labelled net")
        elif found_net.lower() != net.lower():
            failures.append(f"ring {name} ({kind} on {net}) is on net {found_net}")
    return failures


def _blocks(cell):
    """{block cell: the cell whose rings it holds} of a top cell."""
    from hodemir.layout import top

    return top.BLOCK_RINGS


def _read(gds):
    path = pathlib.Path(gds)
    if not path.is_file():
        return None, [f"{gds}: no such layout"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, [f"{gds}: not a readable layout ({str(error).splitlines()[0]})"]
    if layout.cells() == 0:
        return None, [f"{gds}: the layout holds no cell"]
    return layout, []


def _holes(polygon):
    """The area that a polygon's holes enclose."""
    filled = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return filled - db.Region(polygon)


def _connectivity(kit, layout, top):
    """Return a lookup from a tap region to the name of its net, through licon, li, mcon, met1, via1 and met2."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        number, datatype = kit.LAYERS[name]
        return l2n.make_layer(layout.layer(number, datatype), name)

    tap, nwell = layer("tap"), layer("nwell")
    implants = {kind: layer(kit.IMPLANT[kind]) for kind in ("ptap", "ntap")}
    taps = {"ptap": (tap & implants["ptap"]) - nwell, "ntap": tap & implants["ntap"] & nwell}
    for kind, region in taps.items():
        l2n.register(region, kind)
        l2n.connect(region)
    conductors = {name: layer(name) for name, _ in STACK}
    cuts = {cut: layer(cut) for _, cut in STACK}
    below = list(taps.values())
    for metal, cut in STACK:
        l2n.connect(conductors[metal])
        l2n.connect(cuts[cut])
        for lower in below:
            l2n.connect(lower, cuts[cut])
        l2n.connect(cuts[cut], conductors[metal])
        below = [conductors[metal]]
    for metal in LABELS:
        number, datatype = kit.LAYERS[f"{metal}_label"]
        text = l2n.make_text_layer(layout.layer(number, datatype), f"{metal}_label")
        l2n.connect(conductors[metal], text)
    l2n.extract_netlist()

    def lookup(kind, loop):
        names = set()
        for polygon in loop.each():
            point = _inside(polygon)
            net = l2n.probe_net(taps[kind], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
            if net is not None and net.name:
                names.add(net.name)
        return ",".join(sorted(names)) or None

    return lookup


def _inside(polygon):
    """A point inside the polygon, near the middle of its widest edge."""
    region = db.Region(polygon)
    for edge in sorted(polygon.each_edge(), key=lambda e: -e.length()):
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            probe = db.Point(middle.x + dx * 20, middle.y + dy * 20)
            if region.interacting(db.Region(db.Box(probe, probe).enlarged(1))).count() and polygon.inside(probe):
                return probe
    return polygon.bbox().center()
