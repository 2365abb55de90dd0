import tomllib

import klayout.db as db

from .gds import ROOT, load_cell_module
from .template import load_template

LIBRARY_NAME = "iclevelshiftcells"


class RowCell(db.PCellDeclarationHelper):
    """One library cell drawn by its cells/CELL/CELL.py on the row template."""

    def __init__(self, name, template):
        super().__init__()
        self.cell_name = name
        self.template = template
        self.module = load_cell_module(name)

    def display_text_impl(self):
        return self.cell_name

    def produce_impl(self):
        self.module.draw(self.layout, self.cell, self.template)


class CellLibrary(db.Library):

    def __init__(self, names=None, template=None):
        super().__init__()
        self.description = "Level shifters and isolation cells beside sg13g2_stdcell"
        template = template or load_template()
        if names is None:
            with open(ROOT / "cells" / "cells.toml", "rb") as handle:
                names = sorted(tomllib.load(handle))
        for name in names:
            self.layout().register_pcell(name, RowCell(name, template))
        self.register(LIBRARY_NAME)
