# EMI bench: ngspice driver and command

import argparse
import concurrent.futures
import contextlib
import io
import math
import pathlib
import re
import subprocess
import sys

import pytest

from hodemir import benches, corners, kits
from hodemir.emi import bench, ngspice, search

from tests.conftest import LIMITS, ROOT

KIT = kits.load("sky130")
AMPLIFIER = ROOT / "build" / "sky130" / "netlist" / "emi_opamp.spice"
REFERENCE = ROOT / "build" / "sky130" / "netlist" / "reference.spice"
TYPICAL = next(corner for corner in corners.load(LIMITS) if corner.name == "tt")
SHIFT_V = TYPICAL.param("shift_v")

# Designs and amplitudes at tt where the shift is several mV. The 16 kOhm filter of the immunity split leaves
# emi_opamp only -1.6 mV at 1.45 V and 100 MHz and under 3 mV up to 5.5 V at 300 MHz and 4 V at 1 GHz, so
# 100 MHz runs it at 2.8 V (about -9 mV), and the higher frequencies run the reference at 0.4 V (about -24 mV).
SECOND_OPINION = {100e6: ("emi_opamp", AMPLIFIER, 2.8), 300e6: ("reference", REFERENCE, 0.4),
                  1000e6: ("reference", REFERENCE, 0.4)}


@pytest.fixture(scope="module")
def built():
    assert AMPLIFIER.exists() and REFERENCE.exists(), "run make first: the built netlists are missing"


def header(tmp_path):
    """A header with the corner's parameters and no models, for the stand-in circuits."""
    path = tmp_path / "header.spice"
    path.write_text("* parameters of the stand-in benches\n.temp 27\n.param vdd=1.8 vcm=0.45 cload=10p\n")
    return path


def stand_in(tmp_path, name, *cards, design="emi_opamp"):
    """A stand-in design with the amplifier's ports, made of the given cards."""
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join([f"* stand-in {design} for the EMI bench tests",
                               f".subckt {design} inp inn out ibias vdd vss", *cards,
                               "rbias vdd ibias 100k", ".ends"]) + "\n")
    return path


def square(gain):
    return f"bout out vss v = vcm + {gain} * (v(inp) - vcm) * (v(inp) - vcm)"


def shifts(tmp_path, name, cards, amplitudes_v, frequency_hz=100e6, limit=bench.LIMIT):
    netlist = stand_in(tmp_path, name, *cards)
    return ngspice.shifts("emi_opamp", header(tmp_path), [netlist], frequency_hz, tmp_path / name, amplitudes_v,
                          limit=limit)


def arguments(*words):
    return bench.add_arguments(argparse.ArgumentParser()).parse_args(["--kit", "sky130", *words])


