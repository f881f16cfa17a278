# xschem schematics and their netlists

import copy
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from hodemir import design, kits, schematic

ROOT = pathlib.Path(__file__).parents[1]
SIZING = ROOT / "tests" / "cases" / "sizing_sky130.json"

MOS_MODELS = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
OWN_CELLS = ("input_pair", "load_mirror", "filter_resistor", "nulling_resistor", "pmos_mirror", "second_stage", "emi_opamp",
             "reference")

# Topology as the interface table gives it: MOS (d, g, s, b), capacitors (top, bottom), resistors (from, to)
PMOS_MIRROR = {
    "MPB": ("ibias", "ibias", "vdd", "vdd"),
    "MPT": ("tail", "ibias", "vdd", "vdd"),
    "MPC": ("casc", "ibias", "vdd", "vdd"),
    "MP7": ("out", "ibias", "vdd", "vdd"),
}
SECOND_STAGE = {
    "MNC": ("casc", "casc", "nd", "vss"),
    "MND": ("nd", "casc", "vss", "vss"),
    "MN6": ("x", "c", "vss", "vss"),
    "MN6C": ("out", "casc", "x", "vss"),
}
TOPOLOGY = {
    "input_pair": {
        "block": "amplifier",
        "ports": ["inp", "inn", "tail", "da", "db", "vss"],
        "mos": {"MP1": ("da", "inn", "tail", "tail"), "MP2": ("db", "inp", "tail", "tail")},
        "dummies": [("DP", "MP1", ("tail", "tail", "tail", "tail"))],
        "capacitors": {},
        "resistors": {},
        "cells": {},
    },
    "load_mirror": {
        "block": "amplifier",
        "ports": ["a", "c", "casc", "vdd", "vss"],
        "mos": {"MN1": ("na", "b", "vss", "vss"), "MN4": ("nc", "b", "vss", "vss"),
                "MN1C": ("a", "casc", "na", "vss"), "MN4C": ("c", "casc", "nc", "vss"),
                "MN2": ("vdd", "a", "b", "vss"), "MN3": ("b", "b", "vss", "vss")},
        "dummies": [("DN", "MN1", ("vss", "vss", "vss", "vss"))],
        "capacitors": {"C1": ("a", "vss"), "C2": ("b", "vss")},
        "resistors": {},
        "cells": {},
    },
    "filter_resistor": {
        "block": "amplifier",
        "ports": ["inp", "inp_f", "vss"],
        "mos": {},
        "dummies": [],
        "capacitors": {},
        "resistors": {"RF1": ("inp", "inp_f")},
        "cells": {},
    },
    "nulling_resistor": {
        "block": "amplifier",
        "ports": ["c", "cz", "vss"],
        "mos": {},
        "dummies": [],
        "capacitors": {},
        "resistors": {"RZ": ("c", "cz")},
        "cells": {},
    },
    "pmos_mirror": {
        "block": "amplifier",
        "ports": ["ibias", "tail", "casc", "out", "vdd", "vss"],
        "mos": PMOS_MIRROR,
        "dummies": [("DP", "MP7", ("vdd", "vdd", "vdd", "vdd"))],
        "capacitors": {},
        "resistors": {},
        "cells": {},
    },
    "second_stage": {
        "block": "amplifier",
        "ports": ["c", "casc", "out", "vss"],
        "mos": SECOND_STAGE,
        "dummies": [("DN", "MN6", ("vss", "vss", "vss", "vss"))],
        "capacitors": {},
        "resistors": {},
        "cells": {},
    },
    "emi_opamp": {
        "block": "amplifier",
        "ports": ["inp", "inn", "out", "ibias", "vdd", "vss"],
        "mos": {},
        "dummies": [],
        "capacitors": {"CF1": ("inp_f", "vss"), "CF2": ("inn_f", "vss"), "CT1": ("tail", "inp_f"),
                       "CT2": ("tail", "inn_f"), "CC": ("cz", "out")},
        "resistors": {"RF1": ("inp", "inp_f"), "RF2": ("inn", "inn_f"), "RZ": ("c", "cz")},
        "cells": {"xpair": ("input_pair", ("inp_f", "inn_f", "tail", "a", "c", "vss")),
                  "xload": ("load_mirror", ("a", "c", "casc", "vdd", "vss")),
                  "xmirror": ("pmos_mirror", ("ibias", "tail", "casc", "out", "vdd", "vss")),
                  "xstage": ("second_stage", ("c", "casc", "out", "vss"))},
    },
    "reference": {
        "block": "reference",
        "ports": ["inp", "inn", "out", "ibias", "vdd", "vss"],
        "mos": {"MP1": ("a", "inn", "tail", "tail"), "MP2": ("c", "inp", "tail", "tail"),
                "MN1": ("a", "a", "vss", "vss"), "MN4": ("c", "a", "vss", "vss"), **PMOS_MIRROR, **SECOND_STAGE},
        "dummies": [],
        "capacitors": {"CC": ("cz", "out")},
        "resistors": {"RZ": ("c", "cz")},
        "cells": {},
    },
}


