# Transistor blocks: devices, ports, exits and rings

import dataclasses

import klayout.db as db
import pytest

from hodemir import design
from hodemir.checks import guard_ring
from hodemir.layout import blocks, cells
from hodemir.layout import primitives as prim
from hodemir.layout.canvas import Canvas, new_layout
from tests.test_cells import BUILT_SIZING, DATA, DESIGN, KIT, compare_fingers, device_gates, drawn_gates, extract, sized
from tests.test_cells import schematic_text

BLOCKS = ("pmos_mirror", "second_stage")
DEVICES = {"pmos_mirror": ("MPB", "MPT", "MPC", "MP7"), "second_stage": ("MN6", "MN6C", "MNC", "MND")}
DUMMIES = {"pmos_mirror": "XDP", "second_stage": "XDN"}


def sizings():
    """The sizing case and the built sizing: (label, Design, sizing)."""
    built = design.read_sizing(BUILT_SIZING, "sky130")
    return [("case", DESIGN, DATA), ("built", design.from_sizing(built), built)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """GDS, Block and schematic text of each block for each sizing, keyed by (label, cell)."""
    folder = tmp_path_factory.mktemp("blocks")
    found = {}
    for label, sizes, data in sizings():
        for cell in BLOCKS:
            block = getattr(blocks, cell)(Canvas(KIT, new_layout(KIT), cell), sizes)
            gds = cells.write(sizes, cell, folder / label)
            found[(label, cell)] = (gds, block, schematic_text(data, cell, folder / label))
    return found


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return {shape.text.string for metal in ("met1", "met2")
            for shape in layout.top_cell().shapes(layout.layer(*KIT.LAYERS[f"{metal}_label"])).each()}


# Devices against the schematic
@pytest.mark.parametrize("label", ["case", "built"])
@pytest.mark.parametrize("cell", BLOCKS)
def test_block_draws_each_device_of_the_schematic(drawn, cell, label):
    gds, _, text = drawn[(label, cell)]
    gates = drawn_gates(gds, cell)
    faults = compare_fingers(gates, text)
    counts = {name: len(device_gates(gates, text, f"X{name}")) for name in DEVICES[cell]}
    print(f"blocks: {cell} from the {label} sizing draws {counts}, {len(faults)} faults against the schematic")
    assert faults == []


@pytest.mark.parametrize("label", ["case", "built"])
@pytest.mark.parametrize("cell", BLOCKS)
def test_dummies_sit_at_both_ends_of_the_row(drawn, cell, label):
    gds, _, text = drawn[(label, cell)]
    gates = sorted(drawn_gates(gds, cell), key=lambda gate: gate["x_um"])
    dummies = device_gates(gates, text, f"{DUMMIES[cell]}1")
    print(f"blocks: {cell} from the {label} sizing has dummies at x = {[gate['x_um'] for gate in dummies]}")
    assert gates[0] in dummies and gates[-1] in dummies


@pytest.mark.parametrize("fingers", [{"MPB": 3, "MPT": 11, "MPC": 5, "MP7": 47}, {"MPB": 4, "MPT": 12, "MPC": 7, "MP7": 1}])
def test_odd_mirror_counts_are_drawn(fingers, tmp_path):
    sizes, data = sized(tmp_path, **fingers)
    gates = drawn_gates(cells.write(sizes, "pmos_mirror", tmp_path), "pmos_mirror")
    text = schematic_text(data, "pmos_mirror", tmp_path)
    counts = {name: len(device_gates(gates, text, f"X{name}")) for name in fingers}
    print(f"blocks: pmos_mirror with {fingers} draws {counts}")
    assert counts == fingers
    assert compare_fingers(gates, text) == []


@pytest.mark.parametrize("fingers", [{"MN6": 7, "MN6C": 5, "MNC": 3, "MND": 1}, {"MN6": 24, "MN6C": 3, "MNC": 2, "MND": 5}])
def test_odd_stage_counts_are_drawn(fingers, tmp_path):
    sizes, data = sized(tmp_path, **fingers)
    gates = drawn_gates(cells.write(sizes, "second_stage", tmp_path), "second_stage")
    text = schematic_text(data, "second_stage", tmp_path)
    counts = {name: len(device_gates(gates, text, f"X{name}")) for name in fingers}
    print(f"blocks: second_stage with {fingers} draws {counts}")
    assert counts == fingers
    assert compare_fingers(gates, text) == []


# Ports and exits
@pytest.mark.parametrize("label", ["case", "built"])
@pytest.mark.parametrize("cell", BLOCKS)
def test_every_port_is_labelled(drawn, cell, label):
    gds, block, _ = drawn[(label, cell)]
    found = labels(gds)
    print(f"blocks: {cell} from the {label} sizing labels {sorted(found)}, exits {sorted(block.exits)}")
    assert set(cells.PORTS[cell]) <= found
    assert sorted(block.exits) == sorted(cells.PORTS[cell])


@pytest.mark.parametrize("label", ["case", "built"])
@pytest.mark.parametrize("cell", BLOCKS)
def test_every_exit_reaches_the_left_edge_on_its_net(drawn, cell, label):
    gds, block, _ = drawn[(label, cell)]
    circuit, l2n, _ = extract(gds, cell)
    met2 = l2n.layer_by_name("met2")
    left = block.box[0]

    # Met2 that crosses the left edge, one box for each exit
    layout = db.Layout()
    layout.read(str(gds))
    edge = db.DBox(left, block.box[1], left + layout.dbu, block.box[3]).to_itype(layout.dbu)
    crossing = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*KIT.LAYERS["met2"]))).merged() & db.Region(edge)
    heights = sorted(round(box.center().y * layout.dbu, 4) for box in (polygon.bbox() for polygon in crossing.each()))
    exits = sorted((y, net) for net, ys in block.exits.items() for y in ys)
    print(f"blocks: {cell} from the {label} sizing, exits {exits}, met2 on the left edge at {heights}")
    assert heights == [y for y, _ in exits]

    # Net of each exit at the edge, and the space between the exits of different nets
    for y, net in exits:
        found = l2n.probe_net(met2, db.DPoint(left + 0.01, y))
        assert found is not None and found.expanded_name() == net, (net, y, found and found.expanded_name())
        assert circuit.net_by_name(net) is not None
    for (y, net), (other_y, other_net) in zip(exits, exits[1:]):
        if net != other_net:
            assert other_y - y >= prim.TRACK_PITCH - 1e-9, (net, y, other_net, other_y)


