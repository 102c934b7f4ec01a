"""Tests of the leakage model."""

from pathlib import Path

import numpy as np
import pytest

from model import juram_model, leakage, ngspice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

SUBTHRESHOLD = dict(vt=0.35, vt_t1=-8e-4, vt_t2=1.2e-6, n=1.45, n_t=-3e-4, eta=0.03, gamma=0.16,
                    gamma_t=1e-4)
GATE_ON = dict(log_j=np.log(2e-12), b1=6.0, b2=-1.5, t1=8e-3, t2=-1e-5, t3=-2e-3)
GATE_EDGE = dict(log_j=np.log(8e-12), b1=7.0, b2=-2.0, t1=2e-3, t2=1e-6, t3=1e-3)
GIDL = dict(log_j=np.log(3e-14), a=1.5, b=25.0, t1=1e-2, t2=-2e-5, t3=4e-3)
JUNCTION = dict(log_j_area=np.log(2e-15), ea_area=0.6, log_j_edge=np.log(3e-16), ea_edge=0.7,
                log_j_gate=np.log(4e-15), ea_gate=0.5, p=0.8)
LENGTHS = (0.13, 0.2, 0.5, 1.0)
WIDTHS = (0.15, 0.3, 0.6, 1.0)


def device_subthreshold(length):
    # a reverse short-channel threshold: the short device has the higher one
    return dict(SUBTHRESHOLD, vt=0.25 + 0.013 / length)


def synthetic_sweep(family, polarity="nmos", lengths=LENGTHS, widths=WIDTHS):
    """A sweep of FAMILY on the bench's biases, made by the model's own equations."""
    temps = juram_model.SWEEP_TEMPS
    if family == "on":
        gates = juram_model.sweep_values(*juram_model.ON_GATE)
        drains, source = np.array([0.0]), 0.0
    else:
        gates = juram_model.sweep_values(*juram_model.OFF_GATE)
        drain = juram_model.OFF_DRAIN if family == "off" else juram_model.BODY_DRAIN
        drains = juram_model.sweep_values(*drain)
        source = 0.0 if family == "off" else juram_model.BODY_SOURCE
    rows = []
    for length in lengths:
        for width in widths:
            for temp in temps:
                for vds in drains:
                    for vgs in gates:
                        rows.append((width, length, 0.34 * width, 2 * (width + 0.34), temp, vgs,
                                     vds, source))
    width, length, area, perimeter, temp, vgs, vds, vsb = (np.array(column) for column in zip(*rows))
    edge = vds - vgs
    zero = np.zeros_like(vgs)
    if family == "on":
        gate = np.array([leakage.tunnelling(GATE_ON, w * l, v, t)
                         for w, l, v, t in zip(width, length, vgs, temp)])
        currents = dict(ids=zero, igs=0.5 * gate, igd=0.5 * gate, igb=zero, igidl=zero,
                        igisl=zero, ijs=zero, ijd=zero)
    else:
        channel = np.array([leakage.subthreshold(device_subthreshold(l), w, l, g, d, b, t)
                            for w, l, g, d, b, t in zip(width, length, vgs, vds, vsb, temp)])
        currents = dict(
            ids=channel, igs=zero, igd=-leakage.tunnelling(GATE_EDGE, width, edge, temp), igb=zero,
            igidl=leakage.gidl(GIDL, width, edge, temp), igisl=zero, ijs=zero,
            ijd=-leakage.junction(JUNCTION, area, perimeter, width, vds + vsb, temp))
    return leakage.Sweep(polarity, family, width, length, area, perimeter, temp, vgs, vds, vsb,
                         currents)


@pytest.fixture(scope="module")
def sweeps():
    return {family: synthetic_sweep(family) for family in ("off", "body", "on")}


@pytest.fixture(scope="module")
def fitted(sweeps):
    return leakage.fit_polarity(sweeps["off"], sweeps["body"], sweeps["on"])


def one_device(sweep, length, width):
    return sweep.select((sweep.length == length) & (sweep.width == width))