def size(value):
    return round(float(value), 6)


# How a kit's netlist spells its devices: models, the finger key, the unit of its sizes, and the integer
# parameters of a resistor segment after w and l with the values that the writer gives them
SKY130 = {"mos": MOS_MODELS, "mim": MIM_MODEL, "resistor": RESISTOR_MODEL, "fingers": "nf", "micrometres": size,
          "resistor_keys": ("m",), "resistor_values": (1,)}


def expected(sizing, cell, view=SKY130):
    """Devices of one cell as the sizing and the topology give them."""
    topology = TOPOLOGY[cell]
    block = sizing[topology["block"]]
    table = {}

    # Transistors and dummies
    for name, nets in topology["mos"].items():
        device = block["devices"][name]
        table[name] = ("mos", view["mos"][device["type"]], nets, size(device["width_um"]), size(device["length_um"]),
                       device["fingers"], 1)
    for prefix, like, nets in topology["dummies"]:
        device = block["devices"][like]
        for index in range(2 * sizing["dummy_fingers"]):
            table[f"{prefix}{index + 1}"] = ("mos", view["mos"][device["type"]], nets, size(device["finger_width_um"]),
                                             size(device["length_um"]), 1, 1)

    # Capacitor units and resistor segments
    for name, nets in topology["capacitors"].items():
        capacitor = block["capacitors"][name]
        unit = size(capacitor["unit_um"])
        table[name] = ("mim", [nets], capacitor["units"], [(unit, unit, 1)])
    for name, (start, end) in topology["resistors"].items():
        resistor = block["resistors"][name]
        table[name] = ("resistor", start, end, ["vss"], resistor["segments"],
                       [(size(resistor["width_um"]), size(resistor["segment_length_um"]), *view["resistor_values"])])

    # Sub-cells
    for name, (child, nets) in topology["cells"].items():
        table[name] = ("cell", child, nets)
    return table


