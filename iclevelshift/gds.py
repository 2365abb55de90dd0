import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

from .draw import DBU
from .kit import KitError

ROOT = Path(__file__).resolve().parent.parent


def load_cell_module(name, cells_dir=ROOT / "cells"):
    path = Path(cells_dir) / name / f"{name}.py"
    if not path.is_file():
        raise KitError(f"no PCell source {path}")
    spec = importlib.util.spec_from_file_location(f"cells_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name, template):
    module = load_cell_module(name)
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    module.draw(layout, cell, template)
    return layout, cell


def main(argv=None):
    from .template import load_template

    parser = argparse.ArgumentParser(prog="python -m iclevelshift.gds")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out-dir", default="build/gds")
    args = parser.parse_args(argv)

    template = load_template()
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        layout, _ = build(name, template)
        layout.write(str(out / f"{name}.gds"))
        print(f"wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
