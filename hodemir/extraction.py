# Extracted figures of the drawn cells

import concurrent.futures
import datetime
import json
import pathlib
import re
import statistics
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
    out.write_text(json.dumps(figures, indent=1) + "\n")
    return figures


# Figures of the extracted amplifier, from a sign-off run

EMI_BENCHES = ("emi_100mhz", "emi_300mhz", "emi_1000mhz")
CROSSING_BENCHES = {
    "window": ("low_v", "high_v"),
    "loop": ("gain_db", "ugf_mhz", "pm_deg"),
    "load": ("load_fn_mhz", "load_zeta"),
    "step": ("overshoot_pct", "ringing_mv"),
}
EMI_FIGURES = ("threshold_mv", "reference_mv", "margin_db")


def signoff_margins(run, corners):
    """{bench: {corner: figures}} of the EMI benches in a sign-off run folder, from each command's log.

    A bench that failed at a corner gives {"error": its message}; a log that is
    missing, or holds neither the figures nor a failure, ends in ExtractionError.
    """
    found = {}
    for bench in EMI_BENCHES:
        for corner in corners:
            path = pathlib.Path(run) / "spec" / bench / corner / "command.log"
            if not path.is_file():
                raise ExtractionError(f"no log {path}; run 'signoff run' on the configuration first")
            text = path.read_text()
            failure = re.search(r"^emi: FAIL .*$", text, re.MULTILINE)
            if failure:
                found.setdefault(bench, {})[corner] = {"error": failure.group(0)}
                continue
            figures = {}
            for name in EMI_FIGURES:
                match = re.search(rf"^{name} = ([-+\d.eE]+)$", text, re.MULTILINE)
                if match is None:
                    raise ExtractionError(f"{path}: no {name} and no failure")
                figures[name] = float(match.group(1))
            figures["bound"] = "the margin is a lower bound" in text
            found.setdefault(bench, {})[corner] = figures
    return found


def crossing(kit, corner, netlist, folder, bench_folder="benches"):
    """Run the window, loop, load and step benches at one corner on a netlist, one after another. Return their figures."""
    from hodemir import benches

    figures = {}
    for bench, expect in CROSSING_BENCHES.items():
        try:
            values = benches.run(kit, corner, pathlib.Path(bench_folder) / f"{bench}.sp", [netlist],
                                 pathlib.Path(folder) / bench, expect, flat=True)
        except benches.BenchError as error:
            raise ExtractionError(f"the {bench} bench at {corner.name} on {netlist}: {error}") from None
        figures.update({name: round(values[name][0], 4) for name in expect})
        print(f"extracted: {bench} at {corner.name} gives " + ", ".join(f"{name} {figures[name]:g}" for name in expect))
    return figures


def summary(kit, corners, crossing_corner, run, out, folder, schematic=None, offset_corners=()):
    """Write the figures of the extracted amplifier: its EMI margins and tail capacitance from a sign-off run, the
    slow and cold crossing on the extracted netlist, and, with xschem's netlist of the amplifier, the offset Monte
    Carlo of the same seeds on the schematic beside sign-off's."""
    run = pathlib.Path(run)
    netlist = run / "netlists" / "emi_opamp.spice"
    capacitance = capacitances(netlist, "emi_opamp").get(("tail", "vss"))
    if capacitance is None:
        raise ExtractionError(f"{netlist}: no capacitance from tail to vss in emi_opamp")
    report = run / "report.json"
    if not report.is_file():
        raise ExtractionError(f"no {report}; run 'signoff run' on the configuration first")
    verdict = json.loads(report.read_text()).get("verdict")
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    figures = {
        "generator": f"hodemir extracted --kit {kit.NAME}, from the sign-off run of {when} in {run} (SIGNOFF {verdict})",
        "emi": signoff_margins(run, corners),
        "tail_vss_ff": round(capacitance * 1e15, 2),
        "crossing": {"corner": crossing_corner.name, "figures": crossing(kit, crossing_corner, netlist, folder)},
    }
    if schematic is not None:
        figures["offset"] = offset_study(kit, offset_corners, run, schematic, pathlib.Path(folder) / "offset")
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(figures, indent=1) + "\n")
    return figures


# Offset Monte Carlo on the schematic against sign-off's on the extracted netlist

