# Window, supply, offset, rejection and noise benches

import json
import math

import pytest

from hodemir import benches, corners, kits

from tests.conftest import LIMITS, ROOT

KIT = kits.load("sky130")
BENCHES = ROOT / "benches"
SIZING = ROOT / "build" / "sky130" / "sizing.json"
NETLIST = ROOT / "build" / "sky130" / "netlist" / "emi_opamp.spice"
TYPICAL = next(corner for corner in corners.load(LIMITS) if corner.name == "tt")
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def sizing():
    assert SIZING.exists() and NETLIST.exists(), "run make first: the sized netlist is missing"
    return json.loads(SIZING.read_text())


def run(folder, bench, expect, netlist=NETLIST, seed=None, deck=None):
    return benches.run(KIT, TYPICAL, deck or BENCHES / f"{bench}.sp", [netlist], folder, expect, seed=seed)


def ideal(tmp_path, name, *cards):
    """A stand-in emi_opamp made of the given cards, with a resistor that feeds the reference pin."""
    path = tmp_path / f"{name}.spice"
    path.write_text("\n".join(["* stand-in amplifier for the bench tests",
                               ".subckt emi_opamp inp inn out ibias vdd vss", *cards,
                               "rbias vdd ibias 10k", ".ends"]) + "\n")
    return path


def clamped(low_v, high_v):
    return f"bgain out vss v=max({low_v}, min({high_v}, 1e5*(v(inp)-v(inn))))"


def stepped(step_v):
    return f"bgain out vss v=v(inp) + (v(inp) > 0.599 ? {step_v} : 0) - (v(inp) < 0.301 ? {step_v} : 0)"


# Sized amplifier at tt
def test_supply_current_is_the_sum_of_the_branches(tmp_path, sizing):
    idd_ua = run(tmp_path, "supply", ("idd_ua",))["idd_ua"][0]
    devices = sizing["amplifier"]["devices"]
    branches_ua = sum(devices[name]["id_ua"] for name in ("MPB", "MPT", "MPC", "MP7", "MN2"))
    print(f"supply: idd {idd_ua:.2f} uA, branches of the sizing {branches_ua:.2f} uA")
    assert idd_ua == pytest.approx(branches_ua, rel=0.02)


def test_offset_without_mismatch_is_the_systematic_one(tmp_path, sizing):
    nominal_mv = run(tmp_path / "nominal", "offset", ("offset_mv",))["offset_mv"][0]
    predicted_mv = sizing["corners"]["tt"]["offset_systematic_mv"]
    print(f"offset: {nominal_mv:.3f} mV without mismatch, sizing {predicted_mv:.3f} mV")
    assert nominal_mv == pytest.approx(predicted_mv, abs=0.5)

    # Repeat seed 1 and add seed 2
    seeded_mv = [run(tmp_path / f"seed_{index}", "offset", ("offset_mv",), seed=seed)["offset_mv"][0]
                 for index, seed in enumerate((1, 1, 2))]
    print(f"offset: seeds 1, 1, 2 give {', '.join(f'{value:.3f}' for value in seeded_mv)} mV")
    assert seeded_mv[0] == seeded_mv[1]
    assert abs(seeded_mv[0] - seeded_mv[2]) > 0.01
    assert min(abs(value - nominal_mv) for value in seeded_mv) > 0.01


def test_window_of_the_amplifier(tmp_path, sizing):
    found = run(tmp_path, "window", ("low_v", "high_v"))
    low_v, high_v = found["low_v"][0], found["high_v"][0]
    predicted = sizing["corners"]["tt"]["window_v"]
    print(f"window: {low_v:.3f} to {high_v:.3f} V, sizing {predicted[0]:.3f} to {predicted[1]:.3f} V")
    assert low_v < TYPICAL.param("vcm") < high_v


def test_rejection_and_noise_of_the_amplifier(tmp_path, sizing):
    rejection = run(tmp_path / "rejection", "rejection", ("cmrr_db", "psrr_db"))
    vn_nv = run(tmp_path / "noise", "noise", ("vn_nv",))["vn_nv"][0]
    print(f"rejection: cmrr {rejection['cmrr_db'][0]:.1f} dB, psrr {rejection['psrr_db'][0]:.1f} dB; "
          f"noise: {vn_nv:.1f} nV/rtHz")

    # Check the floor of the two filter resistors
    filter_ohm = sum(sizing["amplifier"]["resistors"][name]["ohm"] for name in ("RF1", "RF2"))
    floor_nv = math.sqrt(4 * BOLTZMANN * (TYPICAL.temp + 273.15) * filter_ohm) * 1e9
    print(f"noise: floor of the filter resistors {floor_nv:.1f} nV/rtHz")
    assert vn_nv > floor_nv


