"""Butterfly-curve static noise margin."""

import argparse
import sys

import numpy as np


class CurveError(ValueError):
    """A transfer curve that can't give a margin."""


def read_curve(path):
    """Read two numeric columns (input, output) written by ngspice wrdata."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: can't read ({error.strerror})") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # skip a header of vector names, nothing else
            if number == 1 and not rows:
                continue
            raise CurveError(f"{path}:{number}: not a number in {line!r}")
        if len(values) < 2:
            raise CurveError(f"{path}:{number}: expected two columns, got {len(values)}")
        rows.append(values[:2])

    if len(rows) < 3:
        raise CurveError(f"{path}: {len(rows)} points, need at least 3")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: holds nan or inf")
    return data[:, 0], data[:, 1]


def _check_span(name, sweep, supply):
    # a curve must cover the whole input range, else a lobe may be cut
    low, high = np.min(sweep), np.max(sweep)
    tolerance = 0.02 * supply
    if low > tolerance or high < supply - tolerance:
        raise CurveError(
            f"{name} is truncated: input spans {low:.4g} V to {high:.4g} V, "
            f"needs 0 V to {supply:.4g} V"
        )


def _diagonal_position(x, y, offsets):
    """Position along the 45-degree direction where y - x crosses each offset."""
    offset = y - x
    position = (x + y) / np.sqrt(2.0)
    order = np.argsort(offset)
    offset, position = offset[order], position[order]
    if np.any(np.diff(offset) <= 0):
        raise CurveError("transfer curve is not monotonic, so the lobes are undefined")
    return np.interp(offsets, offset, position)


def lobe_squares(curve_a, curve_b, supply, points=4001):
    """Side of the largest square in each lobe.

    curve_a is (x, f(x)): output y of one inverter against its input x.
    curve_b is (y, g(y)): output x of the other inverter against its input y.
    Returns (upper-left lobe, lower-right lobe) in volts; a missing lobe is negative.
    """
    xa, ya = (np.asarray(v, dtype=float) for v in curve_a)
    yb, xb = (np.asarray(v, dtype=float) for v in curve_b)
    if supply <= 0:
        raise CurveError("supply must be positive")
    _check_span("first curve", xa, supply)
    _check_span("second curve", yb, supply)

    # sample both curves on common lines y - x = c
    low = max(np.min(ya - xa), np.min(yb - xb))
    high = min(np.max(ya - xa), np.max(yb - xb))
    if not high > low:
        raise CurveError("the curves share no diagonal range")
    offsets = np.linspace(low, high, points)
    gap = _diagonal_position(xa, ya, offsets) - _diagonal_position(xb, yb, offsets)

    if not (low < 0 < high):
        raise CurveError("the curves don't cross the line q = qb, so there is no butterfly")

    # Each lobe is searched on its own side of the line q = qb. A monostable cell then gives a
    # negative lobe instead of the thin sliver that lies beyond its one crossing.
    # diagonal of a square is sqrt(2) times its side
    upper_left = np.max(gap[offsets >= 0]) / np.sqrt(2.0)
    lower_right = np.max(-gap[offsets <= 0]) / np.sqrt(2.0)
    return upper_left, lower_right


def static_noise_margin(curve_a, curve_b, supply, points=4001):
    """Largest square in the smaller lobe, in volts."""
    return min(lobe_squares(curve_a, curve_b, supply, points))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static noise margin from two transfer curves")
    parser.add_argument("first", help="q swept, qb measured: two columns")
    parser.add_argument("second", help="qb swept, q measured: two columns")
    parser.add_argument("--supply", type=float, required=True, help="cell supply in volts")
    parser.add_argument("--name", required=True, help="figure name to print")
    parser.add_argument("--minus", nargs=2, metavar=("FIRST", "SECOND"),
                        help="curves of a second cell whose margin is subtracted")
    args = parser.parse_args(argv)

    try:
        margin = static_noise_margin(read_curve(args.first), read_curve(args.second), args.supply)
        if args.minus:
            reference = [read_curve(path) for path in args.minus]
            margin -= static_noise_margin(*reference, args.supply)
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {margin * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
