# ngspice driver of the EMI bench

import ctypes
import json
import os
import pathlib
import re
import subprocess
import sys
import traceback

import numpy as np

from hodemir.emi import search

LIBRARY = "libngspice.so.0"
SETTINGS = ("set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck")
RAMP_CYCLES = 20
POINTS_PER_CYCLE = 25
REPEATS = 2
TOLERANCE_V = 2e-3
TIME_LIMIT_MINUTES = 60

_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"gmin stepping failed|source stepping failed|no convergence|unable to open|could not find|"
                    r"no such vector|not a valid .* line|undefined parameter|unknown (subckt|model|device)|"
                    r"too (few|many) (parameters|nodes)|cannot (open|find)", re.I)


class SimulationError(search.SearchError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINTED = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXITED = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_loaded = []


def circuit(design, header, netlists, frequency_hz):
    """The follower deck: title, header, cells, the follower with its load and the ramped CW drive on inp."""
    return [f"* EMI bench of {design} at {frequency_hz / 1e6:g} MHz, written by 'hodemir emi'",
            f".include {pathlib.Path(header).resolve()}",
            *[f".include {pathlib.Path(path).resolve()}" for path in netlists],
            ".param amp=0",
            f".param frequency={frequency_hz:.9g}",
            f"xdut inp out out ibias vdd vss {design}",
            "vsupply vdd 0 {vdd}",
            "vground vss 0 0",
            "* designs/opamp_sky130.toml gives ibias_ua = 5.0",
            "iref ibias 0 5u",
            "cload out 0 {cload}",
            f"bdrive inp 0 v = vcm + amp * min(time * frequency / {RAMP_CYCLES}, 1) * sin(2 * pi * frequency * time)",
            ".save v(out)",
            ".end"]


def _recovered(line, following):
    """Whether a singular matrix warning was cleared by the gmin stepping that ngspice starts at once after it."""
    if "singular matrix" not in line.lower() or "warning" not in line.lower():
        return False
    notes = [text.lower() for text in following[:2]]
    return len(notes) == 2 and "starting dynamic gmin stepping" in notes[0] and "dynamic gmin stepping completed" in notes[1]


class Driver:
    """One design at one frequency and corner, in the single ngspice that libngspice allows a process."""

    def __init__(self, design, header, netlists, frequency_hz, folder, counter, points_per_cycle=POINTS_PER_CYCLE,
                 startup=None):
        if _loaded:
            raise SimulationError(f"libngspice already holds {_loaded[0]} in this process; run {design} in its own")
        self.design = design
        self.frequency_hz = float(frequency_hz)
        self.folder = pathlib.Path(folder).resolve()
        self.counter = counter
        self.step_s = 1.0 / (points_per_cycle * self.frequency_hz)
        self.window_s = search.window_s(self.frequency_hz)
        self.longest_stop_s = 0.0
        self.runs = []
        self.log = []
        self.exits = []
        self._baselines = {}
        self.where = f"{design} at {self.frequency_hz / 1e6:g} MHz"

        # Check the files before ngspice sees them
        header, netlists = pathlib.Path(header).resolve(), [pathlib.Path(path).resolve() for path in netlists]
        for path in [header, *netlists]:
            if not path.is_file():
                raise SimulationError(f"{self.where}: no such file {path}")

        # Work in the run folder with its own start-up file, which also loads a kit's compiled models
        # libngspice reads .spiceinit from the working folder, or else from the home folder, and ignores
        # SPICE_USERINIT_DIR, so this process moves into the run folder (ngSpice_nospiceinit crashes in ngspice 45)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(startup or "".join(setting + "\n" for setting in SETTINGS))
        os.chdir(self.folder)

        # Load the library, with callbacks that keep its output
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SimulationError(f"{LIBRARY} cannot be loaded ({error})") from None
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_PRINTED(self._printed), _PRINTED(lambda text, ident, user: 0), _EXITED(self._exited))

        # Start ngspice and check its compatibility mode, which the kit's models need
        self.library.ngSpice_Init(*self._callbacks, None, None, None, None)
        _loaded.append(design)
        self._command("echo ngbehavior $ngbehavior")
        if not any(line.strip() == "stdout ngbehavior hsa" for line in self.log):
            raise SimulationError(f"{self.where}: ngspice did not take ngbehavior=hsa")

        # Load the circuit
        lines = circuit(design, header, netlists, self.frequency_hz)
        (self.folder / f"{design}.sp").write_text("\n".join(lines) + "\n")
        mark = len(self.log)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        failed = self.library.ngSpice_Circ(array)
        self._check(mark, failed, "loading the circuit")

    def _printed(self, text, ident, user):
        self.log.append(text.decode(errors="replace"))
        return 0

    def _exited(self, status, unload, quit, ident, user):
        self.exits.append(f"ngspice asked to exit with status {status}")
        return 0

    def _check(self, mark, failed, action):
        lines = self.log[mark:]
        flagged = list(dict.fromkeys(line.strip() for index, line in enumerate(lines)
                                     if _ERROR.search(line) and not _recovered(line, lines[index + 1:])))
        if failed or flagged or self.exits:
            shown = "; ".join(flagged[:3] + self.exits[:1]) or f"return code {failed}"
            self.write_log()
            raise SimulationError(f"{self.where}: ngspice failed {action}: {shown[:400]}")

    def _command(self, text):
        mark = len(self.log)
        failed = self.library.ngSpice_Command(text.encode())
        self._check(mark, failed, f"on '{text}'")

    def vector(self, name):
        """A copy of a vector of the present plot; missing or empty fails."""
        # ngGet_Vec_Info fills one static record, so the data are copied before the next call
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 2:
            raise SimulationError(f"{self.where}: ngspice has no vector {name}")
        values = np.ctypeslib.as_array(info.contents.real, (info.contents.length,)).copy()
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{self.where}: vector {name} holds values that are not numbers")
        return values

    def transient(self, amplitude_v, stop_s):
        """Average of the last window and whether the last two windows agree, for one run at amplitude_v."""
        self.counter.count()
        self._command(f"alterparam amp = {amplitude_v:.9g}")
        self._command("reset")
        self._command(f"tran {self.step_s:.9g} {stop_s:.9g} 0 {self.step_s:.9g}")

        # Read the run back and free its plot
        times_s = self.vector("time")
        values_v = self.vector("v(out)")
        self._command("destroy all")
        if len(times_s) != len(values_v) or abs(times_s[-1] - stop_s) > 1e-3 * self.step_s:
            raise SimulationError(f"{self.where}: the run at {amplitude_v:g} V stopped at {times_s[-1]:.6g} s, "
                                  f"not at {stop_s:.6g} s")

        # Judge the last two windows
        average_v, agrees = search.settled(times_s, values_v, self.frequency_hz, self.window_s, TOLERANCE_V)
        self.longest_stop_s = max(self.longest_stop_s, stop_s)
        self.runs.append({"amplitude_v": amplitude_v, "stop_s": stop_s, "average_v": average_v, "agrees": agrees})
        return average_v, agrees

    def baseline(self, stop_s):
        """The A = 0 average at this stop time, run once."""
        key = round(stop_s / self.step_s)
        if key not in self._baselines:
            average_v, agrees = self.transient(0.0, stop_s)
            if not agrees:
                raise SimulationError(f"{self.where}: the last two windows disagree by more than "
                                      f"{TOLERANCE_V * 1e3:g} mV with no drive at {stop_s * 1e6:g} us")
            self._baselines[key] = average_v
        return self._baselines[key]

    def measure(self, amplitude_v):
        """Signed output shift at amplitude_v, the stop time doubled while the last two windows disagree."""
        stop_s = search.stop_time_s(self.frequency_hz, window=self.window_s)
        for _ in range(REPEATS + 1):
            average_v, agrees = self.transient(amplitude_v, stop_s)
            if agrees:
                return average_v - self.baseline(stop_s)
            stop_s *= 2
        raise search.SearchError(f"{self.where}: the last two windows at {amplitude_v * 1e3:.1f} mV still disagree "
                                 f"by more than {TOLERANCE_V * 1e3:g} mV at {stop_s / 2 * 1e6:g} us")

    def write_log(self):
        (self.folder / f"{self.design}.log").write_text("".join(line + "\n" for line in self.log))


