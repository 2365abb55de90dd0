"""Stands in for the stress checker where a test needs its tables but not its ngspice runs."""
import argparse
import csv
import sys
from pathlib import Path


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out-dir", required=True)
    parser.add_argument("--jobs")
    args = parser.parse_args(argv)

    folder = Path(args.out_dir) / args.corner / args.cell
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "stress_devices.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "model", "w_um", "l_um", "rating_v", "pair", "worst_v", "run", "headroom_v",
                         "seq_worst_v", "seq_run", "seq_headroom_v"])
        for pair in ("gs", "gd", "gb"):
            writer.writerow(["x0", "sg13_lv_nmos", 1, 0.13, 1.65, pair, 1.2, "edge", 0.45, "", "", ""])
    print("headroom_v = 0.45")
    print("vddh_max_v = 4.5")
    print("vddh_max binding device: x0 gs 1.2 V to first order")
    print("vddh_max_simulated_worst_v = 1.2")
    print("worst device at vddh_max: x0 gs 1.2 V in edge")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
