# Design choices and targets

import dataclasses
import pathlib
import tomllib

from hodemir import corners as corner_files
from hodemir import kits
from hodemir.design import DesignError

# Transistors whose gm/ID and length the designer chooses. The rest follow
# from these: MN3 and MPB share the gate and length of MN1 and MPT, MN4 is
# the ratio of MN1, MN4C matches MN1C, MPC mirrors MPB, and MND is sized
# for the cascode bias.
CHOSEN = ("MP1", "MPT", "MN1", "MN1C", "MN2", "MN6", "MN6C", "MP7", "MNC")

# MP7 mirrors MPB, so its density follows the bias and only its length is chosen
LENGTH_ONLY = ("MP7",)

IMMUNITY_KEYS = ("candidates", "fault_copies", "rf_ohm", "cf_units", "ct_units", "compensation")

SPEC_ROWS = {
    "dc_gain": ("loop.gain_db", "min"),
    "unity_gain_frequency": ("loop.ugf_mhz", "min"),
    "phase_margin": ("loop.pm_deg", "min"),
    "supply_current": ("supply.idd_ua", "max"),
    "input_offset": ("offset.offset_mv", "max"),
}


@dataclasses.dataclass(frozen=True)
class Choice:
    gm_id: float
    lengths_um: tuple


@dataclasses.dataclass(frozen=True)
class Choices:
    kit: object
    devices: dict
    guard: dict
    bias: dict
    compensation: dict
    load: dict
    rounds: dict
    cascode: dict
    filter: dict
    units: dict
    immunity: dict = None


@dataclasses.dataclass(frozen=True)
class Targets:
    gain_db: float
    ugf_mhz: float
    pm_deg: float
    idd_ua: float
    offset_mv: float
    window_low_v: float
    window_high_v: float
    wn_over_ugf: float
    damping: tuple
    limits: dict


def load(path, kit_name):
    """Read the design choices. Every problem ends in DesignError."""
    path = pathlib.Path(path)
    data = read_toml(path, "design file")
    if data.get("kit") != kit_name:
        raise DesignError(f"{path}: the file is for kit '{data.get('kit')}', not '{kit_name}'")
    kit = kits.load(kit_name)

    # Transistors
    table = data.get("device")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [device.NAME] tables")
    devices = {}
    for name in CHOSEN:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: no [device.{name}] table")
        if name in LENGTH_ONLY:
            if "gm_id" in entry:
                raise DesignError(f"{path}: device.{name} mirrors MPB, so its gm/ID follows the bias and cannot be chosen")
            gm_id = None
        else:
            gm_id = _number(path, f"device.{name}", entry, "gm_id")
            if not 3.0 <= gm_id <= 30.0:
                raise DesignError(f"{path}: device.{name}.gm_id {gm_id} lies outside 3 to 30 /V")
        if "lengths_um" in entry:
            lengths = entry["lengths_um"]
            if not isinstance(lengths, list) or not lengths or not all(_positive(value) for value in lengths):
                raise DesignError(f"{path}: device.{name}.lengths_um is not a list of positive numbers")
        else:
            lengths = [_number(path, f"device.{name}", entry, "length_um")]
        devices[name] = Choice(gm_id, tuple(float(value) for value in lengths))
    unknown = sorted(set(table) - set(CHOSEN))
    if unknown:
        raise DesignError(f"{path}: device {', '.join(unknown)} is not chosen by the designer; the sizing sets it")

    # Numbers of every other table
    sections = {}
    wanted = {
        "guard": ("gain_db", "ugf_pct", "pm_deg", "idd_ua", "offset_mv"),
        "bias": ("ibias_ua", "cascode_ua"),
        "compensation": ("cc_over_cload", "p2_over_ugf", "zero_over_ugf"),
        "load": ("follower_share", "wn_over_ugf"),
        "rounds": ("bandwidth", "window", "simulation"),
        "cascode": ("margin_v",),
        "filter": ("rf_ohm", "cf_units", "ct_units"),
        "units": ("mim_um", "resistor_width_um", "resistor_segment_max_um", "dummy_fingers"),
    }
    for section, keys in wanted.items():
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: no [{section}] table")
        sections[section] = {key: _number(path, section, entry, key) for key in keys}
    for key in ("bandwidth", "window", "simulation"):
        if sections["rounds"][key] != int(sections["rounds"][key]):
            raise DesignError(f"{path}: rounds.{key} is not a whole number")
    if sections["units"]["resistor_width_um"] not in kit.RESISTOR_WIDTHS_UM:
        raise DesignError(f"{path}: units.resistor_width_um {sections['units']['resistor_width_um']} is not one of the kit's "
                          f"{', '.join(str(width) for width in kit.RESISTOR_WIDTHS_UM)} um")
    if "immunity" in data:
        sections["immunity"] = immunity_ranges(path, data["immunity"])
    return Choices(kit, devices, **sections)


