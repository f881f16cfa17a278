# LEF abstracts of the drawn cells

import pathlib
import re

import klayout.db as db
import pytest

from hodemir import design, schematic
from hodemir.layout import cells, lef

SIZING = pathlib.Path(__file__).parent / "cases" / "sizing_sky130.json"
DESIGN = design.from_sizing(design.read_sizing(SIZING, "sky130"))
KIT = DESIGN.kit
CELLS = ["input_pair", "load_mirror"]


def parse(text):
    """Read back a written LEF: (size, origin, pins as {name: {direction, use, layers}}, obstruction layers)."""
    pins, obstructions = {}, set()
    size = origin = None
    block = layers = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif key == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif key == "PIN":
            block = pins[words[1]] = {"layers": set()}
            layers = block["layers"]
        elif key in ("DIRECTION", "USE") and block is not None:
            block[key.lower()] = words[1]
        elif key == "OBS":
            block, layers = None, obstructions
        elif key == "LAYER":
            layers.add(words[1])
        elif key == "END" and len(words) > 1 and words[1] in pins:
            block = layers = None
        elif key not in ("RECT", "POLYGON", "PORT", "END", "VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "CLASS",
                         "FOREIGN", "SYMMETRY"):
            raise ValueError(f"line {number}: unread '{line.strip()}'")
    return size, origin, pins, obstructions


def read_shapes(path):
    """KLayout's reading of a LEF: {layer name: region} with the PIN, OBS and OUTLINE layers."""
    layout = db.Layout()
    layout.read(str(path), db.LoadLayoutOptions())
    top = layout.top_cell()

    # Copy the shapes, because a region read straight from the iterator is empty once the layout is gone
    shapes = {}
    for index in layout.layer_indexes():
        shapes[layout.get_info(index).name] = region = db.Region()
        region.insert(top.begin_shapes_rec(index))
    return shapes


def label_layers(gds, cell):
    """The metal under each label of a GDS cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    found = {}
    for name in KIT.LEF_LAYERS:
        for shape in top.shapes(layout.layer(*KIT.LAYERS[f"{name}_label"])).each():
            found.setdefault(shape.text.string, set()).add(KIT.LEF_LAYERS[name])
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Each cell's GDS and LEF, drawn from the sizing case."""
    folder = tmp_path_factory.mktemp("lef")
    views = {}
    for cell in CELLS:
        gds = cells.write(DESIGN, cell, folder / "gds")
        views[cell] = (gds, lef.write(KIT, gds, cell, schematic.PORTS[cell], folder / "lef"))
    return views


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_a_pin_on_its_label_layer(written, cell):
    gds, path = written[cell]
    text = path.read_text()
    size, origin, pins, obstructions = parse(text)
    labels = label_layers(gds, cell)
    shown = ", ".join(f"{name} on {' '.join(sorted(pin['layers']))}" for name, pin in pins.items())
    print(f"lef: {cell} pins {shown}")
    assert text.startswith(f"# {cell}, written by 'hodemir layout --kit sky130' from ")
    assert list(pins) == [name for name, _ in schematic.PORTS[cell]]
    for name, direction in schematic.PORTS[cell]:
        assert pins[name]["layers"] == labels[name]
        assert pins[name]["direction"] == lef.DIRECTIONS[direction]
        assert pins[name]["use"] == {"vdd": "POWER", "vss": "GROUND"}.get(name, "SIGNAL")


@pytest.mark.parametrize("cell", CELLS)
def test_size_is_the_gds_bounding_box(written, cell):
    gds, path = written[cell]
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(cell).dbbox()
    size, origin, _, _ = parse(path.read_text())
    outline = read_shapes(path)["OUTLINE"].bbox().to_dtype(KIT.DBU_UM)
    print(f"lef: {cell} size {size[0]:.3f} x {size[1]:.3f} um, GDS box {box}")
    assert size == pytest.approx((box.width(), box.height()), abs=1e-6)
    assert origin == pytest.approx((-box.left, -box.bottom), abs=1e-6)
    assert outline == box


@pytest.mark.parametrize("cell", CELLS)
def test_every_metal_shape_lies_under_a_pin_or_obstruction(written, cell):
    gds, path = written[cell]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    shapes = read_shapes(path)
    for name, lef_name in KIT.LEF_LAYERS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*KIT.LAYERS[name])))
        covered = shapes.get(f"{lef_name}.PIN", db.Region()) + shapes.get(f"{lef_name}.OBS", db.Region())
        bare = metal - covered
        extra = covered - metal
        print(f"lef: {cell} {lef_name} {metal.merged().count()} shapes, {bare.count()} bare, {extra.count()} beyond")
        assert bare.is_empty()
        assert extra.is_empty()


