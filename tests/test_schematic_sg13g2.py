# SG13G2 xschem schematics and their netlists

import copy
import json
import pathlib
import re

import pytest

from hodemir import benches, corners, design, kits, lut, schematic
from tests.conftest import printed
from tests.test_schematic import OWN_CELLS, check, parse

ROOT = pathlib.Path(__file__).parents[1]
SIZING = ROOT / "tests" / "cases" / "sizing_sg13g2.json"
LIMITS = ROOT / "signoff" / "opamp_sg13g2.limits.toml"


# Least cmim side and rppd width (um), from the kit's sg13g2_tech.json (cmim_minLW, rppd_minW)
MIM_MIN_UM = 1.14
RPPD_MIN_WIDTH_UM = 0.5


@pytest.fixture(scope="module")
def kit():
    return kits.load("sg13g2")


def load():
    return json.loads(SIZING.read_text())


def size(value):
    return round(float(value), 6)


def micrometres(text):
    """A netlist size in um: the MOS sizes end in u, the MIM and rppd sizes are in metres."""
    if text.endswith("u"):
        return size(text[:-1])
    return size(float(text) * 1e6)


# The SG13G2 netlist's spelling: ng fingers, sizes in metres but for the MOS sizes in u, and rppd segments
# with b=0 (no bends) before m
SG13G2 = {"mos": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}, "mim": "cap_cmim", "resistor": "rppd",
          "fingers": "ng", "micrometres": micrometres, "resistor_keys": ("b", "m"), "resistor_values": (0, 1)}


def build(sizing, folder, kit, cells=None):
    schematic.write(sizing, folder / "xschem")
    return schematic.netlist(kit, folder / "xschem", folder / "netlist", cells)


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    """Every cell written and netlisted from a shell whose PDK names the SKY130 kit."""
    folder = tmp_path_factory.mktemp("schematic_sg13g2")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "sky130A")
        paths = build(design.read_sizing(SIZING, "sg13g2"), folder, kit)
    print(f"\nschematic: sg13g2 netlisted {', '.join(path.name for path in paths)} with PDK=sky130A")
    return folder


# Test case


def test_case_sizes_are_legal_on_the_kit(kit):
    """The case keeps the SKY130 case's finger counts and lengths (0.5 and 1 um, both table lengths), with
    5 um cmim units of 38.3 fF, and 1 um rppd strips of two 15 um segments for RF1 and RF2 (7847.5 ohm)
    and one 10 um segment for RZ (2639.2 ohm)."""
    sizing = load()
    lengths, widths, units, strips = set(), set(), set(), set()
    for block in ("amplifier", "reference"):
        for device in sizing[block]["devices"].values():
            lengths.add(device["length_um"])
            widths.add(device["finger_width_um"])
            assert device["width_um"] == device["finger_width_um"] * device["fingers"]
        units |= {capacitor["unit_um"] for capacitor in sizing[block]["capacitors"].values()}
        strips |= {resistor["width_um"] for resistor in sizing[block]["resistors"].values()}
    print(f"schematic: sg13g2 case lengths {sorted(lengths)} um, fingers {sorted(widths)} um, MIM units "
          f"{sorted(units)} um, rppd widths {sorted(strips)} um")
    assert sizing["kit"] == "sg13g2"
    assert lengths <= set(kit.LUT_LENGTHS_UM)
    assert widths == {kit.FINGER_WIDTH_UM["nmos"]} == {kit.FINGER_WIDTH_UM["pmos"]}
    assert min(units) >= MIM_MIN_UM and min(strips) >= RPPD_MIN_WIDTH_UM


# Netlists


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_netlist_matches_the_sizing(built, cell):
    problems = check(load(), built / "netlist", cell, SG13G2)
    print(f"schematic: sg13g2 {cell} {len(problems)} differences {problems}")
    assert problems == []


def test_files_name_their_command(built):
    heads = [path.read_text().splitlines()[1] for path in sorted((built / "xschem").iterdir())]
    heads += [path.read_text().splitlines()[0] for path in sorted((built / "netlist").iterdir())]
    print(f"schematic: sg13g2 {len(heads)} files, first {heads[0]}")
    assert len(heads) == 3 * len(schematic.CELLS)
    assert all("--kit sg13g2'" in head for head in heads)


def test_kit_devices_take_the_kit_parameter_names(built):
    subckts = parse((built / "netlist" / "emi_opamp.spice").read_text())
    keys = {}
    for _, instances in subckts.values():
        for _, _, model, params in instances:
            keys.setdefault(model, set()).add(tuple(sorted(params)))
    print(f"schematic: sg13g2 parameters {keys}")
    assert keys[SG13G2["mos"]["nmos"]] == keys[SG13G2["mos"]["pmos"]] == {("l", "m", "ng", "w")}
    assert keys[SG13G2["mim"]] == {("l", "m", "w")}
    assert keys[SG13G2["resistor"]] == {("b", "l", "m", "w")}
    assert all(keys[cell] == {()} for cell in ("input_pair", "load_mirror", "pmos_mirror", "second_stage"))


