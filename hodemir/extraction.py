# Extracted figures of the drawn cells

import json
import pathlib
import re
import subprocess

import klayout.db as db

from hodemir import design as designs


class ExtractionError(designs.DesignError):
    pass


VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk]?)$", re.IGNORECASE)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
DEVICES = "XMRD"


def extract(config, cells, root="."):
    """Extract cells with sign-off's extraction, run in root. Return the netlists it writes."""
    command = ["signoff", "extract", str(config), *cells]
    try:
        completed = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractionError("signoff is not on PATH, so the cells cannot be extracted") from None
    if completed.returncode:
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-5:]
        raise ExtractionError(f"'{' '.join(command)}' ended with {completed.returncode}: " + " / ".join(tail))

    # Each cell's netlist must be there
    paths = [pathlib.Path(root) / "build" / "extracted" / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ExtractionError(f"the extraction wrote no {', '.join(missing)}")
    return paths


def capacitances(path, cell):
    """{(net, net): farad} of every capacitor in the cell's subcircuit, the two nets sorted in each key."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractionError(f"no extracted netlist {path}")

    # Join continuation lines
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))

    # Capacitors of the subcircuit; devices are passed over, anything else is refused
    found, inside, closed = {}, False, False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            closed = closed or inside
            inside = False
        elif inside and keyword[0] == "c":
            match = VALUE.match(words[3]) if len(words) >= 4 else None
            if match is None:
                raise ExtractionError(f"{path}:{number}: a capacitor without a value: {line}")
            key = tuple(sorted(words[1:3]))
            found[key] = found.get(key, 0.0) + float(match.group(1)) * SCALE[match.group(2).lower()]
        elif inside and keyword[0] not in DEVICES.lower():
            raise ExtractionError(f"{path}:{number}: unread line: {line}")
    if not closed:
        raise ExtractionError(f"{path}: no complete subcircuit {cell}")
    return found


def well_area_um2(kit, gds, cell):
    """Area of the cell's n-well, merged."""
    layout = db.Layout()
    layout.read(str(gds))
    top = next((c for c in layout.top_cells() if c.name == cell), None)
    if top is None:
        raise ExtractionError(f"{gds}: no top cell {cell}")
    well = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["nwell"]))).merged()
    return well.area() * layout.dbu ** 2


def tail(kit, gds, netlist, cell="input_pair"):
    """The tail's capacitance to vss in the extracted pair, with the n-well's share worked from its area."""
    capacitance = capacitances(netlist, cell).get(("tail", "vss"))
    if capacitance is None:
        raise ExtractionError(f"{netlist}: no capacitance from tail to vss in {cell}")
    area = well_area_um2(kit, gds, cell)
    return {"cell": cell, "tail_vss_ff": round(capacitance * 1e15, 2), "well_um2": round(area, 2),
            "well_ff": round(area * kit.NWELL_AREA_F_UM2 * 1e15, 2)}


def write(kit, config, gds_folder, out):
    """Extract the input pair and write its tail figures."""
    gds = pathlib.Path(gds_folder) / "input_pair.gds"
    netlist, = extract(config, ["input_pair"])
    figures = {"generator": f"hodemir extract --kit {kit.NAME}", "input_pair": tail(kit, gds, netlist)}
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    return figures
