"""Tests of the butterfly margin."""

import numpy as np
import pytest

from juram.butterfly import CurveError, lobe_squares, main, read_curve, static_noise_margin

SUPPLY = 1.0


def step_curve(threshold, supply=SUPPLY, points=2001, width=0.0005):
    """An inverter that switches sharply at the threshold."""
    sweep = np.linspace(0.0, supply, points)
    output = np.interp(sweep, [0.0, threshold - width, threshold + width, supply], [supply, supply, 0.0, 0.0])
    return sweep, output


def write_curve(path, sweep, output, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write("v-sweep v(qb)\n")
        for x, y in zip(sweep, output):
            handle.write(f" {x:.6e} {y:.6e}\n")


def test_known_margin_of_symmetric_cell():
    # two ideal inverters at mid-supply leave a square of half the supply
    margin = static_noise_margin(step_curve(0.5), step_curve(0.5), SUPPLY)
    assert margin == pytest.approx(0.5, abs=0.003)


def test_known_margin_of_linear_inverters():
    # Gain -2 between 0.25 V and 0.75 V. The largest square in the upper lobe runs from
    # (0, 0.75), where the mirror curve leaves the axis, to (0.25, 1), where this one
    # leaves the rail, so its side is 0.25 V.
    sweep = np.linspace(0.0, SUPPLY, 4001)
    output = np.clip(1.5 - 2.0 * sweep, 0.0, 1.0)
    margin = static_noise_margin((sweep, output), (sweep, output), SUPPLY)
    assert margin == pytest.approx(0.25, abs=0.003)


def test_unequal_lobes_pick_the_smaller_in_both_orders():
    first, second = step_curve(0.3), step_curve(0.5)
    upper_left, lower_right = lobe_squares(first, second, SUPPLY)
    assert upper_left == pytest.approx(0.3, abs=0.003)
    assert lower_right == pytest.approx(0.5, abs=0.003)
    assert static_noise_margin(first, second, SUPPLY) == pytest.approx(0.3, abs=0.003)

    upper_left, lower_right = lobe_squares(second, first, SUPPLY)
    assert upper_left == pytest.approx(0.5, abs=0.003)
    assert lower_right == pytest.approx(0.3, abs=0.003)
    assert static_noise_margin(second, first, SUPPLY) == pytest.approx(0.3, abs=0.003)


def test_monostable_cell_gives_a_negative_margin():
    # one inverter never falls below 0.9 V, so the lower lobe is missing
    sweep = np.linspace(0.0, SUPPLY, 2001)
    stuck = np.full_like(sweep, 0.9) + 0.1 * (1 - sweep)
    assert static_noise_margin((sweep, stuck), step_curve(0.5), SUPPLY) < 0


def test_truncated_curve_fails():
    sweep, output = step_curve(0.5)
    keep = sweep <= 0.6
    with pytest.raises(CurveError, match="truncated"):
        static_noise_margin((sweep[keep], output[keep]), step_curve(0.5), SUPPLY)
    with pytest.raises(CurveError, match="truncated"):
        static_noise_margin(step_curve(0.5), (sweep[keep], output[keep]), SUPPLY)


def test_missing_file_fails(tmp_path, capsys):
    good = tmp_path / "good.txt"
    write_curve(good, *step_curve(0.5))
    status = main([str(tmp_path / "absent.txt"), str(good), "--supply", "1", "--name", "read_snm_mv"])
    assert status == 1
    assert "can't read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v-sweep v(qb)\n 0.0 1.0\n 0.5 nonsense\n 1.0 0.0\n")
    with pytest.raises(CurveError, match="not a number"):
        read_curve(garbled)
    single = tmp_path / "single.txt"
    single.write_text("0.0\n0.5\n1.0\n")
    with pytest.raises(CurveError, match="two columns"):
        read_curve(single)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(CurveError, match="points"):
        read_curve(empty)


def test_command_prints_millivolts_and_the_gap(tmp_path, capsys):
    paths = {}
    for name, threshold in (("a", 0.5), ("b", 0.5), ("c", 0.4), ("d", 0.4)):
        paths[name] = tmp_path / f"{name}.txt"
        write_curve(paths[name], *step_curve(threshold))
    assert main([str(paths["a"]), str(paths["b"]), "--supply", "1", "--name", "read_snm_mv"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(500, abs=3)

    arguments = [str(paths["c"]), str(paths["d"]), "--minus", str(paths["a"]), str(paths["b"])]
    assert main(arguments + ["--supply", "1", "--name", "read_snm_gap_mv"]) == 0
    # c and d switch at 0.4 V: lobes of 0.4 and 0.6, so 400 - 500 mV
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(-100, abs=3)
