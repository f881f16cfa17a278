# Cells: layout against schematic, ports and rebuilds

import json
import pathlib
import re

import klayout.db as db
import pytest

from hodemir import design, schematic
from hodemir.layout import cells
from hodemir.layout import primitives as prim
from hodemir.layout.canvas import Canvas, new_layout

SIZING = pathlib.Path(__file__).parent / "cases" / "sizing_sky130.json"
BUILT_SIZING = pathlib.Path(__file__).parents[1] / "build" / "sky130" / "sizing.json"
DATA = design.read_sizing(SIZING, "sky130")
DESIGN = design.from_sizing(DATA)
KIT = DESIGN.kit
CONDUCTORS = ["poly", "licon", "li", "mcon", "met1", "via1", "met2"]
MOS_CELLS = [cell for cell in cells.PORTS if cell not in ("filter_resistor", "nulling_resistor")]


def sized(tmp_path, **fingers):
    """The sizing case with some finger counts changed, read back through a copy in tmp_path: (Design, sizing)."""
    data = json.loads(SIZING.read_text())
    for name, count in fingers.items():
        entry = data["amplifier"]["devices"][name]
        entry["fingers"] = count
        entry["width_um"] = count * entry["finger_width_um"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data, indent=1))
    data = design.read_sizing(path, "sky130")
    return design.from_sizing(data), data


def schematic_text(data, cell, folder):
    """The netlist that xschem writes from the cell's schematic of a sizing."""
    schematic.write(data, folder / "xschem")
    path, = schematic.netlist(KIT, folder / "xschem", folder / "netlist", [cell])
    return path.read_text()


@pytest.fixture(scope="module")
def texts(tmp_path_factory):
    """The xschem netlist of each cell of the sizing case."""
    folder = tmp_path_factory.mktemp("schematics")
    return {cell: schematic_text(DATA, cell, folder) for cell in cells.PORTS}