OFFSET_DECK = pathlib.Path("benches/offset.sp")


def signoff_offsets(run, corner, samples):
    """The offset_mv of each mismatch sample of a corner in a sign-off run folder, in seed order."""
    from hodemir import benches

    # Find the sample folders
    folder = pathlib.Path(run) / "spec" / "offset"
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = [pattern.fullmatch(path.name) for path in folder.glob(f"{corner}_sample_*")]
    numbers = sorted(int(match.group(1)) for match in found if match)
    if numbers != list(range(1, samples + 1)):
        raise ExtractionError(f"{folder} holds {len(numbers)} offset samples of {corner}, not seeds 1 to {samples}")

    # Read one figure a log
    offsets = []
    for number in numbers:
        path = folder / f"{corner}_sample_{number}" / "run.log"
        if not path.is_file():
            raise ExtractionError(f"no log {path}; run 'signoff run' on the configuration first")
        try:
            values = benches.figures(path.read_text(errors="replace"), ["offset_mv"], str(path))["offset_mv"]
        except benches.BenchError as error:
            raise ExtractionError(str(error)) from None
        if len(values) != 1:
            raise ExtractionError(f"{path}: {len(values)} offset_mv lines, not one")
        offsets.append(values[0])
    return offsets


def offset_figures(offsets):
    """Mean, standard deviation and the worst of mean plus or minus 3 sigma, signed, of a set of offsets (mV)."""
    if len(offsets) < 2:
        raise ExtractionError(f"{len(offsets)} offset samples give no standard deviation")

    # Divide by n - 1, which reproduces sign-off's input_offset row
    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
    worst = max(mean + 3 * sigma, mean - 3 * sigma, key=abs)
    return {"mean_mv": mean, "sigma_mv": sigma, "worst_mv": worst}


def schematic_offset(kit, corner, seed, netlist, folder):
    """The offset bench with one mismatch seed at a corner on a netlist (mV)."""
    from hodemir import benches

    try:
        values = benches.run(kit, corner, OFFSET_DECK, [netlist], folder, ["offset_mv"], seed=seed)
    except benches.BenchError as error:
        raise ExtractionError(f"the offset bench at {corner.name}, seed {seed}, on {netlist}: {error}") from None
    return values["offset_mv"][0]


def offset_study(kit, corners, run_folder, netlist, out_folder, samples=30, jobs=4):
    """Offset statistics of sign-off's Monte Carlo on the extracted netlist, and of the same seeds run on a netlist.

    Returns {corner: {"extracted": figures, "schematic": figures}}. The
    extracted netlist numbers its devices otherwise, so one seed need not give
    a device the same mismatch in both, and only the statistics compare.
    """
    netlist, out_folder = pathlib.Path(netlist), pathlib.Path(out_folder)
    if not netlist.is_file():
        raise ExtractionError(f"no netlist {netlist}")

    # Read sign-off's samples before any simulation
    extracted = {corner.name: signoff_offsets(run_folder, corner.name, samples) for corner in corners}
    for corner in corners:
        print(f"offset: {samples} extracted samples of {corner.name} read from {run_folder}")

    # Run the same seeds, one ngspice a sample
    schematic = {corner.name: [None] * samples for corner in corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {pool.submit(schematic_offset, kit, corner, seed, netlist, out_folder / f"{corner.name}_sample_{seed}"):
                (corner.name, seed) for corner in corners for seed in range(1, samples + 1)}
        for done, run in enumerate(concurrent.futures.as_completed(runs), 1):
            name, seed = runs[run]
            try:
                schematic[name][seed - 1] = run.result()
            except ExtractionError:
                for other in runs:
                    other.cancel()
                raise
            print(f"offset: {done} of {len(runs)}, {name} seed {seed} gives {schematic[name][seed - 1]:+.4f} mV "
                  f"on {netlist.name}")

    # Compare the statistics
    figures = {}
    for corner in corners:
        figures[corner.name] = {"extracted": offset_figures(extracted[corner.name]),
                                "schematic": offset_figures(schematic[corner.name])}
        for side, values in figures[corner.name].items():
            print(f"offset: {corner.name} {side} mean {values['mean_mv']:+.3f} mV, sigma {values['sigma_mv']:.3f} mV, "
                  f"worst {values['worst_mv']:+.3f} mV")
    return figures
