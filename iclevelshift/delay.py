"""Runs a cell's delay bench, benches/delay_CELL.sp, outside signoff, for the datasheets and the tests. The deck is
the one signoff runs (iclevelshift.bench)."""

import argparse
import sys
from pathlib import Path

from iclevelshift import bench, files
from iclevelshift.bench import BenchError
from iclevelshift.cells import shown_path
from iclevelshift.kit import KitError
from iclevelshift.spice import SpiceError

CONFIG = bench.CONFIG
BENCHES = Path("benches")
BUILD = Path("build")
CORNER = "typ_1p20V_3p30V_25C"
FIGURES_FILE = "figures.txt"

# FIGURES
# Every bench prints the worst delays of the cell and of the nearest kit cell in the same bench; each edge's
# delay is printed too, in seconds, for the comparison with the Liberty.
DELAYS = ["worst_10f_ns", "worst_100f_ns", "kit_worst_10f_ns", "kit_worst_100f_ns"]
UP_SHIFTER = DELAYS + [
    "rise_10f", "fall_10f", "rise_100f", "fall_100f", "rise_after", "fall_after", "slew_rise_ns", "slew_fall_ns",
    "history_pct", "iddh_low_na", "iddh_high_na", "iddh_static_na", "energy_pj",
    "kit_history_pct", "kit_idd_static_na", "kit_energy_pj",
]
FIGURES = {
    "isoand_x1": DELAYS + [
        "a_rise_10f", "a_fall_10f", "a_rise_100f", "a_fall_100f",
        "iso_rise_10f", "iso_fall_10f", "iso_rise_100f", "iso_fall_100f", "a_slew_rise_ns", "a_slew_fall_ns",
        "iso_slew_rise_ns", "iso_slew_fall_ns",
    ],
    "lsdn_x1": DELAYS + ["rise_10f", "fall_10f", "rise_100f", "fall_100f", "slew_rise_ns", "slew_fall_ns"],
    "lsup_x1": UP_SHIFTER,
    "lsupprot_x1": UP_SHIFTER,
}


class DelayError(RuntimeError):
    pass


def deck_path(cell, benches=BENCHES):
    return Path(benches) / f"delay_{cell}.sp"


def figures_of(cell):
    if cell not in FIGURES:
        raise DelayError(f"{cell}: no delay bench is known for this cell")
    return FIGURES[cell]


def run(cell, out_dir, netlist, config=CONFIG, corner_name=CORNER, benches=BENCHES):
    """Figures of one run of the cell's delay bench on netlist at one corner; any failed measure fails."""
    expected = figures_of(cell)
    return bench.run(deck_path(cell, benches), expected, netlist, bench.find_corner(config, corner_name), out_dir,
                     config)


def write_figures(path, cell, corner_name, values):
    lines = [f"# {cell} at {corner_name}, from `python -m iclevelshift.delay {cell}`"]
    lines += [f"{name} = {values[name]:.6g}" for name in figures_of(cell)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    files.write_text(path, "\n".join(lines) + "\n")


def read_figures(path, cell):
    """The figures a run wrote; a missing file, figure or unreadable line fails."""
    path = Path(path)
    if not path.is_file():
        raise DelayError(f"{shown_path(path)}: delay figures not found")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            number = None
        if not equals or number is None or not name.isidentifier():
            raise DelayError(f"{shown_path(path)}: cannot read {line!r}")
        values[name] = number
    missing = [name for name in figures_of(cell) if name not in values]
    if missing:
        raise DelayError(f"{shown_path(path)}: no {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iclevelshift.delay",
                                     description="Run a cell's delay bench on its extracted netlist.")
    parser.add_argument("cell")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--netlist", type=Path, help="default: build/extracted/CELL.spice")
    parser.add_argument("--out-dir", type=Path, help="default: build/delay/CORNER/CELL")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    netlist = args.netlist or BUILD / "extracted" / f"{args.cell}.spice"
    out_dir = args.out_dir or BUILD / "delay" / args.corner / args.cell

    try:
        values = run(args.cell, out_dir / "run", netlist, args.config, args.corner)
        write_figures(out_dir / FIGURES_FILE, args.cell, args.corner, values)
    except (DelayError, BenchError, SpiceError, KitError, OSError) as problem:
        print(f"delay: error: {problem}", file=sys.stderr)
        return 1
    for name in DELAYS:
        print(f"{args.cell} {name} = {values[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
