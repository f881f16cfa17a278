# EMI threshold search on synthetic shift curves

import bisect
import math

import numpy as np
import pytest

from hodemir.emi import search

SHIFT_V = 0.1
REFERENCE_CEILING_V = 4.0


def db(ratio):
    return 20 * math.log10(ratio)


def square_law(threshold_v, sign=1):
    """shift = k A^2 through shift_v at threshold_v."""
    return lambda amplitude_v: sign * SHIFT_V * (amplitude_v / threshold_v) ** 2


def smooth(anchors):
    """A curve through (amplitude_v, shift_v) anchors: piecewise cubic in log amplitude without
    overshoot, k A^2 below the first anchor and held at the last value above the last one."""
    logs = [math.log(amplitude_v) for amplitude_v, _ in anchors]
    shifts = [shift_v for _, shift_v in anchors]
    widths = np.diff(logs)
    secants = np.diff(shifts) / widths

    # Slopes of a monotone cubic, matching k A^2 at the first anchor
    slopes = [2 * shifts[0]]
    for index in range(1, len(anchors) - 1):
        before, after = secants[index - 1], secants[index]
        if before * after <= 0:
            slopes.append(0.0)
        else:
            weight_before = 2 * widths[index] + widths[index - 1]
            weight_after = widths[index] + 2 * widths[index - 1]
            slopes.append((weight_before + weight_after) / (weight_before / before + weight_after / after))
    slopes.append(0.0)

    def curve(amplitude_v):
        position = math.log(amplitude_v)
        if position <= logs[0]:
            return shifts[0] * (amplitude_v / anchors[0][0]) ** 2
        if position >= logs[-1]:
            return shifts[-1]
        index = bisect.bisect_right(logs, position) - 1
        width = widths[index]
        t = (position - logs[index]) / width
        return ((2 * t**3 - 3 * t**2 + 1) * shifts[index] + (t**3 - 2 * t**2 + t) * width * slopes[index]
                + (-2 * t**3 + 3 * t**2) * shifts[index + 1] + (t**3 - t**2) * width * slopes[index + 1])
    return curve


def first_crossing(curve, ceiling_v, floor_v=1e-3):
    """The first amplitude where |shift| reaches shift_v, from a 0.01 dB sweep refined by bisection."""
    steps = int(db(ceiling_v / floor_v) / 0.01)
    amplitudes_v = floor_v * 10 ** (np.arange(steps + 1) * 0.01 / 20)
    for low_v, high_v in zip(amplitudes_v, amplitudes_v[1:]):
        if abs(curve(high_v)) >= SHIFT_V:
            for _ in range(40):
                middle_v = math.sqrt(low_v * high_v)
                low_v, high_v = (low_v, middle_v) if abs(curve(middle_v)) >= SHIFT_V else (middle_v, high_v)
            return high_v
    return None


def run(name, curve, ceiling_v, limit=search.LIMIT):
    """Search a curve with each measure counted as one transient."""
    counter = search.Counter(limit)

    def measure(amplitude_v):
        counter.count()
        return curve(amplitude_v)

    result = search.threshold(measure, SHIFT_V, ceiling_v, counter)
    found = "none" if result.threshold_v is None else f"{result.threshold_v:.4f} V"
    samples = ", ".join(f"{sample.amplitude_v:.3f}:{sample.shift_v * 1e3:+.1f}" for sample in result.samples)
    print(f"search: {name}: threshold {found}, {counter.used} runs, bounded {result.bounded} {result.note}")
    print(f"search: {name}: samples (V:mV) {samples}")
    assert counter.used == len(result.samples)
    assert len({round(sample.amplitude_v, 9) for sample in result.samples}) == len(result.samples)
    return result


def assert_found(result, curve, ceiling_v, within_db=0.5):
    exact_v = first_crossing(curve, ceiling_v)
    error_db = db(result.threshold_v / exact_v)
    print(f"search: exact {exact_v:.4f} V, error {error_db:+.3f} dB")
    assert not result.bounded
    assert abs(error_db) <= within_db


