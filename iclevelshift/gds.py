import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

from .draw import DBU
from .files import replacing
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

    try:
        template = load_template()
        layouts = {name: build(name, template)[0] for name in args.cells}
    except KitError as error:
        print(f"gds: error: {error}", file=sys.stderr)
        return 1

    # no time stamp, so that a rebuild gives the same bytes
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False

    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name, layout in layouts.items():
        path = out / f"{name}.gds"
        with replacing(path) as temporary:
            layout.write(str(temporary), options)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