def parse(text):
    """Return {subckt: (ports, [(name, nets, model, params)])} of a netlist; an unparsed line fails."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    subckts = {}
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            current = tokens[1]
            subckts[current] = (tokens[2:], [])
        elif tokens[0].lower() == ".ends":
            current = None
        elif current is not None and tokens[0][0] in "Xx":
            positional = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            subckts[current][1].append((tokens[0], tuple(positional[:-1]), positional[-1], params))
        else:
            raise AssertionError(f"unparsed netlist line: {line}")
    return subckts


def found(instances, view=SKY130):
    """Devices of one subcircuit in the form that expected() gives."""
    table = {}
    units = {}
    segments = {}
    micrometres = view["micrometres"]
    for name, nets, model, params in instances:
        if model in view["mos"].values():
            table[name[1:]] = ("mos", model, nets, micrometres(params["w"]), micrometres(params["l"]),
                               int(params[view["fingers"]]), int(params["m"]))
        elif model == view["mim"]:
            base, index = re.fullmatch(r"X(\w+)_(\d+)", name).groups()
            sizes = (micrometres(params["w"]), micrometres(params["l"]), int(params["m"]))
            units.setdefault(base, []).append((int(index), nets, sizes))
        elif model == view["resistor"]:
            base, index = re.fullmatch(r"X(\w+)_(\d+)", name).groups()
            sizes = (micrometres(params["w"]), micrometres(params["l"]),
                     *(int(params[key]) for key in view["resistor_keys"]))
            segments.setdefault(base, []).append((int(index), nets, sizes))
        elif model in OWN_CELLS:
            table[name] = ("cell", model, nets, params) if params else ("cell", model, nets)
        else:
            table[name] = ("unknown model", model)

    # Units: one pair of nets and one size, numbered 1..n
    for base, entries in units.items():
        entries.sort()
        numbered = [index for index, _, _ in entries] == list(range(1, len(entries) + 1))
        table[base] = ("mim", sorted({nets for _, nets, _ in entries}), len(entries) if numbered else "misnumbered",
                       sorted({sizes for _, _, sizes in entries}))

    # Segments: a chain from the first to the last, the body on one net
    for base, entries in segments.items():
        entries.sort()
        chained = all(entries[index][1][1] == entries[index + 1][1][0] for index in range(len(entries) - 1))
        numbered = [index for index, _, _ in entries] == list(range(1, len(entries) + 1))
        table[base] = ("resistor", entries[0][1][0], entries[-1][1][1], sorted({nets[2] for _, nets, _ in entries}),
                       len(entries) if chained and numbered else "broken chain",
                       sorted({sizes for _, _, sizes in entries}))
    return table


def compare(want, got):
    problems = []
    for name in sorted(set(want) | set(got)):
        if name not in got:
            problems.append(f"{name}: missing from the netlist")
        elif name not in want:
            problems.append(f"{name}: in the netlist, not in the sizing")
        elif want[name] != got[name]:
            problems.append(f"{name}: netlist {got[name]}, sizing {want[name]}")
    return problems


def check(sizing, netlists, cell, view=SKY130):
    """Compare one netlist, its sub-cells included, with the sizing; return the differences."""
    subckts = parse((netlists / f"{cell}.spice").read_text())
    problems = []
    for name in [cell] + [child for child, _ in TOPOLOGY[cell]["cells"].values()]:
        if name not in subckts:
            problems.append(f"{cell}: no .subckt {name}")
            continue
        ports, instances = subckts[name]
        if ports != TOPOLOGY[name]["ports"]:
            problems.append(f"{name}: ports {ports}")
        problems += [f"{name} {line}" for line in compare(expected(sizing, name, view), found(instances, view))]
    extra = set(subckts) - {cell} - {child for child, _ in TOPOLOGY[cell]["cells"].values()}
    problems += [f"{cell}: unexpected .subckt {name}" for name in sorted(extra)]
    return problems


def load():
    return json.loads(SIZING.read_text())


def build(sizing, folder, cells=None):
    schematic.write(sizing, folder / "xschem")
    return schematic.netlist(kits.load("sky130"), folder / "xschem", folder / "netlist", cells)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    paths = build(design.read_sizing(SIZING, "sky130"), folder)
    print(f"schematic: netlisted {', '.join(path.name for path in paths)}")
    return folder


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_netlist_matches_the_sizing(built, cell):
    problems = check(load(), built / "netlist", cell)
    print(f"schematic: {cell} {len(problems)} differences")
    assert problems == []


def test_every_sizing_entry_is_compared():
    sizing = load()
    for block in ("amplifier", "reference"):
        cells = [cell for cell in OWN_CELLS if TOPOLOGY[cell]["block"] == block]
        compared = set()
        for cell in cells:
            topology = TOPOLOGY[cell]
            compared |= set(topology["mos"]) | set(topology["capacitors"]) | set(topology["resistors"])
        entries = set()
        for table in ("devices", "capacitors", "resistors"):
            entries |= set(sizing[block][table])
        print(f"schematic: {block} {len(entries)} entries, {len(compared)} compared")
        assert compared == entries


@pytest.mark.parametrize("name, fingers", [("MN4", 20), ("MN4", 16), ("MN4C", 6), ("MN4C", 2)])
def test_changed_finger_count_fails(tmp_path, name, fingers):
    sizing = load()
    edited = copy.deepcopy(sizing)
    edited["amplifier"]["devices"][name].update(fingers=fingers, width_um=5.0 * fingers)
    build(edited, tmp_path, ["load_mirror", "emi_opamp"])
    for cell in ("load_mirror", "emi_opamp"):
        problems = check(sizing, tmp_path / "netlist", cell)
        print(f"schematic: {name} with {fingers} fingers, {cell}: {problems}")
        assert len(problems) == 1 and problems[0].startswith(f"load_mirror {name}:")


def test_rebuild_is_byte_identical(tmp_path):
    sizing = design.read_sizing(SIZING, "sky130")
    first = schematic.write(sizing, tmp_path / "first")
    second = schematic.write(sizing, tmp_path / "second")
    names = sorted(path.name for path in first)
    print(f"schematic: {len(names)} files written twice")
    assert names == sorted(path.name for path in second)
    assert len(names) == 2 * len(schematic.CELLS)
    for path in first:
        assert path.read_bytes() == (tmp_path / "second" / path.name).read_bytes(), path.name


def test_files_name_their_command(built):
    for path in sorted((built / "xschem").iterdir()):
        head = path.read_text().splitlines()[:3]
        print(f"schematic: {path.name} {head[1]}")
        assert head[0].startswith("v {xschem version=")
        assert "written by 'hodemir schematic --kit sky130'" in head[1]
    for path in sorted((built / "netlist").iterdir()):
        assert "written by 'hodemir netlist --kit sky130'" in path.read_text().splitlines()[0]


def test_own_subcircuits_carry_no_multiplier(built):
    subckts = parse((built / "netlist" / "emi_opamp.spice").read_text())
    _, instances = subckts["emi_opamp"]
    own = [(name, params) for name, _, model, params in instances if model in OWN_CELLS]
    kit = {params.get("m") for _, _, model, params in instances if model not in OWN_CELLS}
    print(f"schematic: {len(own)} sub-cell instances, m on kit devices {sorted(kit)}")
    assert [name for name, _ in own] == ["xpair", "xload", "xmirror", "xstage"]
    assert all("m" not in params for _, params in own)
    assert kit == {"1"}


def test_kit_devices_take_the_lvs_format(built):
    subckts = parse((built / "netlist" / "emi_opamp.spice").read_text())
    keys = {}
    for _, instances in subckts.values():
        for _, _, model, params in instances:
            keys.setdefault(model, set()).add(tuple(sorted(params)))
    print(f"schematic: parameters {keys}")
    assert keys[MOS_MODELS["nmos"]] == keys[MOS_MODELS["pmos"]] == {("l", "m", "nf", "w")}
    assert keys[MIM_MODEL] == {("l", "m", "w")}
    assert keys[RESISTOR_MODEL] == {("l", "m", "mult", "w")}


@pytest.mark.parametrize("text", [None, '{"kit": "sky130", "amplifier": '])
def test_missing_or_garbled_sizing_fails(tmp_path, text):
    sizing = tmp_path / "sizing.json"
    if text is not None:
        sizing.write_text(text)
    out = tmp_path / "xschem"
    result = subprocess.run([sys.executable, "-m", "hodemir", "schematic", "--kit", "sky130", "--sizing", str(sizing),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(f"schematic: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2
    assert re.search("no such sizing result|not a readable sizing result", result.stderr)
    assert not out.exists()


def test_unplaced_sizing_entry_fails(tmp_path):
    sizing = load()
    sizing["amplifier"]["devices"]["MX"] = dict(sizing["amplifier"]["devices"]["MN2"])
    with pytest.raises(design.DesignError, match="MX, which no schematic places"):
        schematic.write(sizing, tmp_path / "xschem")
    assert not (tmp_path / "xschem").exists()


def test_resistor_without_segments_fails(tmp_path):
    sizing = load()
    sizing["amplifier"]["resistors"]["RZ"]["segments"] = 0
    with pytest.raises(design.DesignError, match="RZ.segments is missing or below 1"):
        schematic.write(sizing, tmp_path / "xschem")
    assert not (tmp_path / "xschem").exists()


def copied(built, tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    for path in (built / "xschem").iterdir():
        (folder / path.name).write_text(path.read_text())
    return folder


def edited(built, tmp_path, pattern, replacement):
    """Copy the schematics and make one edit in input_pair.sch."""
    folder = copied(built, tmp_path)
    text, count = re.subn(pattern, replacement, (folder / "input_pair.sch").read_text(), count=1)
    assert count == 1
    (folder / "input_pair.sch").write_text(text)
    return folder


def test_missing_symbol_fails(built, tmp_path):
    folder = edited(built, tmp_path, "sky130_fd_pr/pfet_01v8.sym", "sky130_fd_pr/nosuch.sym")
    with pytest.raises(schematic.SchematicError, match="Symbol not found") as error:
        schematic.netlist(kits.load("sky130"), folder, tmp_path / "netlist", ["input_pair"])
    print(f"schematic: {str(error.value).splitlines()[1]}")
    assert not (tmp_path / "netlist").exists()


def test_unlabelled_pin_fails(built, tmp_path):
    folder = edited(built, tmp_path, r"C \{devices/lab_pin.sym\} [^\n]* \{name=l1 lab=da\}\n", "")
    with pytest.raises(schematic.SchematicError, match="XMP1 net1 inn tail tail"):
        schematic.netlist(kits.load("sky130"), folder, tmp_path / "netlist", ["input_pair"])
    print("schematic: an unlabelled drain fails")


def test_other_port_order_fails(built, tmp_path):
    folder = copied(built, tmp_path)
    symbol = folder / "input_pair.sym"
    lines = symbol.read_text().splitlines(keepends=True)
    first, second = (index for index, line in enumerate(lines) if line.startswith("B 5 ") and "name=in" in line)
    lines[first], lines[second] = lines[second], lines[first]
    symbol.write_text("".join(lines))
    with pytest.raises(schematic.SchematicError, match="does not begin with .subckt input_pair inp inn tail"):
        schematic.netlist(kits.load("sky130"), folder, tmp_path / "netlist", ["input_pair"])
    print("schematic: inn before inp in the symbol fails")


def test_missing_xschem_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="xschem is not on PATH"):
        schematic.netlist(kits.load("sky130"), built / "xschem", tmp_path / "netlist")


# Probed nodes, the inner nodes of the load and the second stage inside their cells
FOLLOWER_NODES = {"a": "xamplifier.a", "b": "xamplifier.xload.b", "c": "xamplifier.c", "casc": "xamplifier.casc",
                  "nd": "xamplifier.xstage.nd", "x": "xamplifier.xstage.x", "tail": "xamplifier.tail",
                  "na": "xamplifier.xload.na", "nc": "xamplifier.xload.nc", "out": "out"}
FOLLOWER_TOLERANCE_V = 0.01


def test_follower_operating_point(built, tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    bench = tmp_path / "follower.spice"
    vectors = " ".join(f"v({node})" for node in FOLLOWER_NODES.values())
    bench.write_text(f"""* emi_opamp as a follower, operating point
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {built / 'netlist' / 'emi_opamp.spice'}
Xamplifier inp out out ibias vdd vss emi_opamp
Vdd vdd 0 1.8
Vss vss 0 0
Vinp inp 0 0.45
Ibias ibias vss 5u
.control
set num_threads=1
op
print {vectors} i(vdd)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", bench.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    output = result.stdout + result.stderr

    # Read every node and the supply current
    values = {}
    for name, node in list(FOLLOWER_NODES.items()) + [("idd", None)]:
        vector = f"v({node})" if node else "i(vdd)"
        settled = re.search(rf"^{re.escape(vector)} = (\S+)$", output, re.MULTILINE)
        values[name] = float(settled.group(1)) if settled else None
    complaint = re.compile(r"error|unknown|could not|can't find|not available", re.IGNORECASE)
    errors = [line for line in output.splitlines() if complaint.search(line)]
    nodes = ", ".join(f"{name} {value:.4f}" for name, value in values.items() if name != "idd" and value is not None)
    print(f"schematic: follower {nodes} V, supply {-1e6 * (values['idd'] or 0):.1f} uA, {len(errors)} error lines")
    assert result.returncode == 0 and not errors and None not in values.values(), output

    # Check the loop closes near the input with every node inside the rails
    assert abs(values["out"] - 0.45) < FOLLOWER_TOLERANCE_V
    assert all(0 < values[name] < 1.8 for name in FOLLOWER_NODES)
    assert values["idd"] < 0