# Crossings
@pytest.mark.parametrize("sign", [1, -1])
def test_square_law_is_found_closely(sign):
    curve = square_law(1.0, sign)
    result = run(f"square law, sign {sign:+d}", curve, REFERENCE_CEILING_V)
    assert_found(result, curve, REFERENCE_CEILING_V, within_db=0.1)


def test_negative_lobe_below_the_crossing():
    # Lobe of -60 mV at 0.92 V, then +100 mV at 1.5 V
    quartic = 0.1 / (1.5**4 - 2 * 0.924**2 * 1.5**2)
    quadratic = 2 * 0.924**2 * quartic
    curve = lambda amplitude_v: quartic * amplitude_v**4 - quadratic * amplitude_v**2
    print(f"search: lobe {curve(0.924) * 1e3:.1f} mV at 0.924 V")
    assert -0.0601 < curve(0.924) < -0.059

    result = run("negative lobe", curve, REFERENCE_CEILING_V)
    assert_found(result, curve, REFERENCE_CEILING_V)
    assert min(sample.shift_v for sample in result.samples) < -0.05


def test_hump_of_finding_9_gives_the_first_crossing():
    reference = run("finding 9 reference", square_law(1.3), REFERENCE_CEILING_V)
    assert_found(reference, square_law(1.3), REFERENCE_CEILING_V)

    # Amplifier scanned to four times the reference
    ceiling_v = 4 * reference.threshold_v
    curve = smooth([(0.8, 0.080), (1.1, 0.120), (1.6, 0.060), (2.6, -0.090), (3.2, -0.180)])

    # Check that doubling from 100 mV steps over the first crossing
    doubled = [abs(curve(0.1 * 2**step)) >= SHIFT_V for step in range(6)]
    print(f"search: doubling from 0.1 V first crosses at {0.1 * 2 ** doubled.index(True):.1f} V")
    assert doubled == [False] * 5 + [True]

    result = run("finding 9 amplifier", curve, ceiling_v)
    assert_found(result, curve, ceiling_v)
    assert 0.8 < result.threshold_v < 1.1


def hump_of_finding_15(peak_v, phase_db):
    """Peak of peak_v phase_db above the 2 dB scan point at 1.99 V, 1 dB wide above 100 mV.
    The 0.2 mV at 100 mV sets the scan's start at 0.5 V, whatever the phase."""
    centre_v = 0.5 * 10 ** ((12 + phase_db) / 20)
    offsets_db = (-12, -6, -2, -0.5, 0, 0.5, 2, 6, 12)
    shifts_v = (0.008, 0.040, 0.085, peak_v - 0.001, peak_v, peak_v - 0.001, 0.085, 0.044, 0.020)
    anchors = [(0.1, 0.0002), (0.2, 0.0008)]
    anchors += [(centre_v * 10 ** (offset_db / 20), shift_v) for offset_db, shift_v in zip(offsets_db, shifts_v)]
    return smooth(anchors), centre_v


@pytest.mark.parametrize("phase_db", [0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75])
def test_narrow_hump_is_found_at_every_phase(phase_db):
    curve, centre_v = hump_of_finding_15(0.101, phase_db)
    result = run(f"finding 15 hump of 101 mV at {centre_v:.3f} V", curve, REFERENCE_CEILING_V)
    assert_found(result, curve, REFERENCE_CEILING_V)


@pytest.mark.parametrize("phase_db", [0, 0.5, 1.0, 1.5])
def test_narrow_hump_below_the_limit_is_no_crossing(phase_db):
    curve, centre_v = hump_of_finding_15(0.099, phase_db)
    result = run(f"finding 15 hump of 99 mV at {centre_v:.3f} V", curve, REFERENCE_CEILING_V)
    assert result.bounded and result.threshold_v is None
    assert max(sample.amplitude_v for sample in result.samples) == REFERENCE_CEILING_V


def test_crossing_after_a_low_hump():
    curve = smooth([(0.5, 0.040), (1.0, 0.015), (2.0, 0.060), (3.0, 0.150)])
    result = run("low hump, then a crossing", curve, REFERENCE_CEILING_V)
    assert_found(result, curve, REFERENCE_CEILING_V)
    assert result.threshold_v > 2.0