def test_exits_of_the_built_sizing(drawn):
    for cell in BLOCKS:
        _, block, _ = drawn[("built", cell)]
        x0, y0, x1, y1 = block.box
        print(f"blocks: {cell} box {x1 - x0:.2f} x {y1 - y0:.2f} um, exits {block.exits}")
        assert all(y0 < y < y1 for ys in block.exits.values() for y in ys)


# Rings
@pytest.mark.parametrize("label", ["case", "built"])
@pytest.mark.parametrize("cell", BLOCKS)
def test_guard_rings_pass(drawn, cell, label):
    gds, _, _ = drawn[(label, cell)]
    failures = guard_ring.check(KIT, gds, cell)
    print(f"blocks: {cell} from the {label} sizing, guard-ring check {failures or 'passed'}")
    assert failures == []


# Sizing faults
@pytest.mark.parametrize("cell, missing", [("pmos_mirror", "MPC"), ("second_stage", "MND")])
def test_missing_device_fails(cell, missing):
    devices = {name: device for name, device in DESIGN.devices.items() if name != missing}
    with pytest.raises(design.DesignError, match=f"the design has no device {missing}"):
        cells.build(dataclasses.replace(DESIGN, devices=devices), cell)
    print(f"blocks: {cell} without {missing} is refused")
