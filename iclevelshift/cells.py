import tomllib
from pathlib import Path

CELLS_TOML = Path(__file__).resolve().parent.parent / "cells" / "cells.toml"


def shown_path(path):
    """The path as a message gives it: relative to the working folder when it lies below it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def load_cell(name, required, cells_path=CELLS_TOML, error=RuntimeError):
    """The entry of one cell in cells.toml; raises error when it or a required key is missing."""
    cells_path = Path(cells_path)
    where = shown_path(cells_path)
    if not cells_path.is_file():
        raise error(f"{where}: {name}: cell table not found")
    try:
        table = tomllib.loads(cells_path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{where}: {problem} (reading cell {name})") from problem
    cell = table.get(name)
    if not isinstance(cell, dict):
        raise error(f"{where}: cell {name} is not in the table")
    for key in required:
        if key not in cell:
            raise error(f"{where}: {name}: no {key}")
    return cell