# Child processes, one a design
def threshold(design, header, netlists, frequency_hz, folder, shift_v, ceiling_v, points_per_cycle=POINTS_PER_CYCLE,
              limit=search.LIMIT, startup=None):
    """The search of one design in its own process: threshold_v (None without a crossing), samples, note, runs, stop_s."""
    job = {"action": "threshold", "shift_v": shift_v, "ceiling_v": ceiling_v, "startup": startup}
    return _child(job, design, header, netlists, frequency_hz, folder, points_per_cycle, limit)


def shifts(design, header, netlists, frequency_hz, folder, amplitudes_v, points_per_cycle=POINTS_PER_CYCLE,
           limit=search.LIMIT, startup=None):
    """The shifts at the given amplitudes, of one design in its own process: shifts_v, runs, stop_s."""
    job = {"action": "shifts", "amplitudes_v": list(amplitudes_v), "startup": startup}
    return _child(job, design, header, netlists, frequency_hz, folder, points_per_cycle, limit)


def _child(job, design, header, netlists, frequency_hz, folder, points_per_cycle, limit):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    job.update(design=design, header=str(pathlib.Path(header).resolve()),
               netlists=[str(pathlib.Path(path).resolve()) for path in netlists], frequency_hz=float(frequency_hz),
               folder=str(folder), points_per_cycle=points_per_cycle, limit=limit)
    request, answer = folder / "job.json", folder / "result.json"
    request.write_text(json.dumps(job, indent=1) + "\n")
    answer.unlink(missing_ok=True)

    # Run python -m hodemir.emi.ngspice on the job, with this package first on the path and one thread
    package_root = str(pathlib.Path(__file__).resolve().parents[2])
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                       PYTHONPATH=os.pathsep.join(filter(None, [package_root, os.environ.get("PYTHONPATH")])))
    try:
        done = subprocess.run([sys.executable, "-m", "hodemir.emi.ngspice", str(request)], cwd=folder,
                              env=environment, capture_output=True, text=True, timeout=TIME_LIMIT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{design}: the search ran past {TIME_LIMIT_MINUTES} minutes in {folder}") from None
    try:
        result = json.loads(answer.read_text())
    except (OSError, ValueError):
        tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
        raise SimulationError(f"{design}: the ngspice process in {folder} ended with code {done.returncode} "
                              f"and no result: {' | '.join(tail)}") from None
    if "error" in result:
        error = search.SearchError(result["error"])
        error.transients = result.get("transients", [])
        raise error
    if done.returncode != 0:
        raise SimulationError(f"{design}: the ngspice process in {folder} ended with code {done.returncode}")
    return result


def _serve(request):
    job = json.loads(pathlib.Path(request).read_text())
    answer = pathlib.Path(job["folder"]) / "result.json"
    counter = search.Counter(job["limit"])
    driver = None
    try:
        driver = Driver(job["design"], job["header"], job["netlists"], job["frequency_hz"], job["folder"], counter,
                        job["points_per_cycle"], job.get("startup"))
        if job["action"] == "threshold":
            found = search.threshold(driver.measure, job["shift_v"], job["ceiling_v"], counter)
            result = {"threshold_v": found.threshold_v, "bounded": found.bounded, "note": found.note,
                      "samples": [[sample.amplitude_v, sample.shift_v] for sample in found.samples]}
        else:
            result = {"shifts_v": [driver.measure(amplitude_v) for amplitude_v in job["amplitudes_v"]]}
        result.update(runs=counter.used, stop_s=driver.longest_stop_s)
        code = 0
    except search.SearchError as error:
        where = "" if str(error).startswith(job["design"]) else f"{job['design']}: "
        result = {"error": f"{where}{error} (after {counter.used} transients)"}
        code = 1
    except Exception as error:
        result = {"error": f"{job['design']}: {type(error).__name__}: {error}"}
        traceback.print_exc()
        code = 1

    # Keep the log and every transient, also of a failed search
    if driver is not None:
        driver.write_log()
        result["transients"] = driver.runs
    answer.write_text(json.dumps(result, indent=1) + "\n")
    return code


if __name__ == "__main__":
    sys.exit(_serve(sys.argv[1]))
