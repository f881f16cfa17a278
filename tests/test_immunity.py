# Immunity sizing, step 8

import copy
import json

import pytest

from hodemir import design, kits
from hodemir.sizing import choices, immunity, opamp

from tests.conftest import LIMITS, ROOT
from tests.test_sizing import edited, figure

DESIGN = ROOT / "designs" / "opamp_sky130.toml"
CASE = ROOT / "tests" / "cases" / "sizing_sky130.json"
KIT = kits.load("sky130")
CORNERS = [type("Corner", (), {"name": name}) for name in ("tt", "ss_hot", "ff_cold")]


@pytest.fixture(scope="module")
def targets():
    return choices.targets(LIMITS, choices.load(DESIGN, "sky130"))


def entry(name, share=0.3, area=1000.0, missed=(), shortfalls=(), margins=(9.0, 9.0, 9.0), caught=None):
    """A simulated candidate with its figures; margins of None give no value at that corner."""
    found = {"name": name, "share": share, "area_um2": area, "missed_rows_loop": list(missed),
             "shortfalls_loop": list(shortfalls),
             "margins": {corner.name: ({"error": "no value"} if value is None else {"margin_db": value})
                         for corner, value in zip(CORNERS, margins)}}
    immunity.judge(found, 6.0, CORNERS)
    if caught is not None:
        found["faults_caught"] = caught
    return found


# Ranges
def test_design_file_ranges_give_the_grid():
    ranges = choices.load(DESIGN, "sky130").immunity
    grid = immunity.candidates(ranges)
    expected = (len(ranges["rf_ohm"]) * len(ranges["cf_units"]) * len(ranges["ct_units"])
                * len(ranges["compensation"]))
    print(f"immunity: {len(grid)} splits, first {grid[0]}")
    assert len(grid) == expected
    assert [entry["name"] for entry in grid[:2]] == ["c01", "c02"]
    assert min(ranges["ct_units"]) > 0
    assert ranges["candidates"] <= immunity.MOST_CANDIDATES and ranges["fault_copies"] <= immunity.MOST_FAULT_COPIES
    assert all(set(entry["split"]) == set(immunity.SPLIT_KEYS) for entry in grid)


