# Design files

import dataclasses
import json
import pathlib

from hodemir import kits


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    type: str
    fingers: int
    length_um: float
    finger_width_um: float
    id_ua: float
    gm_id: float

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    rows: int
    columns: int
    unit_um: float

    @property
    def units(self):
        return self.rows * self.columns


@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    width_um: float
    segment_length_um: float
    segments: int


@dataclasses.dataclass(frozen=True)
class Design:
    kit: object
    devices: dict
    capacitors: dict
    dummy_fingers: int
    resistors: dict = dataclasses.field(default_factory=dict)


def read_sizing(path, kit_name=None):
    """Read a sizing result (JSON). A missing or garbled file ends in DesignError."""
    path = pathlib.Path(path)
    try:
        sizing = json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such sizing result; run 'hodemir size --kit {kit_name or 'KIT'}' first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable sizing result ({error})") from None
    if not isinstance(sizing, dict) or not isinstance(sizing.get("kit"), str):
        raise DesignError(f"{path}: 'kit' is missing")
    if kit_name is not None and sizing["kit"] != kit_name:
        raise DesignError(f"{path}: the sizing is for kit '{sizing['kit']}', not '{kit_name}'")
    for block in ("amplifier", "reference"):
        from_sizing(sizing, block, path)
    return sizing


def from_sizing(sizing, block="amplifier", path="sizing"):
    """Return the Design of one block of a sizing result, with every entry checked."""
    try:
        kit = kits.load(sizing["kit"])
    except kits.UnknownKit as error:
        raise DesignError(f"{path}: {error}") from None
    data = sizing.get(block)
    if not isinstance(data, dict):
        raise DesignError(f"{path}: no block '{block}'")

    # Transistors
    devices = {}
    for device_name, entry in _table(path, data, "devices").items():
        kind = _field(path, device_name, entry, "type", str)
        if kind not in kit.FINGER_WIDTH_UM:
            raise DesignError(f"{path}: {device_name} has type '{kind}'; the kit has {', '.join(kit.FINGER_WIDTH_UM)}")
        fingers = _field(path, device_name, entry, "fingers", int)
        length = _number(path, device_name, entry, "length_um")
        if fingers < 1:
            raise DesignError(f"{path}: {device_name} needs at least one finger")
        if length < kit.MIN_LENGTH_UM[kind]:
            raise DesignError(f"{path}: {device_name} length {length} um is below the primitives' {kit.MIN_LENGTH_UM[kind]} um")
        if not _on_grid(length, kit.GRID_UM):
            raise DesignError(f"{path}: {device_name} length {length} um is off the {kit.GRID_UM} um grid")
        if _number(path, device_name, entry, "finger_width_um") != kit.FINGER_WIDTH_UM[kind]:
            raise DesignError(f"{path}: {device_name} has another finger width than the kit's {kit.FINGER_WIDTH_UM[kind]} um")
        devices[device_name] = Device(device_name, kind, fingers, length, kit.FINGER_WIDTH_UM[kind],
                                      _number(path, device_name, entry, "id_ua"), _number(path, device_name, entry, "gm_id"))

    # Capacitors
    capacitors = {}
    for cap_name, entry in _table(path, data, "capacitors").items():
        rows, columns = (_field(path, cap_name, entry, key, int) for key in ("rows", "columns"))
        unit = _number(path, cap_name, entry, "unit_um")
        if rows < 1 or columns < 1 or unit < kit.RULES["capm.width"] or not _on_grid(unit, kit.GRID_UM):
            raise DesignError(f"{path}: {cap_name} needs rows and columns of at least 1 and a unit on grid of at least {kit.RULES['capm.width']} um")
        capacitors[cap_name] = Capacitor(cap_name, rows, columns, unit)

    # Resistors, each a chain of equal segments
    resistors = {}
    for res_name, entry in _table(path, data, "resistors").items():
        segments = entry.get("segments") if isinstance(entry, dict) else None
        if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
            raise DesignError(f"{path}: {block} {res_name}.segments is missing or below 1")
        width, length = (_number(path, res_name, entry, key) for key in ("width_um", "segment_length_um"))
        if width <= 0 or length <= 0:
            raise DesignError(f"{path}: {block} {res_name} needs a positive width_um and segment_length_um")
        resistors[res_name] = Resistor(res_name, width, length, segments)

    dummy = sizing.get("dummy_fingers")
    if not isinstance(dummy, int) or isinstance(dummy, bool) or dummy < 1:
        raise DesignError(f"{path}: dummy_fingers is missing or below 1")
    return Design(kit, devices, capacitors, dummy, resistors)


def require(design, names, what="device"):
    """Return the named entries (devices, or a capacitor or resistor), or end with the first one missing."""
    table = {"device": design.devices, "capacitor": design.capacitors, "resistor": design.resistors}[what]
    missing = [name for name in names if name not in table]
    if missing:
        raise DesignError(f"the design has no {what} {', '.join(missing)}")
    return [table[name] for name in names]


def _table(path, data, key):
    table = data.get(key)
    if not isinstance(table, dict) or not table:
        raise DesignError(f"{path}: no '{key}' table, or an empty one")
    return table


def _field(path, name, entry, key, kind):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{path}: {name}.{key} is missing or not a {kind.__name__}")
    return value


def _number(path, name, entry, key):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise DesignError(f"{path}: {name}.{key} is missing or not a positive number")
    return float(value)


def _on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6