def extract(gds, cell, kit=KIT):
    """KLayout's extraction of a GDS cell on the kit's layers: (netlist circuit, LayoutToNetlist, source and drain layers)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = next((c for c in layout.top_cells() if c.name == cell), None)
    if top is None:
        raise ValueError(f"{gds}: no top cell {cell}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)

    # Device layers
    diff, poly, nwell = layer("diff"), layer("poly"), layer("nwell")
    actives = {"nmos": (diff & layer(kit.IMPLANT["nmos"])) - nwell, "pmos": diff & layer(kit.IMPLANT["pmos"]) & nwell}
    conductors = {name: poly if name == "poly" else layer(name) for name in CONDUCTORS}
    strips = {}
    for kind, active in actives.items():
        gate, terminals = active & poly, active - poly
        l2n.register(gate, f"{kind}_gate")
        l2n.register(terminals, f"{kind}_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": terminals, "G": gate, "P": poly})
        l2n.connect(terminals)
        l2n.connect(terminals, conductors["licon"])
        strips[kind] = terminals

    # Conductors up to met2, named by the labels on met1 and met2
    for name in CONDUCTORS:
        l2n.connect(conductors[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(conductors[lower], conductors[upper])
    for metal in ("met1", "met2"):
        l2n.connect(conductors[metal], l2n.make_text_layer(layout.layer(*kit.LAYERS[f"{metal}_label"]), f"{metal}_label"))
    l2n.extract_netlist()
    return l2n.netlist().circuit_by_name(cell), l2n, strips


def drawn_gates(gds, cell, kit=KIT):
    """Every gate of a GDS with its type, nets and size, from KLayout's extraction on the kit's layers."""
    circuit, l2n, _ = extract(gds, cell, kit)
    gates = []
    for device in circuit.each_device():
        nets = {terminal.name: device.net_for_terminal(terminal.id()).expanded_name()
                for terminal in device.device_class().terminal_definitions()}
        gates.append({"type": device.device_class().name, "gate": nets["G"], "channel": frozenset((nets["S"], nets["D"])),
                      "length_um": round(device.parameter("L"), 4), "width_um": round(device.parameter("W"), 4),
                      "x_um": device.trans.disp.x})
    return gates


def drawn_strips(gds, cell, kit=KIT):
    """Every source or drain strip of a GDS with its type, net and x-range (um)."""
    circuit, l2n, layers = extract(gds, cell, kit)
    dbu = l2n.internal_layout().dbu
    strips = set()
    for net in circuit.each_net():
        for kind, layer in layers.items():
            # Read each strip once, because the net's shapes can list it more than once
            for polygon in l2n.shapes_of_net(net, layer, True).each():
                box = polygon.bbox()
                strips.add((kind, net.expanded_name(), round(box.left * dbu, 4), round(box.right * dbu, 4)))
    return [{"type": kind, "net": net, "left_um": left, "right_um": right} for kind, net, left, right in sorted(strips)]


def drain_strips(gates, strips, schematic_text, name):
    """The owners of the gates beside each drain strip of one schematic device: strips on its drain net that touch its gates."""
    line = next((line for line in schematic_text.splitlines() if line.startswith(f"{name} ")), None)
    if line is None:
        raise KeyError(name)
    drain = line.split()[1]

    # Owner of every drawn gate, "unmatched" where no schematic device has its nets
    devices = schematic_devices(schematic_text)
    owners = []
    for gate in gates:
        entry = devices.get((gate["type"], gate["gate"], gate["channel"]))
        owners.append((gate, entry["names"][0] if entry else "unmatched"))

    # Strips on the drain net with their neighbouring gates
    found = []
    for strip in strips:
        if strip["net"] != drain:
            continue
        beside = sorted(owner for gate, owner in owners if gate["type"] == strip["type"] and
                        (abs(strip["left_um"] - gate["x_um"] - gate["length_um"] / 2) < 1e-3 or
                         abs(strip["right_um"] - gate["x_um"] + gate["length_um"] / 2) < 1e-3))
        if name in beside:
            found.append(beside)
    return found


def schematic_devices(text, kit=KIT):
    """{(type, gate, channel nets): {names, length_um, finger_width_um, fingers}} of every MOS line of a SPICE text.

    Identical devices (the dummies) share one entry, and m= multiplies the
    fingers. A MOS line without w, l or nf, or a text without any MOS line, ends
    in ValueError.
    """
    types = {kit.DEVICES[kind]: kind for kind in kit.FINGER_WIDTH_UM}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or words[5] not in types:
            continue
        drain, gate, source = words[1:4]
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
        if not {"w", "l", "nf"} <= set(values):
            raise ValueError(f"schematic line without w, l or nf: {line}")
        try:
            width, length, fingers = float(values["w"]), float(values["l"]), int(values["nf"])
            copies = int(values.get("m", 1))
        except ValueError:
            raise ValueError(f"schematic line with an unreadable w, l or nf: {line}") from None
        key = (types[words[5]], gate, frozenset((drain, source)))
        entry = devices.setdefault(key, {"names": [], "length_um": length, "finger_width_um": width / fingers, "fingers": 0})
        if abs(entry["length_um"] - length) > 1e-6 or abs(entry["finger_width_um"] - width / fingers) > 1e-6:
            raise ValueError(f"{words[0]} differs in size from {', '.join(entry['names'])} on the same nets")
        entry["names"].append(words[0])
        entry["fingers"] += fingers * copies
    if not devices:
        raise ValueError("the schematic holds no transistor of the kit")
    return devices


def compare_fingers(gates, schematic_text, kit=KIT):
    """One line for each device whose drawn gates differ from the schematic in count or size. Empty is a pass."""
    devices = schematic_devices(schematic_text, kit)
    drawn = {}
    for gate in gates:
        drawn.setdefault((gate["type"], gate["gate"], gate["channel"]), []).append(gate)
    faults = []
    for key in sorted(set(devices) | set(drawn), key=str):
        kind, gate, channel = key
        where = f"{kind} gate {gate}, channel {'/'.join(sorted(channel))}"
        if key not in devices:
            faults.append(f"{len(drawn[key])} drawn gates of {where} are in no schematic device")
            continue
        entry, found = devices[key], drawn.get(key, [])
        names = ", ".join(entry["names"])
        if len(found) != entry["fingers"]:
            faults.append(f"{names} ({where}): {len(found)} gates drawn, the schematic has nf = {entry['fingers']}")
        for item in found:
            if abs(item["length_um"] - entry["length_um"]) > 1e-6 or abs(item["width_um"] - entry["finger_width_um"]) > 1e-6:
                faults.append(f"{names}: a gate of {item['width_um']} x {item['length_um']} um is drawn, "
                              f"the schematic has {entry['finger_width_um']:g} x {entry['length_um']:g} um")
                break
    return faults


def device_gates(gates, schematic_text, name):
    """The drawn gates of one schematic device."""
    for key, entry in schematic_devices(schematic_text).items():
        if name in entry["names"]:
            return [gate for gate in gates if (gate["type"], gate["gate"], gate["channel"]) == key]
    raise KeyError(name)


def region(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*KIT.LAYERS[name]))).merged()


# Gate counts per device
@pytest.mark.parametrize("cell", MOS_CELLS)
def test_layout_draws_each_device_of_the_schematic(cell, tmp_path, texts):
    gates = drawn_gates(cells.write(DESIGN, cell, tmp_path), cell)
    faults = compare_fingers(gates, texts[cell])
    print(f"cells: {cell} draws {len(gates)} gates, {len(faults)} faults against the schematic")
    assert faults == []


@pytest.mark.parametrize("mn1, mn4", [(16, 18), (18, 16), (16, 20), (20, 16), (14, 16), (16, 14), (2, 8)])
def test_unequal_mirror_counts_are_drawn(mn1, mn4, tmp_path):
    sizes, data = sized(tmp_path, MN1=mn1, MN4=mn4)
    gates = drawn_gates(cells.write(sizes, "load_mirror", tmp_path), "load_mirror")
    text = schematic_text(data, "load_mirror", tmp_path)
    counts = {name: len(device_gates(gates, text, name)) for name in ("XMN1", "XMN4")}
    print(f"cells: MN1 {mn1} against MN4 {mn4} draws {counts}")
    assert counts == {"XMN1": mn1, "XMN4": mn4}
    assert compare_fingers(gates, text) == []


@pytest.mark.parametrize("mn1, mn4", [(16, 18), (18, 16), (16, 20), (14, 16), (16, 14)])
def test_extra_groups_mirror_about_the_row_centre(mn1, mn4, tmp_path):
    sizes, data = sized(tmp_path, MN1=mn1, MN4=mn4)
    gates = drawn_gates(cells.write(sizes, "load_mirror", tmp_path), "load_mirror")
    text = schematic_text(data, "load_mirror", tmp_path)
    row = [gate["x_um"] for name in ("XMN1", "XMN4", "XDN1") for gate in device_gates(gates, text, name)]
    centre = (min(row) + max(row)) / 2
    larger = sorted(gate["x_um"] for gate in device_gates(gates, text, "XMN4" if mn4 > mn1 else "XMN1"))
    mirrored = sorted(2 * centre - x for x in larger)
    worst = max(abs(a - b) for a, b in zip(larger, mirrored))
    print(f"cells: MN1 {mn1} against MN4 {mn4}, larger device mirrors about x = {centre:.3f} um within {worst:.4f} um")
    assert worst <= KIT.GRID_UM


@pytest.mark.parametrize("count", [2, 4, 6])
def test_cascodes_are_drawn_as_sized(count, tmp_path):
    sizes, data = sized(tmp_path, MN1C=count, MN4C=count)
    gates = drawn_gates(cells.write(sizes, "load_mirror", tmp_path), "load_mirror")
    text = schematic_text(data, "load_mirror", tmp_path)
    counts = {name: len(device_gates(gates, text, name)) for name in ("XMN1C", "XMN4C")}
    print(f"cells: cascodes of {count} fingers draw {counts}")
    assert counts == {"XMN1C": count, "XMN4C": count}
    assert compare_fingers(gates, text) == []


def test_built_sizing_draws_each_device_and_port(tmp_path):
    data = design.read_sizing(BUILT_SIZING, "sky130")
    sizes = design.from_sizing(data)
    for cell in MOS_CELLS:
        gds = cells.write(sizes, cell, tmp_path)
        gates = drawn_gates(gds, cell)
        faults = compare_fingers(gates, schematic_text(data, cell, tmp_path))
        layout = db.Layout()
        layout.read(str(gds))
        texts = {shape.text.string for metal in ("met1", "met2")
                 for shape in layout.top_cell().shapes(layout.layer(*KIT.LAYERS[f"{metal}_label"])).each()}
        print(f"cells: {cell} from {BUILT_SIZING.name} draws {len(gates)} gates, {len(faults)} faults, labels {sorted(texts)}")
        assert faults == []
        assert set(cells.PORTS[cell]) <= texts


# Drain strips per device
ROWS = {"input_pair": ("XMP1", "XMP2"), "load_mirror": ("XMN1", "XMN4")}


@pytest.mark.parametrize("cell", ROWS)
def test_row_devices_have_one_drain_strip_per_two_fingers(cell, tmp_path, texts):
    gds = cells.write(DESIGN, cell, tmp_path)
    gates, strips = drawn_gates(gds, cell), drawn_strips(gds, cell)
    for name in ROWS[cell]:
        found = drain_strips(gates, strips, texts[cell], name)
        fingers = next(entry["fingers"] for entry in schematic_devices(texts[cell]).values() if name in entry["names"])
        print(f"cells: {cell} {name} has {len(found)} drain strips for {fingers} fingers")
        assert found == [[name, name]] * (fingers // 2)


@pytest.mark.parametrize("mn1, mn4", [(16, 18), (18, 16), (16, 20), (14, 16), (16, 14), (2, 8)])
def test_unequal_mirror_counts_keep_two_finger_units(mn1, mn4, tmp_path):
    sizes, data = sized(tmp_path, MN1=mn1, MN4=mn4)
    gds = cells.write(sizes, "load_mirror", tmp_path)
    gates, strips = drawn_gates(gds, "load_mirror"), drawn_strips(gds, "load_mirror")
    text = schematic_text(data, "load_mirror", tmp_path)
    found = {name: drain_strips(gates, strips, text, name) for name in ("XMN1", "XMN4")}
    print(f"cells: MN1 {mn1} against MN4 {mn4} draws {len(found['XMN1'])} and {len(found['XMN4'])} drain strips")
    assert found == {"XMN1": [["XMN1", "XMN1"]] * (mn1 // 2), "XMN4": [["XMN4", "XMN4"]] * (mn4 // 2)}


def hand_row(folder, strips, gates):
    """A GDS of one nmos row with the given strip and gate nets, each net on its own labelled met2 track."""
    canvas = Canvas(KIT, new_layout(KIT), "row")
    strip_tracks = {net: 2.5 + 0.5 * index for index, net in enumerate(dict.fromkeys(strips))}
    gate_tracks = {net: 6.1 + 0.5 * index for index, net in enumerate(dict.fromkeys(gates))}
    row = prim.device_row(canvas, [prim.Segment("nmos", 1.0, strips, gates)], 0.0, 0.0, 5.0, strip_tracks, gate_tracks)
    for tracks in (strip_tracks, gate_tracks):
        for net, y in tracks.items():
            prim.track(canvas, "met2", y, row.box[0], row.box[2])
            canvas.label("met2", net, row.box[0] + 0.2, y)
    path = folder / "row.gds"
    canvas.layout.write(str(path))
    return path


ROW_SCHEMATIC = """XA da ga s s sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4
XB db gb s s sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4
XD1 s gd s s sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
XD2 s gd s s sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
"""


def test_row_of_shared_drains_fails_the_strip_count(tmp_path):
    # Draw A and B with drains shared across units (A A B B B B A A), the order the two-finger units replace
    strips = ["s", "s", "da", "s", "db", "s", "db", "s", "da", "s", "s"]
    gates = ["gd", "ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga", "gd"]
    good = hand_row(tmp_path, strips, gates)
    found = drain_strips(drawn_gates(good, "row"), drawn_strips(good, "row"), ROW_SCHEMATIC, "XA")
    assert found == [["XA", "XA"]] * 2

    # Move A's drains onto the strips beside the dummies
    strips = ["s", "da", "s", "db", "s", "db", "s", "db", "s", "da", "s"]
    gates = ["gd", "ga", "gb", "gb", "gb", "gb", "gb", "gb", "ga", "gd"]
    broken = hand_row(tmp_path, strips, gates)
    found = drain_strips(drawn_gates(broken, "row"), drawn_strips(broken, "row"), ROW_SCHEMATIC, "XA")
    print(f"cells: drains beside the dummies give {found}")
    assert found == [["XA", "unmatched"]] * 2


def test_drain_strips_of_a_missing_device_fail(tmp_path):
    path = hand_row(tmp_path, ["s", "da", "s"], ["ga", "ga"])
    with pytest.raises(KeyError):
        drain_strips(drawn_gates(path, "row"), drawn_strips(path, "row"), ROW_SCHEMATIC, "XC")
    print("cells: a device the schematic lacks is refused")


def test_pair_gates_mirror_about_the_row_centre(tmp_path, texts):
    gates = drawn_gates(cells.write(DESIGN, "input_pair", tmp_path), "input_pair")
    centre = (min(g["x_um"] for g in gates) + max(g["x_um"] for g in gates)) / 2
    for name in ("XMP1", "XMP2"):
        xs = sorted(gate["x_um"] for gate in device_gates(gates, texts["input_pair"], name))
        assert max(abs(a + b - 2 * centre) for a, b in zip(xs, reversed(xs))) <= KIT.GRID_UM
    print(f"cells: MP1 and MP2 mirror about x = {centre:.3f} um")


# Faults the comparison must catch
def test_schematic_one_finger_off_fails(tmp_path, texts):
    gates = drawn_gates(cells.write(DESIGN, "load_mirror", tmp_path), "load_mirror")
    text = texts["load_mirror"]
    edited = re.sub(r"^(XMN4 .*) L=1 W=90 nf=18 ", r"\g<1> L=1 W=85 nf=17 ", text, flags=re.M)
    assert edited != text
    faults = compare_fingers(gates, edited)
    print(f"cells: schematic with MN4 at 17 fingers gives {faults}")
    assert len(faults) == 1 and "XMN4" in faults[0] and "18 gates drawn" in faults[0]


def test_layout_with_one_gate_removed_fails(tmp_path, texts):
    gds = cells.write(DESIGN, "load_mirror", tmp_path)
    gates = drawn_gates(gds, "load_mirror")
    text = texts["load_mirror"]
    victim = device_gates(gates, text, "XMN1")[3]["x_um"]

    # Cut the diffusion under one MN1 gate, so that its two strips stay apart
    layout = db.Layout()
    layout.read(str(gds))
    diff = layout.layer(*KIT.LAYERS["diff"])
    shapes = layout.top_cell().shapes(diff)
    remaining = db.Region(shapes)
    half_um = DESIGN.devices["MN1"].length_um / 2
    cut = db.DBox(victim - half_um, -1.0, victim + half_um, DESIGN.devices["MN1"].finger_width_um + 1.0).to_itype(layout.dbu)
    shapes.clear()
    shapes.insert(remaining - db.Region(cut))
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))

    faults = compare_fingers(drawn_gates(broken, "load_mirror"), text)
    print(f"cells: layout with one MN1 gate removed gives {faults}")
    assert len(faults) == 1 and "XMN1" in faults[0] and "15 gates drawn" in faults[0]


def test_schematic_with_swapped_cascode_drains_fails(tmp_path, texts):
    gates = drawn_gates(cells.write(DESIGN, "load_mirror", tmp_path), "load_mirror")
    text = texts["load_mirror"]
    edited = re.sub(r"^XMN1C a ", "XMN1C c ", text, flags=re.M)
    edited = re.sub(r"^XMN4C c ", "XMN4C a ", edited, flags=re.M)
    assert edited.count("XMN1C c ") == 1 and edited.count("XMN4C a ") == 1
    faults = compare_fingers(gates, edited)
    print(f"cells: schematic with the cascode drains swapped gives {faults}")
    assert len(faults) == 4 and sum("XMN1C" in fault for fault in faults) == 1 and sum("XMN4C" in fault for fault in faults) == 1


def test_garbled_schematic_fails():
    with pytest.raises(ValueError, match="no transistor"):
        schematic_devices("* empty\n.subckt load_mirror a c vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="without w, l or nf"):
        schematic_devices("XMN1 a b vss vss sky130_fd_pr__nfet_01v8 w=80 l=1\n")
    with pytest.raises(ValueError, match="unreadable"):
        schematic_devices("XMN1 a b vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=sixteen\n")
    print("cells: empty and garbled schematics are refused")


def test_missing_gds_cell_fails(tmp_path):
    gds = cells.write(DESIGN, "input_pair", tmp_path)
    with pytest.raises(ValueError, match="no top cell"):
        drawn_gates(gds, "load_mirror")
    print("cells: a GDS without the cell is refused")


# Sizing checks reached through the cells
def test_odd_and_unequal_lengths_fail(tmp_path):
    with pytest.raises(ValueError, match=r"MN4 \(17\) is drawn in two-finger units, so it needs an even finger count"):
        cells.build(sized(tmp_path, MN4=17)[0], "load_mirror")
    data = json.loads(SIZING.read_text())
    data["amplifier"]["devices"]["MP2"]["length_um"] = 0.6
    path = tmp_path / "lengths.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="MP1 and MP2 need one length"):
        cells.build(design.from_sizing(design.read_sizing(path)), "input_pair")
    print("cells: odd count and unequal lengths are refused")


@pytest.mark.parametrize("mn1c, mn4c", [(4, 6), (6, 4), (3, 3)])
def test_unequal_or_odd_cascodes_fail(mn1c, mn4c, tmp_path):
    with pytest.raises(ValueError, match=rf"MN4C \({mn4c}\) and MN1C \({mn1c}\) need equal, even finger counts"):
        cells.build(sized(tmp_path, MN1C=mn1c, MN4C=mn4c)[0], "load_mirror")
    print(f"cells: cascodes of {mn1c} and {mn4c} fingers are refused")


@pytest.mark.parametrize("mn1c, mn4c", [(0.5, 0.6), (0.6, 0.5)])
def test_unequal_cascode_lengths_fail(mn1c, mn4c, tmp_path):
    data = json.loads(SIZING.read_text())
    data["amplifier"]["devices"]["MN1C"]["length_um"] = mn1c
    data["amplifier"]["devices"]["MN4C"]["length_um"] = mn4c
    path = tmp_path / "lengths.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="MN4C and MN1C need one length"):
        cells.build(design.from_sizing(design.read_sizing(path)), "load_mirror")
    print(f"cells: cascode lengths {mn1c} and {mn4c} um are refused")


# Ports, schematic and rebuilds
@pytest.mark.parametrize("cell", cells.PORTS)
def test_every_port_is_labelled_on_metal(cell):
    layout = cells.build(DESIGN, cell)
    texts = set()
    for metal in ("met1", "met2"):
        for shape in layout.top_cell().shapes(layout.layer(*KIT.LAYERS[f"{metal}_label"])).each():
            texts.add(shape.text.string)
    print(f"cells: {cell} labels {sorted(texts)}")
    assert set(cells.PORTS[cell]) <= texts


@pytest.mark.parametrize("cell", cells.PORTS)
def test_schematic_ports_follow_the_cell(cell, texts):
    print(f"cells: {cell} schematic ports {cells.PORTS[cell]}")
    assert f".subckt {cell} {' '.join(cells.PORTS[cell])}" in texts[cell]


def test_pair_polarity(texts):
    text = texts["input_pair"]
    assert re.search(r"^XMP1 da inn tail tail ", text, flags=re.M)
    assert re.search(r"^XMP2 db inp tail tail ", text, flags=re.M)
    print("cells: MP1 takes inn onto da, MP2 takes inp onto db")


def test_rebuild_gives_the_same_file(tmp_path):
    first = cells.write(DESIGN, "load_mirror", tmp_path / "one").read_bytes()
    second = cells.write(DESIGN, "load_mirror", tmp_path / "two").read_bytes()
    print(f"cells: load_mirror rebuilt, {len(first)} bytes twice")
    assert first == second


def test_mim_units_follow_the_sizing(tmp_path):
    data = json.loads(SIZING.read_text())
    data["amplifier"]["capacitors"]["C2"].update(rows=1, columns=3, units=3)
    path = tmp_path / "mim.json"
    path.write_text(json.dumps(data))
    for sizes in (DESIGN, design.from_sizing(design.read_sizing(path))):
        units = region(cells.build(sizes, "load_mirror"), "capm").count()
        wanted = sizes.capacitors["C1"].units + sizes.capacitors["C2"].units
        print(f"cells: {units} MIM units drawn, the sizing has {wanted}")
        assert units == wanted


def test_unknown_cell_fails():
    with pytest.raises(design.DesignError, match="no cell 'bias'"):
        cells.build(DESIGN, "bias")
    print("cells: unknown cell refused")
