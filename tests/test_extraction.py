# Extracted tail capacitance of the input pair

import json
import pathlib

import pytest

from hodemir import design, extraction, kits, schematic
from hodemir.layout import cells

ROOT = pathlib.Path(__file__).parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
KIT = kits.load("sky130")
DATA = design.read_sizing(CASES / "sizing_sky130.json", "sky130")
DESIGN = design.from_sizing(DATA)


def written(tmp_path, text, name="pair.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Parser
def test_capacitors_are_summed_in_both_orders():
    found = extraction.capacitances(CASES / "extracted_pair.spice", "input_pair")
    print(f"extraction: {found}")
    assert found[("tail", "vss")] == pytest.approx(93.5e-15)
    assert found[("inp", "vss")] == pytest.approx(0.59e-15)
    assert found[("da", "db")] == pytest.approx(0.8514e-15)
    assert len(found) == 3


def test_only_the_named_subcircuit_is_read():
    found = extraction.capacitances(CASES / "extracted_pair.spice", "other")
    print(f"extraction: other holds {found}")
    assert found == {("tail", "vss"): pytest.approx(1e-12)}


@pytest.mark.parametrize("line, message", [
    ("Cw9 tail vss", "a capacitor without a value"),
    ("Cw9 tail vss ninety", "a capacitor without a value"),
    ("Q1 tail vss da npn", "unread line"),
    ("L1 tail vss 1n", "unread line"),
])
def test_garbled_lines_fail(tmp_path, line, message):
    text = (CASES / "extracted_pair.spice").read_text().replace("Cw0 da db 8.514e-16", line)
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.capacitances(written(tmp_path, text), "input_pair")
    print(f"extraction: '{line}' refused")


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="no extracted netlist"):
        extraction.capacitances(tmp_path / "none.spice", "input_pair")
    with pytest.raises(extraction.ExtractionError, match="no complete subcircuit load_mirror"):
        extraction.capacitances(CASES / "extracted_pair.spice", "load_mirror")
    unclosed = written(tmp_path, ".subckt input_pair tail vss\nC0 tail vss 1f\n")
    with pytest.raises(extraction.ExtractionError, match="no complete subcircuit"):
        extraction.capacitances(unclosed, "input_pair")
    print("extraction: a missing file, a missing and an unclosed subcircuit are refused")


def test_no_tail_capacitance_fails(tmp_path):
    gds = cells.write(DESIGN, "input_pair", tmp_path)
    netlist = written(tmp_path, ".subckt input_pair tail vss da\nC0 tail da 1f\n.ends\n")
    with pytest.raises(extraction.ExtractionError, match="no capacitance from tail to vss"):
        extraction.tail(KIT, gds, netlist)
    print("extraction: a pair without tail to vss is refused")


# Sign-off's extraction against the well's area
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The case sizing's input_pair, extracted by sign-off in a folder of its own."""
    root = tmp_path_factory.mktemp("extraction")
    gds = cells.write(DESIGN, "input_pair", root / "gds")
    netlist_folder = root / "netlist"
    schematic.write(DATA, root / "xschem")
    schematic.netlist(KIT, root / "xschem", netlist_folder, ["input_pair"])
    config = root / "pair.toml"
    config.write_text(f'include = "{ROOT / "signoff" / "opamp_sky130.limits.toml"}"\n\n[library]\ncells = ["input_pair"]\n'
                      f'layout = "{root}/gds/{{cell}}.gds"\nschematic = "{netlist_folder}/{{cell}}.spice"\n')
    netlist, = extraction.extract(config, ["input_pair"], root)
    return gds, netlist


def test_tail_capacitance_matches_the_well_by_hand(extracted):
    gds, netlist = extracted
    figures = extraction.tail(KIT, gds, netlist)

    # Work the well's share from its drawn boxes: 120 aF/um2 of n-well over substrate
    well_um2 = extraction.well_area_um2(KIT, gds, "input_pair")
    hand_ff = well_um2 * 0.120
    print(f"extraction: tail to vss {figures['tail_vss_ff']:.1f} fF, n-well {well_um2:.1f} um2 gives {hand_ff:.1f} fF "
          "by hand")
    assert figures["well_ff"] == pytest.approx(hand_ff, abs=0.01)
    assert hand_ff <= figures["tail_vss_ff"] <= 1.2 * hand_ff


