"""Tests of the margin model."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from model import margins
from model.margins import Device, Margin, MarginError, MarginFit, Point

CASES = Path(__file__).resolve().parent / "cases"
CELL = CASES / "model_margins_cell.sp"

spec = importlib.util.spec_from_file_location("model_margins_cases", CASES / "model_margins_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def device(name, polarity="nmos", role="pull_down", node="q", width=0.25, length=0.13):
    return Device(name, polarity, role, node, width, length, role != "access")


# Mismatch sigma and sensitivities

def test_threshold_sigma_follows_pelgrom():
    # 3.9 mV um over sqrt(0.25 um x 0.13 um), and 2.2 mV um over sqrt(0.3 um x 0.45 um)
    assert device("xpdl").sigma("threshold") == pytest.approx(21.633e-3, rel=1e-3)
    assert device("xpul", "pmos", "pull_up", width=0.3, length=0.45).sigma("threshold") == pytest.approx(
        5.988e-3, rel=1e-3)
    assert device("xpdl").sigma("mobility") == pytest.approx(27.735e-3, rel=1e-3)


def linear_response(devices, slopes, nominal=(0.25, 0.25)):
    """A margin that moves by SLOPES[name] (one per side) per volt of offset on that device."""
    def read(state):
        if state == "nominal":
            return np.array(nominal)
        name, parameter, direction = state.split("_")
        step = margins.STEP[parameter] * (1 if direction == "up" else -1)
        return np.array(nominal) + np.array(slopes[name]) * step
    return read


def test_spread_recovers_sensitivity_times_sigma():
    devices = [device("xpdl"), device("xatl", role="access", width=0.2),
               device("xpul", "pmos", "pull_up", width=0.3, length=0.45)]
    slopes = {"xpdl": (0.8, -0.5), "xatl": (-0.6, 0.3), "xpul": (0.4, -0.2)}
    rows = margins.spread(devices, ("threshold",), linear_response(devices, slopes))
    for row, item in zip(rows, devices):
        assert row == pytest.approx(np.array(slopes[item.name]) * item.sigma("threshold"), rel=1e-9)

    point = Point("read", 1.08, -40, np.array([0.25, 0.25]), rows)
    expected = [math.sqrt(sum((slopes[item.name][side] * item.sigma("threshold")) ** 2 for item in devices))
                for side in range(2)]
    assert point.side_sigmas == pytest.approx(expected, rel=1e-9)
    assert point.correlation < -0.9

    # one sign swapped turns the correlation
    slopes["xpdl"] = (0.8, 0.5)
    rows = margins.spread(devices, ("threshold",), linear_response(devices, slopes))
    assert Point("read", 1.08, -40, np.array([0.25, 0.25]), rows).correlation > 0


def test_offset_that_moves_nothing_fails():
    devices = [device("xpdl"), device("xatl", role="access")]
    moving = Point("read", 1.08, -40, np.zeros(2), np.array([[0.01, -0.01], [0.02, 0.0]]))
    margins._check_offsets(devices, ("threshold",), [moving])
    still = Point("read", 1.08, -40, np.zeros(2), np.array([[0.01, -0.01], [0.0, 0.0]]))
    with pytest.raises(MarginError, match="xatl moved no margin"):
        margins._check_offsets(devices, ("threshold",), [still])


# Statistics

def test_smaller_of_two_equal_sides_known_answer():
    # equal means: the mean drops by theta / sqrt(2 pi), and the variance by theta^2 / (2 pi)
    mean, sigma, correlation = 0.2518, 0.0169, -0.587
    theta = sigma * math.sqrt(2 * (1 - correlation))
    low, spread_ = margins.smaller_of_two((mean, mean), (sigma, sigma), correlation)
    assert low == pytest.approx(mean - theta / math.sqrt(2 * math.pi), rel=1e-9)
    assert spread_ == pytest.approx(math.sqrt(sigma**2 - theta**2 / (2 * math.pi)), rel=1e-9)


@pytest.mark.parametrize("means, sigmas, correlation", [
    ((0.30, 0.28), (0.020, 0.015), 0.5),
    ((0.28, 0.30), (0.015, 0.020), 0.5),
    ((0.25, 0.25), (0.017, 0.017), -0.6),
    ((0.10, 0.40), (0.010, 0.030), 0.0),
])
def test_smaller_of_two_matches_sampling(means, sigmas, correlation):
    covariance = [[sigmas[0] ** 2, correlation * sigmas[0] * sigmas[1]],
                  [correlation * sigmas[0] * sigmas[1], sigmas[1] ** 2]]
    samples = np.random.default_rng(7).multivariate_normal(means, covariance, 400_000).min(axis=1)
    mean, sigma = margins.smaller_of_two(means, sigmas, correlation)
    assert mean == pytest.approx(samples.mean(), abs=0.01 * sigma)
    assert sigma == pytest.approx(samples.std(), rel=0.01)


def test_smaller_of_two_picks_the_smaller_side_in_both_orders():
    assert margins.smaller_of_two((0.3, 0.2), (1e-9, 1e-9), 0.0)[0] == pytest.approx(0.2)
    assert margins.smaller_of_two((0.2, 0.3), (1e-9, 1e-9), 0.0)[0] == pytest.approx(0.2)
    assert margins.smaller_of_two((0.3, 0.2), (0.01, 0.02), 0.3) == pytest.approx(
        margins.smaller_of_two((0.2, 0.3), (0.02, 0.01), 0.3))


def test_failure_probability_from_gaussian_tails():
    p = stats.norm.cdf(-3.0)
    assert margins.failure_probability([0.03], [0.01]) == pytest.approx(p, rel=1e-9)
    assert margins.failure_probability([0.03, 0.04], [0.01, 0.01]) == pytest.approx(
        1 - (1 - p) * (1 - stats.norm.cdf(-4.0)), rel=1e-9)
    assert margins.failure_probability([0.03], [0.01], cells=256) == pytest.approx(1 - (1 - p) ** 256, rel=1e-9)
    assert margins.failure_probability([-0.01], [0.01]) == pytest.approx(stats.norm.cdf(1.0), rel=1e-9)
    with pytest.raises(MarginError, match="not positive"):
        margins.failure_probability([0.03], [0.0])


def test_worst_m4s_in_both_orders():
    wide, narrow = Margin(200.0, 20.0), Margin(150.0, 5.0)
    assert margins.worst_m4s([wide, narrow]) == pytest.approx(120.0)
    assert margins.worst_m4s([narrow, wide]) == pytest.approx(120.0)
    assert margins.worst_m4s([Margin(150.0, 10.0), Margin(200.0, 10.0)]) == pytest.approx(110.0)
    assert margins.worst_m4s([Margin(200.0, 10.0), Margin(150.0, 10.0)]) == pytest.approx(110.0)


def test_figure_labels():
    assert margins.label(1.08, -40.0) == "1v08_m40"
    assert margins.label(1.08, 85.0) == "1v08_85"
    assert margins.label(0.6, -40.0) == "0v6_m40"
    assert margins.label(1.2, 27.0) == "1v2_27"


# Supply fit and the fitted model

def test_supply_fit_recovers_a_line():
    supplies = np.array(margins.SUPPLIES)
    curve, residual = margins.fit_supply(supplies, 0.12 + 0.25 * supplies)
    offset, slope = curve.convert().coef[:2]
    assert offset == pytest.approx(0.12, rel=0.01)
    assert slope == pytest.approx(0.25, rel=0.01)
    assert residual < 1e-9
    # a factor of 2 or a swapped sign moves the slope far outside 1 %
    assert margins.fit_supply(supplies, 0.12 - 0.25 * supplies)[0].convert().coef[1] == pytest.approx(-0.25, rel=0.01)


def synthetic_points(worse_read_temp=-40.0):
    """Points whose side means are 0.05 + 0.2 vdd (+ 0.03 at the better read temperature)."""
    devices = [device("xpdl"), device("xpdr", node="qb")]
    points = []
    for temp in margins.TEMPERATURES:
        for vdd in margins.SUPPLIES:
            for kind in margins.KINDS:
                mean = 0.05 + 0.2 * vdd
                if kind == "read" and temp != worse_read_temp:
                    mean += 0.03
                if kind == "write" and temp == worse_read_temp:
                    mean += 0.03
                point = Point(kind, vdd, temp, np.array([mean, mean]))
                if vdd in margins.SIGMA_SUPPLIES:
                    point.spread = np.array([[0.012, -0.006], [-0.006, 0.012]])
                points.append(point)
    return devices, points


def test_fitted_model_recovers_means_sigmas_and_interpolates_temperature():
    devices, points = synthetic_points()
    model = MarginFit("tt", devices, points)
    side = model.side_means("read", 0.9, -40.0)
    assert side == pytest.approx([0.05 + 0.18, 0.05 + 0.18], rel=0.01)
    assert model.side_means("read", 0.9, 22.5) == pytest.approx(side + 0.015, rel=0.01)
    assert model.side_sigmas("write", 1.1, 85.0) == pytest.approx([math.hypot(0.012, 0.006)] * 2, rel=0.01)
    assert model.correlation("write", 1.1, 85.0) == pytest.approx(-0.8, rel=0.01)

    expected = margins.smaller_of_two(side, model.side_sigmas("read", 0.9, -40.0), -0.8)
    assert model.mean("read", 0.9, -40.0) == pytest.approx(1000 * expected[0], rel=1e-6)
    assert model.sigma("read", 0.9, -40.0) == pytest.approx(1000 * expected[1], rel=1e-6)

    for bad in (lambda: model.mean("read", 1.4, 27.0), lambda: model.mean("read", 1.08, 100.0),
                lambda: model.mean("leak", 1.08, 27.0)):
        with pytest.raises(MarginError):
            bad()


@pytest.mark.parametrize("worse", [-40.0, 85.0])
def test_figures_take_the_worse_temperature(worse):
    devices, points = synthetic_points(worse_read_temp=worse)
    model = MarginFit("tt", devices, points)
    figures = model.figures()
    worse_label, better_label = (margins.label(1.08, temp) for temp in
                                 (worse, next(t for t in margins.TEMPERATURES if t != worse)))
    assert figures[f"read_snm_mean_mv_{worse_label}"] < figures[f"read_snm_mean_mv_{better_label}"]
    assert figures["read_snm_m4s_mv"] == pytest.approx(
        figures[f"read_snm_mean_mv_{worse_label}"] - 4 * figures[f"read_snm_sigma_mv_{worse_label}"])
    assert figures["write_trip_m4s_mv"] == pytest.approx(
        figures[f"write_trip_mean_mv_{better_label}"] - 4 * figures[f"write_trip_sigma_mv_{better_label}"])
    assert figures["array_failure_probability_1v08"] == pytest.approx(
        1 - (1 - figures["cell_failure_probability_1v08"]) ** 256, rel=1e-6)
    assert {"hold_snm_mean_mv_0v6_m40", "hold_snm_sigma_mv_0v6_m40", "write_trip_sigma_mv_1v08_85"} <= set(figures)


def test_fit_without_sigma_runs_fails():
    devices, points = synthetic_points()
    for point in points:
        point.spread = None
    with pytest.raises(MarginError, match="no read sigma"):
        MarginFit("tt", devices, points)


# Simulation outputs

def test_lobes_from_unequal_curves_in_both_orders(tmp_path):
    first, second = cases.butterfly(tmp_path, "a", 1.0, 0.3, 0.5)
    assert margins.lobes(first, second, 1.0) == pytest.approx([0.5, 0.3], abs=0.003)
    first, second = cases.butterfly(tmp_path, "b", 1.0, 0.5, 0.3)
    assert margins.lobes(first, second, 1.0) == pytest.approx([0.3, 0.5], abs=0.003)


def test_lobes_fail_on_missing_or_truncated_curves(tmp_path):
    first, second = cases.butterfly(tmp_path, "a", 1.0, 0.4, 0.4)
    with pytest.raises(MarginError, match="can't read"):
        margins.lobes(tmp_path / "absent.txt", second, 1.0)
    sweep, output = cases.step_curve(0.4, 1.0)
    cases.write_columns(first, sweep[sweep < 0.6], output[sweep < 0.6])
    with pytest.raises(MarginError, match="truncated"):
        margins.lobes(first, second, 1.0)


@pytest.mark.parametrize("supply, trip", [(1.08, 0.3), (1.08, 0.55), (0.6, -0.05)])
def test_write_trip_known_answer(tmp_path, supply, trip):
    path = tmp_path / "write.txt"
    cases.write_run(path, supply, trip)
    assert margins.write_trip(path) == pytest.approx(trip, abs=1e-3)


def test_write_trip_fails_on_bad_runs(tmp_path):
    path = tmp_path / "write.txt"
    cases.write_run(path, 1.08, 0.3, flips=False)
    with pytest.raises(MarginError, match="did not flip"):
        margins.write_trip(path)
    cases.write_run(path, 1.08, 0.3, start_high=False)
    with pytest.raises(MarginError, match="does not hold q high"):
        margins.write_trip(path)
    with pytest.raises(MarginError, match="can't read"):
        margins.write_trip(tmp_path / "absent.txt")

    cases.write_run(path, 1.08, 0.3)
    lines = path.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:100] + [lines[100].replace("e-", "x-")] + lines[101:]) + "\n")
    with pytest.raises(MarginError, match="not a number"):
        margins.write_trip(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(MarginError, match="columns"):
        margins.write_trip(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MarginError, match="rows"):
        margins.write_trip(empty)


# Cell netlist

def test_read_cell_finds_roles_sizes_and_junctions():
    devices = {item.name: item for item in margins.read_cell(CELL)}
    assert {name: (item.role, item.node) for name, item in devices.items()} == {
        "xa1": ("access", "q"), "xa2": ("access", "qb"), "xn1": ("pull_down", "q"),
        "xn2": ("pull_down", "qb"), "xp1": ("pull_up", "q"), "xp2": ("pull_up", "qb")}
    assert (devices["xa2"].width_um, devices["xa2"].length_um) == pytest.approx((0.2, 0.13))
    assert (devices["xn1"].width_um, devices["xn1"].length_um) == pytest.approx((0.4, 0.15))
    assert dict(devices["xn1"].junctions)["ps"] == pytest.approx(1.4e-6)
    assert devices["xp1"].polarity == "pmos"
    assert margins.symmetric(list(devices.values()))
    assert devices["xn1"].path("threshold") == "@n.xcell.xn1.nsg13_lv_nmos[delvto]"


def test_read_cell_fails_clearly(tmp_path):
    with pytest.raises(MarginError, match="not a 6T cell"):
        margins.read_cell(CASES / "model_margins_cell_five.sp")
    with pytest.raises(MarginError, match="can't read"):
        margins.read_cell(tmp_path / "absent.sp")
    with pytest.raises(MarginError, match="no subcircuit juram_missing"):
        margins.read_cell(CELL, "juram_missing")

    text = CELL.read_text()
    multiplied = tmp_path / "multiplied.sp"
    multiplied.write_text(text.replace("l=0.5u as=0.03p", "l=0.5u m=2 as=0.03p", 1))
    with pytest.raises(MarginError, match="m or ng"):
        margins.read_cell(multiplied)
    unsized = tmp_path / "unsized.sp"
    unsized.write_text(text.replace("w=0.2u l=0.13u", "l=0.13u"))
    with pytest.raises(MarginError, match="no w or l"):
        margins.read_cell(unsized)
    open_ended = tmp_path / "open.sp"
    open_ended.write_text(text.replace(".ENDS", ""))
    with pytest.raises(MarginError, match="no .ends"):
        margins.read_cell(open_ended)

    lopsided = tmp_path / "lopsided.sp"
    lopsided.write_text(text.replace("XN2 QB Q VSS VSUB sg13_lv_nmos W=0.4u", "XN2 QB Q VSS VSUB sg13_lv_nmos W=0.5u"))
    assert not margins.symmetric(margins.read_cell(lopsided))


def test_mirror_state_swaps_sides():
    devices = margins.read_cell(CELL)
    assert margins._mirror_state(devices, "xn1_threshold_up") == "xn2_threshold_up"
    assert margins._mirror_state(devices, "xa2_threshold_down") == "xa1_threshold_down"
    assert margins._mirror_state(devices, "nominal") == "nominal"


def test_sized_cell_keeps_drawn_junctions_per_width(tmp_path):
    drawn = margins.read_cell(CELL)
    sizing = {"pull_up": (0.15, 0.5), "pull_down": (0.8, 0.15), "access": (0.2, 0.26)}
    path = tmp_path / "sized.sp"
    path.write_text("* sized\n" + margins.sized_cell(sizing, drawn))
    sized = {(item.role, item.node): item for item in margins.read_cell(path, "sized_bitcell")}
    assert margins.symmetric(list(sized.values()))
    for role, (width, length) in sizing.items():
        assert (sized[role, "q"].width_um, sized[role, "q"].length_um) == pytest.approx((width, length))

    # pull-down twice as wide: twice the areas, perimeters longer by the added width
    pull_down = dict(sized["pull_down", "q"].junctions)
    assert pull_down["as"] == pytest.approx(0.4e-12) and pull_down["ad"] == pytest.approx(0.2e-12)
    assert pull_down["ps"] == pytest.approx(1.8e-6) and pull_down["pd"] == pytest.approx(1.3e-6)
    assert dict(sized["pull_up", "q"].junctions) == pytest.approx(dict(drawn[2].junctions))


def test_sizing_must_be_complete_and_drawable():
    with pytest.raises(MarginError, match="exactly"):
        margins._check_sizing({"pull_up": (0.15, 0.5), "pull_down": (0.3, 0.13)})
    with pytest.raises(MarginError, match="below the kit"):
        margins._check_sizing({"pull_up": (0.15, 0.5), "pull_down": (0.3, 0.1), "access": (0.2, 0.13)})


def test_header_must_select_the_plain_process(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_ss\n.temp -40\n.param vdd=1.08\n")
    margins._header_check(header, "ss")
    with pytest.raises(MarginError, match="mos_ff"):
        margins._header_check(header, "ff")
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n")
    with pytest.raises(MarginError, match="mismatch-free"):
        margins._header_check(header, "ss")
    with pytest.raises(MarginError, match="can't read"):
        margins._header_check(tmp_path / "absent.sp", "ss")


def test_decks_offset_every_device_at_the_asked_temperature():
    devices = margins.read_cell(CELL)
    runs = [(1.08, margins._states(devices, ("threshold",)))]
    curves = margins._deck("t", Path("h.sp"), ".include c.sp", "juram_bitcell", devices, 85.0, runs, "curves")
    write = margins._deck("t", Path("h.sp"), ".include c.sp", "juram_bitcell", devices, -40.0, runs, "write", True)
    assert "set num_threads=1" in curves and "option temp=85.0" in curves and "option temp=-40.0" in write
    for item in devices:
        assert f"alter {item.path('threshold')} = $&base_{item.name}_threshold + 0.025" in curves
        assert f"alter {item.path('threshold')} = $&base_{item.name}_threshold + -0.025" in write
    assert ".nodeset" in write and ".nodeset" not in curves
    assert "xcell blb bl wl qb q vdd 0 vdd 0 juram_bitcell" in write
    assert "wrdata write_mirrored_1080mv_nominal.txt" in write
    assert "xcell bl blb wl q qb vdd 0 vdd 0 juram_bitcell" in curves
    assert curves.count("\ndc vforceq ") == 2 * len(runs[0][1])
