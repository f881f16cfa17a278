# xschem schematics

import os
import pathlib
import re
import shutil
import subprocess
import tempfile

from hodemir import design as designs


class SchematicError(designs.DesignError):
    pass


CELLS = ("input_pair", "load_mirror", "filter_resistor", "nulling_resistor", "pmos_mirror", "second_stage", "emi_opamp",
         "reference")

# Ports of each cell in netlist order, with their pin direction
PORTS = {
    "input_pair": [("inp", "in"), ("inn", "in"), ("tail", "inout"), ("da", "out"), ("db", "out"), ("vss", "inout")],
    "load_mirror": [("a", "inout"), ("c", "inout"), ("casc", "in"), ("vdd", "inout"), ("vss", "inout")],
    "filter_resistor": [("inp", "inout"), ("inp_f", "inout"), ("vss", "inout")],
    "nulling_resistor": [("c", "inout"), ("cz", "inout"), ("vss", "inout")],
    "pmos_mirror": [("ibias", "inout"), ("tail", "out"), ("casc", "out"), ("out", "out"), ("vdd", "inout"),
                    ("vss", "inout")],
    "second_stage": [("c", "in"), ("casc", "in"), ("out", "out"), ("vss", "inout")],
    "emi_opamp": [("inp", "in"), ("inn", "in"), ("out", "out"), ("ibias", "inout"), ("vdd", "inout"), ("vss", "inout")],
    "reference": [("inp", "in"), ("inn", "in"), ("out", "out"), ("ibias", "inout"), ("vdd", "inout"), ("vss", "inout")],
}

# Kit setup for xschem: rc file, PDK variant, symbol library, resistor model and netlist format
XSCHEM = {
    "sky130": {"rcfile": "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc", "pdk": "sky130A", "library": "sky130_fd_pr",
               "resistor": "sky130_fd_pr__res_high_po", "lvs_netlist": 1},
    "sg13g2": {"rcfile": "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc", "pdk": "ihp-sg13g2", "library": "sg13g2_pr",
               "resistor": "rppd", "lvs_netlist": 0},
}

VERSION = "xschem version=3.4.7 file_version=1.2"
PROBLEM = re.compile(r"error|warning|not found|missing|cannot|can't|fail", re.IGNORECASE)
AUTO_NET = re.compile(r"\snet\d+(\s|$)")
HEADER = "* {cell}, written by 'hodemir schematic --kit {kit}' from the sizing result"
PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}

# Pin positions of the kit symbols, unrotated. The SG13G2 rppd has no body pin but a body property.
PINS = {
    "sky130": {
        "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
        "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
        "mim": {"c0": (0, -30), "c1": (0, 30)},
        "resistor": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    },
    "sg13g2": {
        "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
        "mim": {"c0": (0, -30), "c1": (0, 30)},
        "resistor": {"P": (0, -30), "M": (0, 30)},
    },
}

# The bulk label sits at the end of a short wire, clear of the size texts beside the MOS symbols
BULK_LABEL = {"nmos": (100, 0), "pmos": (100, 0)}

# Drawing grid
PORT_PITCH = 40
DEVICE_X = 300
COLUMN_PITCH = 240
ROW_PITCH = 200
COLUMNS = 8
CELL_PIN_PITCH = 20
CELL_HALF_WIDTH = 80


def write(sizing, folder="build/sky130/xschem"):
    """Write the schematics and symbols of every cell; return their paths."""
    kit_name = sizing.get("kit")
    if kit_name not in XSCHEM:
        raise designs.DesignError(f"no xschem setup for kit '{kit_name}'")

    # Build every file before writing any
    amplifier, reference = _block(sizing, "amplifier"), _block(sizing, "reference")
    instances = {
        "input_pair": _input_pair(amplifier),
        "load_mirror": _load_mirror(amplifier),
        "filter_resistor": [_resistor(amplifier, "RF1", "inp", "inp_f")],
        "nulling_resistor": [_resistor(amplifier, "RZ", "c", "cz")],
        "pmos_mirror": _pmos_mirror(amplifier),
        "second_stage": _second_stage(amplifier),
        "emi_opamp": _emi_opamp(amplifier),
        "reference": _reference(reference),
    }

    # Refuse sizing entries that no cell places
    for name, (design, resistors, placed) in (("amplifier", amplifier), ("reference", reference)):
        unplaced = sorted((set(design.devices) | set(design.capacitors) | set(resistors)) - placed)
        if unplaced:
            raise designs.DesignError(f"sizing: the {name} holds {', '.join(unplaced)}, which no schematic places")

    # Schematic and symbol texts
    files = {}
    for cell in CELLS:
        files[f"{cell}.sch"] = _schematic_text(kit_name, cell, instances[cell])
        files[f"{cell}.sym"] = _symbol_text(kit_name, cell)

    # Write the files
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in files.items():
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths


