# Sizing of the amplifier

import json
import re

import pytest

from hodemir import cli, kits
from hodemir.design import DesignError
from hodemir.sizing import choices, opamp
from hodemir.sizing import report as sizing_report

from tests.conftest import LIMITS, ROOT

DESIGN = ROOT / "designs" / "opamp_sky130.toml"
KIT = kits.load("sky130")


def edited(tmp_path, source, old, new, name="edited.toml"):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def loaded():
    return choices.load(DESIGN, "sky130")


@pytest.fixture(scope="module")
def targets(loaded):
    return choices.targets(LIMITS, loaded)


def figure(**changes):
    """One corner's figures, each just on its target."""
    values = {"signoff": True, "gain_db": 68.0, "ugf_mhz": 6.0, "pm_deg": 60.0, "idd_ua": 130.0, "offset_3sigma_mv": 6.5,
              "window_v": [0.38, 0.62], "load_fn_mhz": 36.0, "load_zeta": 1.0}
    values.update(changes)
    return values


def shortfalls(targets, figures, names=("tt", "ss_hot")):
    signoff = [type("Corner", (), {"name": name}) for name in names]
    return [text for text, _ in opamp.judge(figures, targets, signoff)]


# Choices and targets
def test_targets_are_the_limits_with_their_guard_bands(targets):
    print(f"sizing: targets {vars(targets)}")
    assert (targets.gain_db, targets.ugf_mhz, targets.pm_deg) == (68.0, 6.0, 60.0)
    assert (targets.idd_ua, targets.offset_mv) == (130.0, 6.5)
    assert (targets.window_low_v, targets.window_high_v) == (0.38, 0.62)
    assert (targets.wn_over_ugf, targets.damping) == (6.0, (0.7, 1.4))


def test_missing_and_garbled_design_files_fail(tmp_path):
    with pytest.raises(DesignError, match="no such design file"):
        choices.load(tmp_path / "none.toml", "sky130")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130"\n[device.MP1\n')
    with pytest.raises(DesignError, match="not a readable TOML file"):
        choices.load(garbled, "sky130")