def shallow_lobes(depths_v, first_v):
    """Negative lobes an octave apart from first_v, dipping to -15 mV between them, then a sign change and a rise
    through +100 mV, the shape of the references' curves."""
    between = math.sqrt(2)
    anchors = [(first_v / between, -0.015)]
    for index, depth_v in enumerate(depths_v):
        centre_v = first_v * 2**index
        anchors += [(centre_v, -depth_v), (centre_v * between, -0.015)]
    rise_v = anchors[-1][0]
    return smooth(anchors + [(rise_v * between, 0.050), (rise_v * 2, 0.150), (rise_v * 2 * between, 0.300)])


def test_shallow_lobe_before_the_crossing():
    curve = shallow_lobes([0.060], 0.9)
    result = run("shallow lobe of -60 mV at 0.9 V", curve, REFERENCE_CEILING_V)
    print(f"search: shallow lobe: {len(result.samples)} of {search.LIMIT} transients")
    assert len(result.samples) <= search.LIMIT
    assert_found(result, curve, REFERENCE_CEILING_V)
    assert curve(result.threshold_v) > 0

    # Check that the lobe's peak was searched, and passed
    deepest = min(result.samples, key=lambda sample: sample.shift_v)
    print(f"search: deepest sample {deepest.shift_v * 1e3:+.2f} mV at {deepest.amplitude_v:.3f} V")
    assert deepest.shift_v == pytest.approx(-0.060, abs=1e-3)
    assert deepest.amplitude_v < result.threshold_v


def test_start_past_a_quarter_is_halved():
    curve = lambda amplitude_v: SHIFT_V * amplitude_v**6
    result = run("sixth power", curve, REFERENCE_CEILING_V)
    assert_found(result, curve, REFERENCE_CEILING_V)
    assert any(abs(sample.shift_v) > SHIFT_V for sample in result.samples[:-1])


# Bounds
def test_reference_without_crossing_is_bounded():
    result = run("reference below 100 mV", square_law(4.2), REFERENCE_CEILING_V)
    assert result.bounded and result.threshold_v is None
    assert "up to 4 V" in result.note


def test_amplifier_without_crossing_is_bounded_at_its_ceiling():
    result = run("amplifier below 100 mV", smooth([(1.0, 0.03), (3.0, 0.09), (6.0, 0.099)]), 5.2)
    assert result.bounded and result.threshold_v is None
    assert max(sample.amplitude_v for sample in result.samples) == 5.2
    assert "up to 5.2 V" in result.note


@pytest.mark.parametrize("level_v, crosses", [(0.0999, False), (0.1001, True), (-0.0999, False), (-0.1001, True)])
def test_flat_shift_just_past_the_limit(level_v, crosses):
    curve = lambda amplitude_v: level_v * min(1.0, amplitude_v**2)
    result = run(f"flat at {level_v * 1e3:+.1f} mV", curve, REFERENCE_CEILING_V)
    assert result.bounded is not crosses
    if crosses:
        assert_found(result, curve, REFERENCE_CEILING_V)


# Count
def humps(count):
    """80 mV humps 4 dB apart off the 2 dB points from the start at 0.5 V, each needing a peak search."""
    anchors = [(0.1, 0.0002), (0.2, 0.0008), (0.5, 0.005)]
    for index in range(count):
        centre_v = 0.5 * 10 ** ((2.7 + 4 * index) / 20)
        anchors += [(centre_v / 10 ** (2 / 20), 0.030), (centre_v, 0.080)]
    return smooth(anchors + [(centre_v * 10 ** (2 / 20), 0.030)])


def test_search_past_the_limit_fails():
    # Scan to 6 V in 40 transients, to 7 V in 41
    result = run("five humps to 6 V", humps(5), 6.0)
    assert result.bounded and len(result.samples) == search.LIMIT

    with pytest.raises(search.SearchError, match=f"more than {search.LIMIT} transients") as error:
        run("five humps to 7 V", humps(5), 7.0)
    print(f"search: five humps to 7 V: {error.value}")


