import argparse
import sys
import tomllib
from pathlib import Path

from iclevelshift import spice
from iclevelshift.cells import CELLS_TOML, shown_path
from iclevelshift.spice import SpiceError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "iclevelshiftcells.limits.toml"
SLACK_V = 1e-6                  # rounding of the voltages in the TOML files


class LevelError(RuntimeError):
    pass


# FILES

def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise LevelError(f"{shown_path(path)}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise LevelError(f"{shown_path(path)}: {problem}") from problem


def spec_rows(config_path):
    """The [[spec]] tables of a configuration and of the files it includes."""
    # Includes are followed as load_corners follows them, relative to the folder above signoff.
    rows = []
    seen = set()

    def read(path):
        if path in seen:
            raise LevelError(f"{shown_path(path)}: included twice")
        seen.add(path)
        table = _read_toml(path, "limits file")
        include = table.get("include")
        if include:
            read(path.parent.parent / include)
        rows.extend(table.get("spec", []))

    read(Path(config_path).resolve())
    return rows


# RANGES

def _span(values):
    return min(values), max(values)


def _span_text(span):
    return f"{span[0]:g} V to {span[1]:g} V"


def _rail_volts(level, corners):
    return [spice.rail_voltages(corner, {level: "power"})[level] for corner in corners]


def _stated_range(value):
    if not isinstance(value, list) or len(value) != 2:
        return None
    if any(isinstance(volts, bool) or not isinstance(volts, (int, float)) for volts in value):
        return None
    low, high = (float(volts) for volts in value)
    return (low, high) if low <= high else None


def _binding_corners(cell, rows, corners):
    figure = f"stress_{cell}.headroom_v"
    stress = [row for row in rows if row.get("figure") == figure]
    if not stress:
        return None, [f"{cell}: no stress row ({figure})"]

    # Several rows on one figure bind wherever any of them binds.
    names = set()
    problems = []
    for row in stress:
        listed = row.get("corners", list(corners))
        if not isinstance(listed, list):
            problems.append(f"{cell}: stress row {row.get('name')} has corners = {listed!r}, not a list")
            continue
        for name in listed:
            if name in corners:
                names.add(name)
            else:
                problems.append(f"{cell}: stress row {row.get('name')} names unknown corner {name!r}")
    if not names:
        problems.append(f"{cell}: {figure} binds at no corner of the library")
    return [corners[name] for name in corners if name in names], problems


# CHECK

def level_violations(cells_path=CELLS_TOML, limits_path=LIMITS):
    """Every pin whose stated voltage range reaches past its rail's range at the corners where the
    cell's operating stress row binds."""
    cells = _read_toml(cells_path, "cell table")
    rows = spec_rows(limits_path)
    try:
        corners = {corner["name"]: corner for corner in spice.load_corners(limits_path)}
    except SpiceError as problem:
        raise LevelError(str(problem)) from problem

    found = []
    for cell, table in cells.items():
        if not isinstance(table, dict):
            continue
        binding, problems = _binding_corners(cell, rows, corners)
        found += problems
        if not binding:
            continue
        supplies = table.get("supplies", {})
        for pin, entry in table.get("pins", {}).items():
            # a level may be a rail the cell has no pin for, as long as the corners give its voltage
            level = entry.get("level")
            if not isinstance(level, str) or not level or supplies.get(level) == "ground":
                found.append(f"{cell}: pin {pin} has unknown level {level!r}")
                continue
            try:
                library = _span(_rail_volts(level, corners.values()))
                allowed = _span(_rail_volts(level, binding))
            except SpiceError as problem:
                found.append(f"{cell}: pin {pin}: {problem}")
                continue

            if "range" in entry:
                stated = _stated_range(entry["range"])
                if stated is None:
                    found.append(f"{cell}: pin {pin} has range = {entry['range']!r}, not [low, high] in volts")
                    continue
                source = "as stated"
            else:
                stated = library
                source = "over the library corners"
            if stated[0] < allowed[0] - SLACK_V or stated[1] > allowed[1] + SLACK_V:
                found.append(f"{cell}: pin {pin} on {level} spans {_span_text(stated)} {source}, "
                             f"but stress_{cell}.headroom_v binds only for {level} from {_span_text(allowed)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iclevelshift.levels")
    parser.add_argument("--cells", default=CELLS_TOML)
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)

    try:
        found = level_violations(args.cells, args.limits)
    except LevelError as error:
        print(f"levels: error: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"levels: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
