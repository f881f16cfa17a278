# Drawing canvas

import klayout.db as db


class Canvas:
    """One cell of a layout, drawn in um on the kit's grid."""

    def __init__(self, kit, layout, name):
        self.kit = kit
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.grid = round(kit.GRID_UM / layout.dbu)

    def rule(self, name):
        return self.kit.RULES[name]

    def units(self, value):
        steps = value / self.layout.dbu
        result = round(steps)
        if abs(steps - result) > 1e-3 or result % self.grid:
            raise ValueError(f"{value} um is off the {self.kit.GRID_UM} um grid")
        return result

    def snap(self, value):
        """Round a coordinate down to the grid."""
        step = self.kit.GRID_UM
        return round(int(round(value / step, 6)) * step, 6)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = db.Box(self.units(x0), self.units(y0), self.units(x1), self.units(y1))
        self.cell.shapes(self._layer(layer)).insert(box)
        return (x0, y0, x1, y1)

    def label(self, metal, text, x, y):
        self.cell.shapes(self._layer(f"{metal}_label")).insert(db.Text(text, self.units(x), self.units(y)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with a centred array of square cuts. Return their count."""
        pitch = size + space
        columns = int((x1 - x0 + space) / pitch + 1e-9)
        rows = int((y1 - y0 + space) / pitch + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} cut fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
        left = self.snap((x0 + x1 - (columns * pitch - space)) / 2)
        bottom = self.snap((y0 + y1 - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, round(x, 6), round(y, 6), round(x + size, 6), round(y + size, 6))
        return columns * rows

    def _layer(self, name):
        layer, datatype = self.kit.LAYERS[name]
        return self.layout.layer(layer, datatype)


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    return layout