def test_crossing_one_transient_past_the_limit_fails():
    # Search four lobes of -53 to -63 mV for their peaks, then the crossing, in 41 transients
    depths_v, first_v = [0.053, 0.063, 0.058, 0.055], 0.16
    curve = shallow_lobes(depths_v, first_v)
    with pytest.raises(search.SearchError, match=f"more than {search.LIMIT} transients") as error:
        run("four shallow lobes", curve, REFERENCE_CEILING_V)
    print(f"search: four shallow lobes: {error.value}")

    # Check that one transient more finds the crossing past every lobe
    result = run("four shallow lobes, one transient more", curve, REFERENCE_CEILING_V, limit=search.LIMIT + 1)
    assert len(result.samples) == search.LIMIT + 1
    assert_found(result, curve, REFERENCE_CEILING_V)
    for index, depth_v in enumerate(depths_v):
        deepest = min(sample.shift_v for sample in result.samples
                      if first_v * 2 ** (index - 0.5) < sample.amplitude_v < first_v * 2 ** (index + 0.5))
        print(f"search: lobe of {-depth_v * 1e3:.0f} mV sampled down to {deepest * 1e3:+.2f} mV")
        assert deepest == pytest.approx(-depth_v, abs=1e-3)


def test_uncounted_measure_fails():
    with pytest.raises(search.SearchError, match="counted no transient"):
        search.threshold(square_law(1.0), SHIFT_V, REFERENCE_CEILING_V, search.Counter())


@pytest.mark.parametrize("shift", [math.nan, "garbled", None])
def test_garbled_measure_fails(shift):
    counter = search.Counter()

    def measure(amplitude_v):
        counter.count()
        return shift

    with pytest.raises(search.SearchError, match="at 0.1 V"):
        search.threshold(measure, SHIFT_V, REFERENCE_CEILING_V, counter)


def test_counter_stops_at_its_limit():
    counter = search.Counter(3)
    counter.count(2)
    counter.count()
    with pytest.raises(search.SearchError):
        counter.count()
    print(f"search: counter used {counter.used} of {counter.limit}")
    assert counter.used == 3


# Cycle average
def waveform(frequency_hz, stop_s, level, ripple_v=0.3):
    """level(t) plus an RF sine, 25 points a cycle."""
    times_s = np.arange(round(stop_s * frequency_hz * 25) + 1) / (25 * frequency_hz)
    return times_s, level(times_s) + ripple_v * np.sin(2 * np.pi * frequency_hz * times_s + 0.4)


@pytest.mark.parametrize("start_cycles", [0, 3.3, 10.5])
def test_cycle_average_gives_the_mean(start_cycles):
    frequency_hz = 100e6
    times_s, values_v = waveform(frequency_hz, 1e-6, lambda times_s: 0.9 + 0 * times_s)
    start_s = start_cycles / frequency_hz
    average_v = search.cycle_average(times_s, values_v, frequency_hz, start_s, start_s + 20 / frequency_hz)
    print(f"average: {average_v:.9f} V from cycle {start_cycles}")
    assert average_v == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("stop_cycles", [19.5, 20.0011])
def test_window_of_part_cycles_fails(stop_cycles):
    times_s, values_v = waveform(100e6, 1e-6, lambda times_s: 0 * times_s)
    with pytest.raises(search.SearchError, match="not a whole number of cycles"):
        search.cycle_average(times_s, values_v, 100e6, 0, stop_cycles / 100e6)


def test_window_within_a_thousandth_of_a_cycle_passes():
    times_s, values_v = waveform(100e6, 1e-6, lambda times_s: 0.5 + 0 * times_s)
    average_v = search.cycle_average(times_s, values_v, 100e6, 0, 20.0009 / 100e6)
    assert average_v == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("times_s, values_v, message", [
    ([0, 1e-8, 2e-8], [0, 1], "3 time points against 2 values"),
    ([0, 2e-8, 1e-8], [0, 1, 2], "do not increase"),
    ([0, 1e-8, 1e-8], [0, 1, 2], "do not increase"),
    ([0], [0], "fewer than two points"),
    ([0, 1e-8], [0, math.nan], "not finite"),
    (["a", "b"], [0, 1], "not numbers"),
])
def test_garbled_waveform_fails(times_s, values_v, message):
    with pytest.raises(search.SearchError, match=message):
        search.cycle_average(times_s, values_v, 100e6, 0, 1e-8)