def test_extraction_of_an_unlisted_cell_fails(extracted, tmp_path):
    gds, netlist = extracted
    with pytest.raises(extraction.ExtractionError, match="ended with"):
        extraction.extract(netlist.parents[2] / "pair.toml", ["load_mirror"], netlist.parents[2])
    print("extraction: a cell the configuration does not list is refused")


def test_figures_are_written_with_their_generator(extracted, tmp_path, monkeypatch):
    gds, netlist = extracted
    monkeypatch.setattr(extraction, "extract", lambda config, cells: [netlist])
    figures = extraction.write(KIT, "unused.toml", gds.parent, tmp_path / "extracted.json")
    stored = json.loads((tmp_path / "extracted.json").read_text())
    print(f"extraction: stored {stored}")
    assert stored == figures and stored["generator"] == "hodemir extract --kit sky130"


# Figures of the extracted amplifier from a sign-off run
LOGS = {
    "tt": "# transient: ...\nthreshold_mv = 1345.95\nreference_mv = 1419.35\nmargin_db = -0.461\nruns = 32\n",
    "ss_hot": "emi: FAIL at 100 MHz, corner ss_hot: reference: the search needs more than 20 transients\n",
    "ff_cold": "note: no crossing up to 3470.51 mV, the margin is a lower bound\nthreshold_mv = 3470.51\n"
               "reference_mv = 867.63\nmargin_db = 12.041\n",
}


def signoff_run(root, logs=LOGS, skip=()):
    """A stand-in of a sign-off run folder with the EMI benches' logs."""
    for bench in extraction.EMI_BENCHES:
        for corner, text in logs.items():
            if (bench, corner) in skip:
                continue
            path = root / "spec" / bench / corner / "command.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return root


def test_margins_are_read_from_each_log(tmp_path):
    found = extraction.signoff_margins(signoff_run(tmp_path), ["tt", "ss_hot", "ff_cold"])
    print(f"extraction: 100 MHz margins {found['emi_100mhz']}")
    assert found["emi_100mhz"]["tt"] == {"threshold_mv": 1345.95, "reference_mv": 1419.35, "margin_db": -0.461,
                                         "bound": False}
    assert found["emi_100mhz"]["ss_hot"] == {"error": LOGS["ss_hot"].strip()}
    assert found["emi_1000mhz"]["ff_cold"]["bound"] is True and found["emi_1000mhz"]["ff_cold"]["margin_db"] == 12.041


def test_a_missing_or_garbled_log_fails(tmp_path):
    run = signoff_run(tmp_path / "missing", skip={("emi_300mhz", "tt")})
    with pytest.raises(extraction.ExtractionError, match="no log .*emi_300mhz/tt/command.log"):
        extraction.signoff_margins(run, ["tt", "ss_hot", "ff_cold"])
    run = signoff_run(tmp_path / "garbled", logs={**LOGS, "tt": "threshold_mv = 1345.95\nreference_mv = 1419.35\n"})
    with pytest.raises(extraction.ExtractionError, match="no margin_db and no failure"):
        extraction.signoff_margins(run, ["tt", "ss_hot", "ff_cold"])
    print("extraction: a missing log and a log without its margin are refused")


def test_summary_without_a_report_fails(tmp_path):
    run = signoff_run(tmp_path)
    netlist = run / "netlists" / "emi_opamp.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt emi_opamp inp inn out ibias vdd vss tail\nC0 tail vss 97f\n.ends\n")
    with pytest.raises(extraction.ExtractionError, match="no .*report.json"):
        extraction.summary(KIT, ["tt"], None, run, tmp_path / "out.json", tmp_path / "runs")
    print("extraction: a run without its report.json is refused")


