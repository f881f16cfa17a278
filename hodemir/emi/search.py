# EMI threshold search

import dataclasses
import math

import numpy as np

NOISE_V = 10e-6
RAISE_DB = 6.0
RAISES = 3
GOLDEN = (3 - math.sqrt(5)) / 2
CYCLE_SLACK = 1e-3

# Transients a design may use at one frequency and corner, counting the A = 0 run and every repeat
LIMIT = 40

# Amplitudes are kept to 1 nV, so a step of exactly 0.5 dB can read a hair wider
DB_SLACK = 1e-4


class SearchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Sample:
    amplitude_v: float
    shift_v: float


@dataclasses.dataclass(frozen=True)
class Result:
    threshold_v: float | None
    samples: list[Sample]
    bounded: bool
    note: str


class Counter:
    """Transients used against a limit; a count past the limit ends the search."""

    def __init__(self, limit=LIMIT):
        self.limit = limit
        self.used = 0

    def count(self, runs=1):
        if self.used + runs > self.limit:
            raise SearchError(f"the search needs more than {self.limit} transients")
        self.used += runs


def threshold(measure, shift_v, ceiling_v, counter, start_v=0.1, step_db=2.0, bisect_db=0.5, peak_db=0.25):
    """The smallest amplitude whose |shift| reaches shift_v, or a Result bounded at ceiling_v without one.
    measure(amplitude_v) returns the signed shift and counts its own transients on the counter."""
    if not 0 < shift_v < math.inf or not 0 < ceiling_v < math.inf:
        raise SearchError(f"shift_v {shift_v} and ceiling_v {ceiling_v} must be positive")
    curve = _Curve(measure, counter)
    bracket = _scan(curve, _start(curve, shift_v, ceiling_v, start_v), shift_v, ceiling_v, step_db, peak_db)
    if bracket is None:
        note = f"no crossing of {shift_v * 1e3:g} mV up to {ceiling_v:.3g} V"
        return Result(None, curve.samples, True, note)
    low_v, high_v = _bisect(curve, *bracket, shift_v, bisect_db)

    # Interpolate in log amplitude
    low, high = curve(low_v), curve(high_v)
    threshold_v = low_v * (high_v / low_v) ** ((shift_v - low) / (high - low))
    return Result(threshold_v, curve.samples, False, "")


class _Curve:
    """|shift| against amplitude, each amplitude (to 1 nV) measured once."""

    def __init__(self, measure, counter):
        self.measure = measure
        self.counter = counter
        self.shifts = {}
        self.samples = []

    def __call__(self, amplitude_v):
        amplitude_v = round(amplitude_v, 9)
        if amplitude_v <= 0:
            raise SearchError("the search went below 1 nV of drive")
        if amplitude_v not in self.shifts:
            used = self.counter.used
            try:
                shift_v = float(self.measure(amplitude_v))
            except (TypeError, ValueError) as error:
                raise SearchError(f"the measure at {amplitude_v:g} V returned no number ({error})") from None
            if not math.isfinite(shift_v):
                raise SearchError(f"the measure at {amplitude_v:g} V returned {shift_v}")

            # Refuse an uncounted measure, because the count is what ends a runaway search
            if self.counter.used <= used:
                raise SearchError(f"the measure at {amplitude_v:g} V counted no transient")
            self.shifts[amplitude_v] = shift_v
            self.samples.append(Sample(amplitude_v, shift_v))
        return abs(self.shifts[amplitude_v])


def _start(curve, shift_v, ceiling_v, start_v):
    # Leave the noise
    amplitude_v = min(start_v, ceiling_v)
    for _ in range(RAISES):
        if curve(amplitude_v) >= NOISE_V:
            break
        amplitude_v = min(amplitude_v * _ratio(RAISE_DB), ceiling_v)

    # Fit shift = k A^2 to reach shift_v / 20
    if curve(amplitude_v) >= NOISE_V:
        k = curve(amplitude_v) / amplitude_v**2
        amplitude_v = min(math.sqrt(shift_v / 20 / k), ceiling_v)

    # Halve a start past shift_v / 4
    while curve(amplitude_v) > shift_v / 4:
        amplitude_v /= 2
    return amplitude_v


def _scan(curve, start_v, shift_v, ceiling_v, step_db, peak_db):
    """The bracket (low_v, high_v) of the first crossing, or None up to the ceiling."""
    points = [start_v]
    while curve(points[-1]) < shift_v:
        if points[-1] >= ceiling_v:
            return None
        points.append(min(points[-1] * _ratio(step_db), ceiling_v))

        # Search a hump for its peak
        if len(points) >= 3:
            below_v, top_v, after_v = points[-3:]
            below, top, after = curve(below_v), curve(top_v), curve(after_v)
            if below <= top > after and top > shift_v / 2:
                peak_v = _peak(curve, below_v, top_v, after_v, shift_v, peak_db)
                if curve(peak_v) >= shift_v:
                    return below_v, peak_v
    return points[-2], points[-1]


