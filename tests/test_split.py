# Immunity split by hand: the split file, the design file's overrides, the bench's figures and the report's table

import copy

import pytest

from hodemir.emi import bench
from hodemir.sizing import report, split

from tests.conftest import ROOT

SPLIT = ROOT / "designs" / "split_sg13g2.toml"
DESIGN = ROOT / "designs" / "opamp_sg13g2.toml"
CONFIG = ROOT / "signoff" / "opamp_sg13g2.toml"

GOOD = """kit = "sg13g2"
frequency_hz = 100e6
limit = 40

[[attempt]]
name = "first"

[[attempt]]
name = "second"
choices = {filter = {rf_ohm = 8000.0}}
"""


def written(tmp_path, text):
    path = tmp_path / "split.toml"
    path.write_text(text)
    return path


# Split file


def test_committed_split_file_reads():
    study = split.read(SPLIT)
    names = [attempt["name"] for attempt in study["attempt"]]
    print(f"split: {SPLIT.name} holds {names} at {study['frequency_hz'] / 1e6:g} MHz, limit {study['limit']}")
    assert study["kit"] == "sg13g2" and len(names) == 4 and "choices" not in study["attempt"][0]


@pytest.mark.parametrize("text, match", [
    (None, "no such split file"),
    ("kit = \"sg13g2\"\nlimit = [", "not a readable TOML file"),
    (GOOD.replace("limit = 40", f"limit = {bench.LIMIT - 1}"),
     f"limit {bench.LIMIT - 1} must be a whole number of at least {bench.LIMIT}"),
    (GOOD.replace("limit = 40\n", ""), "gives no limit"),
    (GOOD.replace("100e6", '"100 MHz"'), "frequency_hz '100 MHz' must be positive"),
    (GOOD.replace("100e6", "-1.0"), "frequency_hz -1.0 must be positive"),
    (GOOD.replace('name = "second"', 'name = "first"'), "a name of its own"),
    (GOOD.replace("rf_ohm", "rz_ohm"), "changes filter \\['rz_ohm'\\]"),
    (GOOD.replace("filter =", "load ="), "changes load"),
])
def test_bad_split_file_fails(tmp_path, text, match):
    path = tmp_path / "split.toml" if text is None else written(tmp_path, text)
    with pytest.raises(split.SplitError, match=match) as error:
        split.read(path)
    print(f"split: {error.value}")


def test_limit_of_the_method_itself_reads(tmp_path):
    study = split.read(written(tmp_path, GOOD.replace("limit = 40", f"limit = {bench.LIMIT}")))
    print(f"split: a limit of {study['limit']} reads")
    assert study["limit"] == bench.LIMIT


def test_config_without_faults_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('include = "limits.toml"\n')
    with pytest.raises(split.SplitError, match="lists no \\[\\[fault\\]\\]"):
        split.faults(path)
    with pytest.raises(split.SplitError, match="no such sign-off configuration"):
        split.faults(tmp_path / "none.toml")
    found = split.faults(CONFIG)
    print(f"split: the SG13G2 configuration plants {sorted(found)}")
    assert sorted(found) == ["half_filter_r", "no_tail_cap"]


def test_faults_of_one_item_leave_the_others_out(tmp_path):
    sky130 = CONFIG.parent / "opamp_sky130.toml"
    assert sorted(split.faults(sky130)) == ["half_filter_r", "no_guard_ring", "no_tail_cap"]
    found = split.faults(sky130, fails="spec:emi_margin_100mhz")
    print(f"split: the faults of the 100 MHz row are {sorted(found)}")
    assert sorted(found) == ["half_filter_r", "no_tail_cap"]
    with pytest.raises(split.SplitError, match="lists no \\[\\[fault\\]\\] that must fail spec:nothing"):
        split.faults(sky130, fails="spec:nothing")


# Overrides of the design file


def test_override_changes_one_key_of_one_section():
    text = DESIGN.read_text()
    changed = split.override(text, "device.MP1", "lengths_um", [1.0, 2.0])
    changed = split.override(changed, "filter", "rf_ohm", 16000.0)
    differences = [(old, new) for old, new in zip(text.splitlines(), changed.splitlines()) if old != new]
    print(f"split: {differences}")
    assert differences == [("lengths_um = [2.0, 3.0, 4.0]", "lengths_um = [1.0, 2.0]"),
                           ("rf_ohm = 4000.0", "rf_ohm = 16000.0")]

    # MN1 has the same key, after MP1, and keeps its value
    assert "[device.MN1]\ngm_id = 20.0\nlengths_um = [1.5, 2.0, 3.0]" in changed


@pytest.mark.parametrize("section, key, value, match", [
    ("device.MX", "gm_id", 10.0, "no \\[device.MX\\]"),
    ("filter", "cc_units", 4, "\\[filter\\] has no cc_units"),
    ("filter", "rf_ohm", "4k", "not a number"),
    ("filter", "rf_ohm", True, "not a number"),
])
def test_bad_override_fails(section, key, value, match):
    with pytest.raises(split.SplitError, match=match) as error:
        split.override(DESIGN.read_text(), section, key, value)
    print(f"split: {error.value}")


# Figures of the bench

BENCH = """# emi_opamp against the reference at 100 MHz
threshold_mv = 1326.41
reference_mv = 1718.57
margin_db = -2.250
runs = 36
"""


def test_figures_of_a_finished_bench():
    found = split.margins(BENCH, "", 0)
    bound = split.margins(BENCH + "note: no crossing up to 6874.28 mV, the margin is a lower bound\n", "", 0)
    print(f"split: {found}")
    assert found == {"margin_db": -2.25, "threshold_mv": 1326.41, "reference_mv": 1718.57, "runs": 36.0,
                     "bound": False}
    assert bound["bound"] is True