def test_pins_and_obstructions_do_not_overlap(written):
    _, path = written["load_mirror"]
    shapes = read_shapes(path)
    for lef_name in KIT.LEF_LAYERS.values():
        both = shapes.get(f"{lef_name}.PIN", db.Region()) & shapes.get(f"{lef_name}.OBS", db.Region())
        print(f"lef: load_mirror {lef_name} pin and obstruction overlap {both.area()} dbu^2")
        assert both.is_empty()


def test_a_rebuild_gives_the_same_bytes(written, tmp_path):
    for cell in CELLS:
        gds, path = written[cell]
        again = lef.write(KIT, gds, cell, schematic.PORTS[cell], tmp_path)
        print(f"lef: {cell} rebuilt, {len(again.read_bytes())} bytes")
        assert again.read_bytes() == path.read_bytes()


def copy_without(gds, cell, out, text=None, move_to=None):
    """A copy of a GDS cell with one label taken away or moved to another point (um)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    for name in KIT.LEF_LAYERS:
        shapes = top.shapes(layout.layer(*KIT.LAYERS[f"{name}_label"]))
        for shape in list(shapes.each()):
            if shape.text.string == text:
                if move_to is None:
                    shapes.erase(shape)
                else:
                    shape.text = db.Text(text, round(move_to[0] / layout.dbu), round(move_to[1] / layout.dbu))
    layout.write(str(out))
    return out


def test_a_missing_label_fails(written, tmp_path):
    gds, _ = written["input_pair"]
    broken = copy_without(gds, "input_pair", tmp_path / "input_pair.gds", text="inn")
    with pytest.raises(lef.LefError, match="port inn of input_pair has no label") as error:
        lef.write(KIT, broken, "input_pair", schematic.PORTS["input_pair"], tmp_path)
    print(f"lef: missing label -> {error.value}")
    assert not (tmp_path / "input_pair.lef").exists()


def test_a_label_on_no_metal_fails(written, tmp_path):
    gds, _ = written["load_mirror"]
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell("load_mirror").dbbox()
    outside = (box.right + 5.0, box.top + 5.0)
    broken = copy_without(gds, "load_mirror", tmp_path / "load_mirror.gds", text="casc", move_to=outside)
    with pytest.raises(lef.LefError, match=re.escape("the label of port casc of load_mirror at")) as error:
        lef.write(KIT, broken, "load_mirror", schematic.PORTS["load_mirror"], tmp_path)
    print(f"lef: stray label -> {error.value}")


def test_two_ports_on_one_piece_of_metal_fail(written, tmp_path):
    gds, _ = written["input_pair"]
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.cell("input_pair").shapes(layout.layer(*KIT.LAYERS["met2_label"]))
    inp = next(shape.text for shape in shapes.each() if shape.text.string == "inp")
    point = (inp.x * layout.dbu, inp.y * layout.dbu)
    broken = copy_without(gds, "input_pair", tmp_path / "input_pair.gds", text="inn", move_to=point)
    with pytest.raises(lef.LefError, match="port inn of input_pair shares its met2 with port inp") as error:
        lef.write(KIT, broken, "input_pair", schematic.PORTS["input_pair"], tmp_path)
    print(f"lef: shorted labels -> {error.value}")


def test_a_missing_cell_or_file_fails(written, tmp_path):
    gds, _ = written["input_pair"]
    with pytest.raises(lef.LefError, match="no top cell load_mirror"):
        lef.write(KIT, gds, "load_mirror", schematic.PORTS["load_mirror"], tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(lef.LefError, match="cannot read the GDS") as error:
        lef.write(KIT, garbled, "input_pair", schematic.PORTS["input_pair"], tmp_path)
    print(f"lef: missing cell and garbled GDS refused ({error.value})")
    ports = [("inp", "sideways")] + schematic.PORTS["input_pair"][1:]
    with pytest.raises(lef.LefError, match="port inp has direction 'sideways'"):
        lef.write(KIT, gds, "input_pair", ports, tmp_path)
    print("lef: unknown direction refused")