def _peak(curve, low_v, top_v, high_v, shift_v, peak_db):
    """Golden-section search in log amplitude for the greatest |shift|, to peak_db on either side of the
    best point, ending early at a crossing."""
    while max(_db(top_v / low_v), _db(high_v / top_v)) > peak_db + DB_SLACK and curve(top_v) < shift_v:
        # Probe the wider side, or the higher end's side when both are as wide
        upward = (round(_db(high_v / top_v), 6), curve(high_v)) > (round(_db(top_v / low_v), 6), curve(low_v))
        probe_v = top_v * ((high_v if upward else low_v) / top_v) ** GOLDEN
        if curve(probe_v) > curve(top_v):
            low_v, top_v, high_v = (top_v, probe_v, high_v) if upward else (low_v, probe_v, top_v)
        else:
            low_v, high_v = (low_v, probe_v) if upward else (probe_v, high_v)
    return top_v


def _bisect(curve, low_v, high_v, shift_v, bisect_db):
    low_v, high_v = round(low_v, 9), round(high_v, 9)
    while True:
        # Narrow on every measured point
        high_v = min(amplitude_v for amplitude_v, shift in curve.shifts.items()
                     if low_v < amplitude_v <= high_v and abs(shift) >= shift_v)
        low_v = max(amplitude_v for amplitude_v in curve.shifts if low_v <= amplitude_v < high_v)
        if _db(high_v / low_v) <= bisect_db + DB_SLACK:
            return low_v, high_v
        curve(math.sqrt(low_v * high_v))


def _db(ratio):
    return 20 * math.log10(ratio)


def _ratio(db):
    return 10 ** (db / 20)


def cycle_average(times_s, values_v, frequency_hz, start_s, stop_s):
    """Average over [start_s, stop_s], a whole number of RF cycles, by the trapezoidal rule."""
    times_s, values_v = _waveform(times_s, values_v)
    cycles = (stop_s - start_s) * _frequency(frequency_hz)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_SLACK:
        raise SearchError(f"a window of {cycles:.4f} cycles is not a whole number of cycles")
    if start_s < times_s[0] or stop_s > times_s[-1]:
        raise SearchError(f"the window {start_s:.4g} to {stop_s:.4g} s lies outside the run "
                          f"({times_s[0]:.4g} to {times_s[-1]:.4g} s)")
    if np.count_nonzero((times_s >= start_s) & (times_s <= stop_s)) < 2:
        raise SearchError(f"fewer than two points between {start_s:.4g} and {stop_s:.4g} s")

    # Interpolate both ends
    inside = (times_s > start_s) & (times_s < stop_s)
    times = np.concatenate(([start_s], times_s[inside], [stop_s]))
    values = np.interp(times, times_s, values_v)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (stop_s - start_s))


def window_s(frequency_hz, least_s=200e-9):
    return _whole_cycles(least_s, _frequency(frequency_hz))


def settled(times_s, values_v, frequency_hz, window, tolerance_v=2e-3):
    """The last window's average, and whether it agrees with the window before it."""
    times_s, values_v = _waveform(times_s, values_v)
    end_s = times_s[-1]
    last_v = cycle_average(times_s, values_v, frequency_hz, end_s - window, end_s)
    previous_v = cycle_average(times_s, values_v, frequency_hz, end_s - 2 * window, end_s - window)
    return last_v, abs(last_v - previous_v) <= tolerance_v


def stop_time_s(frequency_hz, least_s=0.6e-6, window=None):
    if window is None:
        window = window_s(frequency_hz)
    return _whole_cycles(least_s + 2 * window, _frequency(frequency_hz))


def _whole_cycles(time_s, frequency_hz):
    """The shortest whole number of cycles at least time_s long."""
    return math.ceil(time_s * frequency_hz - 1e-6) / frequency_hz


def _frequency(frequency_hz):
    if not 0 < frequency_hz < math.inf:
        raise SearchError(f"frequency {frequency_hz} Hz must be positive")
    return frequency_hz


def _waveform(times_s, values_v):
    try:
        times_s = np.asarray(times_s, dtype=float)
        values_v = np.asarray(values_v, dtype=float)
    except (TypeError, ValueError) as error:
        raise SearchError(f"the waveform is not numbers ({error})") from None
    if times_s.ndim != 1 or times_s.shape != values_v.shape:
        raise SearchError(f"{times_s.size} time points against {values_v.size} values")
    if times_s.size < 2:
        raise SearchError("the waveform has fewer than two points")
    if not (np.all(np.isfinite(times_s)) and np.all(np.isfinite(values_v))):
        raise SearchError("the waveform holds a value that is not finite")
    if np.any(np.diff(times_s) <= 0):
        raise SearchError("the time points do not increase")
    return times_s, values_v
