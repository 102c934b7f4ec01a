"""Held-cell leakage equations"""

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import least_squares

BOLTZMANN_EV = 8.617333262e-5
KELVIN = 273.15
REFERENCE_TEMP = 27.0
REFERENCE_VOLTAGE = 1.2

# Constant-current threshold: the channel carries I0 W/L at Vgs = Vt.
SPECIFIC_CURRENT = 100e-9

WIDTH_RANGE = (0.15, 1.0)
LENGTH_RANGE = (0.13, 1.0)
SUPPLY_RANGE = (0.84, 1.44)
TEMP_RANGE = (-40.0, 125.0)

# Device outputs of the kit's PSP model that a sweep saves, in the NMOS sign convention.
OUTPUTS = ("ids", "igs", "igd", "igb", "igidl", "igisl", "ijs", "ijd")
MECHANISMS = ("subthreshold", "gate", "gidl", "junction")

# Largest error of a fitted device against its own sweep, at the held biases.
FIT_TOLERANCE = {"subthreshold": 0.10, "gate_on": 0.10, "gate_edge": 0.10, "gidl": 0.10,
                 "junction": 0.25}


class FitError(RuntimeError):
    """Sweep data that the equations cannot be fitted to, or a fit that misses its data."""


def thermal_voltage(temp):
    return BOLTZMANN_EV * (np.asarray(temp, dtype=float) + KELVIN)


# equations

def subthreshold(coefficients, width, length, vgs, vds, vsb, temp):
    """Channel current of a device held near off, in A.

    I = I0 (W/L) exp((Vgs - Vt(T) + eta Vds - gamma(T) Vsb) / (n(T) vT)) (1 - exp(-Vds/vT))
    with Vt(T) = Vt + k1 dT + k2 dT^2, n(T) = n (1 + nt dT), gamma(T) = gamma + gt dT.
    """
    c = coefficients
    delta = np.asarray(temp, dtype=float) - REFERENCE_TEMP
    vt = thermal_voltage(temp)
    threshold = c["vt"] + c["vt_t1"] * delta + c["vt_t2"] * delta ** 2
    slope = c["n"] * (1.0 + c["n_t"] * delta)
    body = c["gamma"] + c["gamma_t"] * delta
    prefactor = SPECIFIC_CURRENT * np.asarray(width) / np.asarray(length)
    exponent = (vgs - threshold + c["eta"] * vds - body * vsb) / (slope * vt)
    return prefactor * np.exp(exponent) * -np.expm1(-np.asarray(vds) / vt)


def tunnelling(coefficients, scale, voltage, temp):
    """Gate tunnelling current, in A, through SCALE um^2 of an on gate or SCALE um of drain edge.

    I = J scale exp(b1 dV + b2 dV^2 + t1 dT + t2 dT^2 + t3 dT dV), dV = V - 1.2 V, dT = T - 27 C.
    """
    c = coefficients
    dv = np.asarray(voltage, dtype=float) - REFERENCE_VOLTAGE
    dt = np.asarray(temp, dtype=float) - REFERENCE_TEMP
    exponent = (c["b1"] * dv + c["b2"] * dv ** 2 + c["t1"] * dt + c["t2"] * dt ** 2
                + c["t3"] * dt * dv)
    return np.exp(c["log_j"]) * np.asarray(scale) * np.exp(exponent)


def gidl(coefficients, width, voltage, temp):
    """Gate-induced drain leakage, in A, of a drain edge WIDTH um wide, V from drain to gate.

    I = J W (V/1.2 V)^a exp(-B (1/V - 1/1.2 V)) exp(t1 dT + t2 dT^2 + t3 dT (1/V - 1/1.2 V))
    """
    c = coefficients
    voltage = np.asarray(voltage, dtype=float)
    reciprocal = 1.0 / voltage - 1.0 / REFERENCE_VOLTAGE
    dt = np.asarray(temp, dtype=float) - REFERENCE_TEMP
    exponent = (c["a"] * np.log(voltage / REFERENCE_VOLTAGE) - c["b"] * reciprocal + c["t1"] * dt
                + c["t2"] * dt ** 2 + c["t3"] * dt * reciprocal)
    return np.exp(c["log_j"]) * np.asarray(width) * np.exp(exponent)


