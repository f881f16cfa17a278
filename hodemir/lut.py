# Lookup tables

import bisect
import concurrent.futures
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import time
import zipfile

import numpy as np

from hodemir import kits

FORMAT = "hodemir-lut-1"
TYPES = ("nmos", "pmos")

# Stored quantities per finger (A, S, V, F). The capacitances include the
# overlaps: cgs, cgd and cgb are the gate's to each terminal, cdd is the whole
# drain node, cdb and csb are the junctions of drain and source to bulk.
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "cdb", "csb")

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
TIME_LIMIT_MINUTES = 15
FLOOR_A = 1e-30

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|could not find|no such vector|"
                    r"not a valid .* line|undefined parameter|too (few|many) parameters", re.I | re.M)


class TableError(RuntimeError):
    pass


def command(kit):
    return f"hodemir lut --kit {kit.NAME}"


def build(kit, corners, folder, jobs=2):
    """Sweep every corner in its own ngspice process and write folder/KIT/CORNER.npz for each."""
    _settings(kit)
    _library(kit)
    _compiled_models(kit)
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    out = pathlib.Path(folder) / kit.NAME
    out.mkdir(parents=True, exist_ok=True)

    # Drop the old tables first, so that a failed corner leaves none behind
    for corner in corners:
        (out / f"{corner.name}.npz").unlink(missing_ok=True)

    # Run the corners side by side
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {pool.submit(_build_corner, kit, corner, out): corner for corner in corners}
        for run in concurrent.futures.as_completed(runs):
            try:
                run.result()
            except TableError as error:
                failures.append(str(error))
    if failures:
        raise TableError("; ".join(failures))
    return [out / f"{corner.name}.npz" for corner in corners]