# ---------------------------------------------------------------- known answers

def test_subthreshold_fit_recovers_known_device(sweeps):
    off = one_device(sweeps["off"], 0.13, 0.3)
    body = one_device(sweeps["body"], 0.13, 0.3)
    found = leakage.fit_subthreshold(off, body)
    expected = device_subthreshold(0.13)
    for name in leakage.SUBTHRESHOLD_NAMES:
        assert found[name] == pytest.approx(expected[name], rel=0.01), name


def test_subthreshold_slope_and_offset_of_one_temperature():
    # 27 C alone: ln I against Vgs is a line of slope 1/(n vT) through Vt at I0 W/L
    vgs = np.linspace(-0.06, 0.06, 5)
    current = leakage.subthreshold(SUBTHRESHOLD, 0.3, 0.13, vgs, 1.2, 0.0, 27.0)
    slope = np.polyfit(vgs, np.log(current), 1)[0]
    vt = leakage.thermal_voltage(27.0)
    assert slope == pytest.approx(1.0 / (SUBTHRESHOLD["n"] * vt), rel=0.01)
    at_threshold = leakage.subthreshold(SUBTHRESHOLD, 0.3, 0.13, SUBTHRESHOLD["vt"], 0.0, 0.0, 27.0)
    assert at_threshold == 0.0
    drain_high = leakage.subthreshold(SUBTHRESHOLD, 0.3, 0.13,
                                      SUBTHRESHOLD["vt"] - SUBTHRESHOLD["eta"] * 1.2, 1.2, 0.0, 27.0)
    assert drain_high == pytest.approx(leakage.SPECIFIC_CURRENT * 0.3 / 0.13, rel=0.01)


def test_tunnelling_fit_recovers_known_exponent():
    voltage, temp = np.meshgrid(juram_model.sweep_values(*juram_model.ON_GATE),
                                np.array(juram_model.SWEEP_TEMPS))
    voltage, temp = voltage.ravel(), temp.ravel()
    current = leakage.tunnelling(GATE_ON, 0.3 * 0.13, voltage, temp)
    found = leakage.fit_tunnelling(0.3 * 0.13, voltage, temp, current)
    for name, value in GATE_ON.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_fit_meets_its_sweep(sweeps, fitted):
    errors = leakage.check_fit(fitted, sweeps["off"], sweeps["on"])
    assert max(errors.values()) < 0.01


def test_grid_device_is_reproduced_and_longer_device_leaks_more(fitted):
    # reverse short-channel effect of the synthetic device: 0.5 um leaks more than 0.13 um
    short = fitted.subthreshold(0.3, 0.13, 0.0, 1.32, 0.0, 85.0)
    expected = leakage.subthreshold(device_subthreshold(0.13), 0.3, 0.13, 0.0, 1.32, 0.0, 85.0)
    assert short == pytest.approx(expected, rel=0.01)
    assert fitted.subthreshold(0.3, 0.5, 0.0, 1.32, 0.0, 85.0) > short


# ---------------------------------------------------------------- planted errors

@pytest.mark.parametrize("table, name, change", [
    ("subthreshold_table", "eta", lambda value: 2 * value),
    ("subthreshold_table", "vt_t1", lambda value: -value),
    ("gate_on_table", "log_j", lambda value: value + np.log(2)),
    ("gate_edge_table", "b1", lambda value: -value),
])
def test_wrong_coefficient_is_caught(sweeps, fitted, table, name, change):
    wrong = leakage.DeviceFit(fitted.polarity, fitted.widths, fitted.lengths,
                              *[[[dict(cell) for cell in row] for row in getattr(fitted, part)]
                                for part in ("subthreshold_table", "gate_on_table",
                                             "gate_edge_table", "gidl_table")],
                              dict(fitted.junction_coefficients))
    for row in getattr(wrong, table):
        for coefficients in row:
            coefficients[name] = change(coefficients[name])
    with pytest.raises(leakage.FitError, match="misses its sweep"):
        leakage.check_fit(wrong, sweeps["off"], sweeps["on"])


