# Sizing results as the views read them

import json
import pathlib

import pytest

from hodemir import design

SOURCE = pathlib.Path(__file__).parent / "cases" / "sizing_sky130.json"


def edited(tmp_path, change):
    """A copy of the sizing case with one change applied to its data."""
    data = json.loads(SOURCE.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def device(name, key, value):
    def change(data):
        data["amplifier"]["devices"][name][key] = value
    return change


def test_sizing_case_loads():
    loaded = design.from_sizing(design.read_sizing(SOURCE, "sky130"))
    mp1 = loaded.devices["MP1"]
    print(f"design: MP1 {mp1.fingers} fingers, W = {mp1.width_um} um")
    assert (mp1.fingers, mp1.width_um, mp1.length_um) == (8, 40.0, 0.5)
    assert loaded.capacitors["C1"].units == 16
    assert loaded.dummy_fingers == 1


def test_missing_file_names_the_command(tmp_path):
    with pytest.raises(design.DesignError, match="no such sizing result; run 'hodemir size --kit sky130' first"):
        design.read_sizing(tmp_path / "none.json", "sky130")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"kit": "sky130", "amplifier": {')
    with pytest.raises(design.DesignError, match="not a readable sizing result"):
        design.read_sizing(path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(design.DesignError, match="unknown kit 'nokit'"):
        design.read_sizing(edited(tmp_path, lambda data: data.update(kit="nokit")))


def test_other_kit_than_asked_fails():
    with pytest.raises(design.DesignError, match="not 'nokit'"):
        design.read_sizing(SOURCE, "nokit")


def test_missing_reference_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no block 'reference'"):
        design.read_sizing(edited(tmp_path, lambda data: data.pop("reference")))


@pytest.mark.parametrize("change, message", [
    (device("MP1", "length_um", 0.345), "below the primitives' 0.35 um"),
    (device("MP1", "length_um", 0.502), "off the 0.005 um grid"),
    (device("MP1", "fingers", 0), "at least one finger"),
    (device("MP1", "fingers", 4.5), "MP1.fingers is missing or not a int"),
    (device("MP1", "type", "jfet"), "has type 'jfet'"),
    (device("MP1", "finger_width_um", 4.0), "another finger width than the kit's 5.0 um"),
    (lambda data: data["amplifier"]["capacitors"]["C1"].update(unit_um=0.995), "at least 1.0 um"),
    (lambda data: data.pop("dummy_fingers"), "dummy_fingers is missing"),
])
def test_bad_entries_fail(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.read_sizing(edited(tmp_path, change))


def test_length_at_the_minimum_passes(tmp_path):
    loaded = design.from_sizing(design.read_sizing(edited(tmp_path, device("MP1", "length_um", 0.35))))
    assert loaded.devices["MP1"].length_um == 0.35


def test_missing_device_fails():
    loaded = design.from_sizing(design.read_sizing(SOURCE))
    with pytest.raises(design.DesignError, match="no device MN9"):
        design.require(loaded, ["MN1", "MN9"])
