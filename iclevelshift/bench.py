"""Runs one of the project's signoff bench decks outside signoff, for the datasheets and the tests.

signoff supplies a deck's models, the corner's temperature and parameters, and the cells. Here the same lines are
put after the deck's title: the corner header, the [spice] options of the configuration, the kit's sg13g2_stdcell
netlist and the cell's netlist.
"""

import tomllib
from pathlib import Path

from iclevelshift import spice
from iclevelshift.cells import shown_path
from iclevelshift.kit import STDCELL_SPICE, kit_root

CONFIG = Path("signoff/iclevelshiftcells.toml")


class BenchError(RuntimeError):
    pass


def find_corner(config, name):
    for corner in spice.load_corners(config):
        if corner["name"] == name:
            return corner
    raise BenchError(f"{shown_path(config)}: no corner {name}")


def spice_options(config):
    """The [spice] options of the configuration itself, which signoff applies to every simulation."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise BenchError(f"{shown_path(config)}: {problem}") from problem
    options = table.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise BenchError(f"{shown_path(config)}: [spice] options is not a string")
    return options


def deck(text, header, options, includes):
    """The deck with the lines signoff would supply placed after its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a bench deck starts with a title line")
    supplied = [header]
    if options:
        supplied.append(f".option {options}")
    supplied += [f'.include "{path}"' for path in includes]
    return "\n".join([lines[0], *supplied, *lines[1:]]) + "\n"


def run(source, expected, netlist, corner, out_dir, config=CONFIG, optional=()):
    """Figures of one run of the deck at source on netlist at corner (a corner table as in the configuration).
    A missing deck or netlist, an ngspice error or a failed measure not named in optional fails."""
    source = Path(source)
    if not source.is_file():
        raise BenchError(f"{shown_path(source)}: bench deck not found")
    if not Path(netlist).is_file():
        raise BenchError(f"{shown_path(netlist)}: netlist not found")
    text = deck(source.read_text(), spice.header(corner), spice_options(config),
                [kit_root() / STDCELL_SPICE, Path(netlist).resolve()])
    return spice.run_deck(out_dir, text, expected, optional=optional)