def junction(coefficients, area, perimeter, width, voltage, temp):
    """Reverse junction current, in A, of a diffusion of AREA um^2 and PERIMETER um beside a
    gate WIDTH um wide.

    I = sum over the bottom (A), isolation edge (P - W) and gate edge (W) of
        J_k G_k exp(-(Ea_k/k) (1/T - 1/T0)), times (V / 1.2 V)^p
    """
    c = coefficients
    kelvin = np.asarray(temp, dtype=float) + KELVIN
    inverse = 1.0 / kelvin - 1.0 / (REFERENCE_TEMP + KELVIN)
    total = 0.0
    edge = np.maximum(np.asarray(perimeter) - np.asarray(width), 0.0)
    for part, geometry in (("area", area), ("edge", edge),
                           ("gate", width)):
        total = total + np.exp(c[f"log_j_{part}"] - c[f"ea_{part}"] / BOLTZMANN_EV * inverse) * geometry
    return total * (np.asarray(voltage, dtype=float) / REFERENCE_VOLTAGE) ** c["p"]


SUBTHRESHOLD_NAMES = ("vt", "vt_t1", "vt_t2", "n", "n_t", "eta", "gamma", "gamma_t")
TUNNELLING_NAMES = ("log_j", "b1", "b2", "t1", "t2", "t3")
GIDL_NAMES = ("log_j", "a", "b", "t1", "t2", "t3")
JUNCTION_NAMES = ("log_j_area", "ea_area", "log_j_edge", "ea_edge", "log_j_gate", "ea_gate", "p")


# sweep data

@dataclass
class Sweep:
    """One sweep family of one polarity: a row per device and bias point.

    Voltages and currents are magnitudes in the NMOS sense (a PMOS sweep is mirrored).
    Widths, lengths and perimeters are in um, areas in um^2, currents in A.
    """
    polarity: str
    family: str
    width: np.ndarray
    length: np.ndarray
    area: np.ndarray
    perimeter: np.ndarray
    temp: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    currents: dict = field(default_factory=dict)

    def select(self, mask):
        picked = {name: getattr(self, name)[mask] for name in
                  ("width", "length", "area", "perimeter", "temp", "vgs", "vds", "vsb")}
        return Sweep(self.polarity, self.family, currents={
            name: values[mask] for name, values in self.currents.items()}, **picked)


def check_signs(sweep):
    """Raise FitError where a current flows against its mechanism (a swapped or garbled sweep)."""
    label = f"{sweep.polarity} {sweep.family} sweep"
    for name in OUTPUTS:
        values = sweep.currents.get(name)
        if values is None or len(values) != len(sweep.vgs):
            raise FitError(f"{label}: output {name} is missing or short")
        if not np.all(np.isfinite(values)):
            raise FitError(f"{label}: output {name} is not finite")
    if sweep.family in ("off", "body"):
        expected = {"ids": 1, "igd": -1, "ijd": -1}
    else:
        expected = {"igs": 1, "igd": 1}
    for name, sign in expected.items():
        values = sign * sweep.currents[name]
        if np.any(values <= 0):
            worst = int(np.argmin(values))
            raise FitError(f"{label}: {name} has the wrong sign or is zero at W={sweep.width[worst]} "
                           f"L={sweep.length[worst]} Vgs={sweep.vgs[worst]} Vds={sweep.vds[worst]}")


# fits of one device

def fit_subthreshold(off, body):
    """Fit the subthreshold equation to one device's off sweep, then gamma to its body sweep."""
    width, length = off.width[0], off.length[0]
    measured = np.log(off.currents["ids"])
    base = dict(zip(SUBTHRESHOLD_NAMES, (0.3, -8e-4, 0.0, 1.4, 0.0, 0.02, 0.0, 0.0)))
    free = ("vt", "vt_t1", "vt_t2", "n", "n_t", "eta")

    def residual(values):
        trial = dict(base, **dict(zip(free, values)))
        current = subthreshold(trial, width, length, off.vgs, off.vds, off.vsb, off.temp)
        return np.log(current) - measured

    start = [base[name] for name in free]
    lower = [-1.0, -5e-3, -1e-4, 1.0, -5e-3, -0.5]
    upper = [1.5, 5e-3, 1e-4, 4.0, 5e-3, 0.5]
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise FitError(f"subthreshold fit of W={width} L={length}: {result.message}")
    coefficients = dict(base, **dict(zip(free, result.x)))

    # body effect, linear in gamma and its temperature coefficient
    without = subthreshold(coefficients, width, length, body.vgs, body.vds, 0.0 * body.vsb, body.temp)
    delta = body.temp - REFERENCE_TEMP
    scale = body.vsb / (coefficients["n"] * (1.0 + coefficients["n_t"] * delta)
                        * thermal_voltage(body.temp))
    target = np.log(without) - np.log(body.currents["ids"])
    matrix = np.stack([scale, scale * delta], axis=1)
    (gamma, gamma_t), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    coefficients.update(gamma=gamma, gamma_t=gamma_t)
    return coefficients