def test_failed_search_is_kept_as_no_value():
    error = "emi: FAIL at 100 MHz, corner tt: reference: the search needs more than 40 transients\n"
    found = split.margins("", error, 1)
    print(f"split: {found}")
    assert found == {"error": "FAIL at 100 MHz, corner tt: reference: the search needs more than 40 transients"}


@pytest.mark.parametrize("text, error, code, match", [
    (BENCH.replace("margin_db = -2.250\n", ""), "", 0, "no number for margin_db"),
    (BENCH.replace("-2.250", "-2.25dB"), "", 0, "no number for margin_db"),
    ("", "emi: frequency -1 Hz must be positive", 2, "ended with 2"),
    ("", "Traceback (most recent call last):", 1, "ended with 1"),
])
def test_bad_bench_output_fails(text, error, code, match):
    with pytest.raises(split.SplitError, match=match) as raised:
        split.margins(text, error, code)
    print(f"split: {raised.value}")


# The report's table

def study(clean, no_tail_cap, half_filter_r):
    corners = ["tt", "ss_hot", "ff_cold"]

    def figures(margins):
        return {corner: {"error": "FAIL"} if margin is None else {"margin_db": margin, "bound": False}
                for corner, margin in zip(corners, margins)}

    return {"written_by": "hodemir split --kit sg13g2", "split_file": "designs/split_sg13g2.toml", "kit": "sg13g2",
            "frequency_hz": 100e6, "limit": 40, "method_limit": bench.LIMIT, "corners": corners,
            "faults": ["no_tail_cap", "half_filter_r"],
            "attempts": [{"name": "one", "about": "a case", "choices": {}, "shortfalls": [],
                          "margins": {"clean": figures(clean), "no_tail_cap": figures(no_tail_cap),
                                      "half_filter_r": figures(half_filter_r)}}]}


def outcome(text):
    return next(line for line in text if line.startswith("- one"))


def test_table_takes_the_least_margin_in_either_order():
    first = report.split_table(study([9.0, 8.5, 8.0], [7.0, 6.0, 5.0], [5.0, 6.0, 7.0]))
    second = report.split_table(study([8.0, 8.5, 9.0], [5.0, 6.0, 7.0], [7.0, 6.0, 5.0]))
    print("split: " + outcome(first))
    assert "| one | clean | 9.00 | 8.50 | 8.00 | 8.00 (ff_cold) |" in first
    assert "| one | clean | 8.00 | 8.50 | 9.00 | 8.00 (tt) |" in second
    assert "| one | no_tail_cap | 7.00 | 6.00 | 5.00 | 5.00 (ff_cold) |" in first
    assert "| one | half_filter_r | 7.00 | 6.00 | 5.00 | 5.00 (ff_cold) |" in second
    for text in (first, second):
        assert "is 8.00 dB at " in outcome(text)
        assert "which reaches 8 dB; caught no_tail_cap, half_filter_r, not caught none" in outcome(text)


def test_table_judges_just_past_each_limit():
    text = report.split_table(study([7.99, 9.0, 9.0], [5.01, 6.0, 9.0], [5.0, 9.0, 9.0]))
    print("split: " + outcome(text))
    assert "the least clean margin measured is 7.99 dB at tt, short of 8 dB; caught half_filter_r" in outcome(text)
    assert "not caught no_tail_cap" in outcome(text)


@pytest.mark.parametrize("least, judged", [(6.0, True), (5.99, False)])
def test_faults_are_judged_only_where_the_clean_design_holds_the_limit(least, judged):
    text = report.split_table(study([9.0, least, 9.0], [3.0, 3.0, 3.0], [3.0, 3.0, 3.0]))
    print("split: " + outcome(text))
    assert ("caught no_tail_cap, half_filter_r" in outcome(text)) is judged
    assert ("the faults are not judged, because the clean design does not hold 6 dB" in outcome(text)) is not judged


def test_table_keeps_a_failed_corner_as_no_value():
    case = study([None, None, None], [None, 3.0, None], [9.0, 9.0, 9.0])
    case["attempts"][0]["shortfalls"] = ["ff_cold: phase margin 52.67 deg misses 60.00 deg by 7.33 deg"]
    text = report.split_table(case)
    print("split: " + outcome(text))
    assert "| one | clean | no value: FAIL | no value: FAIL | no value: FAIL | none |" in text
    assert ("no clean margin was measured, with no value at tt, ss_hot, ff_cold; the faults are not judged"
            in outcome(text))
    assert outcome(text).endswith("sizing shortfalls: ff_cold: phase margin 52.67 deg misses 60.00 deg by 7.33 deg")


def test_a_corner_without_a_value_keeps_the_target_open():
    case = study([9.0, 9.0, None], [3.0, 3.0, 3.0], [3.0, 3.0, 3.0])
    case["attempts"][0]["margins"]["clean"]["ff_cold"] = {
        "error": "FAIL at 100 MHz, corner ff_cold: reference at 100 MHz: the last two windows disagree"}
    text = report.split_table(case)
    print("split: " + outcome(text))
    assert "| one | clean | 9.00 | 9.00 | no value: reference at 100 MHz: the last two windows disagree | 9.00 (tt) |" in text
    assert "is 9.00 dB at tt, short of 8 dB, with no value at ff_cold; the faults are not judged" in outcome(text)


def test_table_without_a_corner_fails():
    case = study([8.0, 8.0, 8.0], [5.0, 5.0, 5.0], [5.0, 5.0, 5.0])
    broken = copy.deepcopy(case)
    del broken["attempts"][0]["margins"]["no_tail_cap"]
    with pytest.raises(KeyError):
        report.split_table(broken)
    print("split: a study without a fault's margins fails")