def test_window_with_one_point_inside_fails():
    with pytest.raises(search.SearchError, match="fewer than two points between"):
        search.cycle_average([0, 0.5e-8, 2e-8], [0, 1, 2], 100e6, 0.6e-8, 1.6e-8)


def test_window_outside_the_run_fails():
    times_s, values_v = waveform(100e6, 1e-6, lambda times_s: 0 * times_s)
    with pytest.raises(search.SearchError, match="outside the run"):
        search.cycle_average(times_s, values_v, 100e6, 0.9e-6, 1.1e-6)


# Window check
@pytest.mark.parametrize("step_v, agrees", [(1.9e-3, True), (2.1e-3, False), (-1.9e-3, True), (-2.1e-3, False)])
def test_windows_agree_just_inside_the_limit(step_v, agrees):
    frequency_hz = 100e6
    window = search.window_s(frequency_hz)
    stop_s = search.stop_time_s(frequency_hz)
    times_s, values_v = waveform(frequency_hz, stop_s, lambda times_s: step_v * times_s / window)
    last_v, agreed = search.settled(times_s, values_v, frequency_hz, window)
    print(f"settled: {step_v * 1e3:+.1f} mV a window, last {last_v * 1e3:.3f} mV, agrees {agreed}")
    assert agreed is agrees


def test_settling_output_agrees_after_one_repeat():
    frequency_hz = 100e6
    window = search.window_s(frequency_hz)
    stop_s = search.stop_time_s(frequency_hz)
    settling = lambda times_s: 0.05 * (1 - np.exp(-times_s / 300e-9))
    agreement = []
    for stop in (stop_s, 2 * stop_s):
        last_v, agreed = search.settled(*waveform(frequency_hz, stop, settling), frequency_hz, window)
        print(f"settled: 300 ns settling to {stop * 1e6:.1f} us, last {last_v * 1e3:.3f} mV, agrees {agreed}")
        agreement.append(agreed)
    assert agreement == [False, True]


def test_ramp_never_agrees():
    # Ramp of 15 mV/us, because 10 mV/us gives exactly the 2 mV limit over a 200 ns window
    frequency_hz = 100e6
    window = search.window_s(frequency_hz)
    stop_s = search.stop_time_s(frequency_hz)
    for stop in (stop_s, 2 * stop_s, 4 * stop_s):
        last_v, agreed = search.settled(*waveform(frequency_hz, stop, lambda times_s: 15e3 * times_s),
                                        frequency_hz, window)
        print(f"settled: ramp to {stop * 1e6:.1f} us, last {last_v * 1e3:.3f} mV, agrees {agreed}")
        assert not agreed


def test_run_shorter_than_two_windows_fails():
    times_s, values_v = waveform(100e6, 300e-9, lambda times_s: 0 * times_s)
    with pytest.raises(search.SearchError, match="outside the run"):
        search.settled(times_s, values_v, 100e6, search.window_s(100e6))


# Times
@pytest.mark.parametrize("frequency_hz", [100e6, 300e6, 333e6, 1e9])
def test_window_and_stop_are_whole_cycles(frequency_hz):
    window = search.window_s(frequency_hz)
    stop_s = search.stop_time_s(frequency_hz)
    window_cycles, stop_cycles = window * frequency_hz, stop_s * frequency_hz
    print(f"times: {frequency_hz / 1e6:.0f} MHz, window {window * 1e9:.2f} ns ({window_cycles:.6f} cycles), "
          f"stop {stop_s * 1e6:.4f} us ({stop_cycles:.6f} cycles)")
    assert window_cycles == pytest.approx(round(window_cycles), abs=1e-6)
    assert stop_cycles == pytest.approx(round(stop_cycles), abs=1e-6)
    assert window >= 200e-9 * (1 - 1e-9) and (window - 1 / frequency_hz) < 200e-9
    assert stop_s >= (0.6e-6 + 2 * window) * (1 - 1e-9)


def test_bad_frequency_fails():
    with pytest.raises(search.SearchError, match="must be positive"):
        search.window_s(0)