def fit_tunnelling(scale, voltage, temp, current):
    """Least squares of ln I on the exponent terms of tunnelling()."""
    if np.any(current <= 0):
        raise FitError("tunnelling fit: a current is zero or negative")
    dv = voltage - REFERENCE_VOLTAGE
    dt = temp - REFERENCE_TEMP
    matrix = np.stack([np.ones_like(dv), dv, dv ** 2, dt, dt ** 2, dt * dv], axis=1)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("tunnelling fit: too few voltages or temperatures")
    values, *_ = np.linalg.lstsq(matrix, np.log(current / scale), rcond=None)
    return dict(zip(TUNNELLING_NAMES, values))


def fit_gidl(width, voltage, temp, current):
    """Least squares of ln I on the exponent terms of gidl()."""
    if np.any(current <= 0):
        raise FitError("GIDL fit: a current is zero or negative")
    reciprocal = 1.0 / voltage - 1.0 / REFERENCE_VOLTAGE
    dt = temp - REFERENCE_TEMP
    matrix = np.stack([np.ones_like(reciprocal), np.log(voltage / REFERENCE_VOLTAGE), -reciprocal,
                       dt, dt ** 2, dt * reciprocal], axis=1)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("GIDL fit: too few voltages or temperatures")
    values, *_ = np.linalg.lstsq(matrix, np.log(current / width), rcond=None)
    return dict(zip(GIDL_NAMES, values))


def fit_junction(area, perimeter, width, voltage, temp, current):
    """Fit the three junction parts and the voltage power of one polarity."""
    if np.any(current <= 0):
        raise FitError("junction fit: a current is zero or negative")
    measured = np.log(current)
    start = [np.log(np.median(current / width)) - 1.0, 0.6] * 3 + [1.0]
    lower = [-80.0, 0.05] * 3 + [0.0]
    upper = [-10.0, 2.0] * 3 + [3.0]

    def residual(values):
        return np.log(junction(dict(zip(JUNCTION_NAMES, values)), area, perimeter, width, voltage,
                               temp)) - measured

    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise FitError(f"junction fit: {result.message}")
    return dict(zip(JUNCTION_NAMES, result.x))


# one polarity over the grid

class DeviceFit:
    """Fitted equations of every grid device of one polarity.

    Each grid device has its own threshold, slope, DIBL and body coefficients, so the tables
    carry the threshold's dependence on length (reverse short-channel effect) and on width
    (narrow-width effect). Between grid devices, the logarithm of each current per unit of its scale (W/L for the
    channel, W L for gate tunnelling when on, W for the edge currents) is interpolated by a
    bicubic spline in ln L and ln W. Outside the grid the model refuses to answer.
    """

    def __init__(self, polarity, widths, lengths, subthreshold_table, gate_on_table,
                 gate_edge_table, gidl_table, junction_coefficients):
        self.polarity = polarity
        self.widths = np.asarray(widths, dtype=float)
        self.lengths = np.asarray(lengths, dtype=float)
        self.subthreshold_table = subthreshold_table
        self.gate_on_table = gate_on_table
        self.gate_edge_table = gate_edge_table
        self.gidl_table = gidl_table
        self.junction_coefficients = junction_coefficients

    def _table_values(self, table, function):
        """FUNCTION(coefficients) at every grid device, shape (lengths, widths, ...)."""
        return np.array([[function(table[i][j]) for j in range(len(self.widths))]
                         for i in range(len(self.lengths))])

    def _interpolate(self, grid_log, width, length):
        check_geometry(width, length)
        order_l = min(3, len(self.lengths) - 1)
        order_w = min(3, len(self.widths) - 1)
        flat = grid_log.reshape(len(self.lengths), len(self.widths), -1)
        values = [RectBivariateSpline(np.log(self.lengths), np.log(self.widths), flat[:, :, k],
                                      kx=order_l, ky=order_w)(np.log(length), np.log(width))[0, 0]
                  for k in range(flat.shape[2])]
        return np.array(values).reshape(grid_log.shape[2:])

    def subthreshold(self, width, length, vgs, vds, vsb, temp):
        grid = self._table_values(self.subthreshold_table, lambda c: np.log(subthreshold(
            c, 1.0, 1.0, np.asarray(vgs, float), np.asarray(vds, float),
            np.asarray(vsb, float), np.asarray(temp, float))))
        return width / length * np.exp(self._interpolate(grid, width, length))

    def gate_on(self, width, length, voltage, temp):
        grid = self._table_values(self.gate_on_table, lambda c: np.log(tunnelling(
            c, 1.0, np.asarray(voltage, float), np.asarray(temp, float))))
        return width * length * np.exp(self._interpolate(grid, width, length))

    def gate_edge(self, width, length, voltage, temp):
        grid = self._table_values(self.gate_edge_table, lambda c: np.log(tunnelling(
            c, 1.0, np.asarray(voltage, float), np.asarray(temp, float))))
        return width * np.exp(self._interpolate(grid, width, length))

    def gidl(self, width, length, voltage, temp):
        grid = self._table_values(self.gidl_table, lambda c: np.log(gidl(
            c, 1.0, np.asarray(voltage, float), np.asarray(temp, float))))
        return width * np.exp(self._interpolate(grid, width, length))

    def junction(self, area, perimeter, width, voltage, temp):
        return junction(self.junction_coefficients, area, perimeter, width, voltage, temp)

    def threshold(self, width, length, temp=REFERENCE_TEMP):
        """Fitted constant-current threshold at WIDTH and LENGTH, interpolated like the currents."""
        delta = temp - REFERENCE_TEMP
        grid = self._table_values(self.subthreshold_table, lambda c: np.array(
            [c["vt"] + c["vt_t1"] * delta + c["vt_t2"] * delta ** 2]))
        return float(self._interpolate(grid, width, length)[0])