@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130"', 'kit = "nokit"', "for kit 'nokit', not 'sky130'"),
    ("[device.MN2]", "[device.MN9]", "no \\[device.MN2\\] table"),
    ("gm_id = 17.0", "gm_id = 30.5", "lies outside 3 to 30"),
    ("gm_id = 17.0", "gm_id = 2.9", "lies outside 3 to 30"),
    ("lengths_um = [1.0]", "lengths_um = []", "not a list of positive numbers"),
    ("bandwidth = 8", "bandwidth = 8.5", "not a whole number"),
    ("simulation = 8", "simulation = 0", "rounds.simulation is missing or not a positive number"),
    ("resistor_width_um = 1.41", "resistor_width_um = 1.4", "not one of the kit's"),
    ("[filter]", "[filters]", "no \\[filter\\] table"),
])
def test_bad_choices_fail(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        choices.load(edited(tmp_path, DESIGN, old, new), "sky130")


def test_gm_id_at_the_bounds_passes(tmp_path):
    for value in ("30.0", "3.0"):
        assert choices.load(edited(tmp_path, DESIGN, "gm_id = 17.0", f"gm_id = {value}"), "sky130").devices["MP1"].gm_id == float(value)


def test_a_gm_id_for_the_second_stage_load_is_refused(tmp_path):
    path = edited(tmp_path, DESIGN, "[device.MP7]", "[device.MP7]\ngm_id = 10.0")
    with pytest.raises(DesignError, match="MP7 mirrors MPB"):
        choices.load(path, "sky130")


def test_a_device_the_sizing_sets_is_refused(tmp_path):
    path = edited(tmp_path, DESIGN, "[device.MN2]", "[device.MN4]\ngm_id = 20.0\nlength_um = 0.5\n\n[device.MN2]")
    with pytest.raises(DesignError, match="device MN4 is not chosen by the designer"):
        choices.load(path, "sky130")


def test_limits_without_a_row_fail(tmp_path, loaded):
    path = edited(tmp_path, LIMITS, 'name = "dc_gain"', 'name = "dc_gain_open_loop"')
    with pytest.raises(DesignError, match="no spec row 'dc_gain'"):
        choices.targets(path, loaded)


# Judging the figures against the targets
@pytest.mark.parametrize("key, passing, failing, words", [
    ("gain_db", 68.0, 67.99, "gain 67.99 dB misses 68.00 dB"),
    ("ugf_mhz", 6.0, 5.99, "unity-gain frequency 5.99 MHz misses 6.00 MHz"),
    ("pm_deg", 60.0, 59.99, "phase margin 59.99 deg misses 60.00 deg"),
    ("idd_ua", 130.0, 130.01, "supply current 130.01 uA misses 130.00 uA"),
    ("offset_3sigma_mv", 6.5, 6.51, "input offset 6.51 mV misses 6.50 mV"),
    ("window_v", [0.38, 0.62], [0.381, 0.62], "window low edge 0.381 V is 1 mV above 0.380 V"),
    ("window_v", [0.38, 0.62], [0.38, 0.619], "window high edge 0.619 V is 1 mV below 0.620 V"),
    ("load_fn_mhz", 36.0, 35.99, "load natural frequency 35.99 MHz is below 6 times the unity-gain frequency (36.00 MHz)"),
    ("load_zeta", 1.4, 1.401, "load damping 1.401 lies outside 0.7 to 1.4"),
    ("load_zeta", 0.7, 0.699, "load damping 0.699 lies outside 0.7 to 1.4"),
])
def test_a_figure_just_past_its_target_is_a_shortfall(targets, key, passing, failing, words):
    assert shortfalls(targets, {"tt": figure(**{key: passing})}) == []
    found = shortfalls(targets, {"tt": figure(**{key: failing})})
    print(f"sizing: {found}")
    assert len(found) == 1 and found[0].startswith(f"tt: {words}")


def test_the_failing_corner_is_named_in_either_order(targets):
    good, bad = figure(), figure(pm_deg=52.0)
    assert shortfalls(targets, {"tt": good, "ss_hot": bad}) == ["ss_hot: phase margin 52.00 deg misses 60.00 deg by 8.00 deg"]
    assert shortfalls(targets, {"tt": bad, "ss_hot": good}) == ["tt: phase margin 52.00 deg misses 60.00 deg by 8.00 deg"]


def test_the_crossing_holds_only_the_window(targets):
    crossing = figure(gain_db=10.0, window_v=[0.4, 0.6], signoff=False)
    found = shortfalls(targets, {"tt": figure(), "slow_cold": crossing})
    assert found == ["slow_cold: window low edge 0.400 V is 20 mV above 0.380 V",
                     "slow_cold: window high edge 0.600 V is 20 mV below 0.620 V"]


def test_no_window_and_no_operating_point_are_shortfalls(targets):
    found = shortfalls(targets, {"tt": figure(window_v=None), "ss_hot": {"error": "no operating point", "signoff": True}})
    assert found == ["tt: vcm lies outside the input window", "ss_hot: no operating point"]


def test_the_worst_unity_gain_frequency_scales_gm_in_either_order(loaded, targets, every_corner):
    sizer = opamp.Sizer(KIT, loaded, targets, every_corner[0], {"tt": None}, {}, print)
    state = sizer.start()
    misses = [("ss_hot: unity-gain frequency 5.00 MHz misses 6.00 MHz by 1.00 MHz", 1.0)]
    for order in ((5.5, 5.0), (5.0, 5.5)):
        figures = {"tt": figure(ugf_mhz=order[0]), "ss_hot": figure(ugf_mhz=order[1])}
        moved = sizer.adjust(state, figures, misses)
        print(f"sizing: UGF {order} gives scale {moved['ugf_scale']:.4f}")
        assert moved["ugf_scale"] == pytest.approx(1.02 * 6.0 / 5.0)


def test_the_reference_supply_is_held_within_two_percent_in_either_order():
    amplifier = {"tt": {"idd_ua": 100.0}, "ss_hot": {"idd_ua": 100.0}}
    assert opamp.supply_match(amplifier, {"tt": {"idd_ua": 102.0}, "ss_hot": {"idd_ua": 98.0}}) == []
    for reference in ({"tt": {"idd_ua": 102.01}, "ss_hot": {"idd_ua": 100.0}}, {"tt": {"idd_ua": 100.0}, "ss_hot": {"idd_ua": 97.99}}):
        misses = opamp.supply_match(amplifier, reference)
        print(f"sizing: {misses}")
        assert len(misses) == 1 and "more than 2 %" in misses[0][0]


@pytest.mark.parametrize("gm_id, name", [(20.0, "weak"), (19.99, "moderate"), (10.0, "moderate"), (9.99, "strong")])
def test_region_boundaries(gm_id, name):
    assert opamp.region(gm_id) == name


def test_mismatch_is_read_from_the_kit():
    values = opamp.mismatch(KIT)
    print(f"sizing: threshold mismatch {values} V um")
    assert values == {"nmos": pytest.approx(3.356e-3), "pmos": pytest.approx(5.856e-3)}


# The command, end to end
def run_size(tmp_path, table_folder, design=DESIGN, limits=LIMITS, simulate=False):
    out, report = tmp_path / "sizing.json", tmp_path / "sizing.md"
    arguments = ["size", "--kit", "sky130", "--design", str(design), "--limits", str(limits), "--tables", str(table_folder),
                 "--out", str(out), "--report", str(report), "--runs", str(tmp_path / "runs"), "--without-immunity"]
    code = cli.main(arguments + (["--without-emi"] if simulate else ["--predict-only"]))
    return code, out, report


def test_an_unreachable_target_stops_within_its_count(tmp_path, table_folder, capsys):
    design = edited(tmp_path, DESIGN, "bandwidth = 8", "bandwidth = 2", "design.toml")
    limits = edited(tmp_path, LIMITS, "min = 65", "min = 200", "limits.toml")
    code, out, report = run_size(tmp_path, table_folder, design, limits)
    printed = capsys.readouterr().out
    print(printed)
    result = json.loads(out.read_text())
    assert code == 0
    assert len([line for line in result["rounds"] if line.startswith("round")]) <= 2
    assert re.search(r"size: SHORT tt: gain \S+ dB misses 203.00 dB", printed)
    assert "misses 203.00 dB" in report.read_text()


def test_an_unreachable_target_stops_the_simulation_rounds_within_their_count(tmp_path, table_folder, capsys):
    design = edited(tmp_path, DESIGN, "bandwidth = 8", "bandwidth = 1", "first.toml")
    design = edited(tmp_path, design, "simulation = 8", "simulation = 1", "design.toml")
    limits = edited(tmp_path, LIMITS, "min = 65", "min = 200", "limits.toml")
    code, out, report = run_size(tmp_path, table_folder, design, limits, simulate=True)
    printed = capsys.readouterr().out
    print(printed)
    result = json.loads(out.read_text())
    assert code == 0
    assert [line for line in result["simulation_rounds"] if line.startswith("simulation round")] == [result["simulation_rounds"][0]]
    assert re.search(r"size: SHORT tt: gain \S+ dB misses 203.00 dB", printed)
    assert "Simulated figures of the amplifier's schematic" in report.read_text()

    # The report reads the same from the stored result, whose tables are sorted
    assert sizing_report.render(result) == report.read_text()


def test_missing_tables_name_the_command(tmp_path, capsys):
    code, out, report = run_size(tmp_path, tmp_path / "no_tables")
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "hodemir lut --kit sky130" in error
    assert not out.exists() and not report.exists()


@pytest.mark.parametrize("which", ["design", "limits"])
def test_missing_or_garbled_inputs_write_nothing(tmp_path, table_folder, capsys, which):
    for text in (None, "[[corner]\n"):
        path = tmp_path / f"{which}.toml"
        if text is not None:
            path.write_text(text)
        arguments = {"design": DESIGN, "limits": LIMITS, which: path}
        code, out, report = run_size(tmp_path, table_folder, arguments["design"], arguments["limits"])
        error = capsys.readouterr().err
        print(error)
        assert code == 2 and "hodemir:" in error
        assert not out.exists() and not report.exists()


def test_the_mn4_count_with_the_least_worst_offset_is_kept_in_either_order(loaded, targets, every_corner, monkeypatch):
    """Offsets per MN4 count and corner, where the least worst count differs from the least typical one."""
    tables = {corner.name: type("Table", (), {"corner": corner})() for corner in every_corner[:2]}
    sizer = opamp.Sizer(KIT, loaded, targets, every_corner[0], tables, {}, print)
    amplifier = {"devices": {"MN1": {"fingers": 8, "length_um": 0.5, "type": "nmos"}}}
    for first, second in (("tt", "ss_hot"), ("ss_hot", "tt")):
        offsets = {(6, first): 0.004, (6, second): -0.004, (8, first): 0.0005, (8, second): 0.0031,
                   (10, first): -0.003, (10, second): 0.0029}

        def fake(circuit, vin, ibias):
            fingers = circuit.block["devices"]["MN4"]["fingers"]
            return {"out": vin + offsets[(fingers, circuit.corner.name)]}, {}

        monkeypatch.setattr(opamp, "operating_point", fake)
        chosen = sizer.ratio(amplifier)
        print(f"sizing: offsets {offsets} keep MN4 = {chosen}")
        assert chosen == 10


def test_the_emi_table_shows_margins_bounds_and_failures():
    margins = {"tt": {"100": {"margin_db": 0.5, "threshold_mv": 1503.45, "reference_mv": 1419.35, "runs": 30, "stop_us": 1.0,
                              "note": ""},
                      "1000": {"margin_db": 12.041, "threshold_mv": 3470.51, "reference_mv": 867.63, "runs": 18,
                               "stop_us": 1.0, "note": "no crossing up to 3470.51 mV, the margin is a lower bound"}},
               "ss_hot": {"100": {"error": "reference: the search needs more than 20 transients"}}}
    lines = sizing_report.emi_table(margins, ["tt", "ss_hot", "ff_cold"])
    print("\n".join(lines))
    assert "| 100 MHz | 0.50 dB (1503 / 1419) | failed: reference: the search needs more than 20 transients |" in lines
    assert "| 1000 MHz | at least 12.04 dB (3471 / 868) | failed: not run |" in lines
