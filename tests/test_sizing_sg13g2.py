# SG13G2 sizing and passives

import dataclasses
import math

import pytest

from hodemir import corners, kits, lut
from hodemir.design import DesignError
from hodemir.sizing import choices, opamp
from hodemir.sizing import report as sizing_report

from tests.conftest import ROOT, fresh_tables, printed

DESIGN = ROOT / "designs" / "opamp_sg13g2.toml"
LIMITS = ROOT / "signoff" / "opamp_sg13g2.limits.toml"
KIT = kits.load("sg13g2")
SIGN_OFF = {corner.name: corner for corner in corners.load(LIMITS)}


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text, old
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    return fresh_tables("sg13g2", tmp_path_factory)


@pytest.fixture(scope="module")
def sized(tables):
    return opamp.size(KIT, DESIGN, LIMITS, tables, log=print)


# Passives against the kit models
@pytest.mark.parametrize("name, temp", [("tt", 27.0), ("ss_hot", 85.0), ("ff_cold", -40.0)])
def test_passive_formulas_match_the_kit_models(tmp_path, name, temp):
    """One cmim unit by AC current and one rppd segment by DC current, at the corner's passive sections."""
    corner = dataclasses.replace(SIGN_OFF[name], temp=temp)
    unit, width, length = 5.0, 1.0, 15.3
    deck = "\n".join([
        f"* passives at {name} ({corner.res}, {corner.cap}), {temp:g} C",
        lut.header(KIT, corner).rstrip(),
        "vc top 0 dc 0 ac 1",
        f"xc top 0 {KIT.DEVICES['mim']} w={unit:g}u l={unit:g}u",
        "vr head 0 0.1",
        f"xr head 0 0 {KIT.RESISTOR} w={width:g}u l={length:g}u",
        ".control",
        "op",
        "print -i(vr)",
        "ac lin 1 1e6 1e6",
        "print imag(-i(vc))",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    log = lut.run(deck, tmp_path, "passives", KIT)
    values = printed(log, ("-i(vr)", "imag(-i(vc))"))
    farad = values["imag(-i(vc))"] / (2 * math.pi * 1e6)
    ohm = 0.1 / values["-i(vr)"]
    print(f"passives: {name} cmim {farad * 1e15:.2f} fF against {KIT.mim_farad(unit, corner.cap) * 1e15:.2f} fF, "
          f"rppd {ohm:.1f} Ohm against {KIT.resistor_ohm(width, length, corner.res, temp):.1f} Ohm")
    assert farad == pytest.approx(KIT.mim_farad(unit, corner.cap), rel=0.01)
    assert ohm == pytest.approx(KIT.resistor_ohm(width, length, corner.res, temp), rel=0.01)


def test_passive_corners_are_those_of_the_limits_file():
    names = {corner.res for corner in SIGN_OFF.values()} | {corner.cap for corner in SIGN_OFF.values()}
    print(f"passives: corners {sorted(names)}")
    assert names == {"typ", "wcs", "bcs"}
    for corner in names:
        assert KIT.mim_farad(5.0, corner) > 0 and KIT.resistor_ohm(1.0, 10.0, corner) > 0
    assert KIT.mim_farad(5.0, "wcs") > KIT.mim_farad(5.0, "typ") > KIT.mim_farad(5.0, "bcs")
    assert KIT.resistor_ohm(1.0, 10.0, "wcs") > KIT.resistor_ohm(1.0, 10.0, "typ") > KIT.resistor_ohm(1.0, 10.0, "bcs")


def test_an_unknown_passive_corner_fails():
    with pytest.raises(KeyError):
        KIT.mim_farad(5.0, "high")
    with pytest.raises(KeyError):
        KIT.resistor_ohm(1.0, 10.0, "low")
    print("passives: corners high and low are refused on sg13g2")


# Design file
def test_the_design_file_is_read_for_its_kit():
    loaded = choices.load(DESIGN, "sg13g2")
    print(f"sizing: sg13g2 resistor width {loaded.units['resistor_width_um']} um of {KIT.RESISTOR_WIDTHS_UM}")
    assert loaded.kit is KIT
    assert loaded.units["resistor_width_um"] in KIT.RESISTOR_WIDTHS_UM
    for name, choice in loaded.devices.items():
        assert all(length >= KIT.MIN_LENGTH_UM["nmos"] for length in choice.lengths_um), name


def test_a_design_file_for_nokit_is_refused(tmp_path):
    path = edited(tmp_path, 'kit = "sg13g2"', 'kit = "nokit"')
    with pytest.raises(DesignError, match="for kit 'nokit', not 'sg13g2'"):
        choices.load(path, "sg13g2")
    with pytest.raises(kits.UnknownKit, match="unknown kit 'nokit'"):
        choices.load(path, "nokit")
    print("sizing: a design file for nokit is refused")


def test_a_resistor_width_off_the_kit_list_is_refused(tmp_path):
    path = edited(tmp_path, "resistor_width_um = 1.0", "resistor_width_um = 0.75")
    with pytest.raises(DesignError, match="0.75 is not one of the kit's 0.5, 1.0, 2.0, 4.0 um"):
        choices.load(path, "sg13g2")
    print("sizing: an rppd width off the list is refused")


# Predicted sizing
def test_the_predicted_sizing_has_whole_and_matched_finger_counts(sized):
    for block in ("amplifier", "reference"):
        for name, device in sized[block]["devices"].items():
            assert isinstance(device["fingers"], int) and device["fingers"] >= 1, (block, name)
            assert device["width_um"] == pytest.approx(device["fingers"] * KIT.FINGER_WIDTH_UM[device["type"]])
    devices = sized["amplifier"]["devices"]
    print(f"sizing: sg13g2 MP1 {devices['MP1']['fingers']}, MP2 {devices['MP2']['fingers']}, "
          f"MN1 {devices['MN1']['fingers']}, MN4 {devices['MN4']['fingers']} fingers")
    for name in ("MP1", "MP2", "MN1"):
        assert devices[name]["fingers"] % 4 == 0, name
    assert sized["kit"] == "sg13g2"


def test_the_predicted_supply_current_is_within_the_limit(sized):
    limit = sized["targets"]["limits"]["idd_ua"]
    for name in SIGN_OFF:
        figure = sized["corners"][name]
        assert "error" not in figure, figure.get("error")
        print(f"sizing: sg13g2 {name} supply {figure['idd_ua']} uA against {limit:g} uA")
        assert figure["idd_ua"] <= limit


def test_the_report_names_every_shortfall(sized):
    text = sizing_report.render(sized)
    print(f"sizing: sg13g2 shortfalls {sized['shortfalls']}")
    assert "# Sizing of the SG13G2 amplifier" in text
    assert f"{KIT.RESISTOR} segments" in text and "res_high_po" not in text
    for line in sized["shortfalls"]:
        assert f"- {line}" in text
    if not sized["shortfalls"]:
        assert "Every target holds at every sign-off corner" in text

    # A planted shortfall is listed
    planted = dict(sized, shortfalls=["ss_hot: gain 60.00 dB misses 68.00 dB by 8.00 dB"])
    assert "- ss_hot: gain 60.00 dB misses 68.00 dB by 8.00 dB" in sizing_report.render(planted)
