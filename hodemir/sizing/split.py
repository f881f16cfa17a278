# Immunity split by hand, in place of sizing step 8 on a kit where it does not run yet
#
# Each attempt of a split file changes some choices of the design file (the filter resistor, the filter and
# tail-node capacitors, the pair's lengths). The study sizes the amplifier with those choices (step 9 without its
# EMI benches), writes the clean netlists and those of each planted fault of the sign-off configuration (the
# fault's patch applied to a copy of the package, as sign-off applies it to a copy of the project), and runs the
# EMI bench at the split file's frequency at every sign-off corner. The margins go into a JSON file that the
# sizing report prints. The study runs outside CI, and its bench may use more transients than the EMI method's
# count, which the split file states; sign-off's own benches keep the method's count.

import concurrent.futures
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from hodemir import corners as corner_files
from hodemir.design import DesignError
from hodemir.emi import bench as emi_bench
from hodemir.sizing import choices

PACKAGE = pathlib.Path(__file__).parents[1]
FIGURES = ("margin_db", "threshold_mv", "reference_mv", "runs")
OVERRIDES = {"filter": ("rf_ohm", "cf_units", "ct_units"), "device.MP1": ("gm_id", "lengths_um")}
MINUTES = 30


class SplitError(RuntimeError):
    pass


def read(path):
    """The split file: kit, frequency, study limit and attempts, each with its overrides; a garbled one fails."""
    path = pathlib.Path(path)
    try:
        study = choices.read_toml(path, "split file")
    except DesignError as error:
        raise SplitError(str(error)) from None
    for key in ("kit", "frequency_hz", "limit", "attempt"):
        if key not in study:
            raise SplitError(f"{path} gives no {key}")
    if not isinstance(study["limit"], int) or study["limit"] < emi_bench.LIMIT:
        raise SplitError(f"{path}: limit {study['limit']!r} must be a whole number of at least {emi_bench.LIMIT}")
    frequency_hz = study["frequency_hz"]
    if isinstance(frequency_hz, bool) or not isinstance(frequency_hz, (int, float)) or not 0 < frequency_hz < math.inf:
        raise SplitError(f"{path}: frequency_hz {study['frequency_hz']!r} must be positive")
    names = [attempt.get("name") for attempt in study["attempt"]]
    if None in names or len(set(names)) != len(names):
        raise SplitError(f"{path}: every attempt needs a name of its own")
    for attempt in study["attempt"]:
        for section, values in attempt.get("choices", {}).items():
            unknown = set(values) - set(OVERRIDES.get(section, ()))
            if section not in OVERRIDES or unknown:
                raise SplitError(f"{path}: attempt {attempt['name']} changes {section} {sorted(unknown)}, which the "
                                 f"study does not change; it changes {OVERRIDES}")
    return study


def override(text, section, key, value):
    """The design file's text with one key of one section set to value; a missing section or key fails."""
    header = re.search(rf"^\[{re.escape(section)}\]\s*$", text, re.M)
    if header is None:
        raise SplitError(f"the design file has no [{section}]")
    end = re.search(r"^\[", text[header.end():], re.M)
    body_end = header.end() + (end.start() if end else len(text) - header.end())
    body = text[header.end():body_end]
    body, count = re.subn(rf"^{re.escape(key)}\s*=.*$", f"{key} = {toml_value(value)}", body, count=1, flags=re.M)
    if count != 1:
        raise SplitError(f"the design file's [{section}] has no {key}")
    return text[:header.end()] + body + text[body_end:]


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SplitError(f"{value!r} is not a number or a list of numbers")
    return repr(value)


def faults(config, fails=None):
    """The planted faults of a sign-off configuration, {name: patch}, or only those that must fail one item."""
    try:
        entries = choices.read_toml(pathlib.Path(config), "sign-off configuration").get("fault", [])
    except DesignError as error:
        raise SplitError(str(error)) from None
    found = {entry["name"]: pathlib.Path(entry["patch"]) for entry in entries
             if fails is None or entry.get("fails") == fails}
    if not found:
        raise SplitError(f"{config} lists no [[fault]]" + (f" that must fail {fails}" if fails else ""))
    return found


def margins(text, error, code):
    """The bench's figures, or its failure line; a run that ends well without every figure fails the study."""
    if code != 0:
        lines = [line for line in error.splitlines() if line.startswith("emi: ")]
        if code == 1 and lines:
            return {"error": lines[-1].removeprefix("emi: ")}
        raise SplitError(f"the EMI bench ended with {code}: {error.strip()[-400:]}")
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        try:
            found[name] = float(match[1])
        except (TypeError, ValueError):
            raise SplitError(f"the EMI bench printed no number for {name}") from None
    found["bound"] = "note: no crossing" in text
    return found


