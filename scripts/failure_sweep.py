"""Failure rate of juram_bitcell against supply."""

import argparse
import io
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import margins  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = tuple(round(0.6 + 0.06 * step, 2) for step in range(13))
CURVE_SUPPLIES = tuple(round(0.6 + 0.01 * step, 2) for step in range(73))
TABLE_SUPPLIES = (0.6, 0.9, 1.08, 1.2, 1.32)
TARGET = 1e-6
KIT = "ihp-sg13g2"

# the specification's bounds on mean minus four sigma, in mV
BOUNDS = {"read": (margins.LOCKED_SUPPLY, 60.0, "at least 60 mV"),
          "write": (margins.LOCKED_SUPPLY, 100.0, "at least 100 mV"),
          "hold": (margins.HOLD_SUPPLY, 0.0, "above 0 (stretch, ss -40 C)")}
TITLES = {"read": "Read margin", "write": "Write trip", "hold": "Hold margin"}
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
STYLES = {-40.0: "-", 85.0: "--"}


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("failure_sweep: PDK_ROOT is not set")
    ngspice = Path(root) / KIT / "libs.tech" / "ngspice"
    for path in (ngspice / "models" / "cornerMOSlv.lib", ngspice / "osdi" / "psp103.osdi"):
        if not path.is_file():
            raise SystemExit(f"failure_sweep: {path} is missing")
    return ngspice


