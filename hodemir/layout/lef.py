# LEF abstracts

import pathlib

import klayout.db as db

from hodemir import design as designs


class LefError(designs.DesignError):
    pass


DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
USES = {"vdd": "POWER", "vss": "GROUND"}


def write(kit, gds, cell, ports, out, command=None):
    """Write the LEF abstract of a drawn cell into out/CELL.lef; return its path."""
    body = text(kit, gds, cell, ports, command)
    path = pathlib.Path(out) / f"{cell}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path


def text(kit, gds, cell, ports, command=None):
    """The LEF abstract of a drawn cell, with its ports given as (name, direction) pairs in pin order."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: cannot read the GDS ({error})") from None
    top = next((c for c in layout.top_cells() if c.name == cell), None)
    if top is None:
        raise LefError(f"{gds}: no top cell {cell}")
    if abs(layout.dbu - kit.DBU_UM) > 1e-9:
        raise LefError(f"{gds}: database unit {layout.dbu} um, the kit's is {kit.DBU_UM} um")

    # Merged metal of each layer and the labels on it
    metals = {}
    labels = {}
    for name in kit.LEF_LAYERS:
        region = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))
        metals[name] = list(region.merged().each())
        for text_layer in (name, f"{name}_label"):
            if text_layer not in kit.LAYERS:
                continue
            # Read the cell's own labels only, because a block's labels inside a top cell name its local nets
            for shape in top.shapes(layout.layer(*kit.LAYERS[text_layer])).each():
                if shape.is_text():
                    labels.setdefault(shape.text.string, []).append((name, shape.text.trans.disp))

    # Pin shapes, the merged polygon under each label of the port
    pins = {}
    taken = {}
    for port, direction in ports:
        if direction not in DIRECTIONS:
            raise LefError(f"{cell}: port {port} has direction '{direction}'; directions are {', '.join(DIRECTIONS)}")
        if port not in labels:
            raise LefError(f"{gds}: port {port} of {cell} has no label on {', '.join(kit.LEF_LAYERS)}")
        shapes = []
        for name, point in labels[port]:
            index = next((i for i, polygon in enumerate(metals[name]) if polygon.inside(point)), None)
            if index is None:
                raise LefError(f"{gds}: the label of port {port} of {cell} at ({point.x * layout.dbu:.3f}, "
                               f"{point.y * layout.dbu:.3f}) sits on no {name}")
            owner = taken.setdefault((name, index), port)
            if owner != port:
                raise LefError(f"{gds}: port {port} of {cell} shares its {name} with port {owner}")
            if (name, index) not in shapes:
                shapes.append((name, index))
        pins[port] = shapes

    # Header and macro
    box = top.bbox()
    if box.empty():
        raise LefError(f"{gds}: cell {cell} is empty")
    units = layout.dbu
    command = command or f"hodemir layout --kit {kit.NAME}"
    lines = [
        f"# {cell}, written by '{command}' from {gds}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} ;",
        f"  ORIGIN {_um(-box.left, units)} {_um(-box.bottom, units)} ;",
        f"  SIZE {_um(box.width(), units)} BY {_um(box.height(), units)} ;",
        "  SYMMETRY X Y ;",
    ]

    # Pins
    for port, direction in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[direction]} ;", f"    USE {USES.get(port, 'SIGNAL')} ;",
                  "    PORT"]
        for name in kit.LEF_LAYERS:
            polygons = [metals[name][index] for layer, index in pins[port] if layer == name]
            lines += _geometry(kit.LEF_LAYERS[name], polygons, units, "      ")
        lines += ["    END", f"  END {port}"]

    # Obstructions, every metal outside the pins
    lines.append("  OBS")
    for name in kit.LEF_LAYERS:
        polygons = [polygon for index, polygon in enumerate(metals[name]) if (name, index) not in taken]
        lines += _geometry(kit.LEF_LAYERS[name], polygons, units, "    ")
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _geometry(layer, polygons, units, indent):
    """LAYER statement and shapes: a box as RECT, a polygon as POLYGON, a polygon with holes as its rectangles."""
    if not polygons:
        return []
    shapes = []
    for polygon in polygons:
        if polygon.holes():
            shapes += list(db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_simple).each())
        else:
            shapes.append(polygon)
    lines = [f"{indent}LAYER {layer} ;"]
    for polygon in sorted(shapes, key=_order):
        if polygon.is_box():
            box = polygon.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}  RECT {' '.join(_um(value, units) for value in corners)} ;")
        elif polygon.holes():
            raise LefError(f"a {layer} polygon at {polygon.bbox()} keeps a hole after decomposition")
        else:
            points = " ".join(f"{_um(point.x, units)} {_um(point.y, units)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def _order(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, str(polygon))


def _um(value, units):
    text = f"{value * units:.3f}"
    return "0.000" if text == "-0.000" else text