def test_doubled_junction_is_caught(sweeps, fitted):
    doubled = dict(fitted.junction_coefficients)
    for part in ("area", "edge", "gate"):
        doubled[f"log_j_{part}"] += np.log(2)
    wrong = leakage.DeviceFit(fitted.polarity, fitted.widths, fitted.lengths,
                              fitted.subthreshold_table, fitted.gate_on_table,
                              fitted.gate_edge_table, fitted.gidl_table, doubled)
    with pytest.raises(leakage.FitError, match="junction"):
        leakage.check_fit(wrong, sweeps["off"], sweeps["on"])


def test_swapped_channel_sign_is_refused(sweeps):
    off = sweeps["off"]
    swapped = leakage.Sweep(off.polarity, off.family, off.width, off.length, off.area,
                            off.perimeter, off.temp, off.vgs, off.vds, off.vsb,
                            dict(off.currents, ids=-off.currents["ids"]))
    with pytest.raises(leakage.FitError, match="ids has the wrong sign"):
        leakage.fit_polarity(swapped, sweeps["body"], sweeps["on"])


def test_missing_grid_device_is_refused(sweeps):
    on = sweeps["on"]
    partial = on.select(~((on.length == 0.5) & (on.width == 0.6)))
    with pytest.raises(leakage.FitError, match="no complete sweep"):
        leakage.fit_polarity(sweeps["off"], sweeps["body"], partial)


# ---------------------------------------------------------------- the held cell

class CountingFit:
    """A fit whose every mechanism draws one unit of its own size, to count the terms."""

    def subthreshold(self, width, length, vgs, vds, vsb, temp):
        assert vgs == 0 and vsb == 0
        return 1.0

    def gate_on(self, width, length, voltage, temp):
        return 10.0

    def gate_edge(self, width, length, voltage, temp):
        return 100.0

    def gidl(self, width, length, voltage, temp):
        return 1000.0

    def junction(self, area, perimeter, width, voltage, temp):
        return 10000.0


SIZING = {"pullup": (0.3, 0.45), "pulldown": (0.25, 0.13), "access": (0.2, 0.13)}


def test_held_cell_counts_every_device_once():
    # per state: channel of the off pull-up, pull-down and access device; gate of both on
    # devices; edges of the off pull-up and pull-down, of the access device on the 0 side and of
    # both sides of the one on the 1 side; a junction at each of those five diffusions
    fits = {"nmos": CountingFit(), "pmos": CountingFit()}
    total, parts = leakage.held_cell(leakage.sized_cell(SIZING), fits, 1.32, 85.0)
    by_mechanism = {name: sum(current for _, mechanism, current in parts if mechanism == name)
                    for name in leakage.MECHANISMS}
    assert by_mechanism == {"subthreshold": 3.0, "gate": 2 * 10.0 + 5 * 100.0,
                            "gidl": 5 * 1000.0, "junction": 5 * 10000.0}
    assert total == pytest.approx(sum(by_mechanism.values()))
    labels = {label for label, _, _ in parts}
    assert labels == {"pullup_off", "pullup_on", "pulldown_off", "pulldown_on", "access_off",
                      "access_high"}


def test_held_cell_refuses_a_conducting_device():
    cell = leakage.sized_cell(SIZING)
    cell.transistors[4].gate = "vdd"
    fits = {"nmos": CountingFit(), "pmos": CountingFit()}
    with pytest.raises(ValueError, match="not a held cell"):
        leakage.held_cell(cell, fits, 1.32, 85.0)


def test_model_leakage_refuses_sizes_outside_the_fit(fitted):
    fits = {"nmos": fitted, "pmos": fitted}
    assert leakage.model_leakage(SIZING, 1.32, 85.0, fits) > 0
    with pytest.raises(ValueError, match="outside"):
        leakage.model_leakage(dict(SIZING, pullup=(0.3, 1.5)), 1.32, 85.0, fits)
    with pytest.raises(ValueError, match="outside"):
        leakage.model_leakage(SIZING, 1.8, 85.0, fits)


