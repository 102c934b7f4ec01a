"""Bitline figures of a co-simulated pattern run."""

import argparse
import sys

import numpy as np

COLUMNS = 16



class WaveformError(ValueError):
    """A waveform file that can't give the figures."""


def read_waveforms(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise WaveformError(f"{path}: can't read ({error.strerror})") from error
    except ValueError as error:
        raise WaveformError(f"{path}: not a table of numbers ({error})") from error

    if not header or header[0] != "time":
        raise WaveformError(f"{path}: the first column must be time, found {header[:1]}")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: no usable samples")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {_plain(name): data[:, index] for index, name in enumerate(header)}


def _plain(name):
    # v(node) and node name the same vector
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _vector(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise WaveformError(f"no vector {name} in the waveforms") from None


def rising_crossings(time, signal, level):
    """Times at which the signal rises through the level, interpolated."""
    below, above = signal[:-1] < level, signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def bitline_pairs(waves, prefix):
    """bl and blb of every column, as two arrays of columns."""
    bl = np.array([_vector(waves, f"{prefix}bl{column}") for column in range(COLUMNS)])
    blb = np.array([_vector(waves, f"{prefix}blb{column}") for column in range(COLUMNS)])
    return bl, blb


def figures(waves, prefix="xmacro."):
    """Smallest split at a checked sense, and what precharge leaves when its word line opens.

    Precharge is judged as wl_en rises in each checked read, once pc_b has released it.
    A write cycle's data lines kick the bitlines by a few millivolts as pc_b rises,
    which no read sees.
    """
    time = _vector(waves, "time")
    supply = float(np.median(_vector(waves, "vdd")))
    half = supply / 2
    sense = _vector(waves, f"{prefix}se_i")
    wordline_enable = _vector(waves, f"{prefix}wl_en_i")
    checked = _vector(waves, "chk")
    bl, blb = bitline_pairs(waves, prefix)

    def at(times, vectors):
        return np.array([[np.interp(moment, time, vector) for vector in vectors] for moment in times])

    def checked_only(times):
        return times[np.interp(times, time, checked) > half]

    senses = checked_only(rising_crossings(time, sense, half))
    if senses.size == 0:
        raise WaveformError("no checked read: se never rose while chk was high")
    split = np.abs(at(senses, bl) - at(senses, blb))

    starts = checked_only(rising_crossings(time, wordline_enable, half))
    if starts.size != senses.size:
        raise WaveformError(f"{starts.size} word-line enables for {senses.size} checked senses")
    start_bl, start_blb = at(starts, bl), at(starts, blb)

    return {
        "checked_reads": senses.size,
        "split_min_mv": 1000 * split.min(),
        "bitline_residual_mv": 1000 * np.abs(start_bl - start_blb).max(),
        "precharge_droop_mv": 1000 * (supply - np.minimum(start_bl, start_blb)).max(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", help="wrdata file of the pattern run")
    args = parser.parse_args(argv)
    try:
        result = figures(read_waveforms(args.waveforms))
    except WaveformError as error:
        print(f"pattern_figures: {error}", file=sys.stderr)
        return 1
    print(f"checked_reads = {result['checked_reads']}")
    for name in ("split_min_mv", "bitline_residual_mv", "precharge_droop_mv"):
        print(f"{name} = {result[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
