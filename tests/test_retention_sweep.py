"""Tests of the retention sweep's reading of signoff sim."""

import pytest

from scripts.retention_vs_temperature import SweepError, parse_runs

GOOD = """running
retention ss split=0 temp=-40 vdd=1.08: current_per_bit_pa=0.4751, macro_na=0.12163, cell_voltage_mv=596.45
retention ss split=0.0 temp=85.0 vdd=1.32: current_per_bit_pa=22.091, macro_na=5.6552, cell_voltage_mv=889.5
retention ss split=1: current_per_bit_pa=0.47509, macro_na=0.12162, cell_voltage_mv=596.45, array_na=0.035
row retention_current, met on the schematic: 22.0907 pA (at most 400) at ss split=1 temp=85 vdd=1.32
"""


def test_reads_each_point_apart():
    runs = parse_runs(GOOD)
    assert set(runs) == {("ss", 1.08, -40.0), ("ss", 1.32, 85.0)}
    assert runs[("ss", 1.08, -40.0)]["current_per_bit_pa"] == pytest.approx(0.4751)
    assert runs[("ss", 1.32, 85.0)]["current_per_bit_pa"] == pytest.approx(22.091)
    assert runs[("ss", 1.32, 85.0)]["cell_voltage_mv"] == pytest.approx(889.5)


def test_split_runs_are_left_out():
    assert all(len(key) == 3 for key in parse_runs(GOOD))
    assert ("ss", 1.2, 27.0) not in parse_runs(GOOD)


def test_failed_run_fails():
    with pytest.raises(SweepError):
        parse_runs("retention tt split=0 temp=85 vdd=1.08: ngspice: exit code 1; see run.log\n")


def test_garbled_figure_fails():
    with pytest.raises(SweepError):
        parse_runs("retention tt split=0 temp=85 vdd=1.08: current_per_bit_pa=lots, cell_voltage_mv=600\n")