@pytest.mark.parametrize("name, fingers", [("MN4", 20), ("MN4", 16)])
def test_changed_finger_count_fails(kit, tmp_path, name, fingers):
    sizing = load()
    edited = copy.deepcopy(sizing)
    edited["amplifier"]["devices"][name].update(fingers=fingers, width_um=5.0 * fingers)
    build(edited, tmp_path, kit, ["load_mirror"])
    problems = check(sizing, tmp_path / "netlist", "load_mirror", SG13G2)
    print(f"schematic: sg13g2 {name} with {fingers} fingers: {problems}")
    assert len(problems) == 1 and problems[0].startswith(f"load_mirror {name}:")


def test_kit_without_xschem_setup_fails(tmp_path):
    sizing = load()
    sizing["kit"] = "nokit"
    with pytest.raises(design.DesignError, match="no xschem setup for kit 'nokit'"):
        schematic.write(sizing, tmp_path / "xschem")
    print("schematic: nokit is refused")
    assert not (tmp_path / "xschem").exists()


# Runs on the kit's models


def typical():
    return next(corner for corner in corners.load(LIMITS) if corner.name == "tt")


def test_passives_give_the_case_values(kit, built, tmp_path):
    """RF1 and RZ as netlisted, and one C1 unit line, against the case's ohm and value_ff at tt."""
    sizing = load()
    netlists = built / "netlist"
    unit = next(line for line in (netlists / "load_mirror.spice").read_text().splitlines() if line.startswith("XC1_1 "))
    assert unit.split()[1:3] == ["a", "vss"]

    # Measure both resistors and one unit
    deck = "\n".join([
        "* rppd and cmim values on SG13G2",
        benches.header(kit, typical()).rstrip(),
        f".include {netlists / 'filter_resistor.spice'}",
        f".include {netlists / 'nulling_resistor.spice'}",
        "Xfilter rf 0 0 filter_resistor",
        "Xnulling rz 0 0 nulling_resistor",
        "Vrf rf 0 1",
        "Vrz rz 0 1",
        "Vc c 0 dc 0 ac 1",
        re.sub(r"^XC1_1 a vss ", "XC1_1 c 0 ", unit),
        ".control",
        "op",
        "print -1/i(vrf)",
        "print -1/i(vrz)",
        "ac lin 1 1e6 1e6",
        "print -imag(i(vc))/6.283185307e6",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = lut.run(deck, tmp_path, "passives", kit)
    vectors = {"RF1": "-1/i(vrf)", "RZ": "-1/i(vrz)", "C1 unit": "-imag(i(vc))/6.283185307e6"}
    values = printed(log, vectors.values())
    got = {name: values[vector] for name, vector in vectors.items()}
    got["C1 unit"] *= 1e15

    # Compare with the case
    amplifier = sizing["amplifier"]
    want = {"RF1": amplifier["resistors"]["RF1"]["ohm"], "RZ": amplifier["resistors"]["RZ"]["ohm"],
            "C1 unit": amplifier["capacitors"]["C1"]["value_ff"] / amplifier["capacitors"]["C1"]["units"]}
    print(f"schematic: sg13g2 passives {', '.join(f'{name} {got[name]:.1f} (case {want[name]:.1f})' for name in want)}")
    assert all(abs(got[name] / want[name] - 1) < 0.005 for name in want)


def test_follower_operating_point(kit, built, tmp_path):
    corner = typical()
    nodes = {"out": "out", "tail": "xamplifier.tail", "a": "xamplifier.a", "c": "xamplifier.c",
             "casc": "xamplifier.casc"}
    vectors = [f"v({node})" for node in nodes.values()] + ["i(vdd)"]
    deck = "\n".join([
        "* emi_opamp as a follower on SG13G2, operating point",
        benches.header(kit, corner).rstrip(),
        f".include {built / 'netlist' / 'emi_opamp.spice'}",
        "Xamplifier inp out out ibias vdd vss emi_opamp",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vinp inp 0 {vcm}",
        "Ibias ibias vss 5u",
        ".control",
        "op",
        *[f"print {vector}" for vector in vectors],
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = lut.run(deck, tmp_path, "follower", kit)

    # Read every node and the supply current
    values = printed(log, vectors)
    supply_ua = -1e6 * values["i(vdd)"]
    shown = ", ".join(f"{name} {values[f'v({node})']:.4f}" for name, node in nodes.items())
    print(f"schematic: sg13g2 follower at {corner.name} {shown} V, supply {supply_ua:.1f} uA")
    assert supply_ua > 0