def load(kit, corner, folder=pathlib.Path("build/lut")):
    """Return the Table of one corner, checked against what build would write now."""
    path = pathlib.Path(folder) / kit.NAME / f"{corner.name}.npz"
    again = f"run '{command(kit)}'"
    if not path.is_file():
        raise TableError(f"{path}: no lookup table for corner {corner.name}; {again}")

    # Read every array
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {name: stored[name] for name in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable lookup table ({error}); {again}") from None

    # Check the fingerprint and the shapes
    try:
        found = str(arrays["fingerprint"])
    except KeyError:
        raise TableError(f"{path}: the table has no fingerprint; {again}") from None
    if found != fingerprint(kit, corner):
        raise TableError(f"{path}: the table is stale (deck, models or format changed); {again}")
    try:
        return Table(corner, arrays)
    except (KeyError, ValueError) as error:
        raise TableError(f"{path}: the table is incomplete ({error}); {again}") from None


class Table:
    """gm/ID lookup table of one corner, per finger, in SI units. PMOS values are magnitudes."""

    def __init__(self, corner, arrays):
        self.corner = corner
        self._lengths = tuple(float(length) for length in arrays["lengths_um"])
        self._vgs = np.asarray(arrays["vgs"], dtype=float)
        self._vds = np.asarray(arrays["vds"], dtype=float)
        self._vsb = np.asarray(arrays["vsb"], dtype=float)
        shape = (len(self._lengths), len(self._vsb), len(self._vds), len(self._vgs))
        self._data = {}
        for kind in TYPES:
            for quantity in QUANTITIES:
                values = np.asarray(arrays[f"{kind}.{quantity}"], dtype=float)
                if values.shape != shape or not np.all(np.isfinite(values)):
                    raise ValueError(f"{kind}.{quantity} has shape {values.shape}, not {shape}, or is not finite")
                self._data[kind, quantity] = values
        self._slopes = {}
        self._vgs_list = [float(value) for value in self._vgs]

    def lengths(self, kind):
        self._check_type(kind)
        return self._lengths

    def look(self, kind, length_um, quantity, vgs, vds, vsb=0.0):
        """One quantity of one finger. Monotone cubic in vgs (log for id), linear in vds and vsb."""
        self._check_type(kind)
        if quantity not in QUANTITIES:
            raise TableError(f"no quantity '{quantity}'; quantities are {', '.join(QUANTITIES)}")
        length = self._length_index(kind, length_um)
        self._check_range("vgs", vgs, self._vgs)
        self._check_range("vds", vds, self._vds)
        self._check_range("vsb", vsb, self._vsb)
        return self._point(kind, quantity, length, float(vgs), _cell(self._vds, vds), _cell(self._vsb, vsb))

    def _point(self, kind, quantity, length, vgs, vds_cell, vsb_cell):
        """The scalar form of _values, which the sizing calls most."""
        values, slopes = self._curves(kind, quantity)
        grid = self._vgs_list
        index = min(max(bisect.bisect_right(grid, vgs) - 1, 0), len(grid) - 2)
        step = grid[index + 1] - grid[index]
        t = (vgs - grid[index]) / step
        t2, t3 = t * t, t * t * t
        weights = (2 * t3 - 3 * t2 + 1, (t3 - 2 * t2 + t) * step, -2 * t3 + 3 * t2, (t3 - t2) * step)
        total = 0.0
        (vds_index, vds_weight), (vsb_index, vsb_weight) = vds_cell, vsb_cell
        for vsb_step, vsb_share in ((0, 1 - vsb_weight), (1, vsb_weight)):
            for vds_step, vds_share in ((0, 1 - vds_weight), (1, vds_weight)):
                share = vsb_share * vds_share
                if share == 0:
                    continue
                y = values[length, vsb_index + vsb_step, vds_index + vds_step]
                d = slopes[length, vsb_index + vsb_step, vds_index + vds_step]
                curve = (weights[0] * float(y[index]) + weights[1] * float(d[index]) + weights[2] * float(y[index + 1])
                         + weights[3] * float(d[index + 1]))
                total += share * (math.exp(curve) if quantity == "id" else curve)
        return total

    def vgs_for(self, kind, length_um, id_a, vds, vsb=0.0):
        """The |Vgs| at which one finger carries id_a."""
        if not id_a > 0:
            raise TableError(f"drain current {id_a} A is not positive")
        self._check_type(kind)
        length = self._length_index(kind, length_um)
        self._check_range("vds", vds, self._vds)
        self._check_range("vsb", vsb, self._vsb)
        cells = (_cell(self._vds, vds), _cell(self._vsb, vsb))

        # Blend the stored log currents at the grid points, where the cubic passes through them
        values, _ = self._curves(kind, "id")
        (vds_index, vds_weight), (vsb_index, vsb_weight) = cells
        grid = np.zeros(len(self._vgs))
        for vsb_step, vsb_share in ((0, 1 - vsb_weight), (1, vsb_weight)):
            for vds_step, vds_share in ((0, 1 - vds_weight), (1, vds_weight)):
                grid += vsb_share * vds_share * np.exp(values[length, vsb_index + vsb_step, vds_index + vds_step])
        if not grid[0] <= id_a <= grid[-1]:
            raise TableError(f"{id_a:.3g} A is outside the {kind} table ({grid[0]:.3g} to {grid[-1]:.3g} A) at "
                             f"L = {length_um} um, vds = {vds} V, vsb = {vsb} V")

        # Solve within the highest grid step that brackets the current
        below = int(np.nonzero(grid <= id_a)[0][-1])
        if below == len(grid) - 1:
            return float(self._vgs[-1])
        target = math.log(id_a)
        return self._solve(lambda vgs: math.log(self._point(kind, "id", length, vgs, *cells)) - target,
                           float(self._vgs[below]), float(self._vgs[below + 1]))

    def at_gm_id(self, kind, length_um, gm_id, vds, vsb=0.0):
        """Every quantity, with 'vgs' and 'gm_id', at the lowest Vgs above the gm/ID peak where gm/ID equals gm_id."""
        if not gm_id > 0:
            raise TableError(f"gm/ID {gm_id} 1/V is not positive")

        def ratio(vgs):
            values = np.atleast_1d(vgs)
            return (self._values(kind, length_um, "gm", values, vds, vsb)
                    / self._values(kind, length_um, "id", values, vds, vsb))

        # Find the peak on a fine grid
        fine = np.linspace(self._vgs[0], self._vgs[-1], 8 * (len(self._vgs) - 1) + 1)
        curve = ratio(fine)
        peak = int(np.argmax(curve))
        if gm_id > curve[peak]:
            raise TableError(f"gm/ID {gm_id} 1/V is above the {kind} table's peak {curve[peak]:.2f} 1/V at "
                             f"L = {length_um} um, vds = {vds} V, vsb = {vsb} V")
        if gm_id < curve[-1]:
            raise TableError(f"gm/ID {gm_id} 1/V is below the {kind} table's {curve[-1]:.2f} 1/V at "
                             f"vgs = {fine[-1]} V, L = {length_um} um, vds = {vds} V, vsb = {vsb} V")

        # Bisect on gm/ID in the first fine step below the target
        after = peak + int(np.nonzero(curve[peak:] <= gm_id)[0][0])
        if after == peak:
            vgs = float(fine[peak])
        else:
            vgs = self._bisect(lambda value: gm_id - ratio(value)[0], fine[after - 1], fine[after])
        point = {quantity: self.look(kind, length_um, quantity, vgs, vds, vsb) for quantity in QUANTITIES}
        point["vgs"] = vgs
        point["gm_id"] = point["gm"] / point["id"]
        return point

    def _values(self, kind, length_um, quantity, vgs, vds, vsb):
        """A quantity at an array of vgs, for one length, vds and vsb."""
        self._check_type(kind)
        if quantity not in QUANTITIES:
            raise TableError(f"no quantity '{quantity}'; quantities are {', '.join(QUANTITIES)}")
        length = self._length_index(kind, length_um)
        self._check_range("vds", vds, self._vds)
        self._check_range("vsb", vsb, self._vsb)
        values, slopes = self._curves(kind, quantity)

        # Corners of the vds and vsb cell
        vds_index, vds_weight = _cell(self._vds, vds)
        vsb_index, vsb_weight = _cell(self._vsb, vsb)
        total = np.zeros(len(vgs))
        for vsb_step, vsb_share in ((0, 1 - vsb_weight), (1, vsb_weight)):
            for vds_step, vds_share in ((0, 1 - vds_weight), (1, vds_weight)):
                share = vsb_share * vds_share
                if share == 0:
                    continue
                at = (length, vsb_index + vsb_step, vds_index + vds_step)
                curve = _hermite(self._vgs, values[at], slopes[at], vgs)
                total += share * (np.exp(curve) if quantity == "id" else curve)
        return total

    def _curves(self, kind, quantity):
        key = (kind, quantity)
        if key not in self._slopes:
            values = self._data[key]
            if quantity == "id":
                values = np.log(np.maximum(values, FLOOR_A))
            self._slopes[key] = (values, _pchip_slopes(self._vgs, values))
        return self._slopes[key]

    def _check_type(self, kind):
        if kind not in TYPES:
            raise TableError(f"no device type '{kind}'; types are {', '.join(TYPES)}")

    def _length_index(self, kind, length_um):
        for index, length in enumerate(self._lengths):
            if abs(length - length_um) < 1e-6:
                return index
        listed = ", ".join(f"{length:g}" for length in self._lengths)
        raise TableError(f"L = {length_um} um is not tabulated for {kind}; tabulated lengths (um): {listed}")

    def _check_range(self, name, value, grid):
        if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
            raise TableError(f"{name} = {value} V is outside the table ({grid[0]:g} to {grid[-1]:g} V)")

    @staticmethod
    def _bisect(function, low, high):
        low, high = float(low), float(high)
        low_value = function(low)
        for _ in range(60):
            middle = 0.5 * (low + high)
            value = function(middle)
            if (value > 0) == (low_value > 0):
                low, low_value = middle, value
            else:
                high = middle
            if high - low < 1e-7:
                break
        return 0.5 * (low + high)


    @staticmethod
    def _solve(function, low, high, tolerance=1e-7):
        """A root of a monotone function in [low, high] by the Illinois form of regula falsi."""
        low_value, high_value = function(low), function(high)
        if low_value == 0:
            return low
        if high_value == 0 or (low_value > 0) == (high_value > 0):
            return high
        side = 0
        for _ in range(60):
            middle = (low * high_value - high * low_value) / (high_value - low_value)
            value = function(middle)
            if abs(value) < 1e-12 or high - low < tolerance:
                return middle
            if (value > 0) == (low_value > 0):
                low, low_value = middle, value
                if side == -1:
                    high_value /= 2
                side = -1
            else:
                high, high_value = middle, value
                if side == 1:
                    low_value /= 2
                side = 1
            if abs(high - low) < tolerance:
                break
        return 0.5 * (low + high)

def fingerprint(kit, corner):
    """Hash of the deck, the table format and the size and time of every model file the deck loads."""
    text = deck(kit, corner)
    files = [path for library, section in _libraries(kit, corner) for path in _model_files(library, section)]
    files += _compiled_models(kit)
    stamps = [f"{path} {path.stat().st_size} {path.stat().st_mtime_ns}" for path in files]
    content = "\n".join([FORMAT, " ".join(QUANTITIES), text, *stamps])
    return f"{FORMAT}:{hashlib.sha256(content.encode()).hexdigest()}"


def header(kit, corner):
    """Model and temperature cards of a corner, as the sign-off loads them."""
    cards = []
    for library, section in _libraries(kit, corner):
        _model_files(library, section)
        cards.append(f".lib {library} {section}\n")
    return "".join(cards) + f".temp {corner.temp:g}\n"


def deck(kit, corner):
    """The sweep deck of one corner: every length of both types on shared bias sources."""
    settings = _settings(kit)
    lines = [f"* lookup-table sweep of {kit.NAME} at {corner.name} ({corner.process}, {corner.temp:g} C), "
             f"written by '{command(kit)}'", header(kit, corner).rstrip()]

    # Bias, with the PMOS terminals mirrored below its grounded source
    lines += ["vgs gate 0 0", "vds drain 0 0", "vbs bulk 0 0",
              "egp pgate 0 gate 0 -1", "edp pdrain 0 drain 0 -1", "ebp pbulk 0 bulk 0 -1"]

    # One finger of each type at each length
    saves = ["v(gate)", "v(drain)"]
    for kind, nodes in (("nmos", "drain gate 0 bulk"), ("pmos", "pdrain pgate 0 pbulk")):
        for index, length in enumerate(settings["lengths"]):
            instance = _instance(kind, index)
            lines.append(kit.finger(instance, nodes, kind, kit.FINGER_WIDTH_UM[kind], length))
            saves += [kit.vector(instance, kind, output) for output in kit.LUT_OUTPUTS]
    lines += [f".save {name}" for name in saves]

    # Sweep Vgs inside Vds once per body bias
    vgs, vds = settings["vgs_step"], settings["vds_step"]
    lines += [".control", "set filetype=binary"]
    for index, vsb in enumerate(settings["vsb"]):
        lines += [f"alter vbs dc = {-vsb:g}",
                  f"dc vgs {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} vds {vds[0]:g} {vds[1]:g} {vds[2]:g}",
                  f"write sweep_{index}.raw"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="deck", kit=None):
    """Run a deck with ngspice in its own folder and start-up file, with the kit's compiled models. Returns the log."""
    folder = pathlib.Path(folder)
    startup = startup_file(kit) if kit is not None else SPICEINIT
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(startup)
    (folder / f"{name}.sp").write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIME_LIMIT_MINUTES * 60)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice ran past {TIME_LIMIT_MINUTES} minutes in {folder}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    flagged = list(dict.fromkeys(line.strip() for line in log.splitlines() if _ERROR.search(line)))
    if done.returncode != 0 or flagged:
        shown = "; ".join(flagged[:3]) or f"exit code {done.returncode}"
        raise TableError(f"ngspice failed on {folder / name}.sp: {shown[:300]}")
    return log


