# Immunity sizing, step 8

import concurrent.futures
import itertools
import json
import math
import pathlib
import shutil
import time

from hodemir import benches
from hodemir import corners as corner_files
from hodemir import design as designs
from hodemir import kits, lut, tail
from hodemir.design import DesignError
from hodemir.emi import bench as emi_bench
from hodemir.emi import search
from hodemir.sizing import choices as choice_files
from hodemir.sizing import opamp, simulate, split as split_study

FREQUENCY_HZ = 100e6
MOST_CANDIDATES = 24
MOST_FAULT_COPIES = 6
UGF_FLOOR_MHZ = 4.0
PM_FLOOR_DEG = 47.0
GUARD_DB = 2.0
SPLIT_KEYS = ("rf_ohm", "cf_units", "ct_units", "cc_units", "rz_ohm")
SHARE_DECK = pathlib.Path("benches/share.sp")
REJECTION_DECK = pathlib.Path("benches/rejection.sp")


class ImmunityError(DesignError):
    pass


def run(kit, design, limits, config, tables, out, folder, jobs=4, log=print):
    """Run step 8 for one kit and write the immunity file; return its contents."""
    started = time.monotonic()
    choices = choice_files.load(design, kit.NAME)
    ranges = choices.immunity
    if ranges is None:
        raise ImmunityError(f"{design} has no [immunity] table of ranges for step 8")
    if ranges["candidates"] > MOST_CANDIDATES or ranges["fault_copies"] > MOST_FAULT_COPIES:
        raise ImmunityError(f"{design}: step 8 tries at most {MOST_CANDIDATES} candidates and {MOST_FAULT_COPIES} "
                            f"fault copies, not {ranges['candidates']} and {ranges['fault_copies']}")
    signoff_corners = corner_files.load(limits)
    margin_db = margin_limit(limits)
    planted = split_study.faults(config, fails="spec:emi_margin_100mhz")
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    grid = candidates(ranges)
    log(f"immunity: {len(grid)} splits in the design file's ranges")
    common = {"kit": kit.NAME, "design": str(design), "limits": str(limits), "tables": str(tables)}

    # Steps 1 to 7 of every split, and of the design file's own, on the tables
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        jobs_of = {pool.submit(_predict, dict(common, split=entry["split"], folder=str(folder / entry["name"]))):
                   entry for entry in grid}
        own = pool.submit(_predict, dict(common, split=None, folder=str(folder / "design_file")))
        for future in concurrent.futures.as_completed(jobs_of):
            entry = jobs_of[future]
            entry.update(future.result())
            log(f"immunity: {entry['name']} predicted, least UGF {least(entry['predicted'], 'ugf_mhz'):.2f} MHz, "
                f"least PM {least(entry['predicted'], 'pm_deg'):.1f} deg")
        own = own.result()

    # Share of the drive at inp_f: the worst corner on the design file's split, then one AC run each
    corners_of = {corner.name: corner for corner in signoff_corners}
    own_shares = {name: share(kit, own["sizing_path"], corners_of[name], folder / "design_file" / f"share_{name}")
                  for name in corners_of}
    worst = max(own_shares, key=lambda name: (own_shares[name], name))
    log(f"immunity: the design file's split passes {own_shares[worst]:.3f} of the drive at {worst}, its worst corner")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        values = pool.map(lambda entry: share(kit, entry["sizing_path"], corners_of[worst],
                                              folder / entry["name"] / "share"), grid)
        for entry, value in zip(grid, values):
            entry["share"] = round(value, 5)

    # Simulate the candidates in the order of their share, while the loop model keeps them
    ordered = order(grid)
    for entry in ordered:
        entry["dropped"] = dropped(entry["predicted"], signoff_corners)
    kept = [entry for entry in ordered if entry["dropped"] is None][:ranges["candidates"]]
    for entry in ordered:
        if entry["dropped"] is None and entry not in kept:
            entry["dropped"] = f"past the count of {ranges['candidates']} candidates"
    log(f"immunity: simulating {len(kept)} candidates at {', '.join(corners_of)}")
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(_simulate, dict(common, split=entry["split"], folder=str(folder / entry["name"]))):
                   entry for entry in kept}
        for future in concurrent.futures.as_completed(futures):
            entry = futures[future]
            entry.update(future.result())
            judge(entry, margin_db, signoff_corners)
            log(f"immunity: {entry['name']} margins {shown(entry['margins'], signoff_corners)}, "
                f"{len(entry['missed_rows'])} rows missed, {len(entry['shortfalls'])} guard-band shortfalls")

    # Plant each fault in copies of the best candidates
    copies = fault_choice(kept, ranges["fault_copies"] // max(1, len(planted)))
    log(f"immunity: fault copies of {', '.join(entry['name'] for entry in copies) or 'no candidate'}")
    cases = [(entry, name) for entry in copies for name in planted]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = pool.map(lambda case: _fault(kit, case[0], case[1], planted[case[1]], signoff_corners,
                                             folder / case[0]["name"]), cases)
        for (entry, name), margins in zip(cases, found):
            entry.setdefault("faults", {})[name] = margins
            log(f"immunity: {entry['name']} with {name}: {shown(margins, signoff_corners)}")
    for entry in kept:
        entry["faults_caught"] = {name: caught(margins, margin_db) for name, margins in entry.get("faults", {}).items()}

    # Choose and write
    chosen, why = choose(kept, list(planted))
    result = {
        "generated": f"by 'hodemir immunity --kit {kit.NAME}' from {design} and {limits}; do not edit",
        "kit": kit.NAME,
        "frequency_hz": FREQUENCY_HZ,
        "corners": list(corners_of),
        "worst_corner": worst,
        "design_file_shares": {name: round(value, 5) for name, value in own_shares.items()},
        "limits": {"margin_db": margin_db, "guard_db": GUARD_DB, "ugf_floor_mhz": UGF_FLOOR_MHZ,
                   "pm_floor_deg": PM_FLOOR_DEG},
        "ranges": ranges,
        "faults": list(planted),
        "counts": {"splits": len(grid), "simulated": len(kept), "fault_copies": len(cases),
                   "dropped": sum(1 for entry in ordered if entry["dropped"] is not None)},
        "minutes": round((time.monotonic() - started) / 60, 1),
        "candidates": [_stored(entry) for entry in ordered],
        "chosen": None if chosen is None else {
            "name": chosen["name"], "split": chosen["split"], "why": why,
            "faults_missed": [name for name in planted if not chosen.get("faults_caught", {}).get(name)],
            "sizing": chosen["outline"], "predicted_sizing": chosen["predicted_outline"]},
    }
    if chosen is None:
        raise ImmunityError(f"no candidate of {design} could be simulated; see {folder}")
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    log(f"immunity: chose {chosen['name']} ({why}) in {result['minutes']} minutes -> {out}")
    return result


def margin_limit(limits):
    """The 100 MHz row's limit (dB) of the limits file; a file without it fails."""
    data = choice_files.read_toml(pathlib.Path(limits), "limits file")
    for row in data.get("spec", []):
        if row.get("name") == "emi_margin_100mhz" and isinstance(row.get("min"), (int, float)):
            return float(row["min"])
    raise ImmunityError(f"{limits}: no spec row emi_margin_100mhz with a min")


def candidates(ranges):
    """Every symmetric split of the ranges, named in a fixed order."""
    grid = []
    splits = itertools.product(ranges["rf_ohm"], ranges["cf_units"], ranges["ct_units"], ranges["compensation"])
    for number, (rf_ohm, cf_units, ct_units, (cc_units, rz_ohm)) in enumerate(splits, 1):
        grid.append({"name": f"c{number:02d}", "split": {"rf_ohm": rf_ohm, "cf_units": cf_units, "ct_units": ct_units,
                                                         "cc_units": cc_units, "rz_ohm": rz_ohm}})
    return grid


def order(grid):
    """Candidates by the share of the drive at inp_f, the least first, then by passive area and name."""
    return sorted(grid, key=lambda entry: (entry["share"], entry["area_um2"], entry["name"]))


def dropped(predicted, signoff_corners):
    """Why the loop model drops a candidate (its tolerance below the limits at a sign-off corner), or None."""
    for corner in signoff_corners:
        figure = predicted.get(corner.name)
        if figure is None or "error" in figure:
            return f"{corner.name}: no operating point in the tables"
        if figure["ugf_mhz"] < UGF_FLOOR_MHZ:
            return f"{corner.name}: predicted UGF {figure['ugf_mhz']:.2f} MHz below {UGF_FLOOR_MHZ:g} MHz"
        if figure["pm_deg"] < PM_FLOOR_DEG:
            return f"{corner.name}: predicted PM {figure['pm_deg']:.1f} deg below {PM_FLOOR_DEG:g} deg"
    return None


def judge(entry, margin_db, signoff_corners):
    """Add the rows missed at the limits (the 100 MHz row included) and the guard-band shortfalls to a candidate."""
    entry["missed_rows"] = list(entry["missed_rows_loop"])
    entry["shortfalls"] = list(entry["shortfalls_loop"])
    values = [entry["margins"].get(corner.name, {}).get("margin_db") for corner in signoff_corners]
    if any(value is None or value < margin_db for value in values):
        entry["missed_rows"].append("emi_margin_100mhz")
    for corner, value in zip(signoff_corners, values):
        if value is not None and margin_db <= value < margin_db + GUARD_DB:
            entry["shortfalls"].append(f"{corner.name}: 100 MHz margin {value:.2f} dB below "
                                       f"{margin_db + GUARD_DB:g} dB")
    known = [value for value in values if value is not None]
    entry["least_margin_db"] = min(known) if len(known) == len(values) else None


def standing(entry):
    """Sort key of a simulated candidate without its faults: rows missed, guard-band shortfalls, margin, area."""
    least_margin = entry["least_margin_db"]
    return (len(entry["missed_rows"]), len(entry["shortfalls"]), -math.inf if least_margin is None else -least_margin,
            entry["area_um2"], entry["name"])


def qualified(entry):
    return not entry["missed_rows"] and not entry["shortfalls"]


def fault_choice(kept, count):
    """The candidates that get fault copies: those holding every row and guard band, the smallest first, then the best."""
    holding = sorted((entry for entry in kept if qualified(entry)), key=lambda entry: (entry["area_um2"], entry["name"]))
    rest = sorted((entry for entry in kept if not qualified(entry)), key=standing)
    return (holding + rest)[:count]


def caught(margins, margin_db):
    """True where the 100 MHz row fails with the fault at one corner or more, as in sign-off; None with no value."""
    values = [figure.get("margin_db") for figure in margins.values()]
    if any(value is not None and value < margin_db for value in values):
        return True
    if any(value is None for value in values):
        return None
    return False


def choose(kept, faults):
    """The candidate that step 8 keeps, and why.

    The smallest passive area among those that hold every binding row with its guard band and catch every fault;
    failing that, the same without the faults, the fewest faults missed first; failing that, the best standing.
    """
    holding = [entry for entry in kept if qualified(entry)]
    catching = [entry for entry in holding if all(entry.get("faults_caught", {}).get(name) for name in faults)]
    if catching:
        return (min(catching, key=lambda entry: (entry["area_um2"], entry["name"])),
                "the smallest passive area that holds every row with its guard band and catches every fault")
    if holding:
        best = min(holding, key=lambda entry: (sum(not entry.get("faults_caught", {}).get(name) for name in faults),
                                               entry["area_um2"], entry["name"]))
        return best, "holds every row with its guard band, but no such candidate catches every fault"
    if kept:
        return min(kept, key=standing), "no candidate holds every row with its guard band; the best standing"
    return None, "no candidate was simulated"


def least(figures, key):
    values = [figure[key] for figure in figures.values() if "error" not in figure and figure.get("signoff", True)]
    return min(values) if values else math.nan


def shown(margins, signoff_corners):
    words = []
    for corner in signoff_corners:
        figure = margins.get(corner.name, {})
        words.append(f"{figure['margin_db']:.2f}" if "margin_db" in figure else "no value")
    return " / ".join(words) + " dB"


def passive_area(amplifier):
    """Drawn area (um2) of the MIM units and resistor bodies that step 8 sizes."""
    area = 0.0
    for name in ("CF1", "CF2", "CT1", "CT2", "CC"):
        capacitor = amplifier["capacitors"][name]
        area += capacitor["units"] * capacitor["unit_um"] ** 2
    for name in ("RF1", "RF2", "RZ"):
        resistor = amplifier["resistors"][name]
        area += resistor["segments"] * resistor["width_um"] * resistor["segment_length_um"]
    return round(area, 2)


def outline(block):
    """What a sizing draws: each device's type, fingers and length, each MIM's units and each resistor's segments."""
    return {
        "devices": {name: [device["type"], device["fingers"], device["length_um"]]
                    for name, device in sorted(block["devices"].items())},
        "capacitors": {name: [capacitor["units"], capacitor["unit_um"]] for name, capacitor in sorted(block["capacitors"].items())},
        "resistors": {name: [resistor["segments"], resistor["width_um"], resistor["segment_length_um"]]
                      for name, resistor in sorted(block["resistors"].items())},
    }


def read(path, kit_name):
    """The immunity file of a kit, or None where there is none; a garbled one fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        chosen = data["chosen"]
        split = {key: chosen["split"][key] for key in SPLIT_KEYS}
        for key in ("sizing", "predicted_sizing"):
            if not isinstance(chosen[key], dict) or set(chosen[key]) != {"devices", "capacitors", "resistors"}:
                raise ValueError(f"chosen.{key} is not a sizing outline")
        if data["kit"] != kit_name:
            raise ValueError(f"it is for kit '{data['kit']}'")
        margins = chosen_margins(data)
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise ImmunityError(f"{path} is not a readable immunity file ({error}); run 'hodemir immunity --kit {kit_name}'") from None
    return {"path": str(path), "split": split, "sizing": chosen["sizing"], "predicted_sizing": chosen["predicted_sizing"],
            "margins": margins, "data": data}


def chosen_margins(data):
    """The chosen candidate's 100 MHz figures by corner."""
    name = data["chosen"]["name"]
    entry = next((entry for entry in data["candidates"] if entry["name"] == name), None)
    if entry is None or not isinstance(entry.get("margins"), dict):
        raise ValueError(f"the chosen candidate {name} has no margins")
    return entry["margins"]


def check(result, immunity, kit_name, simulated=True):
    """Fail, naming the command to run, where a sizing differs from the one that the immunity file was measured on."""
    stored = immunity["sizing"] if simulated else immunity["predicted_sizing"]
    found = outline(result["amplifier"])
    differences = [f"{part} {name}: {found[part].get(name)} against {stored[part].get(name)}"
                   for part in ("devices", "capacitors", "resistors")
                   for name in sorted(set(found[part]) | set(stored[part])) if found[part].get(name) != stored[part].get(name)]
    if differences:
        raise ImmunityError(f"the sizing differs from the one that {immunity['path']} was measured on "
                            f"({'; '.join(differences[:4])}); run 'hodemir immunity --kit {kit_name}'")


def share(kit, sizing_path, corner, folder):
    """The magnitude of the drive that reaches inp_f at 100 MHz in the follower, by one AC run of the share bench."""
    folder = pathlib.Path(folder)
    sizing = json.loads(pathlib.Path(sizing_path).read_text())
    netlist = clean_netlist(kit, sizing, folder)
    values = benches.run(kit, corner, SHARE_DECK, [netlist], folder / "run", ("share_100mhz",))
    return values["share_100mhz"][0]


def clean_netlist(kit, sizing, folder):
    """The sizing netlist of the amplifier, with the tail estimate, and the reference's netlist beside it, in folder."""
    from hodemir import schematic

    schematic.write(sizing, folder / "xschem")
    schematic.netlist(kit, folder / "xschem", folder / "netlist", ["emi_opamp", "reference"])
    netlist, _ = simulate.sizing_netlist(kit, sizing, folder / "netlist")
    return netlist


def _predict(job):
    """Steps 1 to 7 of one split on the tables, in a worker process."""
    kit = kits.load(job["kit"])
    folder = pathlib.Path(job["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    result = opamp.size(kit, job["design"], job["limits"], pathlib.Path(job["tables"]), None, emi=False,
                        log=lambda text: None, split=job["split"])
    path = folder / "predicted.json"
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    amplifier = result["amplifier"]
    values = {"rf_kohm": round(amplifier["resistors"]["RF1"]["ohm"] / 1e3, 3),
              "cf_ff": amplifier["capacitors"]["CF1"]["value_ff"], "ct_ff": amplifier["capacitors"]["CT1"]["value_ff"],
              "cc_pf": round(amplifier["capacitors"]["CC"]["value_ff"] / 1e3, 3),
              "rz_kohm": round(amplifier["resistors"]["RZ"]["ohm"] / 1e3, 3)}
    return {"sizing_path": str(path), "area_um2": passive_area(amplifier), "values": values,
            "predicted": {name: {key: figure.get(key) for key in ("gain_db", "ugf_mhz", "pm_deg", "error", "signoff")
                                 if key in figure}
                          for name, figure in result["corners"].items()},
            "predicted_outline": outline(result["amplifier"])}


def _simulate(job):
    """Step 9 of one split, then its rejection and 100 MHz EMI benches at every sign-off corner, in a worker process."""
    kit = kits.load(job["kit"])
    folder = pathlib.Path(job["folder"])
    signoff_corners = corner_files.load(job["limits"])
    result = opamp.size(kit, job["design"], job["limits"], pathlib.Path(job["tables"]), folder / "runs", emi=False,
                        log=lambda text: None, split=job["split"])
    path = folder / "sizing.json"
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    targets = choice_files.targets(job["limits"], choice_files.load(job["design"], kit.NAME))
    run_folder = folder / "runs" / f"round_{result['chosen_round']}"
    netlist = run_folder / "netlist" / ("emi_opamp_sizing.spice" if tail.known(kit) else "emi_opamp.spice")
    reference = run_folder / "netlist" / "reference.spice"

    rejection = {corner.name: rejection_figures(kit, corner, netlist, folder / "rejection" / corner.name)
                 for corner in signoff_corners}
    margins = {corner.name: emi(kit, corner, netlist, reference, folder / "emi" / corner.name)
               for corner in signoff_corners}
    simulated = result["simulated"]
    return {
        "sizing_path": str(path),
        "simulated": {name: {key: figure.get(key) for key in ("gain_db", "ugf_mhz", "pm_deg", "loop_1mhz_db", "idd_ua",
                                                                "window_v", "load_zeta", "ringing_mv",
                                                                "offset_3sigma_mv", "error")
                             if key in figure}
                      for name, figure in simulated.items()},
        "missed_rows_loop": opamp.missed_rows(simulated, targets, signoff_corners),
        "shortfalls_loop": result["shortfalls"],
        "rejection": rejection,
        "margins": margins,
        "outline": outline(result["amplifier"]),
        "chosen_round": result["chosen_round"],
        "tail_estimate_ff": (tail.estimate(kit, designs.from_sizing(result))["tail_vss_ff"] if tail.known(kit) else None),
    }


def rejection_figures(kit, corner, netlist, folder):
    """CMRR and PSRR at 1 MHz at one corner, or the bench's failure."""
    try:
        values = benches.run(kit, corner, REJECTION_DECK, [netlist], folder, ("cmrr_db", "psrr_db"))
    except benches.BenchError as error:
        return {"error": str(error)}
    return {"cmrr_db": round(values["cmrr_db"][0], 2), "psrr_db": round(values["psrr_db"][0], 2)}


def emi(kit, corner, netlist, reference, folder):
    """The 100 MHz EMI bench at one corner; its figures, or its failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(benches.header(kit, corner))
    setup = emi_bench.Setup(corner.name, corner.name, header, pathlib.Path(netlist), pathlib.Path(reference), folder,
                            float(corner.param("shift_v")), lut.startup_file(kit))
    try:
        figures = emi_bench.measure(setup, FREQUENCY_HZ)
    except search.SearchError as error:
        return {"error": str(error)}
    return {"margin_db": round(figures["margin_db"], 3), "threshold_mv": round(figures["threshold_v"] * 1e3, 2),
            "reference_mv": round(figures["reference_v"] * 1e3, 2), "runs": figures["runs"],
            "reference_runs": figures["reference"]["runs"], "amplifier_runs": figures["emi_opamp"]["runs"],
            "stop_us": round(figures["stop_s"] * 1e6, 4), "note": figures["note"]}


def _fault(kit, entry, name, patch, signoff_corners, folder):
    """The 100 MHz EMI bench on a copy of a candidate with one fault planted, against its clean reference."""
    sizing_path = pathlib.Path(entry["sizing_path"])
    netlist = patched_netlist(kit, sizing_path, name, patch, pathlib.Path(folder) / f"fault_{name}")
    reference = sizing_path.parent / "runs" / f"round_{entry['chosen_round']}" / "netlist" / "reference.spice"
    return {corner.name: emi(kit, corner, netlist, reference, netlist.parents[1] / "emi" / corner.name)
            for corner in signoff_corners}


def patched_netlist(kit, sizing_path, name, patch, where):
    """The sizing netlist, with the tail estimate, that a copy of the package with a patch applied writes for a sizing."""
    where = pathlib.Path(where)
    if where.exists():
        shutil.rmtree(where)
    source = where / "source"
    shutil.copytree(split_study.PACKAGE, source / "hodemir", ignore=shutil.ignore_patterns("__pycache__"))
    split_study.checked(["patch", "--quiet", "-p1", "-d", str(source), "-i", str(pathlib.Path(patch).resolve())],
                         f"the patch of {name}")
    split_study.write_netlists(kit.NAME, pathlib.Path(sizing_path), where, source)
    netlist, _ = simulate.sizing_netlist(kit, json.loads(pathlib.Path(sizing_path).read_text()), where / "netlist")
    return netlist


def _stored(entry):
    keys = ("name", "split", "values", "share", "area_um2", "predicted", "dropped", "simulated", "missed_rows", "shortfalls",
            "least_margin_db", "margins", "rejection", "faults", "faults_caught", "chosen_round", "tail_estimate_ff")
    return {key: entry[key] for key in keys if key in entry}