def prepare(folder, ngspice):
    """Headers of the low-voltage MOS corners and an init file that loads PSP."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {ngspice / 'osdi' / 'psp103.osdi'}\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    headers = {}
    for process in PROCESSES:
        # the cell holds only low-voltage MOS devices
        headers[process] = folder / f"header_{process}.sp"
        headers[process].write_text(f"* {process}\n.lib {ngspice / 'models' / 'cornerMOSlv.lib'} mos_{process}\n")
    return headers


def sweep(process, header, netlist, folder):
    print(f"failure_sweep: {process} starts", flush=True)
    fit = margins.fit(header, netlist, folder / process, process, SUPPLIES, SUPPLIES)
    rows = []
    for temp in margins.TEMPERATURES:
        for vdd in SUPPLIES:
            weakest = max(margins.KINDS, key=lambda kind: margins.failure_probability(
                fit.side_means(kind, vdd, temp), fit.side_sigmas(kind, vdd, temp)))
            rows.append((process, temp, vdd, fit.failure_probability(vdd, temp),
                         fit.failure_probability(vdd, temp, margins.ARRAY_BITS), weakest))
    fine = np.round(np.arange(SUPPLIES[0], SUPPLIES[-1] + 1e-9, 0.005), 3)
    lowest = {}
    for temp in margins.TEMPERATURES:
        passing = [vdd for vdd in fine if fit.failure_probability(vdd, temp, margins.ARRAY_BITS) < TARGET]
        # lowest supply from which every higher supply stays below the target
        lowest[temp] = next((vdd for vdd in fine if all(item in passing for item in fine if item >= vdd)), None)
    curves = {(kind, temp): [fit.margin(kind, vdd, temp) for vdd in CURVE_SUPPLIES]
              for kind in margins.KINDS for temp in margins.TEMPERATURES}
    table = {(kind, temp): [fit.margin(kind, vdd, temp) for vdd in TABLE_SUPPLIES]
             for kind in margins.KINDS for temp in margins.TEMPERATURES}
    print(f"failure_sweep: {process} done", flush=True)
    return rows, lowest, fit.residual_v, curves, table


def supply_text(vdd):
    if vdd is None:
        return "none"
    return f"{vdd:.3f} V" if vdd > SUPPLIES[0] else f"{vdd:.3f} V or below"


def probability(value):
    return "below 1e-300" if value < 1e-300 else f"{value:.2e}"


def write_table(path, results, cpu_minutes, wall_minutes):
    lines = [
        "# Failure rate against supply",
        "",
        "This file and `doc/failure_rate.png` are written by `make failure-sweep` (`scripts/failure_sweep.py`), "
        "together with the margins against supply in `doc/margins_vs_supply.md` and `doc/margins_vs_supply.png`.",
        "",
        "The margin model (`model/margins.py`) simulates `juram_bitcell` on the mismatch-free low-voltage MOS "
        "corners at every supply below, at -40 C and 85 C, and takes each margin's sigma from its sensitivity "
        "to every device's threshold and the kit's threshold mismatch coefficients. A cell fails when its read "
        "margin, write trip or hold margin falls below zero on either side. The six side margins are taken as "
        "independent Gaussians, and the 256-bit array fails when any cell does.",
        "",
        f"The sweep took {cpu_minutes:.1f} CPU-minutes and {wall_minutes:.1f} minutes of wall time. The largest "
        f"distance of a simulated mean margin from its fitted cubic was "
        f"{1000 * max(result[2] for result in results.values()):.2f} mV.",
        "",
        "## Lowest supply for the array",
        "",
        f"Lowest supply from which the 256-bit array fails with a probability below {TARGET:g}, "
        "found on a 5 mV grid of the fitted model.",
        "",
        "| Corner | -40 C | 85 C |",
        "|---|---|---|",
    ]
    for process, (_, lowest, *_) in results.items():
        cells = [supply_text(lowest[temp]) for temp in margins.TEMPERATURES]
        lines.append(f"| {process} | {cells[0]} | {cells[1]} |")
    lines += [
        "",
        "## Failure probability",
        "",
        "The weakest margin is the one whose own failure probability is highest. The plot draws probabilities "
        "below 1e-40 at 1e-40.",
        "",
        "| Corner | Temperature | Supply | Cell | 256-bit array | Weakest margin |",
        "|---|---|---|---|---|---|",
    ]
    for process, (rows, *_) in results.items():
        for _, temp, vdd, cell, array, weakest in rows:
            lines.append(f"| {process} | {temp:g} C | {vdd:.2f} V | {probability(cell)} | {probability(array)} "
                         f"| {weakest} |")
    path.write_text("\n".join(lines) + "\n")


def plot(path, results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    floor = 1e-40
    for axis, temp in zip(axes, margins.TEMPERATURES):
        for process, (rows, *_) in results.items():
            chosen = [row for row in rows if row[1] == temp]
            axis.semilogy([row[2] for row in chosen], [max(row[4], floor) for row in chosen], marker=".",
                          label=process)
        axis.axhline(TARGET, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(f"{temp:g} C")
        axis.set_xlabel("supply (V)")
        axis.set_ylim(floor, 2)
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].set_ylabel("256-bit array failure probability")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def write_margin_table(path, results):
    lines = [
        "# Cell margins against supply",
        "",
        "This file and `doc/margins_vs_supply.png` are generated by `make failure-sweep` "
        "(`scripts/failure_sweep.py`); do not edit them.",
        "",
        "Every figure comes from the margin model of `juram_bitcell` (schematic cell with the drawn junction "
        "areas), the same fit that gives the failure rate in `doc/failure_rate.md`. A margin is the smaller of "
        "the cell's two sides, as the `margins` and `hold` benches print it, given as mean / sigma in mV. "
        "Sigma is threshold mismatch alone.",
        "",
        f"The specification asks at {margins.LOCKED_SUPPLY:g} V for a read margin of at least 60 mV and a write "
        f"trip of at least 100 mV, each as mean minus four sigma, and, as a stretch row, a hold margin above "
        f"zero at {margins.HOLD_SUPPLY:g} V at ss and -40 C.",
    ]
    for kind in margins.KINDS:
        lines += [
            "",
            f"## {TITLES[kind]}",
            "",
            "| Corner | Temperature | " + " | ".join(f"{vdd:.2f} V" for vdd in TABLE_SUPPLIES) + " |",
            "|---|---|" + "---:|" * len(TABLE_SUPPLIES),
        ]
        for process, result in results.items():
            table = result[4]
            for temp in margins.TEMPERATURES:
                cells = [f"{margin.mean_mv:.1f} / {margin.sigma_mv:.1f}" for margin in table[kind, temp]]
                lines.append(f"| {process} | {temp:g} C | " + " | ".join(cells) + " |")
    path.write_text("\n".join(lines) + "\n")


def plot_margins(path, results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(1, 3, figsize=(8.0, 4.0))
    for axis, kind in zip(axes, margins.KINDS):
        for process, result in results.items():
            curves = result[3]
            for temp in margins.TEMPERATURES:
                chosen = curves[kind, temp]
                style = {"color": COLOURS[process], "linestyle": STYLES[temp]}
                axis.plot(CURVE_SUPPLIES, [margin.mean_mv for margin in chosen], linewidth=1.3, **style)
                axis.plot(CURVE_SUPPLIES, [margin.m4s_mv for margin in chosen], linewidth=0.7, alpha=0.7,
                          **style)

        # mark the bound on mean minus four sigma, with room for its label below
        vdd, bound, text = BOUNDS[kind]
        bottom, top = axis.get_ylim()
        axis.set_ylim(min(bottom, bound - 0.12 * (top - bottom)), top)
        axis.axvline(vdd, color="grey", linewidth=0.6, linestyle=":")
        axis.plot([vdd], [bound], marker="^", markersize=8, color="magenta", zorder=5)
        axis.annotate(f"{vdd:g} V: {text}", (vdd, bound), xytext=(5, 5) if vdd < 0.9 else (0, -14),
                      textcoords="offset points", ha="left" if vdd < 0.9 else "center", fontsize=7,
                      color="magenta", bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85, "pad": 1})
        axis.set_title(TITLES[kind], fontsize=10)
        axis.set_xlabel("supply (V)")
        axis.set_xlim(CURVE_SUPPLIES[0] - 0.02, CURVE_SUPPLIES[-1] + 0.02)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("margin (mV)")

    handles = [Line2D([], [], color=COLOURS[process], label=process) for process in results]
    handles += [Line2D([], [], color="grey", linestyle=STYLES[temp], label=f"{temp:g} C")
                for temp in margins.TEMPERATURES]
    handles += [Line2D([], [], color="grey", linewidth=1.3, label="mean"),
                Line2D([], [], color="grey", linewidth=0.7, alpha=0.7, label="mean - 4 sigma"),
                Line2D([], [], color="magenta", marker="^", linestyle="", label="specification, mean - 4 sigma")]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=7, frameon=False,
                  handlelength=2.2, columnspacing=1.0)
    figure.suptitle("juram_bitcell margins against supply, model", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save_small(figure, path)


def save_small(figure, path):
    """Save FIGURE as a PNG of at most 128 colours."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(128, dither=Image.Dither.NONE).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Failure rate of juram_bitcell against supply")
    parser.add_argument("--netlist", type=Path, default=margins.DRAWN_CELL)
    parser.add_argument("--workdir", type=Path, default=Path("build/failure_sweep"))
    parser.add_argument("--table", type=Path, default=Path("doc/failure_rate.md"))
    parser.add_argument("--plot", type=Path, default=Path("doc/failure_rate.png"))
    parser.add_argument("--margin-table", type=Path, default=Path("doc/margins_vs_supply.md"))
    parser.add_argument("--margin-plot", type=Path, default=Path("doc/margins_vs_supply.png"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    headers = prepare(args.workdir.resolve(), kit_paths())
    start = time.time()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {process: pool.submit(sweep, process, headers[process], args.netlist.resolve(),
                                        args.workdir.resolve()) for process in PROCESSES}
        results = {}
        for process, future in futures.items():
            try:
                results[process] = future.result()
            except (margins.MarginError, OSError) as error:
                print(f"failure_sweep: {process}: {error}", file=sys.stderr)
                return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall_minutes = (time.time() - start) / 60

    write_table(args.table, results, cpu_minutes, wall_minutes)
    plot(args.plot, results)
    write_margin_table(args.margin_table, results)
    plot_margins(args.margin_plot, results)
    print(f"failure_sweep: {args.table}, {args.plot}, {args.margin_table} and {args.margin_plot} written, "
          f"{cpu_minutes:.1f} CPU-minutes, "
          f"{wall_minutes:.1f} minutes of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