def startup_file(kit):
    """The ngspice start-up file of a kit, which loads its compiled models by whole path."""
    # Build the paths from PDK_ROOT alone, because the kit's own .spiceinit
    # takes them from $PDK, which can name the other kit in the same shell
    return SPICEINIT + "".join(f"osdi '{path}'\n" for path in _compiled_models(kit))


def read_raw(path):
    """Names and values (points x variables) of a real binary ngspice raw file."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot read the raw file ({error})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: not a binary raw file")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()

    # Header fields and the variable list
    fields = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1] for row in lines[number + 1:] if len(row.split()) >= 3]
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise TableError(f"{path}: expected {count} real variables, found {len(names)}")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise TableError(f"{path}: {values.size} values, not {count} x {points}")
    return names, values.reshape(points, count)


def _build_corner(kit, corner, out):
    started = time.monotonic()
    print(f"lut: {kit.NAME} {corner.name} started", flush=True)
    settings = _settings(kit)
    folder = out / f"run_{corner.name}"
    if folder.exists():
        shutil.rmtree(folder)
    text = deck(kit, corner)
    stamp = fingerprint(kit, corner)
    run(text, folder, "sweep", kit)

    # Gather the sweeps into (length, vsb, vds, vgs)
    vgs, vds = _grid(settings["vgs_step"]), _grid(settings["vds_step"])
    lengths, vsbs = settings["lengths"], settings["vsb"]
    raw = {(kind, output): np.zeros((len(lengths), len(vsbs), len(vds), len(vgs)))
           for kind in TYPES for output in kit.LUT_OUTPUTS}
    for vsb_index in range(len(vsbs)):
        names, values = read_raw(folder / f"sweep_{vsb_index}.raw")
        columns = {_bare(name): column for column, name in enumerate(names)}
        if len(values) != len(vds) * len(vgs):
            raise TableError(f"{folder}: sweep {vsb_index} holds {len(values)} points, not {len(vds) * len(vgs)}")

        # Check the order of the points against the grids
        for name, axis, grid in (("v(gate)", 1, vgs), ("v(drain)", 0, vds)):
            if name not in columns:
                raise TableError(f"{folder}: sweep {vsb_index} has no {name}")
            swept = values[:, columns[name]].reshape(len(vds), len(vgs))
            if not np.allclose(swept, np.expand_dims(grid, 1 - axis), atol=1e-6):
                raise TableError(f"{folder}: sweep {vsb_index} does not follow the {name} grid")

        for kind in TYPES:
            for index in range(len(lengths)):
                for output in kit.LUT_OUTPUTS:
                    name = kit.vector(_instance(kind, index), kind, output).lower()
                    if name not in columns:
                        raise TableError(f"{folder}: sweep {vsb_index} has no {name}")
                    raw[kind, output][index, vsb_index] = values[:, columns[name]].reshape(len(vds), len(vgs))

    # Write the table, then drop the raw files
    arrays = {"fingerprint": np.array(stamp), "written_by": np.array(command(kit)), "kit": np.array(kit.NAME),
              "corner": np.array(corner.name), "lengths_um": np.array(lengths), "vgs": vgs, "vds": vds,
              "vsb": np.array(vsbs)}
    for kind in TYPES:
        for quantity, values in kit.lut_quantities(lambda output: raw[kind, output]).items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"{folder}: {kind} {quantity} holds values that are not finite")
            arrays[f"{kind}.{quantity}"] = values.astype(np.float32)
    path = out / f"{corner.name}.npz"
    partial = out / f"{corner.name}.partial.npz"
    np.savez_compressed(partial, **arrays)
    os.replace(partial, path)
    for sweep in folder.glob("sweep_*.raw"):
        sweep.unlink()
    print(f"lut: {kit.NAME} {corner.name} done in {time.monotonic() - started:.1f} s", flush=True)
    return path


def _settings(kit):
    try:
        return {"lengths": tuple(float(length) for length in kit.LUT_LENGTHS_UM),
                "vgs_step": tuple(kit.LUT_VGS_V), "vds_step": tuple(kit.LUT_VDS_V),
                "vsb": tuple(float(vsb) for vsb in kit.LUT_VSB_V)}
    except AttributeError as error:
        raise TableError(f"kit {getattr(kit, 'NAME', '?')} has no lookup-table settings ({error})") from None


def _library(kit):
    return _kit_file(kit.MODEL_LIBRARY, "model library")


def _libraries(kit, corner):
    return [(_kit_file(library, "model library"), section) for library, section in kit.libraries(corner)]


def _compiled_models(kit):
    return [_kit_file(path, "compiled model") for path in kit.OSDI]


def _kit_file(path, what):
    try:
        path = kits.expand(path)
    except kits.ModelError as error:
        raise TableError(str(error)) from None
    if not path.is_file():
        raise TableError(f"{path}: no such {what}")
    return path


def _model_files(library, section):
    """The library and every file its section includes, nested sections followed."""
    found = re.search(rf"^\.lib\s+{re.escape(section)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M | re.I)
    if not found:
        raise TableError(f"{library}: no section '{section}'")
    files = [library]
    for line in found.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if len(words) >= 2 and words[0].lower() == ".include":
            files.append(library.parent / words[1])
        elif len(words) >= 3 and words[0].lower() == ".lib":
            files += _model_files(library.parent / words[1], words[2])
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TableError(f"{library}: section '{section}' includes missing files: {', '.join(missing[:3])}")
    return files


def _bare(name):
    """A raw-file vector name without the i() or v() that ngspice puts around some device outputs."""
    name = name.lower()
    wrapped = re.fullmatch(r"[iv]\((@.*)\)", name)
    return wrapped.group(1) if wrapped else name


def _instance(kind, index):
    return f"x{kind[0]}{index + 1}"


def _grid(step):
    start, stop, size = step
    count = int(round((stop - start) / size)) + 1
    return start + size * np.arange(count)


def _cell(grid, value):
    """Index of the grid step holding value and the weight of its upper end."""
    index = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
    low, high = float(grid[index]), float(grid[index + 1])
    return index, min(max((value - low) / (high - low), 0.0), 1.0)


def _pchip_slopes(x, y):
    """Fritsch-Carlson slopes along the last axis, as scipy's PCHIP sets them."""
    step = np.diff(x)
    delta = np.diff(y, axis=-1) / step
    slopes = np.zeros_like(y)

    # Weighted harmonic mean inside, zero at a change of sign
    first, second = step[:-1], step[1:]
    left, right = delta[..., :-1], delta[..., 1:]
    weight_left, weight_right = 2 * second + first, second + 2 * first
    same = (left * right) > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    slopes[..., 1:-1] = np.where(same, mean, 0.0)

    # Three-point ends, kept in the shape of the data
    for end, near, far, h0, h1 in ((0, delta[..., 0], delta[..., 1], step[0], step[1]),
                                   (-1, delta[..., -1], delta[..., -2], step[-1], step[-2])):
        slope = ((2 * h0 + h1) * near - h0 * far) / (h0 + h1)
        slope = np.where(np.sign(slope) != np.sign(near), 0.0, slope)
        slope = np.where((np.sign(near) != np.sign(far)) & (np.abs(slope) > 3 * np.abs(near)), 3 * near, slope)
        slopes[..., end] = slope
    return slopes


def _hermite(x, y, slopes, at):
    """Cubic Hermite curve through (x, y) with the given slopes, at the points at."""
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    step = x[index + 1] - x[index]
    t = (at - x[index]) / step
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * y[index] + (t3 - 2 * t2 + t) * step * slopes[index]
            + (-2 * t3 + 3 * t2) * y[index + 1] + (t3 - t2) * step * slopes[index + 1])