def check_geometry(width, length):
    if not (WIDTH_RANGE[0] - 1e-9 <= width <= WIDTH_RANGE[1] + 1e-9):
        raise ValueError(f"width {width} um is outside the fitted {WIDTH_RANGE[0]}..{WIDTH_RANGE[1]} um")
    if not (LENGTH_RANGE[0] - 1e-9 <= length <= LENGTH_RANGE[1] + 1e-9):
        raise ValueError(f"length {length} um is outside the fitted {LENGTH_RANGE[0]}..{LENGTH_RANGE[1]} um")


def device_rows(sweep):
    """Indices of SWEEP's rows grouped by device, keyed by (length, width)."""
    groups = {}
    for index, key in enumerate(zip(sweep.length, sweep.width)):
        groups.setdefault(key, []).append(index)
    return {key: np.array(rows) for key, rows in groups.items()}


def fit_polarity(off, body, on):
    """Fit every grid device of one polarity from its off, body and on sweeps."""
    for sweep in (off, body, on):
        check_signs(sweep)
    lengths = sorted({float(value) for value in off.length})
    widths = sorted({float(value) for value in off.width})
    off_rows, body_rows, on_rows = device_rows(off), device_rows(body), device_rows(on)
    tables = {name: [[None] * len(widths) for _ in lengths]
              for name in ("subthreshold", "gate_on", "gate_edge", "gidl")}

    for i, length in enumerate(lengths):
        for j, width in enumerate(widths):
            key = (length, width)
            if key not in off_rows or key not in body_rows or key not in on_rows:
                raise FitError(f"{off.polarity}: no complete sweep of W={width} L={length}")
            held_off = off.select(off_rows[key])
            tables["subthreshold"][i][j] = fit_subthreshold(held_off, body.select(body_rows[key]))

            edge_voltage = held_off.vds - held_off.vgs
            tables["gate_edge"][i][j] = fit_tunnelling(
                width, edge_voltage, held_off.temp, -held_off.currents["igd"])
            tables["gidl"][i][j] = fit_gidl(
                width, edge_voltage, held_off.temp, np.abs(held_off.currents["igidl"]))

            gate = on.select(on_rows[key])
            total = gate.currents["igs"] + gate.currents["igd"] + gate.currents["igb"]
            tables["gate_on"][i][j] = fit_tunnelling(width * length, gate.vgs, gate.temp, total)

    coefficients = fit_junction(off.area, off.perimeter, off.width, off.vds + off.vsb, off.temp,
                                -off.currents["ijd"])
    return DeviceFit(off.polarity, widths, lengths, tables["subthreshold"], tables["gate_on"],
                     tables["gate_edge"], tables["gidl"], coefficients)