@pytest.mark.parametrize("old, new, message", [
    ("ct_units = [8, 12]", "ct_units = []", "immunity.ct_units is not a list"),
    ("ct_units = [8, 12]", "ct_units = [0, 12]", "immunity.ct_units is not a list of positive"),
    ("cf_units = [6, 8]", "cf_units = [6.5, 8]", "immunity.cf_units holds a count that is not whole"),
    ("compensation = [[68, 9000.0],", "compensation = [[68],", "immunity.compensation is not a list"),
    ("candidates = 24", "candidates = 24.5", "immunity.candidates is not a whole number"),
    ("candidates = 24\n", "", "immunity.candidates is missing"),
    ("fault_copies = 6", "fault_copies = 6\nceiling = 3", "immunity.ceiling is not a range"),
])
def test_garbled_ranges_fail(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        choices.load(edited(tmp_path, DESIGN, old, new), "sky130")
    print(f"immunity: '{new}' refused")


@pytest.mark.parametrize("old, new", [
    ("candidates = 24", "candidates = 25"),
    ("fault_copies = 6", "fault_copies = 7"),
])
def test_counts_past_the_plan_fail(tmp_path, old, new):
    with pytest.raises(immunity.ImmunityError, match="at most 24 candidates and 6 fault copies"):
        immunity.run(KIT, edited(tmp_path, DESIGN, old, new), LIMITS, ROOT / "signoff" / "opamp_sky130.toml",
                     tmp_path / "tables", tmp_path / "out.json", tmp_path / "runs")
    assert not (tmp_path / "runs").exists() and not (tmp_path / "out.json").exists()
    print(f"immunity: '{new}' refused before any run")


def test_design_file_without_ranges_fails(tmp_path):
    text = DESIGN.read_text()
    cut = text[:text.index("[immunity]")] + text[text.index("[units]"):]
    path = tmp_path / "bare.toml"
    path.write_text(cut)
    with pytest.raises(immunity.ImmunityError, match="no \\[immunity\\] table"):
        immunity.run(KIT, path, LIMITS, ROOT / "signoff" / "opamp_sky130.toml", tmp_path, tmp_path / "out.json",
                     tmp_path / "runs")


# Order and the loop model's drop
@pytest.mark.parametrize("reverse", [False, True])
def test_order_takes_the_least_share_then_the_least_area(reverse):
    grid = [entry("c01", share=0.40, area=500.0), entry("c02", share=0.30, area=900.0),
            entry("c03", share=0.30, area=700.0)]
    ordered = [found["name"] for found in immunity.order(grid[::-1] if reverse else grid)]
    print(f"immunity: order {ordered}")
    assert ordered == ["c03", "c02", "c01"]


@pytest.mark.parametrize("ugf, pm, reason", [
    (4.0, 47.0, None),
    (3.99, 60.0, "predicted UGF 3.99 MHz below 4 MHz"),
    (6.0, 46.99, "predicted PM 47.0 deg below 47 deg"),
])
def test_loop_model_drops_only_past_its_tolerance(ugf, pm, reason):
    predicted = {corner.name: {"ugf_mhz": 8.0, "pm_deg": 70.0} for corner in CORNERS}
    predicted["ss_hot"] = {"ugf_mhz": ugf, "pm_deg": pm}
    found = immunity.dropped(predicted, CORNERS)
    print(f"immunity: UGF {ugf} MHz, PM {pm} deg: {found}")
    assert (found is None) == (reason is None)
    if reason:
        assert found == f"ss_hot: {reason}"


def test_loop_model_without_a_corner_drops():
    predicted = {"tt": {"ugf_mhz": 8.0, "pm_deg": 70.0}, "ss_hot": {"error": "no operating point"}}
    assert immunity.dropped(predicted, CORNERS) == "ss_hot: no operating point in the tables"
    del predicted["ss_hot"]
    assert immunity.dropped(predicted, CORNERS) == "ss_hot: no operating point in the tables"


# Judging a candidate
@pytest.mark.parametrize("margins, missed, shortfalls", [
    ((8.0, 8.0, 8.0), [], 0),
    ((8.0, 7.99, 8.0), [], 1),
    ((6.0, 9.0, 9.0), [], 1),
    ((5.99, 9.0, 9.0), ["emi_margin_100mhz"], 0),
    ((9.0, None, 9.0), ["emi_margin_100mhz"], 0),
])
def test_margins_just_past_the_row_and_the_guard_band(margins, missed, shortfalls):
    found = entry("c01", margins=margins)
    print(f"immunity: margins {margins}: missed {found['missed_rows']}, {len(found['shortfalls'])} shortfalls")
    assert found["missed_rows"] == missed
    assert len(found["shortfalls"]) == shortfalls


@pytest.mark.parametrize("values, expected", [
    ((6.2, 5.99, 7.0), True),
    ((6.0, 6.01, 7.0), False),
    ((6.5, None, 7.0), None),
    ((5.5, None, 7.0), True),
])
def test_fault_is_caught_below_the_row_at_one_corner(values, expected):
    margins = {corner.name: ({"error": "no value"} if value is None else {"margin_db": value})
               for corner, value in zip(CORNERS, values)}
    assert immunity.caught(margins, 6.0) is expected
    print(f"immunity: fault margins {values}: caught {expected}")


# Choosing
@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_smallest_area_that_catches_both_faults(reverse):
    both = {"no_tail_cap": True, "half_filter_r": True}
    kept = [entry("c01", area=900.0, caught=both), entry("c02", area=600.0, caught=both),
            entry("c03", area=300.0, caught={"no_tail_cap": False, "half_filter_r": True}),
            entry("c04", area=100.0, missed=["phase_margin"], caught=both)]
    chosen, why = immunity.choose(kept[::-1] if reverse else kept, list(both))
    print(f"immunity: chose {chosen['name']}, {why}")
    assert chosen["name"] == "c02"
    assert "catches every fault" in why


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_without_a_catch_keeps_the_fewest_misses(reverse):
    faults = ["no_tail_cap", "half_filter_r"]
    kept = [entry("c01", area=900.0, caught={"no_tail_cap": False, "half_filter_r": True}),
            entry("c02", area=300.0, caught={"no_tail_cap": False, "half_filter_r": False}),
            entry("c03", area=200.0)]
    chosen, why = immunity.choose(kept[::-1] if reverse else kept, faults)
    print(f"immunity: chose {chosen['name']}, {why}")
    assert chosen["name"] == "c01"
    assert "no such candidate catches every fault" in why


@pytest.mark.parametrize("reverse", [False, True])
def test_a_row_outranks_a_guard_band(reverse):
    # One meets every row with a guard band short, the other holds every guard band and misses a row
    short = entry("c01", area=900.0, shortfalls=["ss_hot: phase margin 58.00 deg misses 60.00 deg by 2.00 deg"])
    missing = entry("c02", area=100.0, missed=["step_ringing"])
    chosen, why = immunity.choose([missing, short] if reverse else [short, missing], [])
    print(f"immunity: chose {chosen['name']}, {why}")
    assert chosen["name"] == "c01"


@pytest.mark.parametrize("reverse", [False, True])
def test_fault_copies_go_to_the_smallest_holding_candidates_first(reverse):
    kept = [entry("c01", area=900.0), entry("c02", area=300.0), entry("c03", area=100.0, missed=["dc_gain"]),
            entry("c04", area=500.0, margins=(7.0, 9.0, 9.0))]
    picked = [found["name"] for found in immunity.fault_choice(kept[::-1] if reverse else kept, 3)]
    print(f"immunity: fault copies for {picked}")
    assert picked == ["c02", "c01", "c04"]


def test_choice_of_nothing_is_none():
    assert immunity.choose([], ["no_tail_cap"]) == (None, "no candidate was simulated")


# The immunity file in the sizing
def stored_file(tmp_path, sizing, name="immunity_sky130.json", **changes):
    outline = immunity.outline(sizing["amplifier"])
    data = {"generated": "by a test", "kit": "sky130",
            "candidates": [{"name": "c01", "margins": {"tt": {"margin_db": 9.1, "threshold_mv": 2000.0,
                                                              "reference_mv": 700.0, "runs": 30, "note": ""}}}],
            "chosen": {"name": "c01", "split": {"rf_ohm": 16000.0, "cf_units": 6, "ct_units": 12, "cc_units": 100,
                                                "rz_ohm": 12500.0},
                       "sizing": outline, "predicted_sizing": copy.deepcopy(outline)}}
    data.update(changes)
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def test_sizing_of_the_stored_file_passes(tmp_path):
    sizing = json.loads(CASE.read_text())
    stored = immunity.read(stored_file(tmp_path, sizing), "sky130")
    immunity.check(sizing, stored, "sky130")
    immunity.check(sizing, stored, "sky130", simulated=False)
    assert stored["split"]["cc_units"] == 100 and stored["margins"]["tt"]["margin_db"] == 9.1
    print(f"immunity: the stored split {stored['split']} and its sizing are read")


@pytest.mark.parametrize("part, name, change", [
    ("devices", "MP1", lambda device: device.update(fingers=device["fingers"] + 4)),
    ("capacitors", "CC", lambda capacitor: capacitor.update(units=capacitor["units"] + 2)),
    ("resistors", "RZ", lambda resistor: resistor.update(segments=resistor["segments"] + 1)),
])
def test_stale_file_fails_and_names_the_command(tmp_path, part, name, change):
    sizing = json.loads(CASE.read_text())
    path = stored_file(tmp_path, sizing)
    changed = copy.deepcopy(sizing)
    change(changed["amplifier"][part][name])
    with pytest.raises(immunity.ImmunityError, match=f"{part} {name}: .*run 'hodemir immunity --kit sky130'"):
        immunity.check(changed, immunity.read(path, "sky130"), "sky130")
    print(f"immunity: a sizing with {part} {name} changed is refused")


def test_missing_file_is_none_and_garbled_ones_fail(tmp_path):
    assert immunity.read(tmp_path / "none.json", "sky130") is None
    sizing = json.loads(CASE.read_text())
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    cases = [(garbled, "not a readable immunity file"),
             (stored_file(tmp_path, sizing, "kit.json", kit="nokit"), "it is for kit 'nokit'"),
             (stored_file(tmp_path, sizing, "chosen.json", chosen={"name": "c01"}), "not a readable immunity file"),
             (stored_file(tmp_path, sizing, "margins.json", candidates=[]), "the chosen candidate c01 has no margins")]
    for path, message in cases:
        with pytest.raises(immunity.ImmunityError, match=message):
            immunity.read(path, "sky130")
        print(f"immunity: refused with '{message}'")


def test_garbled_held_split_fails():
    with pytest.raises(design.DesignError, match="no positive rz_ohm"):
        opamp.held({"rf_ohm": 16000.0, "cf_units": 6, "ct_units": 12, "cc_units": 100, "rz_ohm": -1.0})
    with pytest.raises(design.DesignError, match="no positive cc_units"):
        opamp.held({"rf_ohm": 16000.0, "cf_units": 6, "ct_units": 12, "rz_ohm": 9000.0})


def test_passive_area_by_hand():
    sizing = json.loads(CASE.read_text())
    amplifier = sizing["amplifier"]
    capacitors = sum(amplifier["capacitors"][name]["units"] for name in ("CF1", "CF2", "CT1", "CT2", "CC")) * 25.0
    resistors = sum(amplifier["resistors"][name]["segments"] * amplifier["resistors"][name]["width_um"]
                    * amplifier["resistors"][name]["segment_length_um"] for name in ("RF1", "RF2", "RZ"))
    print(f"immunity: passive area {immunity.passive_area(amplifier)} um2 against {capacitors + resistors} by hand")
    assert immunity.passive_area(amplifier) == pytest.approx(capacitors + resistors)


# Step 9 with a held split
@pytest.mark.parametrize("reverse", [False, True])
def test_step_9_keeps_the_round_that_meets_the_rows(targets, reverse):
    # One round meets every row with a guard band short, the other holds every guard band and misses a row
    short = {name: figure() for name in ("tt", "ss_hot", "ff_cold")}
    short["ss_hot"] = figure(pm_deg=57.0)
    missing = {name: figure() for name in ("tt", "ss_hot", "ff_cold")}
    missing["ff_cold"] = figure(window_v=[0.383, 0.62])
    rounds = [("short", short), ("missing", missing)]
    standings = {name: opamp.standing(figures, opamp.judge(figures, targets, CORNERS), targets, CORNERS)
                 for name, figures in rounds}
    kept = min(rounds[::-1] if reverse else rounds, key=lambda pair: standings[pair[0]])[0]
    print(f"sizing: standings {standings}, kept {kept}")
    assert kept == "short"
    assert opamp.missed_rows(missing, targets, CORNERS) == ["window_low"]
    # The summed size of the shortfalls alone would keep the other round
    assert sum(size for _, size in opamp.judge(short, targets, CORNERS)) > sum(
        size for _, size in opamp.judge(missing, targets, CORNERS))


def test_missed_rows_of_a_corner_without_figures_are_every_row(targets):
    figures = {"tt": figure(), "ss_hot": {"error": "no operating point"}}
    assert len(opamp.missed_rows(figures, targets, CORNERS)) == 9
    figures = {"tt": figure(), "slow_cold": {"error": "no operating point"}}
    assert opamp.missed_rows(figures, targets, CORNERS) == []


def test_cc_and_rz_are_held_through_step_9(tmp_path, monkeypatch, table_folder):
    held = {"rf_ohm": 16000.0, "cf_units": 6, "ct_units": 12, "cc_units": 100, "rz_ohm": 12500.0}
    text = DESIGN.read_text().replace("simulation = 8", "simulation = 3").replace("bandwidth = 8", "bandwidth = 2")
    path = tmp_path / "design.toml"
    path.write_text(text)
    seen = []

    # Report every corner short of its unity-gain frequency, so that step 9 sizes again each round
    def short_of_bandwidth(kit, sizing, every_corner, folder, **options):
        amplifier = sizing["amplifier"]
        seen.append((amplifier["capacitors"]["CC"]["units"], amplifier["resistors"]["RZ"]["ohm"],
                     amplifier["devices"]["MP1"]["fingers"]))
        return {corner.name: dict(sizing["corners"][corner.name], ugf_mhz=4.0, ringing_mv=0.1) for corner in every_corner}

    monkeypatch.setattr(opamp, "simulate", short_of_bandwidth)
    result = opamp.size(KIT, path, LIMITS, table_folder, tmp_path / "runs", emi=False, log=print, split=held)
    print(f"sizing: CC units, RZ and MP1 fingers of each simulation round: {seen}")
    assert len(seen) == 3
    assert all(units == 100 for units, _, _ in seen)
    assert all(abs(ohm - 12500.0) < 0.002 * 12500.0 for _, ohm, _ in seen)
    assert result["split"] == dict(held, held=True)
    assert result["amplifier"]["capacitors"]["CC"]["units"] == 100
    assert len({fingers for _, _, fingers in seen}) > 1, "step 9 never sized the pair again"


# The sizing netlist with the tail estimate
def test_sizing_netlist_carries_the_estimate_inside_emi_opamp(tmp_path):
    from hodemir.sizing import simulate

    lvs_text = (".subckt input_pair inp inn tail da db vss\n.ends\n"
                ".subckt emi_opamp inp inn out ibias vdd vss\nxpair inp_f inn_f tail a c vss input_pair\n.ends\n"
                ".subckt reference inp inn out ibias vdd vss\n.ends\n")
    (tmp_path / "emi_opamp.spice").write_text(lvs_text)
    sized, estimate = simulate.sizing_netlist(KIT, json.loads(CASE.read_text()), tmp_path)
    lines = sized.read_text().splitlines()
    include = lines.index(f".include {(tmp_path / 'tail_estimate.spice').resolve()}")
    print(f"immunity: the estimate of {estimate['tail_vss_ff']:.1f} fF is included at line {include + 1} of {sized.name}")
    assert lines[include - 1].startswith("xpair") and lines[include + 1] == ".ends"
    assert (tmp_path / "emi_opamp.spice").read_text() == lvs_text
    assert "Ctail_estimate tail vss" in (tmp_path / "tail_estimate.spice").read_text()


def test_sizing_netlist_without_emi_opamp_fails(tmp_path):
    from hodemir import benches
    from hodemir.sizing import simulate

    (tmp_path / "emi_opamp.spice").write_text(".subckt emi_opamp inp inn out ibias vdd vss\nR1 inp inn 1k\n")
    with pytest.raises(benches.BenchError, match="no complete subcircuit emi_opamp"):
        simulate.sizing_netlist(KIT, json.loads(CASE.read_text()), tmp_path)
    (tmp_path / "emi_opamp.spice").write_text(".subckt reference inp inn out ibias vdd vss\n.ends\n")
    with pytest.raises(benches.BenchError, match="no complete subcircuit emi_opamp"):
        simulate.sizing_netlist(KIT, json.loads(CASE.read_text()), tmp_path)


# The candidates' table of the sizing report
def test_report_prints_every_candidate_and_what_ct_buys():
    from hodemir.sizing import report

    def margins(values):
        return {corner.name: {"margin_db": value, "runs": 30, "note": ""} for corner, value in zip(CORNERS, values)}

    simulated = {"name": "c01", "split": {}, "values": {"rf_kohm": 16.0, "cf_ff": 318.0, "ct_ff": 637.0, "cc_pf": 5.3,
                                                      "rz_kohm": 12.5},
                 "share": 0.31, "area_um2": 5000.0, "dropped": None,
                 "predicted": {corner.name: {"ugf_mhz": 7.0, "pm_deg": 64.0} for corner in CORNERS},
                 "simulated": {corner.name: {"ugf_mhz": 6.5, "pm_deg": 60.0, "loop_1mhz_db": 16.0} for corner in CORNERS},
                 "rejection": {corner.name: {"cmrr_db": 50.0 + index} for index, corner in enumerate(CORNERS)},
                 "missed_rows": [], "shortfalls": [], "margins": margins((10.0, 12.0, 8.5)),
                 "faults": {"no_tail_cap": margins((7.0, 9.0, 5.5)), "half_filter_r": {"tt": {"error": "FAIL at 100 MHz, "
                                                                                                  "corner tt: windows"}}},
                 "faults_caught": {"no_tail_cap": True, "half_filter_r": None}}
    dropped = dict(simulated, name="c02", dropped="ss_hot: predicted PM 45.0 deg below 47 deg", share=0.25)
    for key in ("simulated", "margins", "faults", "faults_caught", "rejection"):
        del dropped[key]
    data = {"kit": "sky130", "corners": [corner.name for corner in CORNERS], "faults": ["no_tail_cap", "half_filter_r"],
            "limits": {"margin_db": 6.0, "guard_db": 2.0, "ugf_floor_mhz": 4.0, "pm_floor_deg": 47.0},
            "counts": {"splits": 2, "simulated": 1, "fault_copies": 2, "dropped": 1}, "frequency_hz": 1e8,
            "worst_corner": "ff_cold", "minutes": 1.0, "candidates": [dropped, simulated],
            "chosen": {"name": "c01", "why": "a test", "faults_missed": ["half_filter_r"]}}
    text = "\n".join(report.immunity_tables(data))
    print(text)
    assert "| c02 | 16.00 | 318 | 637 | 5.30 | 12.50 | 0.250 | 5000 | dropped: ss_hot: predicted PM 45.0 deg" in text
    assert "| c01 | 7.00 / 64.0 (6.50 / 60.0) | 7.00 / 64.0 (6.50 / 60.0) | 7.00 / 64.0 (6.50 / 60.0) | 16.0 | 50.0 |" in text
    assert "| c01 | no_tail_cap | 7.00 (30) | 9.00 (30) | 5.50 (30) |" in text
    assert "| c01 | half_filter_r | no value: windows | no value: not run | no value: not run |" in text
    assert "+3.00 dB at tt, +3.00 dB at ss_hot, +3.00 dB at ff_cold" in text
    assert "It does not catch half_filter_r" in text


def test_size_with_a_missing_immunity_file_fails(tmp_path, capsys):
    from hodemir import cli

    code = cli.main(["size", "--kit", "sky130", "--immunity", str(tmp_path / "none.json"), "--predict-only",
                     "--out", str(tmp_path / "sizing.json"), "--report", str(tmp_path / "sizing.md")])
    error = capsys.readouterr().err
    print(f"immunity: {error.strip()}")
    assert code == 2 and "no such immunity file" in error
    assert not (tmp_path / "sizing.json").exists()
