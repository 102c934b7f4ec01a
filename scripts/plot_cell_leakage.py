"""Plot the held-cell leakage sweep."""

import argparse
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter

TICKS = [0.13, 0.2, 0.3, 0.5, 1.0]

ROLES = {
    "pulldown_off": "pull-down off (0.28 um)",
    "access_off": "access off (0.2 um)",
    "pullup_off": "pull-up off (0.3 um)",
    "pulldown_on": "pull-down on, gate only",
    "pullup_on": "pull-up on, gate only",
}
MECHANISMS = ("sub", "gate", "gidl", "junction")


def read_sweep(path):
    """Leakage by role and mechanism, and drive, against length."""
    leakage = defaultdict(dict)
    drive = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("sweep "):
                continue
            fields = dict(item.split("=") for item in line.split()[1:])
            length = float(fields["l_um"])
            if "role" in fields:
                leakage[fields["role"]][length] = {name: float(fields[name]) for name in MECHANISMS}
            else:
                drive[length] = (float(fields["drive_n_ua"]), float(fields["drive_p_ua"]))
    if not drive or not set(ROLES) <= set(leakage):
        raise SystemExit(f"{path}: no complete sweep found")
    return leakage, drive


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of the cell_leakage bench at ff")
    parser.add_argument("png")
    args = parser.parse_args()

    leakage, drive = read_sweep(args.log)
    lengths = sorted(drive)
    print(f"plotting {len(lengths)} lengths from {args.log}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.4), dpi=80)
    for role, label in ROLES.items():
        total = [sum(leakage[role][length].values()) for length in lengths]
        left.plot(lengths, total, marker="o", markersize=3, label=label)
    left.set_xscale("log")
    left.set_yscale("log")
    left.set_xlabel("gate length (um)")
    left.set_ylabel("held current (pA)")
    left.set_title("Held device, ff, 1.32 V, 85 C", fontsize=9)
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)

    per_drive_n = [sum(leakage["access_off"][length].values()) / drive[length][0] for length in lengths]
    per_drive_p = [sum(leakage["pullup_off"][length].values()) / drive[length][1] for length in lengths]
    right.plot(lengths, per_drive_n, marker="o", markersize=3, label="NMOS 0.2 um")
    right.plot(lengths, per_drive_p, marker="o", markersize=3, label="PMOS 0.3 um")
    right.set_xscale("log")
    right.set_yscale("log")
    right.set_xlabel("gate length (um)")
    right.set_ylabel("off current per on current (pA/uA)")
    right.set_title("Leakage per unit of drive", fontsize=9)
    right.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=7)

    for axis in (left, right):
        axis.set_xticks(TICKS)
        axis.set_xticklabels([f"{tick:g}" for tick in TICKS])
        axis.xaxis.set_minor_formatter(NullFormatter())

    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    sys.exit(main())
