import tomllib
from pathlib import Path

CELLS_TOML = Path(__file__).resolve().parent.parent / "cells" / "cells.toml"


def load_cell(name, required, cells_path=CELLS_TOML, error=RuntimeError):
    """The entry of one cell in cells.toml; raises error when it or a required key is missing."""
    cells_path = Path(cells_path)
    if not cells_path.is_file():
        raise error(f"cell table {cells_path} not found")
    try:
        table = tomllib.loads(cells_path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{cells_path}: {problem}") from problem
    cell = table.get(name)
    if not isinstance(cell, dict):
        raise error(f"cell {name} is not in {cells_path}")
    for key in required:
        if key not in cell:
            raise error(f"cell {name} in {cells_path} has no {key}")
    return cell
