# Design files

import pathlib

import pytest

from hodemir import design

SOURCE = pathlib.Path(__file__).parents[1] / "designs" / "opamp_sky130.toml"


def edited(tmp_path, old, new):
    text = SOURCE.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_design_file_loads():
    loaded = design.load(SOURCE, "sky130")
    mp1 = loaded.devices["MP1"]
    print(f"design: MP1 {mp1.fingers} fingers, W = {mp1.width_um} um")
    assert (mp1.fingers, mp1.width_um, mp1.length_um) == (4, 20.0, 0.5)
    assert loaded.capacitors["C1"].units == 16


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text('kit = "sky130"\n[device.MP1\n')
    with pytest.raises(design.DesignError, match="not a readable TOML file"):
        design.load(path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(design.DesignError, match="unknown kit 'nokit'"):
        design.load(edited(tmp_path, 'kit = "sky130"', 'kit = "nokit"'))


def test_other_kit_than_asked_fails():
    with pytest.raises(design.DesignError, match="not 'nokit'"):
        design.load(SOURCE, "nokit")


def test_length_just_below_the_minimum_fails(tmp_path):
    with pytest.raises(design.DesignError, match="below the primitives' 0.35 um"):
        design.load(edited(tmp_path, "length_um = 0.5", "length_um = 0.345"))


def test_length_at_the_minimum_passes(tmp_path):
    assert design.load(edited(tmp_path, "length_um = 0.5", "length_um = 0.35")).devices["MP1"].length_um == 0.35


def test_length_off_grid_fails(tmp_path):
    with pytest.raises(design.DesignError, match="off the 0.005 um grid"):
        design.load(edited(tmp_path, "length_um = 0.5", "length_um = 0.502"))


def test_zero_fingers_fail(tmp_path):
    with pytest.raises(design.DesignError, match="at least one finger"):
        design.load(edited(tmp_path, "fingers = 4", "fingers = 0"))


def test_fractional_fingers_fail(tmp_path):
    with pytest.raises(design.DesignError, match="MP1.fingers is missing or not a int"):
        design.load(edited(tmp_path, "fingers = 4", "fingers = 4.5"))


def test_unit_just_below_the_capm_width_fails(tmp_path):
    with pytest.raises(design.DesignError, match="at least 1.0 um"):
        design.load(edited(tmp_path, "unit_um = 5.0", "unit_um = 0.995"))


def test_unknown_device_type_fails(tmp_path):
    with pytest.raises(design.DesignError, match="has type 'jfet'"):
        design.load(edited(tmp_path, 'type = "pmos"', 'type = "jfet"'))


def test_missing_device_fails():
    loaded = design.load(SOURCE)
    with pytest.raises(design.DesignError, match="no device MN9"):
        design.require(loaded, ["MN1", "MN9"])
