"""Synthetic ngspice outputs with known margins for model/margins.py."""

import numpy as np

RAMP = 100e-9
START = 2e-9
WIDTH = 0.02


def write_run(path, supply, trip, floor=-0.25, start_high=True, flips=True, points=600):
    """Columns time, bl, q, qb of a write run in which q falls through qb as bl passes TRIP.

    The bitline holds the supply until START, then falls at the supply per RAMP down to FLOOR
    times the supply, as in the model's own write runs.
    """
    stop = START + (1.0 - floor) * RAMP
    time = np.linspace(0.0, stop, points)
    bitline = np.where(time < START, supply, supply - (time - START) * supply / RAMP)
    split = np.tanh((bitline - trip) / WIDTH) if flips else np.ones_like(time)
    if not start_high:
        split = -np.abs(split)
    q = supply / 2 * (1 + split)
    qb = supply / 2 * (1 - split)
    write_columns(path, time, bitline, q, qb)


def step_curve(threshold, supply, points=2001, width=0.0005):
    """An inverter that switches sharply at THRESHOLD."""
    sweep = np.linspace(0.0, supply, points)
    output = np.interp(sweep, [0.0, threshold - width, threshold + width, supply], [supply, supply, 0.0, 0.0])
    return sweep, output


def butterfly(folder, name, supply, first, second):
    """Two read curves of step inverters switching at FIRST (q swept) and SECOND (qb swept).

    Their upper left lobe (q low) is FIRST wide and their lower right lobe (q high) SECOND.
    """
    paths = folder / f"{name}_q.txt", folder / f"{name}_qb.txt"
    write_columns(paths[0], *step_curve(first, supply))
    write_columns(paths[1], *step_curve(second, supply))
    return paths


def write_columns(path, *columns):
    """Write columns as ngspice wrdata does with wr_singlescale."""
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + " \n")
