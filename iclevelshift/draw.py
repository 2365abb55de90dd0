import klayout.db as db

from .kit import LAYERS

DBU = 0.001
GRID = 0.005


def snap(value):
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise ValueError(f"{value:.4f} um is off the {GRID} um grid")
    return int(round(steps * GRID / DBU))


class Canvas:
    """Rectangles and labels in um on one cell, on the kit's layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            layer, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(layer, datatype)
        return self._index[name]

    def rect(self, name, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {name} rectangle {x1} {y1} {x2} {y2}")
        box = db.Box(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def contact(self, x, y, size):
        self.rect("Cont", x, y, x + size, y + size)

    def pin(self, text, x1, y1, x2, y2, label_at=None, labelled=True, metal="Metal1"):
        self.rect(metal, x1, y1, x2, y2)
        self.rect(metal + ".pin", x1, y1, x2, y2)
        if not labelled:
            return
        lx, ly = label_at or ((x1 + x2) / 2, (y1 + y2) / 2)
        self.label(metal + ".text", text, round(lx / GRID) * GRID, round(ly / GRID) * GRID)