def test_crossing_names_the_bench_that_fails(tmp_path, monkeypatch):
    from hodemir import benches, corners

    def fake(kit, corner, deck, netlists, folder, expect, **options):
        if deck.stem == "load":
            raise benches.BenchError("no load_zeta printed")
        return {name: [1.0] for name in expect}

    monkeypatch.setattr(benches, "run", fake)
    corner = corners.slow_cold(corners.load(ROOT / "signoff" / "opamp_sky130.limits.toml"))
    with pytest.raises(extraction.ExtractionError, match="the load bench at slow_cold"):
        extraction.crossing(KIT, corner, tmp_path / "emi_opamp.spice", tmp_path)
    print("extraction: a failed crossing bench is named")


def test_committed_crossing_agrees_with_the_schematic():
    # The crossing on the extracted netlist against step 9's slow_cold on the schematic, a second simulation
    committed = json.loads((ROOT / "doc" / "extracted_sky130.json").read_text())["crossing"]["figures"]
    sizing = ROOT / "build" / "sky130" / "sizing.json"
    schematic_figures = json.loads(sizing.read_text())["simulated"]["slow_cold"]
    ratio = committed["ugf_mhz"] / schematic_figures["ugf_mhz"]
    print(f"extraction: slow_cold UGF {committed['ugf_mhz']} MHz extracted against {schematic_figures['ugf_mhz']} MHz "
          f"on the schematic, window low {committed['low_v']} against {schematic_figures['window_v'][0]} V")
    assert 0.8 <= ratio <= 1.05
    assert abs(committed["low_v"] - schematic_figures["window_v"][0]) <= 0.05


def test_probes_into_blocks_take_flat_names():
    from hodemir import benches

    text = "let response = v(xdut.xload.b)\nlet deep = v(xdut.xa.xb.n)\nmeas out = v(xdut.a)\n"
    flat = benches.flatten_probes(text)
    print(f"extraction: probes renamed to {flat.split()}")
    assert flat == "let response = v(xdut.xload_b)\nlet deep = v(xdut.xa_xb_n)\nmeas out = v(xdut.a)\n"


# Offset Monte Carlo from a sign-off run
def offset_logs(root, corner, offsets, empty=()):
    """A stand-in of sign-off's offset samples, one ngspice log a seed from 1; the seeds in empty get no log."""
    for seed, value in enumerate(offsets, 1):
        folder = root / "spec" / "offset" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        if seed not in empty:
            (folder / "run.log").write_text(f"No. of Data Rows : 1\noffset_mv = {value:.9e}\nngspice-45 done\n")
    return root


# Work each by hand: squares of the deviations over n - 1, then 3 sigma on the mean's side
@pytest.mark.parametrize("offsets, mean, sigma, worst", [
    ((0.0, 1.0, 2.0), 1.0, 1.0, 4.0),
    ((-4.0, -2.0, 0.0), -2.0, 2.0, -8.0),
], ids=["positive", "negative"])
def test_offset_statistics_match_a_hand_calculation(tmp_path, offsets, mean, sigma, worst):
    read = extraction.signoff_offsets(offset_logs(tmp_path, "ss_hot", offsets), "ss_hot", 3)
    figures = extraction.offset_figures(read)
    print(f"extraction: offsets {read} give {figures}, by hand mean {mean}, sigma {sigma}, worst {worst}")
    assert read == list(offsets)
    assert figures == pytest.approx({"mean_mv": mean, "sigma_mv": sigma, "worst_mv": worst})


