"""Tests of the retention diagram's reading of its waveforms."""

import pytest

from scripts.plot_retention import SIGNALS, PlotError, read_waves


def table(rows, columns=2 * len(SIGNALS)):
    return "\n".join(" ".join(f"{row * 1e-9 if c % 2 == 0 else row + c:g}" for c in range(columns)) for row in range(rows))


def test_reads_each_signal_beside_its_time(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(table(12))
    time, waves = read_waves(path)
    assert time[3] == pytest.approx(3e-9)
    assert waves["slp"][3] == pytest.approx(4)
    assert waves["supply"][3] == pytest.approx(3 + 19)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(table(12, columns=2 * len(SIGNALS) - 2))
    with pytest.raises(PlotError):
        read_waves(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(table(12).replace("4", "x", 1))
    with pytest.raises(PlotError):
        read_waves(path)
    with pytest.raises(PlotError):
        read_waves(tmp_path / "none.txt")
