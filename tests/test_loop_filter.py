# Filter term of the loop model

import copy
import json
import re

import pytest

from hodemir import benches, kits, lut, schematic
from hodemir.design import read_sizing
from hodemir.sizing import simulate
from hodemir.sizing.analysis import Circuit, operating_point, small_signal

from tests.conftest import ROOT

KIT = kits.load("sky130")
CASE = ROOT / "tests" / "cases" / "sizing_sky130.json"
DECK = ROOT / "benches" / "loop.sp"
FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "loop_1mhz_db")
CELLS = ["input_pair", "load_mirror", "emi_opamp", "reference"]

# Strong filter: RF1 and RF2 of 8 segments instead of 2, CF1 and CF2 of 2 x 8 units instead of 2 x 5
SEGMENTS = 8
COLUMNS = 8

# The model's change must be within 35 % of the simulated change, or within 3 deg (0.03 of the unity-gain
# frequency's ratio) where that is larger. A filter term off by a factor of 2 is off by at least 50 % of the
# change, and the floor only matters for changes too small to carry that factor.
SHARE = 0.35
MARGIN_FLOOR_DEG = 3.0
RATIO_FLOOR = 0.03

# The strong filter's own term in the model must take at least this much
TERM_MARGIN_DEG = 15.0
TERM_RATIO = 0.85


def strengthened(sizing, path):
    """A copy of a sizing with the strong filter, written to path and read back through the sizing checks."""
    strong = copy.deepcopy(sizing)
    amplifier = strong["amplifier"]
    for name in ("RF1", "RF2"):
        resistor = amplifier["resistors"][name]
        resistor["ohm"] = resistor["ohm"] * SEGMENTS / resistor["segments"]
        resistor["segments"] = SEGMENTS
    for name in ("CF1", "CF2"):
        capacitor = amplifier["capacitors"][name]
        units = capacitor["rows"] * COLUMNS
        capacitor["value_ff"] = round(capacitor["value_ff"] * units / capacitor["units"], 1)
        capacitor.update(columns=COLUMNS, units=units)
    path.write_text(json.dumps(strong, indent=1, sort_keys=True) + "\n")
    return read_sizing(path, "sky130")


def bench_bias():
    """The reference current that the loop bench drives into ibias (A)."""
    match = re.search(r"^iref ibias 0 (\S+)u\s*$", DECK.read_text(), re.M)
    assert match, f"{DECK.name} has no iref of microamperes"
    return float(match[1]) * 1e-6


def modelled(sizing, table, corner, ibias):
    """The tables' loop figures of a sizing with the filter term and without it."""
    circuit = Circuit(sizing["amplifier"], table, corner, KIT, "4t")
    nodes, currents = operating_point(circuit, corner.param("vcm"), ibias)
    return {filtered: small_signal(circuit, nodes, currents, filtered=filtered) for filtered in (True, False)}


def unfiltered(netlist, path):
    """The netlist with RF1 and RF2 shorted and CF1, CF2, CT1 and CT2 left out."""
    lines, shorted, dropped = [], 0, 0
    for line in netlist.read_text().splitlines():
        if re.match(r"X(CF|CT)[12]_\d+ ", line):
            dropped += 1
            continue
        resistor = re.match(r"X(RF[12]_\d+) (\S+) (\S+) ", line)
        if resistor:
            line = f"R{resistor[1]} {resistor[2]} {resistor[3]} 1m"
            shorted += 1
        lines.append(line)
    assert shorted and dropped, f"{netlist.name} holds no filter to take out"
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_bench(corner, netlist, folder):
    found = benches.run(KIT, corner, DECK, [netlist], folder, expect=FIGURES)
    return {name: values[0] for name, values in found.items()}


def agrees(model_change, simulated_change, floor):
    return abs(model_change - simulated_change) <= max(SHARE * abs(simulated_change), floor)