@pytest.mark.parametrize("text, message", [
    ("Error: no such vector offset_mv\n", "printed no offset_mv"),
    ("offset_mv = -1.2e+00x\n", "is not a number"),
    ("offset_mv = 1.0\noffset_mv = 2.0\n", "2 offset_mv lines, not one"),
], ids=["absent", "not_a_number", "twice"])
def test_a_garbled_offset_log_fails(tmp_path, text, message):
    run = offset_logs(tmp_path, "tt", (0.0, 1.0, 2.0))
    (run / "spec" / "offset" / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.signoff_offsets(run, "tt", 3)
    print(f"extraction: a log holding {text!r} is refused")


def test_a_missing_offset_log_fails(tmp_path):
    run = offset_logs(tmp_path, "tt", (0.0, 1.0, 2.0), empty={3})
    with pytest.raises(extraction.ExtractionError, match="no log .*tt_sample_3/run.log"):
        extraction.signoff_offsets(run, "tt", 3)
    print("extraction: a sample folder without its log is refused")


@pytest.mark.parametrize("count", [2, 4])
def test_a_set_of_the_wrong_size_fails(tmp_path, count):
    run = offset_logs(tmp_path, "ff_cold", [0.5] * count)
    offset_logs(tmp_path, "tt", [0.5] * 3)
    with pytest.raises(extraction.ExtractionError, match=f"holds {count} offset samples of ff_cold, not seeds 1 to 3"):
        extraction.signoff_offsets(run, "ff_cold", 3)
    print(f"extraction: {count} samples where 3 are asked for are refused")


def test_study_runs_every_seed_on_the_netlist(tmp_path, monkeypatch):
    from hodemir import benches, corners

    every_corner = corners.load(ROOT / "signoff" / "opamp_sky130.limits.toml")
    run = tmp_path / "run"
    for corner in every_corner:
        offset_logs(run, corner.name, (-4.0, -2.0, 0.0))
    netlist = written(tmp_path, ".subckt emi_opamp inp inn out ibias vdd vss\n.ends\n", "emi_opamp.spice")

    # Give seed n an offset of n - 1 mV
    calls = []

    def fake(kit, corner, deck, netlists, folder, expect, seed=None, **options):
        calls.append((corner.name, seed, deck, netlists, folder.name))
        return {"offset_mv": [seed - 1.0]}

    monkeypatch.setattr(benches, "run", fake)
    figures = extraction.offset_study(KIT, every_corner, run, netlist, tmp_path / "out", samples=3, jobs=2)
    print(f"extraction: the study ran {len(calls)} samples and gives {figures['ss_hot']}")
    assert sorted(call[:2] for call in calls) == sorted((corner.name, seed) for corner in every_corner
                                                        for seed in (1, 2, 3))
    assert {(call[2], tuple(call[3])) for call in calls} == {(extraction.OFFSET_DECK, (netlist,))}
    assert {call[4] for call in calls if call[0] == "tt"} == {"tt_sample_1", "tt_sample_2", "tt_sample_3"}
    for corner in every_corner:
        assert figures[corner.name]["extracted"] == pytest.approx({"mean_mv": -2.0, "sigma_mv": 2.0, "worst_mv": -8.0})
        assert figures[corner.name]["schematic"] == pytest.approx({"mean_mv": 1.0, "sigma_mv": 1.0, "worst_mv": 4.0})


def test_study_names_the_sample_that_fails(tmp_path, monkeypatch):
    from hodemir import benches, corners

    every_corner = corners.load(ROOT / "signoff" / "opamp_sky130.limits.toml")
    run = tmp_path / "run"
    for corner in every_corner:
        offset_logs(run, corner.name, (0.0, 1.0, 2.0))
    netlist = written(tmp_path, ".subckt emi_opamp inp inn out ibias vdd vss\n.ends\n", "emi_opamp.spice")

    def fake(kit, corner, deck, netlists, folder, expect, seed=None, **options):
        if (corner.name, seed) == ("ss_hot", 2):
            raise benches.BenchError("offset.sp at ss_hot: the bench printed no offset_mv")
        return {"offset_mv": [0.0]}

    monkeypatch.setattr(benches, "run", fake)
    with pytest.raises(extraction.ExtractionError, match="offset bench at ss_hot, seed 2"):
        extraction.offset_study(KIT, every_corner, run, netlist, tmp_path / "out", samples=3, jobs=2)
    with pytest.raises(extraction.ExtractionError, match="no netlist"):
        extraction.offset_study(KIT, every_corner, run, tmp_path / "none.spice", tmp_path / "out", samples=3)
    print("extraction: a failed schematic sample and a missing netlist are refused")