def immunity_ranges(path, entry):
    """The ranges of the immunity sizing (step 8); every problem ends in DesignError."""
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: [immunity] is not a table")
    unknown = sorted(set(entry) - set(IMMUNITY_KEYS))
    if unknown:
        raise DesignError(f"{path}: immunity.{', immunity.'.join(unknown)} is not a range of the immunity sizing")
    ranges = {key: _number(path, "immunity", entry, key) for key in ("candidates", "fault_copies")}
    for key in ("candidates", "fault_copies"):
        if ranges[key] != int(ranges[key]):
            raise DesignError(f"{path}: immunity.{key} is not a whole number")
        ranges[key] = int(ranges[key])

    # Lists of the filter and the tail-node capacitors
    for key, whole in (("rf_ohm", False), ("cf_units", True), ("ct_units", True)):
        values = entry.get(key)
        if not isinstance(values, list) or not values or not all(_positive(value) for value in values):
            raise DesignError(f"{path}: immunity.{key} is not a list of positive numbers")
        if whole and any(value != int(value) for value in values):
            raise DesignError(f"{path}: immunity.{key} holds a count that is not whole")
        ranges[key] = [int(value) if whole else float(value) for value in values]

    # CC and RZ move together, as pairs of a unit count and a resistance
    pairs = entry.get("compensation")
    if (not isinstance(pairs, list) or not pairs
            or not all(isinstance(pair, list) and len(pair) == 2 and all(_positive(value) for value in pair)
                       and pair[0] == int(pair[0]) for pair in pairs)):
        raise DesignError(f"{path}: immunity.compensation is not a list of [CC units, RZ ohm] pairs")
    ranges["compensation"] = [[int(units), float(ohm)] for units, ohm in pairs]
    return ranges


def targets(limits_path, choices):
    """The sizing targets: each specification row tightened by its guard band, and the window target."""
    path = pathlib.Path(limits_path)
    data = read_toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    bounds = {}
    for name, (figure, side) in SPEC_ROWS.items():
        row = rows.get(name)
        if row is None or row.get("figure") != figure or not _positive(row.get(side)):
            raise DesignError(f"{path}: no spec row '{name}' with figure {figure} and a {side}")
        bounds[name] = float(row[side])
    corners = corner_files.load(path)
    vcms = {corner.param("vcm") for corner in corners}
    if len(vcms) != 1:
        raise DesignError(f"{path}: the corners give more than one vcm")
    vcm = vcms.pop()
    guard = choices.guard
    return Targets(
        gain_db=bounds["dc_gain"] + guard["gain_db"],
        ugf_mhz=bounds["unity_gain_frequency"] * (1 + guard["ugf_pct"] / 100),
        pm_deg=bounds["phase_margin"] + guard["pm_deg"],
        idd_ua=bounds["supply_current"] - guard["idd_ua"],
        offset_mv=bounds["input_offset"] - guard["offset_mv"],
        window_low_v=round(vcm - 0.070, 6),
        window_high_v=round(vcm + 0.170, 6),
        wn_over_ugf=choices.load["wn_over_ugf"],
        damping=(0.7, 1.4),
        limits={"gain_db": bounds["dc_gain"], "ugf_mhz": bounds["unity_gain_frequency"], "pm_deg": bounds["phase_margin"],
                "idd_ua": bounds["supply_current"], "offset_mv": bounds["input_offset"]},
    )


def read_toml(path, what):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such {what}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable TOML file ({error})") from None


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def _number(path, where, entry, key):
    value = entry.get(key)
    if not _positive(value):
        raise DesignError(f"{path}: {where}.{key} is missing or not a positive number")
    return float(value)
