"""Stands in for the delay bench runner where a test needs its figures but not its ngspice runs."""
import argparse
import sys
from pathlib import Path

from iclevelshift import delay


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out-dir", required=True)
    args = parser.parse_args(argv)

    # made-up figures, each its own value
    values = {name: 0.5 + index for index, name in enumerate(delay.figures_of(args.cell))}
    delay.write_figures(Path(args.out_dir) / delay.FIGURES_FILE, args.cell, args.corner, values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