def run(split_path, config, design, limits, tables, out, folder, jobs=2, log=print):
    """Run every attempt and write the JSON file of its margins."""
    study = read(split_path)
    kit = study["kit"]
    planted = faults(config)
    sign_off = [corner.name for corner in corner_files.load(limits)]
    base = pathlib.Path(design).read_text()
    folder = pathlib.Path(folder)
    attempts = []
    for index, attempt in enumerate(study["attempt"]):
        where = folder / f"attempt{index}"
        if where.exists():
            shutil.rmtree(where)
        where.mkdir(parents=True)

        # Write the attempt's design file and size it
        text = base
        for section, values in attempt.get("choices", {}).items():
            for key, value in values.items():
                text = override(text, section, key, value)
        (where / "design.toml").write_text(text)
        log(f"split: {attempt['name']}: sizing")
        sized = _python(["size", "--kit", kit, "--design", str(where / "design.toml"), "--limits", str(limits),
                         "--tables", str(tables), "--out", str(where / "sizing.json"), "--report",
                         str(where / "report.md"), "--runs", str(where / "runs"), "--without-emi"], PACKAGE.parent)
        shortfalls = [line.removeprefix("size: SHORT ") for line in sized.stdout.splitlines()
                      if line.startswith("size: SHORT ")]

        # Netlist the clean design and each fault
        netlists = {"clean": write_netlists(kit, where / "sizing.json", where / "clean", PACKAGE.parent)}
        for name, patch in planted.items():
            source = where / f"source_{name}"
            shutil.copytree(PACKAGE, source / "hodemir", ignore=shutil.ignore_patterns("__pycache__"))
            checked(["patch", "--quiet", "-p1", "-d", str(source), "-i", str(pathlib.Path(patch).resolve())],
                     f"the patch of {name}")
            netlists[name] = write_netlists(kit, where / "sizing.json", where / name, source)

        # Run the bench on every design at every corner, against the attempt's own reference
        reference = where / "clean" / "netlist" / "reference.spice"
        cases = [(design_name, corner) for design_name in netlists for corner in sign_off]
        log(f"split: {attempt['name']}: {len(cases)} EMI searches at {study['frequency_hz'] / 1e6:g} MHz")
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            done = list(pool.map(lambda case: _bench(kit, study, limits, netlists[case[0]], reference,
                                                     where / f"emi_{case[0]}_{case[1]}", case[1]), cases))
        figures = {}
        for (design_name, corner), found in zip(cases, done):
            figures.setdefault(design_name, {})[corner] = found
            shown = f"{found['margin_db']:.2f} dB" if "margin_db" in found else found["error"]
            log(f"split: {attempt['name']}: {design_name} at {corner}: {shown}")
        attempts.append({"name": attempt["name"], "about": attempt.get("about", ""),
                         "choices": attempt.get("choices", {}), "shortfalls": shortfalls, "margins": figures})

    # Write the study
    result = {"written_by": f"hodemir split --kit {kit}", "split_file": str(split_path), "kit": kit,
              "frequency_hz": float(study["frequency_hz"]), "limit": study["limit"], "method_limit": emi_bench.LIMIT,
              "corners": sign_off, "faults": list(planted), "attempts": attempts}
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    return result


def _python(words, cwd):
    """Run the hodemir command from the package under cwd; a failure ends the study."""
    environment = dict(os.environ, PYTHONPATH=str(cwd))
    try:
        done = subprocess.run([sys.executable, "-m", "hodemir", *words], cwd=cwd, env=environment,
                              capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SplitError(f"hodemir {words[0]} ran past {MINUTES} minutes") from None
    if done.returncode != 0:
        raise SplitError(f"hodemir {' '.join(words[:3])} ended with {done.returncode}: {done.stderr.strip()[-400:]}")
    return done


def checked(command, what):
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SplitError(f"{what} does not apply: {(done.stdout + done.stderr).strip()[-400:]}")


def write_netlists(kit, sizing, folder, source):
    """Schematics and netlists of the sizing, written by the package under source; the amplifier's netlist."""
    _python(["schematic", "--kit", kit, "--sizing", str(sizing.resolve()), "--out", str((folder / "xschem").resolve())],
            source)
    _python(["netlist", "--kit", kit, "--schematics", str((folder / "xschem").resolve()), "--out",
             str((folder / "netlist").resolve())], source)
    return folder / "netlist" / "emi_opamp.spice"


def _bench(kit, study, limits, netlist, reference, folder, corner):
    words = ["emi", "--kit", kit, "--frequency", repr(float(study["frequency_hz"])), "--corner", corner,
             "--limits", str(limits), "--netlist", str(netlist), "--reference", str(reference), "--folder",
             str(folder), "--limit", str(study["limit"])]
    environment = {name: value for name, value in os.environ.items() if name not in emi_bench.SIGNOFF}
    environment["PYTHONPATH"] = str(PACKAGE.parent)
    try:
        done = subprocess.run([sys.executable, "-m", "hodemir", *words], cwd=PACKAGE.parent, env=environment,
                              capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SplitError(f"the EMI bench at {corner} ran past {MINUTES} minutes") from None
    (folder.parent / f"{folder.name}.out").write_text(done.stdout + done.stderr)
    return margins(done.stdout, done.stderr, done.returncode)
