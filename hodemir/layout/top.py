# Top cell of the amplifier

import klayout.db as db

from hodemir import design as designs
from hodemir.layout import blocks, cells, resistor
from hodemir.layout import primitives as prim
from hodemir.layout.canvas import Canvas

BLOCK_GAP = 1.5  # between the outer edges of two blocks, above the MIM plates' 1.2 um space
CHANNEL_GAP = 1.0  # the channel's nearest line to the blocks' left edges
LINE_SPACE = 0.6  # between channel lines, so that a via stack's 0.5 um met3 pad keeps met3's space to the next line
LINE_UM = {"vdd": 0.8, "vss": 0.8}  # met3 width of a channel line, 0.4 um unless given
PORTS = ("inp", "inn", "out", "ibias", "vdd", "vss")

# Channel lines from the blocks outwards
NETS = ("inp_f", "inn_f", "tail", "a", "c", "cz", "out", "casc", "ibias", "inp", "inn", "vdd", "vss")


# Blocks that hold guard rings, with the cell whose rings each must have
BLOCK_RINGS = {"filter_rf1": "filter_resistor", "filter_rf2": "filter_resistor", "input_pair": "input_pair",
               "pmos_mirror": "pmos_mirror", "load_mirror": "load_mirror", "second_stage": "second_stage",
               "nulling_resistor": "nulling_resistor"}


def parts(design):
    """The blocks of the column from the bottom up: (cell name, builder, nets of its exits renamed to the top's)."""
    return [
        ("filter_rf1", lambda canvas: resistor.filter_resistor(canvas, design, "RF1", "inp", "inp_f"), {}),
        ("filter_rf2", lambda canvas: resistor.filter_resistor(canvas, design, "RF2", "inn", "inn_f"), {}),
        ("mim_cf1", lambda canvas: mim_block(canvas, design, "CF1", "inp_f", "vss"), {}),
        ("mim_cf2", lambda canvas: mim_block(canvas, design, "CF2", "inn_f", "vss"), {}),
        ("mim_ct1", lambda canvas: mim_block(canvas, design, "CT1", "tail", "inp_f"), {}),
        ("mim_ct2", lambda canvas: mim_block(canvas, design, "CT2", "tail", "inn_f"), {}),
        ("input_pair", lambda canvas: cells.input_pair(canvas, design),
         {"inp": "inp_f", "inn": "inn_f", "da": "a", "db": "c"}),
        ("pmos_mirror", lambda canvas: blocks.pmos_mirror(canvas, design), {}),
        ("load_mirror", lambda canvas: cells.load_mirror(canvas, design), {}),
        ("second_stage", lambda canvas: blocks.second_stage(canvas, design), {}),
        ("nulling_resistor", lambda canvas: resistor.nulling_resistor(canvas, design), {}),
        ("mim_cc", lambda canvas: mim_block(canvas, design, "CC", "cz", "out"), {}),
    ]


def emi_opamp(canvas, design):
    """The blocks in one column, each net carried from their left edges to its line in a met3 channel beside them."""
    layout = canvas.layout
    exits, y = [], 0.0
    for name, builder, rename in parts(design):
        sub = Canvas(canvas.kit, layout, name)
        block = builder(sub)

        # Place the block with its left edge on x = 0, above the last one
        dx, dy = -block.box[0], round(y - block.box[1], 6)
        shift = db.Vector(canvas.units(round(dx, 6)), canvas.units(dy))
        canvas.cell.insert(db.CellInstArray(sub.cell.cell_index(), db.Trans(shift)))
        for net, heights in block.exits.items():
            net = rename.get(net, net)
            if net not in NETS:
                raise designs.DesignError(f"block {name} has an exit on {net}, which the channel does not carry")
            exits += [(net, round(height + dy, 6)) for height in heights]
        y = round(y + block.box[3] - block.box[1] + BLOCK_GAP, 6)

    # Channel lines, each from its lowest exit to its highest
    lines, edge = {}, -CHANNEL_GAP
    for net in NETS:
        heights = [height for name, height in exits if name == net]
        if not heights:
            raise designs.DesignError(f"no block has an exit on {net}")
        width = LINE_UM.get(net, 0.4)
        x = round(edge - width / 2, 6)
        canvas.rect("met3", x - width / 2, min(heights) - 0.25, x + width / 2, max(heights) + 0.25)
        lines[net] = (x, min(heights), max(heights))
        edge = round(x - width / 2 - LINE_SPACE, 6)

    # Exits carried on met2 to their line, with a via stack up to met3
    for net, height in exits:
        x = lines[net][0]
        prim.track(canvas, "met2", height, x - 0.2, 0.0)
        prim.stack(canvas, x, height, "met2", "met3")

    # Port labels on the channel lines
    for net in PORTS:
        x, low, high = lines[net]
        canvas.label("met3", net, x, canvas.snap((low + high) / 2))


def mim_block(canvas, design, name, top_net, bottom_net):
    """One MIM array with its top plate brought down a via stack to a met2 exit, and its bottom plate's exit below it."""
    capacitor, = designs.require(design, [name], "capacitor")
    rule = canvas.rule
    stack_x = 0.25
    plate_x = round(stack_x + 0.25 + rule("mim.bottom_space_met3") + 0.1, 6)
    plate, sheet = prim.mim_array(canvas, capacitor, plate_x, 0.0)
    centre = canvas.snap((plate[1] + plate[3]) / 2)
    top_y, bottom_y = round(centre + 0.75, 6), round(centre - 0.75, 6)

    # Top plate: met4 from the sheet to the stack, down to met2
    prim.stack(canvas, stack_x, top_y, "met2", "met4")
    canvas.rect("met4", stack_x - 0.25, top_y - 0.25, sheet[0] + 0.1, top_y + 0.25)
    prim.track(canvas, "met2", top_y, 0.0, stack_x)

    # Bottom plate: a via2 on the plate's tab
    tie = round(plate_x + 0.5, 6)
    canvas.rect("met2", tie - 0.2, bottom_y - 0.2, tie + 0.2, bottom_y + 0.2)
    prim.via(canvas, "via2", tie, bottom_y)
    prim.track(canvas, "met2", bottom_y, 0.0, tie)
    return prim.Block((0.0, plate[1], plate[2], plate[3]), {top_net: [top_y], bottom_net: [bottom_y]})