def command(*words):
    """Exit code and printed text of the bench command."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = bench.main(arguments(*words))
    print(output.getvalue())
    return code, output.getvalue()


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in bench.SIGNOFF:
        monkeypatch.delenv(name, raising=False)


# Driver on stand-in circuits
def test_square_law_and_rectifier_shifts_match_the_hand_values(tmp_path):
    found = shifts(tmp_path, "square", [square(2)], [0.15, 0.3])
    print(f"driver: square law gives {[f'{value * 1e3:.4f}' for value in found['shifts_v']]} mV, "
          f"hand 22.5 and 90 mV, {found['runs']} transients")
    assert found["shifts_v"] == pytest.approx([0.0225, 0.09], rel=1e-3)
    assert found["runs"] == 3
    assert found["stop_s"] == pytest.approx(search.stop_time_s(100e6))

    # Half-wave rectifier: A / pi
    rectified = shifts(tmp_path, "rectifier", ["bout out vss v = vcm + max(v(inp) - vcm, 0)"], [0.2], 300e6)
    print(f"driver: rectifier gives {rectified['shifts_v'][0] * 1e3:.3f} mV, hand {0.2e3 / math.pi:.3f} mV")
    assert rectified["shifts_v"][0] == pytest.approx(0.2 / math.pi, rel=0.01)

    # Divider: no shift
    divided = shifts(tmp_path, "divider", ["rtop inp out 10k", "rbottom out mid 10k", "vmid mid vss {vcm}"], [0.5])
    print(f"driver: divider gives {divided['shifts_v'][0] * 1e6:.3f} uV")
    assert abs(divided["shifts_v"][0]) < 10e-6


def test_drift_within_the_tolerance_passes_and_past_it_fails(tmp_path):
    # A ramp of out moves the average of each 200 ns window by slope x 200 ns
    within = shifts(tmp_path, "within", [f"bout out vss v = vcm + 2 * (v(inp) - vcm) * (v(inp) - vcm) + 9e3 * time"],
                    [0.2])
    print(f"driver: 1.8 mV between windows gives {within['shifts_v'][0] * 1e3:.3f} mV")
    assert within["shifts_v"][0] == pytest.approx(0.04, rel=1e-3)
    with pytest.raises(search.SearchError, match="still disagree") as caught:
        shifts(tmp_path, "past", [f"bout out vss v = vcm + 2 * (v(inp) - vcm) * (v(inp) - vcm) + 11e3 * time"], [0.2])
    print(f"driver: 2.2 mV between windows fails: {caught.value}")
    assert "after 3 transients" in str(caught.value)


def test_slow_settling_is_repeated_at_twice_the_stop(tmp_path):
    found = shifts(tmp_path, "settling", [square(2) + " + 0.5 * exp(-time / 150n)"], [0.2])
    print(f"driver: settling gives {found['shifts_v'][0] * 1e3:.3f} mV after {found['runs']} transients, "
          f"stop {found['stop_s'] * 1e6:g} us")
    assert found["shifts_v"][0] == pytest.approx(0.04, rel=1e-3)
    assert (found["runs"], found["stop_s"]) == (3, pytest.approx(2 * search.stop_time_s(100e6)))


def test_count_limit_holds_just_past_it(tmp_path):
    found = shifts(tmp_path, "three", [square(2)], [0.1, 0.2], limit=3)
    print(f"driver: two amplitudes and the baseline in {found['runs']} transients")
    with pytest.raises(search.SearchError, match="more than 2 transients"):
        shifts(tmp_path, "two", [square(2)], [0.1, 0.2], limit=2)


@pytest.mark.parametrize("case, cards, match", [
    ("garbled", ["bout out vss v = vcm + (v(inp) - vcm", "qbad out vss"], "too few nodes"),
    ("other_name", None, "unknown subckt"),
    ("unknown_model", ["rout inp out 1k", "dclamp out vss nodiode"], "valid modelname"),
    ("floating", ["rout inp out 1k", "ileak vss n 1u", "cfloat n vss 1p"], "singular matrix"),
    ("chatter", ["rout inp out 1k", "rn n vss 1meg",
                 "bswitch vss n i = abs(v(inp) - vcm) > 0.05 ? (v(n) < 0.5 ? 1m : -1m) : 0"], "imestep too small"),
])
def test_bad_circuits_fail(tmp_path, case, cards, match):
    if cards is None:
        netlist = stand_in(tmp_path, case, "rout inp out 1k", design="other")
    else:
        netlist = stand_in(tmp_path, case, *cards)
    with pytest.raises(search.SearchError, match=match) as caught:
        ngspice.shifts("emi_opamp", header(tmp_path), [netlist], 100e6, tmp_path / case, [0.01, 0.2])
    print(f"driver: {case} fails: {caught.value}")


def test_missing_files_fail(tmp_path):
    netlist = stand_in(tmp_path, "square", square(2))
    for files in ((tmp_path / "none.spice", [netlist]), (header(tmp_path), [tmp_path / "none.spice"])):
        with pytest.raises(search.SearchError, match="no such file") as caught:
            ngspice.shifts("emi_opamp", *files, 100e6, tmp_path / "missing", [0.1])
        print(f"driver: {caught.value}")


def test_missing_vector_fails(tmp_path):
    netlist = stand_in(tmp_path, "square", square(2))
    script = "\n".join([
        "import sys",
        "from hodemir.emi import ngspice, search",
        f"driver = ngspice.Driver('emi_opamp', {str(header(tmp_path))!r}, [{str(netlist)!r}], 100e6, "
        f"{str(tmp_path / 'vector')!r}, search.Counter())",
        "driver.transient(0.1, search.stop_time_s(100e6))",
        "try:",
        "    driver.vector('v(nothing)')",
        "except ngspice.SimulationError as error:",
        "    print(error)",
        "    sys.exit(3)",
    ])
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"driver: {done.stdout.strip()} {done.stderr.strip()[-300:]}")
    assert done.returncode == 3 and "no vector v(nothing)" in done.stdout


def test_second_driver_in_one_process_is_refused(tmp_path):
    netlist = stand_in(tmp_path, "square", square(2))
    script = "\n".join([
        "import sys",
        "from hodemir.emi import ngspice, search",
        f"arguments = ({str(header(tmp_path))!r}, [{str(netlist)!r}], 100e6)",
        f"ngspice.Driver('emi_opamp', *arguments, {str(tmp_path / 'first')!r}, search.Counter())",
        "try:",
        f"    ngspice.Driver('emi_opamp', *arguments, {str(tmp_path / 'second')!r}, search.Counter())",
        "except ngspice.SimulationError as error:",
        "    print(error)",
        "    sys.exit(3)",
    ])
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"driver: {done.stdout.strip()} {done.stderr.strip()[-300:]}")
    assert done.returncode == 3 and "its own" in done.stdout


# Command on stand-in designs with the kit's header
def test_margin_of_stand_ins_is_the_hand_value(tmp_path, outside_signoff):
    reference = stand_in(tmp_path, "reference", square(2), design="reference")
    amplifier = stand_in(tmp_path, "amplifier", square(0.5))
    code, text = command("--frequency", "100e6", "--corner", "tt", "--netlist", str(amplifier),
                         "--reference", str(reference), "--folder", str(tmp_path / "run"))
    assert code == 0
    found = benches.figures(text, ("threshold_mv", "reference_mv", "margin_db"), "stand-ins")
    print(f"command: stand-ins cross at {found['reference_mv'][0]} and {found['threshold_mv'][0]} mV, "
          f"hand 316.2 and 632.5 mV")
    assert found["reference_mv"][0] == pytest.approx(1e3 * math.sqrt(SHIFT_V), rel=0.01)
    assert found["threshold_mv"][0] == pytest.approx(2e3 * math.sqrt(SHIFT_V), rel=0.01)
    assert found["margin_db"][0] == pytest.approx(6.02, abs=0.1)


def test_study_limit_holds_just_below_the_reference_count(tmp_path, outside_signoff, capsys):
    """A study's --limit one below the transients that the reference's search used fails; the search's own count
    is what the default run prints."""
    reference = stand_in(tmp_path, "reference", square(2), design="reference")
    amplifier = stand_in(tmp_path, "amplifier", square(0.5))
    files = ["--frequency", "100e6", "--corner", "tt", "--netlist", str(amplifier), "--reference", str(reference)]
    code, text = command(*files, "--folder", str(tmp_path / "default"))
    used = int(re.search(r"^# reference: (\d+) transients", text, re.M).group(1))
    assert code == 0 and "study outside sign-off" not in text
    code, text = command(*files, "--folder", str(tmp_path / "study"), "--limit", str(used - 1))
    error = capsys.readouterr().err
    print(f"command: the reference used {used} transients; with --limit {used - 1}: {error.strip()}")
    assert code == 1 and f"at most {used - 1} transients a design" in text
    assert f"the search needs more than {used - 1} transients" in error


def test_amplifier_without_a_crossing_prints_the_bound(tmp_path, outside_signoff):
    reference = stand_in(tmp_path, "reference", square(2), design="reference")
    amplifier = stand_in(tmp_path, "amplifier", "rout inp out 1k")
    code, text = command("--frequency", "100e6", "--corner", "tt", "--netlist", str(amplifier),
                         "--reference", str(reference), "--folder", str(tmp_path / "run"))
    found = benches.figures(text, ("threshold_mv", "reference_mv", "margin_db"), "bound")
    assert code == 0
    assert "note: no crossing up to" in text and "the margin is a lower bound" in text
    assert found["threshold_mv"][0] == pytest.approx(4 * found["reference_mv"][0], rel=1e-3)
    assert found["margin_db"][0] == pytest.approx(20 * math.log10(4), abs=1e-3)


def test_reference_without_a_crossing_fails(tmp_path, outside_signoff, capsys):
    reference = stand_in(tmp_path, "reference", "rout inp out 1k", design="reference")
    amplifier = stand_in(tmp_path, "amplifier", square(2))
    code, text = command("--frequency", "100e6", "--corner", "tt", "--netlist", str(amplifier),
                         "--reference", str(reference), "--folder", str(tmp_path / "run"))
    error = capsys.readouterr().err
    print(f"command: {error.strip()}")
    assert code == 1 and "margin_db" not in text
    assert "the reference shows no shift of 100 mV up to 4000 mV" in error


def test_wrong_settings_fail(tmp_path, outside_signoff, monkeypatch, capsys):
    cases = [(["--frequency", "100e6", "--corner", "nocorner"], "no corner nocorner"),
             (["--frequency", "100e6"], "--corner is needed"),
             (["--frequency", "-1", "--corner", "tt"], "must be positive"),
             (["--frequency", "100e6", "--corner", "tt", "--limit", "1"], "leaves no room for the A = 0 run")]
    for words, match in cases:
        code, _ = command(*words, "--folder", str(tmp_path / "run"))
        error = capsys.readouterr().err
        print(f"command: {error.strip()}")
        assert code == 2 and match in error
    code = bench.main(bench.add_arguments(argparse.ArgumentParser()).parse_args(
        ["--kit", "nokit", "--frequency", "100e6", "--corner", "tt"]))
    assert code == 2 and "unknown kit 'nokit'" in capsys.readouterr().err

    # Sign-off with a setting missing, or with one given twice
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    code, _ = command("--frequency", "100e6")
    error = capsys.readouterr().err
    print(f"command: {error.strip()}")
    assert code == 2 and "SIGNOFF_CORNER" in error


def test_signoff_setup_reads_the_environment(tmp_path, monkeypatch, capsys):
    settings = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62",
                "SIGNOFF_TEMP": "85", "SIGNOFF_VCM": "0.45", "SIGNOFF_CLOAD": "1e-11", "SIGNOFF_SHIFT_V": "0.1",
                "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    setup = bench.signoff_setup(arguments("--frequency", "100e6"))
    print(f"command: sign-off setup {setup}")
    assert (setup.corner, setup.shift_v, setup.folder) == ("ss_hot", 0.1, tmp_path)
    assert (setup.header, setup.netlist) == (tmp_path / "header.spice", tmp_path / "cells.spice")
    assert setup.reference == pathlib.Path("build/sky130/netlist/reference.spice")

    # A garbled number, and a corner given twice
    monkeypatch.setenv("SIGNOFF_SHIFT_V", "0.1V")
    assert command("--frequency", "100e6")[0] == 2
    assert "not a number" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_SHIFT_V", "0.1")
    assert command("--frequency", "100e6", "--corner", "tt")[0] == 2
    assert "cannot be given in sign-off" in capsys.readouterr().err

    # A study's transient limit, which sign-off never takes
    assert command("--frequency", "100e6", "--limit", "40")[0] == 2
    assert "--limit cannot be given in sign-off" in capsys.readouterr().err


# Sized amplifier and reference at tt
def test_points_a_cycle_agree_within_five_percent(tmp_path, built):
    path = tmp_path / "header.spice"
    path.write_text("* tt header\n" + benches.header(KIT, TYPICAL))

    def run(frequency_hz, points):
        design, netlist, amplitude_v = SECOND_OPINION[frequency_hz]
        return ngspice.shifts(design, path, [netlist], frequency_hz, tmp_path / f"{frequency_hz:g}_{points}",
                              [amplitude_v], points_per_cycle=points)["shifts_v"][0]

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = {(frequency_hz, points): pool.submit(run, frequency_hz, points)
                 for frequency_hz in SECOND_OPINION for points in (25, 40)}
    for frequency_hz, (design, _, amplitude_v) in SECOND_OPINION.items():
        coarse, fine = found[frequency_hz, 25].result(), found[frequency_hz, 40].result()
        print(f"points: {design} at {frequency_hz / 1e6:g} MHz and {amplitude_v * 1e3:g} mV gives {coarse * 1e3:+.3f} mV "
              f"with 25 and {fine * 1e3:+.3f} mV with 40 points a cycle")
        assert abs(fine) > 3e-3
        assert coarse == pytest.approx(fine, rel=0.05)


def test_bench_at_100mhz(tmp_path, built, outside_signoff):
    code, text = command("--frequency", "100e6", "--corner", "tt", "--folder", str(tmp_path / "run"))
    assert code == 0
    found = {name: values[0] for name, values in benches.figures(
        text, ("threshold_mv", "reference_mv", "margin_db", "runs", "stop_us"), "emi at 100 MHz").items()}
    hand_db = 20 * math.log10(found["threshold_mv"] / found["reference_mv"])
    print(f"command: margin {found['margin_db']} dB, by hand {hand_db:.3f} dB")
    assert found["margin_db"] == pytest.approx(hand_db, abs=2e-3)
    assert found["runs"] <= 2 * bench.LIMIT
    assert found["stop_us"] >= search.stop_time_s(100e6) * 1e6 - 1e-9
    for design in ("reference", "emi_opamp"):
        runs = [line for line in text.splitlines() if line.startswith(f"# {design}: ")]
        assert len(runs) == 1 and int(runs[0].split()[2]) <= bench.LIMIT


def test_scan_below_the_threshold_at_100mhz(tmp_path, built):
    path = tmp_path / "header.spice"
    path.write_text("* tt header\n" + benches.header(KIT, TYPICAL))

    # The amplifier's own search, which the bench runs after the reference's with a ceiling above this crossing
    found = ngspice.threshold("emi_opamp", path, [AMPLIFIER], 100e6, tmp_path / "search", SHIFT_V,
                              bench.REFERENCE_CEILING_V * bench.CEILING_OVER_REFERENCE)
    threshold_v = found["threshold_v"]
    assert threshold_v is not None
    samples = sorted(found["samples"])
    seen = next(shift_v for amplitude_v, shift_v in samples if abs(shift_v) >= SHIFT_V)

    # Every 0.5 dB from the lowest sample, then the threshold itself, outside the method's count
    lowest_v = samples[0][0]
    steps = math.floor(40 * math.log10(threshold_v / lowest_v) - 1e-9)
    amplitudes_v = [lowest_v * 10 ** (step / 40) for step in range(steps + 1)] + [threshold_v]
    scanned = ngspice.shifts("emi_opamp", path, [AMPLIFIER], 100e6, tmp_path / "scan", amplitudes_v,
                             limit=len(amplitudes_v) + 4)["shifts_v"]
    for amplitude_v, shift_v in zip(amplitudes_v, scanned):
        print(f"scan: {amplitude_v * 1e3:9.2f} mV gives {shift_v * 1e3:+9.3f} mV")
    print(f"scan: threshold {threshold_v * 1e3:.2f} mV, the search saw {seen * 1e3:+.3f} mV at its crossing")
    assert all(abs(shift_v) < SHIFT_V for shift_v in scanned[:-1])
    assert abs(scanned[-1]) == pytest.approx(SHIFT_V, rel=0.05)
    assert math.copysign(1, scanned[-1]) == math.copysign(1, seen)


# Warnings that ngspice clears by itself
@pytest.mark.parametrize("following, recovered", [
    (["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"], True),
    (["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"], False),
    (["Note: Starting dynamic gmin stepping"], False),
    ([], False),
])
def test_singular_matrix_passes_only_when_gmin_stepping_completes(following, recovered):
    line = "stderr Warning: singular matrix:  check node n.xdut.xrz_2.nr1#i1"
    found = ngspice._recovered(line, [f"stderr {text}" for text in following])
    print(f"emi ngspice: singular matrix followed by {following} counts as recovered: {found}")
    assert found is recovered
    assert ngspice._recovered("stderr Error: singular matrix", [f"stderr {text}" for text in following]) is False
