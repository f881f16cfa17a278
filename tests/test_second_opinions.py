# Sizing figures against ngspice

import json

import pytest

from hodemir import benches, corners, kits, lut

from tests.conftest import LIMITS, ROOT, printed

KIT = kits.load("sky130")
SIZING = ROOT / "build" / "sky130" / "sizing.json"
NETLIST = ROOT / "build" / "sky130" / "netlist" / "emi_opamp.spice"


# Nodes of the follower, in the order of the tables' node names
PROBES = ["xdut.a", "xdut.xload.b", "xdut.c", "xdut.casc", "xdut.xstage.nd", "xdut.xstage.x", "xdut.tail", "out"]


@pytest.mark.parametrize("section, corner, temp", [("tt", "typ", 27.0), ("hh", "high", 85.0)])
def test_passive_formulas_match_the_kit_models(tmp_path, section, corner, temp):
    """One MIM unit and one res_high_po segment, by AC current and by DC current."""
    unit, width, length = 5.0, 1.41, 16.16
    deck = "\n".join([
        f"* passives at {section}, {temp:g} C",
        f".lib {lut._library(KIT)} {section}",
        f".temp {temp:g}",
        "vc top 0 dc 0 ac 1",
        f"xc top 0 {KIT.DEVICES['mim']} w={unit:g} l={unit:g}",
        "vr head 0 1",
        f"xr head 0 0 {KIT.RESISTOR} w={width:g} l={length:g}",
        ".control",
        "op",
        "print -i(vr)",
        "ac lin 1 1e6 1e6",
        "print imag(-i(vc))",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = lut.run(deck, tmp_path, "passives")
    values = printed(log, ["-i(vr)", "imag(-i(vc))"])
    farad = values["imag(-i(vc))"] / (2 * 3.141592653589793 * 1e6)
    ohm = 1 / values["-i(vr)"]
    print(f"passives: {section} MIM {farad * 1e15:.2f} fF against {KIT.mim_farad(unit, corner) * 1e15:.2f} fF, "
          f"resistor {ohm:.1f} Ohm against {KIT.resistor_ohm(width, length, corner, temp):.1f} Ohm")
    assert farad == pytest.approx(KIT.mim_farad(unit, corner), rel=0.01)
    assert ohm == pytest.approx(KIT.resistor_ohm(width, length, corner, temp), rel=0.01)


def test_sized_operating_point_matches_the_schematic():
    """The follower at tt: the tables' node voltages, offset and supply current against ngspice on xschem's netlist."""
    assert SIZING.exists() and NETLIST.exists(), "run make first: the sized netlist is missing"
    sizing = json.loads(SIZING.read_text())
    predicted = sizing["corners"]["tt"]
    corner = next(corner for corner in corners.load(LIMITS) if corner.name == "tt")
    vcm = corner.param("vcm")
    nodes = ["a", "b", "c", "casc", "nd", "x", "tail", "out"]
    deck = "\n".join([
        "* follower operating point of the sized amplifier",
        lut.header(KIT, corner).rstrip(),
        f".include {NETLIST}",
        f"xdut inp out out ibias vdd 0 emi_opamp",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vin inp 0 {vcm:g}",
        f"ibias ibias 0 {sizing['ibias_ua']:g}u",
        ".control",
        "op",
        *[f"print v({node})" for node in PROBES],
        "print -i(vdd)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = lut.run(deck, ROOT / "build" / "sky130" / "second_opinion", "operating_point")
    names = [f"v({node})" for node in PROBES]
    simulated = printed(log, names + ["-i(vdd)"])
    for node, name in zip(nodes, names):
        print(f"operating point: {node} {simulated[name]:.4f} V, tables {predicted['nodes_v'][node]:.4f} V")
        assert simulated[name] == pytest.approx(predicted["nodes_v"][node], abs=0.010)
    offset_mv = (simulated["v(out)"] - vcm) * 1e3
    print(f"operating point: offset {offset_mv:.3f} mV, tables {predicted['offset_systematic_mv']:.3f} mV; "
          f"supply {simulated['-i(vdd)'] * 1e6:.2f} uA, tables {predicted['idd_ua']:.2f} uA")
    assert offset_mv == pytest.approx(predicted["offset_systematic_mv"], abs=0.5)
    assert simulated["-i(vdd)"] * 1e6 == pytest.approx(predicted["idd_ua"], rel=0.02)


def sized():
    assert SIZING.exists() and NETLIST.exists(), "run make first: the sized netlist is missing"
    return json.loads(SIZING.read_text())


@pytest.mark.parametrize("key, tolerance, kind", [
    ("gain_db", 3.0, "absolute"),
    ("ugf_mhz", 0.20, "relative"),
    ("pm_deg", 8.0, "absolute"),
    ("offset_systematic_mv", 1.0, "absolute"),
])
def test_predictions_hold_against_the_schematic_at_tt(key, tolerance, kind):
    """The tables' figures against step 9's benches on the schematic, within the plan's tolerances."""
    sizing = sized()
    predicted, simulated = sizing["corners"]["tt"][key], sizing["simulated"]["tt"][key]
    allowed = tolerance * abs(simulated) if kind == "relative" else tolerance
    print(f"second opinion: {key} predicted {predicted:g}, simulated {simulated:g}, allowed {allowed:g}")
    assert abs(predicted - simulated) <= allowed


def test_offset_sigma_against_monte_carlo_at_tt(tmp_path):
    """The sizing's offset against 30 fixed-seed mismatch samples of the offset bench: sigma within 30 %, mean within 1 mV."""
    sizing = sized()
    corner = next(corner for corner in corners.load(LIMITS) if corner.name == "tt")
    offsets = []
    for seed in range(1, 31):
        found = benches.run(KIT, corner, ROOT / "benches" / "offset.sp", [NETLIST], tmp_path / f"seed_{seed}", ("offset_mv",), seed)
        offsets.append(found["offset_mv"][0])
    mean = sum(offsets) / len(offsets)
    sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
    predicted = sizing["corners"]["tt"]["offset_sigma_mv"]
    systematic = sizing["corners"]["tt"]["offset_systematic_mv"]
    print(f"second opinion: offset over 30 samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV; "
          f"tables' systematic {systematic:.3f} mV and sigma {predicted:.3f} mV")
    assert abs(predicted - sigma) <= 0.30 * sigma
    assert abs(systematic - mean) <= 1.0
