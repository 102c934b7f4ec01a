"""Tests of the pattern bitline figures."""

import numpy as np
import pytest

from juram.pattern_figures import COLUMNS, WaveformError, figures, main, read_waveforms

SUPPLY = 1.2
STEP = 1e-11


def pulse(time, start, stop):
    """A 0-to-supply pulse with 50 ps edges."""
    return SUPPLY * np.clip(np.minimum((time - start) / 50e-12, (stop - time) / 50e-12), 0, 1)


def two_cycles(splits, residuals, checked=(True, True)):
    """Two 10 ns read cycles. splits[k][c] is column c's split at cycle k's sense,
    residuals[k][c] what column c still lacks as cycle k's word line opens."""
    time = np.arange(0, 20e-9, STEP)
    waves = {"time": time, "vdd": np.full_like(time, SUPPLY)}
    waves["xmacro.wl_en_i"] = pulse(time, 1.25e-9, 3.75e-9) + pulse(time, 11.25e-9, 13.75e-9)
    waves["xmacro.se_i"] = pulse(time, 4e-9, 6e-9) + pulse(time, 14e-9, 16e-9)
    waves["chk"] = np.zeros_like(time) + sum(pulse(time, 10e-9 * k + 0.5e-9, 10e-9 * k + 9.5e-9) for k in range(2) if checked[k])
    for column in range(COLUMNS):
        # bl falls linearly through each sense and sits low by the residual at each start
        bl = np.full_like(time, SUPPLY)
        for cycle in range(2):
            start, sense = 10e-9 * cycle + 1e-9, 10e-9 * cycle + 4.025e-9
            window = (time >= start - 0.5e-9) & (time < start + 2e-9)
            bl[window] = SUPPLY - residuals[cycle][column]
            ramp = (time >= sense - 1e-9) & (time < sense + 1e-9)
            bl[ramp] = SUPPLY - splits[cycle][column] * (time[ramp] - sense + 1e-9) / 1e-9
        waves[f"xmacro.bl{column}"] = bl
        waves[f"xmacro.blb{column}"] = np.full_like(time, SUPPLY)
    return waves


def flat(value):
    return [value] * COLUMNS


def test_known_split_and_residual():
    splits = [flat(0.30), flat(0.25)]
    splits[1][7] = 0.12
    residuals = [flat(0.0), flat(0.004)]
    residuals[1][3] = 0.02
    result = figures(two_cycles(splits, residuals))
    assert result["checked_reads"] == 2
    assert result["split_min_mv"] == pytest.approx(120, abs=2)
    assert result["bitline_residual_mv"] == pytest.approx(20, abs=0.5)
    assert result["precharge_droop_mv"] == pytest.approx(20, abs=0.5)


def test_smallest_split_found_in_either_cycle():
    low_first = [flat(0.10), flat(0.30)]
    low_last = [flat(0.30), flat(0.10)]
    for splits in (low_first, low_last):
        assert figures(two_cycles(splits, [flat(0.0)] * 2))["split_min_mv"] == pytest.approx(100, abs=2)


def test_unchecked_read_is_left_out():
    splits = [flat(0.05), flat(0.30)]
    result = figures(two_cycles(splits, [flat(0.0)] * 2, checked=(False, True)))
    assert result["checked_reads"] == 1
    assert result["split_min_mv"] == pytest.approx(300, abs=2)


def test_no_checked_read_fails():
    with pytest.raises(WaveformError, match="no checked read"):
        figures(two_cycles([flat(0.3)] * 2, [flat(0.0)] * 2, checked=(False, False)))


def write_waves(path, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    np.savetxt(path, table, header=header, comments="")


def test_file_round_trip_and_figures_printed(tmp_path, capsys):
    path = tmp_path / "bitlines.txt"
    write_waves(path, two_cycles([flat(0.2)] * 2, [flat(0.0)] * 2))
    assert set(read_waveforms(path)) >= {"time", "vdd", "chk", "xmacro.se_i", "xmacro.wl_en_i", "xmacro.bl15"}
    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["split_min_mv"]) == pytest.approx(200, abs=2)
    assert int(printed["checked_reads"]) == 2


def test_missing_garbled_and_short_files_fail(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "can't read" in capsys.readouterr().err

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vdd)\n0 1.2\n1e-9 oops\n")
    with pytest.raises(WaveformError, match="not a table"):
        read_waveforms(garbled)

    headless = tmp_path / "headless.txt"
    headless.write_text("0 1.2\n1e-9 1.2\n")
    with pytest.raises(WaveformError, match="first column must be time"):
        read_waveforms(headless)

    waves = two_cycles([flat(0.2)] * 2, [flat(0.0)] * 2)
    del waves["xmacro.blb9"]
    path = tmp_path / "short.txt"
    write_waves(path, waves)
    with pytest.raises(WaveformError, match="no vector xmacro.blb9"):
        figures(read_waveforms(path))
