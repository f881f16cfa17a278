# SPICE schematics of the cells

import pathlib

from hodemir import design as designs

HEADER = "* {cell}, written by 'hodemir netlist --kit {kit}' from designs/opamp_{kit}.toml\n"


def input_pair(design):
    """MP1 and MP2 with the pair's dummies. Bulk on tail, dummies off with gate and source on tail."""
    mp1, mp2 = designs.require(design, ["MP1", "MP2"])
    lines = [
        _mos(design, "XMP1", "da", "inp", "tail", "tail", mp1),
        _mos(design, "XMP2", "db", "inn", "tail", "tail", mp2),
    ]
    lines += _dummies(design, "XDP", "da", "tail", "tail", mp1)
    return _subckt(design, "input_pair", ["inp", "inn", "tail", "da", "db", "vss"], lines)


def load_mirror(design):
    """The 4-transistor load: MN2 follows node A onto node B, MN3 is the diode on B, MN1 and MN4 mirror from B."""
    mn1, mn2, mn3, mn4 = designs.require(design, ["MN1", "MN2", "MN3", "MN4"])
    c1, c2 = designs.require(design, ["C1", "C2"], "capacitor")
    lines = [
        _mos(design, "XMN1", "a", "b", "vss", "vss", mn1),
        _mos(design, "XMN2", "vdd", "a", "b", "vss", mn2),
        _mos(design, "XMN3", "b", "b", "vss", "vss", mn3),
        _mos(design, "XMN4", "c", "b", "vss", "vss", mn4),
    ]
    lines += _dummies(design, "XDN", "a", "vss", "vss", mn1)
    lines += _mim(design, "XC1", "a", "vss", c1)
    lines += _mim(design, "XC2", "b", "vss", c2)
    return _subckt(design, "load_mirror", ["a", "c", "vdd", "vss"], lines)


CELLS = {"input_pair": input_pair, "load_mirror": load_mirror}


def write(design, cell, folder):
    if cell not in CELLS:
        raise designs.DesignError(f"no cell '{cell}'; cells are {', '.join(CELLS)}")
    path = pathlib.Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CELLS[cell](design))
    return path


def _mos(design, name, drain, gate, source, bulk, device):
    model = design.kit.DEVICES[device.type]
    return f"{name} {drain} {gate} {source} {bulk} {model} w={device.width_um:g} l={device.length_um:g} nf={device.fingers}"


def _dummies(design, prefix, drain, gate, source, device):
    """One dummy finger at each end of an interdigitated row, drawn as its own device."""
    model = design.kit.DEVICES[device.type]
    count = 2 * design.dummy_fingers
    return [f"{prefix}{index + 1} {drain} {gate} {source} {source} {model} w={device.finger_width_um:g} l={device.length_um:g} nf=1"
            for index in range(count)]


def _mim(design, prefix, top, bottom, capacitor):
    """One instance a unit, top plate first."""
    model = design.kit.DEVICES["mim"]
    size = f"{capacitor.unit_um:g}"
    return [f"{prefix}_{index + 1} {top} {bottom} {model} w={size} l={size}" for index in range(capacitor.units)]


def _subckt(design, cell, ports, lines):
    head = HEADER.format(cell=cell, kit=design.kit.NAME)
    return head + f".subckt {cell} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {cell}\n"