# Stand-in amplifiers with edges known by hand
@pytest.mark.parametrize("name, cards, low_v, high_v", [
    ("clamped", [clamped(0.3, 0.7)], 0.29, 0.71),
    ("bumps_inside_clamps", ["bgain out vss v=max(0.2, min(0.7, v(inp) + (v(inp) > 0.3 && v(inp) < 0.351 ? 0.02 : 0)"
                             " - (v(inp) > 0.549 && v(inp) < 0.65 ? 0.02 : 0)))"], 0.351, 0.549),
    ("steps_past_the_limit", [stepped(0.011)], 0.301, 0.599),
])
def test_window_edges_by_hand(tmp_path, name, cards, low_v, high_v):
    found = run(tmp_path, "window", ("low_v", "high_v"), ideal(tmp_path, name, *cards))
    print(f"window: {name} gives {found['low_v'][0]:.4f} to {found['high_v'][0]:.4f} V, "
          f"by hand {low_v:.3f} to {high_v:.3f} V")
    assert found["low_v"][0] == pytest.approx(low_v, abs=0.002)
    assert found["high_v"][0] == pytest.approx(high_v, abs=0.002)


def test_window_clamped_near_vcm_misses_the_target(tmp_path):
    found = run(tmp_path, "window", ("low_v", "high_v"), ideal(tmp_path, "clamped", clamped(0.44, 0.7)))
    low_v, high_v = found["low_v"][0], found["high_v"][0]
    print(f"window: clamped at 0.44 V gives {low_v:.4f} to {high_v:.4f} V, by hand 0.430 to 0.710 V")
    assert low_v == pytest.approx(0.43, abs=0.002) and high_v == pytest.approx(0.71, abs=0.002)
    assert 0.38 < low_v < TYPICAL.param("vcm")


@pytest.mark.parametrize("name, cards, missing", [
    ("no_high_edge", [clamped(0.3, 5)], "high_v"),
    ("no_low_edge", [clamped(-1, 0.7)], "low_v"),
    ("steps_short_of_the_limit", [stepped(0.009)], "low_v"),
])
def test_window_without_an_edge_fails(tmp_path, name, cards, missing):
    with pytest.raises(benches.BenchError, match=missing) as error:
        run(tmp_path, "window", ("low_v", "high_v"), ideal(tmp_path, name, *cards))
    print(f"window: {name} fails ({str(error.value)[-80:]})")


@pytest.mark.parametrize("supply_gain, psrr_db", [(0.1, 60.004), (10, 40.004)])
def test_rejection_by_hand(tmp_path, supply_gain, psrr_db):
    """Gain 1000, common-mode gain 1, and out on vss: the vss path is 60 dB, the vdd path 80 or 40 dB."""
    card = f"bgain out vss v=1000*(v(inp)-v(inn)) + 0.5*(v(inp)+v(inn)) + {supply_gain}*v(vdd)"
    found = run(tmp_path, "rejection", ("cmrr_db", "psrr_db"), ideal(tmp_path, "linear", card))
    print(f"rejection: supply gain {supply_gain} gives cmrr {found['cmrr_db'][0]:.3f} dB, "
          f"psrr {found['psrr_db'][0]:.3f} dB, by hand 60.004 and {psrr_db} dB")
    assert found["cmrr_db"][0] == pytest.approx(60.004, abs=0.01)
    assert found["psrr_db"][0] == pytest.approx(psrr_db, abs=0.01)


def test_noise_of_a_resistor_by_hand(tmp_path):
    netlist = ideal(tmp_path, "resistor", "rseries inp inp_r 4k", "bgain out vss v=1e5*(v(inp_r)-v(inn))")
    vn_nv = run(tmp_path, "noise", ("vn_nv",), netlist)["vn_nv"][0]
    expected_nv = math.sqrt(4 * BOLTZMANN * (TYPICAL.temp + 273.15) * 4e3) * 1e9
    print(f"noise: 4 kOhm in series gives {vn_nv:.3f} nV/rtHz, by hand {expected_nv:.3f} nV/rtHz")
    assert vn_nv == pytest.approx(expected_nv, rel=0.01)


# Runner failures
def edited_supply(tmp_path, old, new, drop=0):
    lines = (BENCHES / "supply.sp").read_text().splitlines()[drop:]
    text = "\n".join(lines) + "\n"
    assert old in text, old
    path = tmp_path / "supply.sp"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, drop, message", [
    ("print idd_ua", "print v(out)", 0, "printed no idd_ua"),
    ("print idd_ua", "echo idd_ua = 124.3uA", 0, "idd_ua = 124.3uA is not a number"),
    ("print idd_ua", "print idd_ua", 2, "starts with its title line"),
])
def test_runner_rejects_bad_decks(tmp_path, old, new, drop, message):
    deck = edited_supply(tmp_path, old, new, drop)
    with pytest.raises(benches.BenchError, match=message):
        run(tmp_path / "run", "supply", ("idd_ua",), deck=deck)
    print(f"runner: '{new}' with {drop} lines dropped fails with '{message}'")


def test_runner_rejects_a_missing_deck(tmp_path):
    with pytest.raises(benches.BenchError, match="no such bench deck"):
        run(tmp_path, "supply", ("idd_ua",), deck=tmp_path / "none.sp")
    print("runner: a missing deck fails")