@pytest.fixture(scope="module")
def compared(every_corner, table_folder, tmp_path_factory):
    """Model and loop bench at tt for the committed sizing, its strong-filter copy and the netlist without a filter."""
    typical = next(corner for corner in every_corner if corner.name == "tt")
    table = lut.load(KIT, typical, table_folder)
    ibias = bench_bias()
    folder = tmp_path_factory.mktemp("loop_filter")
    base = read_sizing(CASE, "sky130")
    sizings = {"base": base, "strong": strengthened(base, folder / "sizing_strong.json")}

    # Read the model
    model = {}
    for name, sizing in sizings.items():
        model[name] = modelled(sizing, table, typical, ibias)
        for filtered, figures in model[name].items():
            corner = f", filter corner {figures['filter_mhz']:.2f} MHz" if filtered else ""
            print(f"loop filter: model {name} {'with' if filtered else 'without'} the filter term, "
                  f"{figures['ugf_mhz']:.3f} MHz, {figures['pm_deg']:.2f} deg{corner}")

    # Run the loop bench on each netlist
    simulated = {}
    for name, sizing in sizings.items():
        schematic.write(sizing, folder / name / "xschem")
        schematic.netlist(KIT, folder / name / "xschem", folder / name / "netlist", CELLS)
        netlist, _ = simulate.sizing_netlist(KIT, sizing, folder / name / "netlist")
        simulated[name] = loop_bench(typical, netlist, folder / name / "loop")
        if name == "base":
            bare = unfiltered(netlist, folder / name / "netlist" / "emi_opamp_unfiltered.spice")
            simulated["none"] = loop_bench(typical, bare, folder / "none" / "loop")
    for name, figures in simulated.items():
        print(f"loop filter: bench {name}, {figures['ugf_mhz']:.3f} MHz, {figures['pm_deg']:.2f} deg, "
              f"{figures['gain_db']:.2f} dB")
    return model, simulated


def test_the_filter_leaves_the_operating_point(compared):
    model, simulated = compared
    gains = [figures["gain_db"] for figures in simulated.values()]
    print(f"loop filter: DC loop gain {gains} dB on the bench, {model['base'][True]['gain_db']:.2f} dB in the model")
    assert max(gains) - min(gains) < 0.01
    assert model["strong"][True]["gain_db"] == model["base"][True]["gain_db"]
    assert model["strong"][False] == model["base"][False]


def test_the_strong_filter_lowers_the_margin_and_the_crossover(compared):
    model, simulated = compared
    for side, figures in (("model", {name: model[name][True] for name in model}), ("bench", simulated)):
        print(f"loop filter: {side} moves from {figures['base']['pm_deg']:.2f} to {figures['strong']['pm_deg']:.2f} deg "
              f"and from {figures['base']['ugf_mhz']:.3f} to {figures['strong']['ugf_mhz']:.3f} MHz")
        assert figures["strong"]["pm_deg"] < figures["base"]["pm_deg"]
        assert figures["strong"]["ugf_mhz"] < figures["base"]["ugf_mhz"]


@pytest.mark.parametrize("before, after", [("base", "strong"), ("none", "base"), ("none", "strong")])
def test_the_model_moves_as_the_bench_does(compared, before, after):
    model, simulated = compared

    # Read the netlist without a filter as the model without its term
    def figures(name):
        return model["base"][False] if name == "none" else model[name][True]

    # Compare margin changes and crossover ratios
    model_margin = figures(after)["pm_deg"] - figures(before)["pm_deg"]
    bench_margin = simulated[after]["pm_deg"] - simulated[before]["pm_deg"]
    model_ratio = figures(after)["ugf_mhz"] / figures(before)["ugf_mhz"]
    bench_ratio = simulated[after]["ugf_mhz"] / simulated[before]["ugf_mhz"]
    print(f"loop filter: {before} to {after}, margin {model_margin:+.2f} deg in the model, {bench_margin:+.2f} deg "
          f"on the bench; crossover ratio {model_ratio:.3f} in the model, {bench_ratio:.3f} on the bench")
    assert agrees(model_margin, bench_margin, MARGIN_FLOOR_DEG)
    assert agrees(model_ratio - 1, bench_ratio - 1, RATIO_FLOOR)


def test_the_filter_term_is_counted(compared):
    model, _ = compared
    strong = model["strong"]
    term_margin = strong[False]["pm_deg"] - strong[True]["pm_deg"]
    term_ratio = strong[True]["ugf_mhz"] / strong[False]["ugf_mhz"]
    print(f"loop filter: the strong filter's term takes {term_margin:.2f} deg and leaves {term_ratio:.3f} of the crossover")
    assert term_margin >= TERM_MARGIN_DEG
    assert term_ratio <= TERM_RATIO