def netlist(kit, folder="build/sky130/xschem", out="build/sky130/netlist", cells=None):
    """Netlist each schematic with xschem in batch into out/CELL.spice; return their paths."""
    shown, out = pathlib.Path(folder), pathlib.Path(out)
    folder = shown.resolve()

    # Check the cells and the tools
    cells = list(cells or CELLS)
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        raise SchematicError(f"no cell {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    xschem_command(kit, folder)

    # Netlist every cell under a scratch HOME before writing any
    texts = {}
    with tempfile.TemporaryDirectory(prefix="hodemir_xschem_") as scratch:
        scratch = pathlib.Path(scratch)
        (scratch / "home" / ".xschem").mkdir(parents=True)
        command = xschem_command(kit, folder, scratch)

        # The SG13G2 xschemrc takes its symbol path and its DRC and menu scripts from $PDK, which a shell
        # may set to the other kit, and its netlist folder from $PWD, so both are set for this run.
        environment = dict(os.environ, HOME=str(scratch / "home"), PWD=str(scratch), PDK=XSCHEM[kit.NAME]["pdk"])
        for cell in cells:
            texts[cell] = _run_xschem(command, folder, cell, scratch, environment)

    # Write the netlists below their own title line
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, text in texts.items():
        path = out / f"{cell}.spice"
        path.write_text(f"* {cell}, written by 'hodemir netlist --kit {kit.NAME}' with xschem from {shown / cell}.sch\n"
                        + text)
        paths.append(path)
    return paths


def xschem_command(kit, folder, scratch=None):
    """Return the xschem command line that netlists a schematic of the given folder, without the file."""
    if kit.NAME not in XSCHEM:
        raise SchematicError(f"no xschem setup for kit '{kit.NAME}'")
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise SchematicError("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    rcfile = pathlib.Path(os.path.expandvars(XSCHEM[kit.NAME]["rcfile"]))
    if not rcfile.is_file():
        raise SchematicError(f"no xschemrc at {rcfile}")
    if re.search(r"[{}\s\\]", str(folder)):
        raise SchematicError(f"{folder}: the schematic folder must not hold spaces, braces or backslashes")

    # Make the top a subcircuit. The SKY130 symbols take their LVS format (W, L, nf and m only), while
    # the SG13G2 symbols keep their simulation format, because their LVS format writes M, C and R cards
    # that ngspice cannot match to the kit's subcircuit models.
    # The SKY130 xschemrc opens TCP port 2022 for bespice, which is cleared to let runs overlap.
    # xschem names its scratch folder in /tmp from a seed of the clock, so runs that start in one second
    # can collide there and exit; each run gets a scratch folder of its own.
    lvs_netlist = XSCHEM[kit.NAME]["lvs_netlist"]
    settings = (f"set undo_type memory; set bespice_listen_port {{}}; set lvs_netlist {lvs_netlist}; "
                f"set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{folder}")
    if scratch is not None:
        if re.search(r"[{}\s\\]", str(scratch)):
            raise SchematicError(f"{scratch}: the scratch folder must not hold spaces, braces or backslashes")
        settings = f"set XSCHEM_TMP_DIR {scratch}; " + settings
    return ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", settings]


def _run_xschem(command, folder, cell, scratch, environment):
    schematic = folder / f"{cell}.sch"
    if not schematic.is_file():
        raise SchematicError(f"{schematic}: no such schematic; run 'hodemir schematic' first")

    # Netlist into the scratch folder
    target = scratch / "netlist"
    target.mkdir(exist_ok=True)
    path = target / f"{cell}.spice"
    path.unlink(missing_ok=True)
    try:
        result = subprocess.run(command + ["-o", str(target), "--netlist_filename", path.name, str(schematic)],
                                cwd=scratch, env=environment, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem did not finish {schematic} within 120 s") from None
    output = (result.stdout + result.stderr).strip()
    text = path.read_text() if path.is_file() else ""

    # Fail on any complaint, a missing symbol, an unlabelled pin or other ports than the cell's
    problems = [line for line in output.splitlines() if PROBLEM.search(line)]
    problems += [line for line in text.splitlines() if "IS MISSING" in line]
    problems += [line for line in text.splitlines() if AUTO_NET.search(line) and not line.startswith("*")]
    if result.returncode != 0 or not text.strip():
        problems.append(f"exit {result.returncode}, {len(text.splitlines())} netlist lines")
    if not problems:
        head = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE | re.IGNORECASE)
        ports = [name for name, _ in PORTS[cell]]
        if head is None or head.group(1).split() != ports:
            problems.append(f"the netlist does not begin with .subckt {cell} {' '.join(ports)}")
    if problems:
        listing = "\n".join(problems)
        raise SchematicError(f"xschem failed on {schematic}:\n{listing}\n--- xschem output ---\n{output}")
    return text


# Sizing tables


def _block(sizing, block):
    """Return the checked Design of one block, its resistors (width_um, length_um, segments) and an empty set
    that collects the names placed."""
    design = designs.from_sizing(sizing, block)
    resistors = {name: (entry.width_um, entry.segment_length_um, entry.segments)
                 for name, entry in design.resistors.items()}
    return design, resistors, set()


def _mos(block, name, drain, gate, source, bulk):
    design, _, placed = block
    (device,) = designs.require(design, [name])
    placed.add(name)
    return _transistor(design, name, device.type, device.width_um, device.length_um, device.fingers,
                       {"d": drain, "g": gate, "s": source, "b": bulk})


def _transistor(design, name, kind, width_um, length_um, fingers, nets):
    kit_name = design.kit.NAME
    symbol, model = _kit_symbol(kit_name, design.kit.DEVICES[kind])
    if kit_name == "sg13g2":
        properties = [("name", name), ("l", f"{_size(length_um)}u"), ("w", f"{_size(width_um)}u"),
                      ("ng", str(fingers)), ("m", "1"), ("model", model), ("spiceprefix", "X")]
        # Name the pins in capitals, as the SG13G2 symbols do
        return (symbol, kind, properties, {pin.upper(): net for pin, net in nets.items()})
    properties = [("name", name), ("L", _size(length_um)), ("W", _size(width_um)), ("nf", str(fingers)),
                  ("mult", "1"), ("model", model), ("spiceprefix", "X")]
    return (symbol, kind, properties, nets)


def _dummies(block, prefix, like, source):
    """Single-finger dummies at both ends of the row, each between two source strips and tied to the source."""
    design, _, _ = block
    (device,) = designs.require(design, [like])
    return [_transistor(design, f"{prefix}{index + 1}", device.type, device.finger_width_um, device.length_um, 1,
                        {"d": source, "g": source, "s": source, "b": source})
            for index in range(2 * design.dummy_fingers)]


def _mim(block, name, top, bottom):
    """One instance for each unit, top plate on c0."""
    design, _, placed = block
    (capacitor,) = designs.require(design, [name], "capacitor")
    placed.add(name)
    symbol, model = _kit_symbol(design.kit.NAME, design.kit.DEVICES["mim"])
    if design.kit.NAME == "sg13g2":
        size = _metres(capacitor.unit_um)
        properties = [("model", model), ("w", size), ("l", size), ("m", "1"), ("spiceprefix", "X")]
    else:
        size = _size(capacitor.unit_um)
        properties = [("model", model), ("W", size), ("L", size), ("MF", "1"), ("spiceprefix", "X")]
    return [(symbol, "mim", [("name", f"{name}_{index + 1}")] + properties, {"c0": top, "c1": bottom})
            for index in range(capacitor.units)]


def _resistor(block, name, start, end, body="vss"):
    """Segments in series from start to end, each its own instance. The SKY130 symbol lists pin M first,
    the SG13G2 rppd pin P."""
    design, resistors, placed = block
    if name not in resistors:
        raise designs.DesignError(f"the design has no resistor {name}")
    placed.add(name)
    width_um, length_um, segments = resistors[name]
    symbol, model = _kit_symbol(design.kit.NAME, XSCHEM[design.kit.NAME]["resistor"])
    nodes = [start] + [f"{name.lower()}_{index + 1}" for index in range(segments - 1)] + [end]

    # Write the rppd without bends, its body on the property
    if design.kit.NAME == "sg13g2":
        return [(symbol, "resistor",
                 [("name", f"{name}_{index + 1}"), ("w", _metres(width_um)), ("l", _metres(length_um)),
                  ("model", model), ("body", body), ("b", "0"), ("m", "1"), ("spiceprefix", "X")],
                 {"P": nodes[index], "M": nodes[index + 1]})
                for index in range(segments)]
    return [(symbol, "resistor",
             [("name", f"{name}_{index + 1}"), ("W", _size(width_um)), ("L", _size(length_um)),
              ("model", model), ("spiceprefix", "X"), ("mult", "1")],
             {"M": nodes[index], "P": nodes[index + 1], "B": body})
            for index in range(segments)]


def _subcell(cell, name, nets):
    return (f"{cell}.sym", cell, [("name", name)], nets)


def _kit_symbol(kit_name, model):
    """Symbol path of a kit device and its model property, which the SKY130 symbols prefix with the library."""
    library = XSCHEM[kit_name]["library"]
    name = model.removeprefix(f"{library}__")
    return f"{library}/{name}.sym", name


def _size(value_um):
    """Print a size on the 1 nm grid without trailing zeros."""
    return f"{round(value_um, 3):.3f}".rstrip("0").rstrip(".")


def _metres(value_um):
    """Print a size in metres, as the SG13G2 templates of the MIM and rppd do, so that their C and R texts
    evaluate in xschem."""
    return f"{_size(value_um)}e-6"


# Cells


def _input_pair(block):
    return [
        [_mos(block, "MP1", "da", "inn", "tail", "tail"), _mos(block, "MP2", "db", "inp", "tail", "tail")],
        _dummies(block, "DP", "MP1", "tail"),
    ]


def _load_mirror(block):
    return [
        [_mos(block, "MN1", "na", "b", "vss", "vss"), _mos(block, "MN4", "nc", "b", "vss", "vss"),
         _mos(block, "MN1C", "a", "casc", "na", "vss"), _mos(block, "MN4C", "c", "casc", "nc", "vss"),
         _mos(block, "MN2", "vdd", "a", "b", "vss"), _mos(block, "MN3", "b", "b", "vss", "vss")],
        _dummies(block, "DN", "MN1", "vss"),
        _mim(block, "C1", "a", "vss"),
        _mim(block, "C2", "b", "vss"),
    ]


def _pmos_mirror(block):
    return [
        [_mos(block, "MPB", "ibias", "ibias", "vdd", "vdd"), _mos(block, "MPT", "tail", "ibias", "vdd", "vdd"),
         _mos(block, "MPC", "casc", "ibias", "vdd", "vdd"), _mos(block, "MP7", "out", "ibias", "vdd", "vdd")],
        _dummies(block, "DP", "MP7", "vdd"),
    ]


def _second_stage(block):
    return [
        [_mos(block, "MN6", "x", "c", "vss", "vss"), _mos(block, "MN6C", "out", "casc", "x", "vss"),
         _mos(block, "MNC", "casc", "casc", "nd", "vss"), _mos(block, "MND", "nd", "casc", "vss", "vss")],
        _dummies(block, "DN", "MN6", "vss"),
    ]


def _bias_and_output(block):
    """Bias, second stage and compensation as flat devices, for the reference."""
    return [
        [_mos(block, "MPB", "ibias", "ibias", "vdd", "vdd"), _mos(block, "MPT", "tail", "ibias", "vdd", "vdd"),
         _mos(block, "MPC", "casc", "ibias", "vdd", "vdd"), _mos(block, "MNC", "casc", "casc", "nd", "vss"),
         _mos(block, "MND", "nd", "casc", "vss", "vss")],
        [_mos(block, "MN6", "x", "c", "vss", "vss"), _mos(block, "MN6C", "out", "casc", "x", "vss"),
         _mos(block, "MP7", "out", "ibias", "vdd", "vdd")],
        _resistor(block, "RZ", "c", "cz"),
        _mim(block, "CC", "cz", "out"),
    ]


def _emi_opamp(block):
    return [
        _resistor(block, "RF1", "inp", "inp_f") + _resistor(block, "RF2", "inn", "inn_f"),
        [_subcell("input_pair", "xpair", {"inp": "inp_f", "inn": "inn_f", "tail": "tail", "da": "a", "db": "c",
                                           "vss": "vss"})],
        [_subcell("load_mirror", "xload", {"a": "a", "c": "c", "casc": "casc", "vdd": "vdd", "vss": "vss"})],
        [_subcell("pmos_mirror", "xmirror", {"ibias": "ibias", "tail": "tail", "casc": "casc", "out": "out", "vdd": "vdd",
                                             "vss": "vss"})],
        [_subcell("second_stage", "xstage", {"c": "c", "casc": "casc", "out": "out", "vss": "vss"})],
        _resistor(block, "RZ", "c", "cz"),
        _mim(block, "CC", "cz", "out"),
        _mim(block, "CF1", "inp_f", "vss"),
        _mim(block, "CF2", "inn_f", "vss"),
        _mim(block, "CT1", "tail", "inp_f"),
        _mim(block, "CT2", "tail", "inn_f"),
    ]


def _reference(block):
    return [
        [_mos(block, "MP1", "a", "inn", "tail", "tail"), _mos(block, "MP2", "c", "inp", "tail", "tail"),
         _mos(block, "MN1", "a", "a", "vss", "vss"), _mos(block, "MN4", "c", "a", "vss", "vss")],
    ] + _bias_and_output(block)


# xschem files


def _cell_pins(cell):
    """Pin positions of a cell symbol: inputs down the left edge, the rest down the right."""
    left = [name for name, direction in PORTS[cell] if direction == "in"]
    right = [name for name, direction in PORTS[cell] if direction != "in"]
    pins = {}
    for side, names in ((-1, left), (1, right)):
        for index, name in enumerate(names):
            pins[name] = (side * (CELL_HALF_WIDTH + 20), (index + 1) * CELL_PIN_PITCH)
    return pins


def _symbol_text(kit_name, cell):
    pins = _cell_pins(cell)
    bottom = max(y for _, y in pins.values()) + CELL_PIN_PITCH
    half = CELL_HALF_WIDTH

    # Title, subcircuit format and the box
    lines = [
        "v {" + VERSION,
        HEADER.format(cell=cell, kit=kit_name),
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -{half} 0 {half} 0 {{}}",
        f"L 4 -{half} {bottom} {half} {bottom} {{}}",
        f"L 4 -{half} 0 -{half} {bottom} {{}}",
        f"L 4 {half} 0 {half} {bottom} {{}}",
    ]

    # Pins in port order, which sets the order of the subcircuit's nodes
    for name, direction in PORTS[cell]:
        x, y = pins[name]
        edge = half if x > 0 else -half
        lines.append(f"L 4 {edge} {y} {x} {y} {{}}")
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={direction}}}")
        text_x = edge - 5 if x > 0 else edge + 5
        lines.append(f"T {{{name}}} {text_x} {y - 6} 0 {1 if x > 0 else 0} 0.2 0.2 {{}}")

    # Cell and instance names
    lines.append(f"T {{@symname}} -{half} -30 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} -{half} {bottom + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def _schematic_text(kit_name, cell, rows):
    # Title lines and the cell name
    lines = ["v {" + VERSION, HEADER.format(cell=cell, kit=kit_name), "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{cell}}} 0 -120 0 0 0.6 0.6 {{}}")

    # Port pins in port order
    for index, (name, direction) in enumerate(PORTS[cell]):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} 0 {index * PORT_PITCH} 0 0 {{name=p{index + 1} lab={name}}}")

    # Instances on a grid, each pin with a net label
    labels = 0
    y = 0
    for group in rows:
        for start in range(0, len(group), COLUMNS):
            row = group[start:start + COLUMNS]
            for column, (symbol, kind, properties, nets) in enumerate(row):
                x = DEVICE_X + column * COLUMN_PITCH
                lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{_properties(properties)}}}")
                pins = PINS[kit_name][kind] if kind in PINS[kit_name] else _cell_pins(kind)
                for pin, net in nets.items():
                    pin_x, pin_y = pins[pin]
                    bulk = pin.lower() == "b" and kind in BULK_LABEL
                    label_x, label_y = BULK_LABEL[kind] if bulk else (pin_x, pin_y)
                    if (label_x, label_y) != (pin_x, pin_y):
                        lines.append(f"N {x + pin_x} {y + pin_y} {x + label_x} {y + label_y} {{lab={net}}}")
                    labels += 1
                    lines.append(f"C {{devices/lab_pin.sym}} {x + label_x} {y + label_y} 0 {1 if label_x > 0 else 0} "
                                 f"{{name=l{labels} lab={net}}}")
            y += ROW_PITCH
    return "\n".join(lines) + "\n"


def _properties(properties):
    return " ".join(f"{key}={value}" for key, value in properties)