def fit_errors(fit, off, on):
    """Largest relative error of each fitted mechanism against the sweep, at the held biases.

    Held biases: Vgs = 0, Vsb = 0 and Vds within the supply range for the off devices; the gate
    within the supply range for the on devices. Each device is checked at its own grid point.
    """
    errors = {}
    held = (np.abs(off.vgs) < 1e-6) & (off.vsb == 0) & (off.vds >= 1.0) & (off.vds <= 1.35)
    on_held = (on.vgs >= 1.0) & (on.vgs <= 1.35)
    if not np.any(held) or not np.any(on_held):
        raise FitError(f"{off.polarity}: the sweeps hold no point at the held biases")
    rows = off.select(held)
    gate = on.select(on_held)

    def worst(predicted, measured):
        return float(np.max(np.abs(predicted / measured - 1.0)))

    index = {(length, width): (i, j) for i, length in enumerate(fit.lengths)
             for j, width in enumerate(fit.widths)}
    sub, edge, drain_leakage, gate_on = [], [], [], []
    for key, picked in device_rows(rows).items():
        i, j = index[key]
        device = rows.select(picked)
        length, width = key
        sub.append(worst(subthreshold(fit.subthreshold_table[i][j], width, length, device.vgs,
                                      device.vds, device.vsb, device.temp), device.currents["ids"]))
        voltage = device.vds - device.vgs
        edge.append(worst(tunnelling(fit.gate_edge_table[i][j], width, voltage, device.temp),
                          -device.currents["igd"]))
        drain_leakage.append(worst(gidl(fit.gidl_table[i][j], width, voltage, device.temp),
                                   np.abs(device.currents["igidl"])))
    for key, picked in device_rows(gate).items():
        i, j = index[key]
        device = gate.select(picked)
        length, width = key
        total = device.currents["igs"] + device.currents["igd"] + device.currents["igb"]
        gate_on.append(worst(tunnelling(fit.gate_on_table[i][j], width * length, device.vgs,
                                        device.temp), total))
    errors["subthreshold"] = max(sub)
    errors["gate_edge"] = max(edge)
    errors["gidl"] = max(drain_leakage)
    errors["gate_on"] = max(gate_on)
    errors["junction"] = worst(fit.junction(rows.area, rows.perimeter, rows.width,
                                            rows.vds + rows.vsb, rows.temp), -rows.currents["ijd"])
    return errors


def check_fit(fit, off, on, tolerance=None):
    """Raise FitError when a mechanism misses its own sweep by more than its tolerance."""
    tolerance = tolerance or FIT_TOLERANCE
    errors = fit_errors(fit, off, on)
    missed = [f"{name} {100 * error:.1f} % (limit {100 * tolerance[name]:.0f} %)"
              for name, error in errors.items() if error > tolerance[name]]
    if missed:
        raise FitError(f"{fit.polarity} fit misses its sweep: {', '.join(missed)}")
    return errors


# the held cell

@dataclass
class Transistor:
    """One device of a cell: nets by terminal, sizes in um, junctions in um^2 and um."""
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


@dataclass
class Cell:
    """A 6T cell: its transistors and the net names of its ports."""
    transistors: list
    ports: dict

    def role(self, transistor):
        if transistor.polarity == "pmos":
            return "pullup"
        if transistor.gate == self.ports["wl"]:
            return "access"
        return "pulldown"


def held_voltages(cell, vdd, q_high):
    """Net voltages of a cell holding Q = Q_HIGH with its word line low and bitlines high."""
    ports = cell.ports
    voltages = {ports["bl"]: vdd, ports["blb"]: vdd, ports["wl"]: 0.0, ports["vdd"]: vdd,
                ports["vss"]: 0.0, ports["vnw"]: vdd, ports["vsub"]: 0.0,
                ports["q"]: vdd if q_high else 0.0, ports["qb"]: 0.0 if q_high else vdd}
    return voltages


