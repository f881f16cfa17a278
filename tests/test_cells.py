# Cells: layout against schematic, ports and rebuilds

import pathlib
import re

import klayout.db as db
import pytest

from hodemir import design, netlist
from hodemir.layout import cells

DESIGN = design.load(pathlib.Path(__file__).parents[1] / "designs" / "opamp_sky130.toml")
KIT = DESIGN.kit


def region(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*KIT.LAYERS[name]))).merged()


def schematic_fingers(text):
    """{(model, length): fingers} over every device line of a schematic."""
    counts = {}
    for line in text.splitlines():
        if line.startswith("X") and "fet" in line:
            model = line.split()[5]
            length = float(re.search(r"l=(\S+)", line)[1])
            counts[(model, length)] = counts.get((model, length), 0) + int(re.search(r"nf=(\d+)", line)[1])
    return counts


@pytest.mark.parametrize("cell", cells.PORTS)
def test_layout_draws_the_schematic_finger_count(cell):
    layout = cells.build(DESIGN, cell)
    gates = (region(layout, "poly") & region(layout, "diff")).merged()
    drawn = {}
    for gate in gates.each():
        box = gate.bbox()
        width, length = box.height() * layout.dbu, round(box.width() * layout.dbu, 3)
        assert width == pytest.approx(KIT.FINGER_WIDTH_UM["nmos"])
        drawn[length] = drawn.get(length, 0) + 1
    wanted = {}
    for (model, length), count in schematic_fingers(netlist.CELLS[cell](DESIGN)).items():
        wanted[length] = wanted.get(length, 0) + count
    print(f"cells: {cell} draws {drawn} fingers by length, the schematic has {wanted}")
    assert drawn == wanted


@pytest.mark.parametrize("cell", cells.PORTS)
def test_every_port_is_labelled_on_metal(cell):
    layout = cells.build(DESIGN, cell)
    texts = set()
    for metal in ("met1", "met2"):
        for shape in layout.top_cell().shapes(layout.layer(*KIT.LAYERS[f"{metal}_label"])).each():
            texts.add(shape.text.string)
    assert set(cells.PORTS[cell]) <= texts


@pytest.mark.parametrize("cell", cells.PORTS)
def test_schematic_ports_follow_the_cell(cell):
    text = netlist.CELLS[cell](DESIGN)
    assert f".subckt {cell} {' '.join(cells.PORTS[cell])}" in text
    assert not re.search(r"\bm\s*=", text)


def test_rebuild_gives_the_same_file(tmp_path):
    first = cells.write(DESIGN, "load_mirror", tmp_path / "one").read_bytes()
    second = cells.write(DESIGN, "load_mirror", tmp_path / "two").read_bytes()
    assert first == second


def test_mim_units_follow_the_design():
    layout = cells.build(DESIGN, "load_mirror")
    units = region(layout, "capm").count()
    assert units == DESIGN.capacitors["C1"].units + DESIGN.capacitors["C2"].units


def test_unknown_cell_fails():
    with pytest.raises(design.DesignError, match="no cell 'bias'"):
        cells.build(DESIGN, "bias")