# ---------------------------------------------------------------- simulator and netlist files

RAW_NAMES = ["@n.xn_0_0.nsg13_lv_nmos[ids]", "@n.xn_0_0.nsg13_lv_nmos[igd]"]


def test_raw_file_is_read_by_name():
    swept, values = juram_model.read_raw(CASES / "model_devices_good.raw", RAW_NAMES, 3)
    assert swept == pytest.approx([-0.06, 0.0, 0.06])
    assert values[RAW_NAMES[0]] == pytest.approx([1e-10, 4e-10, 1.6e-9])
    assert values[RAW_NAMES[1]] == pytest.approx([-2e-12, -2.1e-12, -2.2e-12])


@pytest.mark.parametrize("case, message", [
    ("model_devices_truncated.raw", "values, expected"),
    ("model_devices_garbled.raw", "garbled"),
    ("model_devices_nan.raw", "not finite"),
    ("model_devices_wrong_output.raw", "not the saved device outputs"),
    ("model_devices_missing.raw", "No such file"),
])
def test_bad_raw_file_fails(case, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        juram_model.read_raw(CASES / case, RAW_NAMES, 3)


def test_raw_file_with_other_point_count_fails():
    with pytest.raises(ngspice.SimulationError, match="3 points"):
        juram_model.read_raw(CASES / "model_devices_good.raw", RAW_NAMES, 5)


@pytest.mark.parametrize("case, message", [
    ("model_standby_not_held.log", "printed no leakage_per_bit_pa"),
    ("model_standby_garbled.log", "printed no leakage_per_bit_pa"),
    ("model_standby_negative.log", "printed a leakage of -1147.7"),
])
def test_bad_standby_output_fails(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(ngspice.SimulationError, match=message):
        juram_model.array_leakage(ngspice.parse_figures(text), case)


def test_cell_is_read_from_its_schematic():
    cell = juram_model.read_cell(ROOT / "spice" / "juram_bitcell.sp")
    sizes = {cell.role(transistor): (transistor.width, transistor.length)
             for transistor in cell.transistors}
    assert sizes["pullup"] == pytest.approx((0.3, 0.45))
    assert sizes["pulldown"] == pytest.approx((0.25, 0.13))
    assert sizes["access"] == pytest.approx((0.2, 0.13))
    pulldown = next(t for t in cell.transistors if t.name == "xpdl")
    assert pulldown.source_area == pytest.approx(0.1575)
    assert pulldown.drain_perimeter == pytest.approx(0.74)


@pytest.mark.parametrize("case, message", [
    ("model_cell_no_length.sp", "gives no w or l"),
    ("model_cell_five_devices.sp", "not a 6T cell"),
    ("model_cell_garbled_width.sp", "not a number"),
    ("model_devices_good.raw", "no subcircuit juram_bitcell"),
])
def test_bad_cell_netlist_fails(case, message):
    with pytest.raises(juram_model.NetlistError, match=message):
        juram_model.read_cell(CASES / case)


def test_standby_deck_takes_the_signoff_netlist():
    deck = juram_model.standby_deck(Path("/run/header.spice"), Path("/run/cells.spice"))
    assert ".include /run/header.spice\n.include /run/cells.spice" in deck
    assert "spice/juram_array.sp" not in deck
    assert "leakage_per_bit_pa" in deck


def test_device_flag_follows_the_array():
    assert juram_model.layout_flag(CASES / "model_array_extracted.sp") == 0
    assert juram_model.layout_flag(ROOT / "spice" / "juram_bitcell.sp", ("juram_bitcell",)) == 1
    with pytest.raises(juram_model.NetlistError, match="pre_layout"):
        juram_model.layout_flag(CASES / "model_array_mixed.sp")


def test_missing_margin_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(juram_model, "MARGINS", tmp_path / "margins.py")
    with pytest.raises(juram_model.MissingPart, match="margin_model failed: margins.py is missing"):
        juram_model.margin_figures({"workdir": tmp_path})