def transistor_currents(transistor, voltages, fits, vdd, temp):
    """Supply current drawn through one transistor at VOLTAGES, by mechanism, in A.

    Each current runs from a net at the supply to a net at ground, so the sum over the
    transistors of a held cell is the cell's supply current.
    """
    fit = fits[transistor.polarity]
    sign = 1.0 if transistor.polarity == "nmos" else -1.0
    volt = {net: sign * voltages[net] for net in
            (transistor.drain, transistor.gate, transistor.source, transistor.bulk)}
    diffusions = [(volt[transistor.drain], transistor.drain_area, transistor.drain_perimeter),
                  (volt[transistor.source], transistor.source_area, transistor.source_perimeter)]
    low = min(diffusion[0] for diffusion in diffusions)
    high = max(diffusion[0] for diffusion in diffusions)
    gate, bulk = volt[transistor.gate], volt[transistor.bulk]
    w, l = transistor.width, transistor.length
    vgs, vds, vsb = gate - low, high - low, low - bulk
    currents = dict.fromkeys(MECHANISMS, 0.0)

    on = vgs > 0.5 * vdd
    if on and vds > 1e-9:
        raise ValueError(f"{transistor.name} conducts with {vds} V across it: not a held cell")
    if on:
        currents["gate"] += float(fit.gate_on(w, l, vgs, temp))
    elif vds > 1e-9:
        if abs(vgs) > 1e-9:
            raise ValueError(f"{transistor.name}: Vgs = {vgs} V, the fit holds Vgs = 0 only")
        currents["subthreshold"] += float(fit.subthreshold(w, l, vgs, vds, vsb, temp))
    for voltage, area, perimeter in diffusions:
        if not on and voltage - gate > 1e-9:
            currents["gate"] += float(fit.gate_edge(w, l, voltage - gate, temp))
            currents["gidl"] += float(fit.gidl(w, l, voltage - gate, temp))
        if voltage - bulk > 1e-9:
            currents["junction"] += float(fit.junction(area, perimeter, w, voltage - bulk, temp))
    state = "on" if on else ("off" if vds > 1e-9 else "high" if low > bulk else "idle")
    return state, currents


def held_cell(cell, fits, vdd, temp):
    """Supply current per bit of a held cell, the mean of its two states, in A.

    Returns the total and a list of (role_state, mechanism, current) averaged over both states.
    """
    if not (SUPPLY_RANGE[0] <= vdd <= SUPPLY_RANGE[1]):
        raise ValueError(f"supply {vdd} V is outside the fitted {SUPPLY_RANGE[0]}..{SUPPLY_RANGE[1]} V")
    if not (TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]):
        raise ValueError(f"temperature {temp} C is outside the fitted {TEMP_RANGE[0]}..{TEMP_RANGE[1]} C")
    parts = {}
    for q_high in (False, True):
        voltages = held_voltages(cell, vdd, q_high)
        for transistor in cell.transistors:
            state, currents = transistor_currents(transistor, voltages, fits, vdd, temp)
            label = f"{cell.role(transistor)}_{state}"
            for mechanism, current in currents.items():
                parts[(label, mechanism)] = parts.get((label, mechanism), 0.0) + current / 2.0
    contributions = [(label, mechanism, current) for (label, mechanism), current in parts.items()]
    return sum(current for _, _, current in contributions), contributions


def sized_cell(sizing):
    """A 6T cell from SIZING = {"pullup": (W, L), "pulldown": (W, L), "access": (W, L)} in um.

    Each diffusion gets the kit's contacted default, W x 0.34 um, since a new sizing has no
    drawn junctions yet.
    """
    def device(name, polarity, drain, gate, source, bulk, role):
        width, length = sizing[role]
        area, perimeter = width * 0.34, 2.0 * (width + 0.34)
        return Transistor(name, polarity, drain, gate, source, bulk, float(width), float(length),
                          area, perimeter, area, perimeter)

    transistors = [
        device("xpul", "pmos", "q", "qb", "vdd", "vnw", "pullup"),
        device("xpur", "pmos", "qb", "q", "vdd", "vnw", "pullup"),
        device("xpdl", "nmos", "q", "qb", "vss", "vsub", "pulldown"),
        device("xpdr", "nmos", "qb", "q", "vss", "vsub", "pulldown"),
        device("xatl", "nmos", "bl", "wl", "q", "vsub", "access"),
        device("xatr", "nmos", "blb", "wl", "qb", "vsub", "access"),
    ]
    ports = {name: name for name in ("bl", "blb", "wl", "q", "qb", "vdd", "vss", "vnw", "vsub")}
    return Cell(transistors, ports)


def model_leakage(sizing, vdd, temp, fits):
    """Held-cell leakage per bit in pA for SIZING (see sized_cell), from FITS of both polarities."""
    total, _ = held_cell(sized_cell(sizing), fits, vdd, temp)
    return total * 1e12
