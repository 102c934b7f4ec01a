"""JURAM cell margins and failure probability."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats

from juram import butterfly
from model import ngspice

KINDS = ("read", "write", "hold")
SUPPLIES = (0.6, 0.8, 1.0, 1.08, 1.2, 1.32)
SIGMA_SUPPLIES = (0.6, 1.08, 1.32)
TEMPERATURES = (-40.0, 85.0)
LOCKED_SUPPLY = 1.08
HOLD_SUPPLY = 0.6
ARRAY_BITS = 256
MEAN_DEGREE = 3

# Local mismatch of the kit's ngspice MOS model library, low-voltage mismatch parameters
# (sg13g2_lv_nmos_delvto_mm and the like): each device draws agauss(0, A / sqrt(m l w 1e12)),
# which is Pelgrom's law (Study and Development of Low Power Consumption SRAMs on 28 nm FD-SOI
# CMOS Process, section 2.2). Threshold in V um, mobility factor in um.
THRESHOLD_COEFFICIENT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
MOBILITY_COEFFICIENT = {"nmos": 5e-3, "pmos": 3.3e-3}
INSTANCE_PARAMETER = {"threshold": "delvto", "mobility": "factuo"}
STEP = {"threshold": 0.025, "mobility": 0.05}

# sweeps of the margins and hold benches
READ_POINTS = 270
HOLD_POINTS = 300
WRITE_TIME_STEP = 0.1e-9
WRITE_RAMP = 100e-9
WRITE_START = 2e-9
WRITE_FLOOR = -0.25

CELL = "juram_bitcell"
DRAWN_CELL = Path(__file__).resolve().parents[1] / "spice" / "juram_bitcell.sp"
PORTS = ("bl", "blb", "wl", "q", "qb", "vdd", "vss", "vnw", "vsub")
ROLES = ("pull_up", "pull_down", "access")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MINIMUM = {"width": 0.15, "length": 0.13}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MarginError(RuntimeError):
    """A margin that the model can't give."""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    role: str
    node: str
    width_um: float
    length_um: float
    storage_is_drain: bool
    junctions: tuple = ()

    def sigma(self, parameter):
        coefficient = {"threshold": THRESHOLD_COEFFICIENT, "mobility": MOBILITY_COEFFICIENT}[parameter]
        return coefficient[self.polarity] / math.sqrt(self.width_um * self.length_um)

    def path(self, parameter):
        return f"@n.xcell.{self.name}.nsg13_lv_{self.polarity}[{INSTANCE_PARAMETER[parameter]}]"


@dataclass(frozen=True)
class Margin:
    """A printed margin, the smaller of the cell's two sides, in mV."""

    mean_mv: float
    sigma_mv: float

    def __post_init__(self):
        object.__setattr__(self, "mean_mv", float(self.mean_mv))
        object.__setattr__(self, "sigma_mv", float(self.sigma_mv))

    @property
    def m4s_mv(self):
        return self.mean_mv - 4.0 * self.sigma_mv


@dataclass
class Point:
    """Both sides of one margin at one supply and temperature, in volts.

    Side 0 holds q high and side 1 holds q low. Each row of spread is one device parameter's
    sensitivity times its mismatch sigma, on both sides.
    """

    kind: str
    vdd: float
    temp: float
    sides: np.ndarray
    spread: np.ndarray | None = None

    @property
    def side_sigmas(self):
        return np.sqrt(np.sum(self.spread**2, axis=0))

    @property
    def correlation(self):
        sigmas = self.side_sigmas
        if np.any(sigmas <= 0):
            return 0.0
        return float(np.sum(self.spread[:, 0] * self.spread[:, 1]) / (sigmas[0] * sigmas[1]))

    def margin(self):
        mean, sigma = smaller_of_two(self.sides, self.side_sigmas, self.correlation)
        return Margin(1000.0 * mean, 1000.0 * sigma)


# Cell netlist

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MarginError(f"not a SPICE number: {text!r}")
    # nine digits, so that 200n and 0.2u compare equal
    return float(f"{float(match.group(1)) * SCALE.get(match.group(2), 1.0):.9g}")


def _statements(text):
    # continuation lines joined, comments dropped
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subcircuit(text, name):
    ports, body, inside = None, [], False
    for line in _statements(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if ports is not None:
                raise MarginError(f"{name} is defined twice")
            ports, inside = [port.lower() for port in fields[2:]], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(fields)
    if ports is None:
        raise MarginError(f"no subcircuit {name}")
    if inside:
        raise MarginError(f"{name} has no .ends")
    return ports, body


def _device(fields, net):
    instance = fields[0].lower()
    nodes = [item.lower() for item in fields[1:] if "=" not in item]
    values = dict(item.lower().split("=", 1) for item in fields[1:] if "=" in item)
    if not instance.startswith("x") or len(nodes) != 5 or nodes[-1] not in MODELS:
        raise MarginError(f"can't read device {' '.join(fields)}")
    if "w" not in values or "l" not in values:
        raise MarginError(f"{instance} has no w or l")
    if values.get("m", "1") != "1" or values.get("ng", "1") != "1":
        raise MarginError(f"{instance} has m or ng, which its mismatch sigma leaves out")

    drain, gate, source, _ = (net.get(node, node) for node in nodes[:4])
    polarity = MODELS[nodes[-1]]
    if gate == "wl" and polarity == "nmos":
        role = "access"
    elif gate in ("q", "qb"):
        role = "pull_up" if polarity == "pmos" else "pull_down"
    else:
        raise MarginError(f"{instance} has its gate on {gate}")
    stored = [node for node in (drain, source) if node in ("q", "qb")]
    if len(stored) != 1:
        raise MarginError(f"{instance} touches no single storage node")
    junctions = tuple(sorted((key, spice_number(values[key])) for key in ("as", "ad", "ps", "pd") if key in values))
    width, length = (float(f"{spice_number(values[key]) * 1e6:.9g}") for key in ("w", "l"))
    return Device(instance, polarity, role, stored[0], width, length, drain == stored[0], junctions)


def read_cell(netlist, name=CELL):
    """The six devices of the cell NAME in NETLIST, each with its role and storage node."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise MarginError(f"{netlist}: can't read ({error.strerror})") from error
    try:
        ports, body = _subcircuit(text, name)
        if len(ports) != len(PORTS):
            raise MarginError(f"{name} has {len(ports)} ports, expected {len(PORTS)} ({' '.join(PORTS)})")
        net = dict(zip(ports, PORTS))
        devices = [_device(fields, net) for fields in body]
    except MarginError as error:
        raise MarginError(f"{netlist}: {name}: {error}") from None

    found = sorted((device.role, device.node) for device in devices)
    expected = sorted((role, node) for role in ROLES for node in ("q", "qb"))
    if found != expected:
        raise MarginError(f"{netlist}: {name} is not a 6T cell, its devices are {found}")
    return devices


def mirror(devices, device):
    """The device in the same role on the other storage node."""
    other = "qb" if device.node == "q" else "q"
    return next(item for item in devices if item.role == device.role and item.node == other)


def symmetric(devices):
    """True when every device equals its mirror in size and junctions."""
    return all(
        (device.polarity, device.width_um, device.length_um, device.storage_is_drain, device.junctions)
        == (twin.polarity, twin.width_um, twin.length_um, twin.storage_is_drain, twin.junctions)
        for device in devices for twin in [mirror(devices, device)]
    )


def _header_check(header, process):
    header = Path(header)
    try:
        text = header.read_text()
    except OSError as error:
        raise MarginError(f"{header}: can't read ({error.strerror})") from error
    libraries = re.findall(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if libraries != [f"mos_{process}"]:
        raise MarginError(f"{header}: expected the mismatch-free library mos_{process}, found {libraries}")


# Decks

def _bench(header, cell_text, cell, mirrored=False):
    # a mirrored instance puts the cell's q side where the bench's qb side is
    ports = "blb bl wl qb q" if mirrored else "bl blb wl q qb"
    return f"""\
.include {header}
{cell_text}
xcell {ports} vdd 0 vdd 0 {cell}
vdd vdd 0 1
vwl wl 0 1
vbl bl 0 1
vblb blb 0 1
vforceq forceq 0 0
vforceqb forceqb 0 0
rforceq forceq q 1e12
rforceqb forceqb qb 1e12
"""


def _states(devices, parameters):
    """Nominal first, then each device's parameter above and below its nominal value."""
    states = [("nominal", None, None, 0.0)]
    for parameter in parameters:
        for device in devices:
            for sign, label in ((1, "up"), (-1, "down")):
                states.append((f"{device.name}_{parameter}_{label}", device, parameter, sign * STEP[parameter]))
    return states


def _tag(vdd, state):
    return f"{round(vdd * 1000)}mv_{state}"


def _curve_lines(vdd, tag, kind):
    points = READ_POINTS if kind == "read" else HOLD_POINTS
    step = vdd / points
    return [
        f"alter vwl dc = {vdd if kind == 'read' else 0}",
        "alter rforceq = 1e-3",
        f"dc vforceq 0 {vdd} {step:.6g}",
        f"wrdata {kind}_{tag}_q.txt v(qb)",
        "alter rforceq = 1e12",
        "alter rforceqb = 1e-3",
        f"dc vforceqb 0 {vdd} {step:.6g}",
        f"wrdata {kind}_{tag}_qb.txt v(q)",
        "alter rforceqb = 1e12",
    ]


def _write_lines(vdd, tag, prefix):
    # The bitline falls at the margins bench's rate, supply per 100 ns, from a cell that holds q
    # high, and goes on below ground so that a cell too strong to write still gives a trip.
    stop = WRITE_START + (1.0 - WRITE_FLOOR) * WRITE_RAMP
    return [
        f"alter vwl dc = {vdd}",
        f"alter vbl dc = {vdd}",
        f"alter @vbl[pwl] = [ 0 {vdd} {WRITE_START:.4g} {vdd} {stop:.4g} {WRITE_FLOOR * vdd:.4g} ]",
        f"tran {WRITE_TIME_STEP:.3g} {stop:.4g}",
        f"wrdata {prefix}_{tag}.txt v(bl) v(q) v(qb)",
    ]


def _deck(title, header, cell_text, cell, devices, temp, runs, kind, mirrored=False):
    """One deck at one temperature: RUNS lists (supply, states); KIND is write or curves."""
    lines = [f"* {title}", _bench(header, cell_text, cell, mirrored)]
    if kind == "write":
        # start every transient in the state q high
        lines.append(".nodeset v(q)=2 v(qb)=0")
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"option temp={temp}"]
    altered = sorted({(device.name, parameter) for _, states in runs for _, device, parameter, _ in states if device})
    for name, parameter in altered:
        device = next(item for item in devices if item.name == name)
        lines.append(f"let base_{name}_{parameter} = {device.path(parameter)}")

    for vdd, states in runs:
        lines += ["", f"* supply {vdd} V", f"alter vdd dc = {vdd}", f"alter vbl dc = {vdd}", f"alter vblb dc = {vdd}"]
        for state, device, parameter, step in states:
            tag = _tag(vdd, state)
            if device:
                lines.append(f"alter {device.path(parameter)} = $&base_{device.name}_{parameter} + {step}")
            if kind == "write":
                lines += _write_lines(vdd, tag, "write_mirrored" if mirrored else "write")
            else:
                lines += _curve_lines(vdd, tag, "read") + _curve_lines(vdd, tag, "hold")
            if device:
                lines.append(f"alter {device.path(parameter)} = $&base_{device.name}_{parameter}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Run outputs

def read_table(path, columns):
    """Rows of an ngspice wrdata file with COLUMNS numbers each."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: can't read ({error.strerror})") from error
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(item) for item in fields]
        except ValueError:
            raise MarginError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != columns:
            raise MarginError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 3:
        raise MarginError(f"{path}: {len(rows)} rows, need at least 3")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MarginError(f"{path}: holds nan or inf")
    return data


def lobes(first, second, vdd):
    """Largest squares of a butterfly in volts, side 0 (q high) then side 1 (q low)."""
    try:
        upper_left, lower_right = butterfly.lobe_squares(
            butterfly.read_curve(first), butterfly.read_curve(second), vdd)
    except butterfly.CurveError as error:
        raise MarginError(f"{first}: {error}") from None
    # the upper left lobe has q low
    return np.array([lower_right, upper_left])


def write_trip(path):
    """Bitline voltage at which a cell holding q high flips, from a write run's waveforms."""
    data = read_table(path, 4)
    time, bitline, q, qb = data.T
    if np.any(np.diff(time) < 0):
        raise MarginError(f"{path}: time runs backwards")
    start = np.searchsorted(time, WRITE_START)
    difference = q - qb
    if start >= len(time) or difference[start] <= 0:
        raise MarginError(f"{path}: the cell does not hold q high when the bitline starts to fall")
    flipped = np.flatnonzero(difference[start:] <= 0)
    if flipped.size == 0:
        raise MarginError(f"{path}: the cell did not flip down to {bitline[-1]:.3g} V on the bitline")
    after = start + flipped[0]
    before = after - 1
    fraction = difference[before] / (difference[before] - difference[after])
    return bitline[before] + fraction * (bitline[after] - bitline[before])


# Statistics

def smaller_of_two(means, sigmas, correlation):
    """Mean and sigma of min(X, Y) for jointly Gaussian X and Y.

    The margins bench prints the smaller side of each cell, so its mean and sigma over mismatch
    samples are these, not those of one side. The moments are those of C. E. Clark, The Greatest
    of a Finite Set of Random Variables (Operations Research, 1961), for the negated pair.
    """
    (m1, m2), (s1, s2) = means, sigmas
    theta = math.sqrt(max(s1 * s1 + s2 * s2 - 2.0 * correlation * s1 * s2, 0.0))
    if theta < 1e-12:
        return min(m1, m2), (s1 if m1 <= m2 else s2)
    alpha = (m1 - m2) / theta
    below, above, density = stats.norm.cdf(-alpha), stats.norm.cdf(alpha), stats.norm.pdf(alpha)
    mean = m1 * below + m2 * above - theta * density
    square = (m1 * m1 + s1 * s1) * below + (m2 * m2 + s2 * s2) * above - (m1 + m2) * theta * density
    return mean, math.sqrt(max(square - mean * mean, 0.0))


def failure_probability(means, sigmas, cells=1):
    """Probability that any Gaussian margin of any of CELLS cells falls below zero.

    The margins are taken as independent, within a cell and between cells.
    """
    means, sigmas = np.asarray(means, dtype=float), np.asarray(sigmas, dtype=float)
    if means.shape != sigmas.shape or means.size == 0:
        raise MarginError("need one sigma for each mean")
    if np.any(sigmas <= 0):
        raise MarginError("a margin sigma is not positive")
    survival = float(np.sum(stats.norm.logcdf(means / sigmas)))
    return float(-np.expm1(cells * survival))


def fit_supply(supplies, values, degree=MEAN_DEGREE):
    """Least-squares polynomial of VALUES against supply, and its largest residual."""
    supplies, values = np.asarray(supplies, dtype=float), np.asarray(values, dtype=float)
    if supplies.size == 0 or supplies.shape != values.shape:
        raise MarginError("need one value for each supply")
    curve = np.polynomial.Polynomial.fit(supplies, values, min(degree, supplies.size - 1))
    return curve, float(np.max(np.abs(curve(supplies) - values)))


# Runs

def simulate(header, cell_text, cell, devices, workdir, supplies, sigma_supplies, temperatures,
             parameters=("threshold",)):
    """Simulate every margin at each supply and temperature, with offsets at the sigma supplies."""
    workdir, header = Path(workdir), Path(header).resolve()
    twin = symmetric(devices)
    points = []
    for temp in temperatures:
        folder = workdir / f"temp_{'m' if temp < 0 else ''}{abs(temp):g}"
        runs = [(vdd, _states(devices, parameters if vdd in sigma_supplies else ())) for vdd in supplies]
        decks = [("curves", "curves", False), ("write", "write", False)]
        if not twin:
            decks.append(("write_mirrored", "write", True))
        for name, kind, mirrored in decks:
            text = _deck(f"JURAM model margins, {name} at {temp:g} C", header, cell_text, cell, devices, temp,
                         runs, kind, mirrored)
            try:
                ngspice.run(text, folder, name)
            except ngspice.SimulationError as error:
                raise MarginError(str(error)) from None

        for vdd, states in runs:
            def trips(state, vdd=vdd):
                direct = write_trip(folder / f"write_{_tag(vdd, state)}.txt")
                if not twin:
                    return np.array([direct, write_trip(folder / f"write_mirrored_{_tag(vdd, state)}.txt")])
                return np.array([direct, write_trip(folder / f"write_{_tag(vdd, _mirror_state(devices, state))}.txt")])

            readers = {
                "read": lambda state, vdd=vdd: lobes(folder / f"read_{_tag(vdd, state)}_q.txt",
                                                     folder / f"read_{_tag(vdd, state)}_qb.txt", vdd),
                "write": trips,
                "hold": lambda state, vdd=vdd: lobes(folder / f"hold_{_tag(vdd, state)}_q.txt",
                                                     folder / f"hold_{_tag(vdd, state)}_qb.txt", vdd),
            }
            for kind in KINDS:
                point = Point(kind, vdd, temp, readers[kind]("nominal"))
                if len(states) > 1:
                    point.spread = spread(devices, parameters, readers[kind])
                points.append(point)
    _check_offsets(devices, parameters, points)
    return points


def _mirror_state(devices, state):
    if state == "nominal":
        return state
    name, rest = state.split("_", 1)
    device = next(item for item in devices if item.name == name)
    return f"{mirror(devices, device).name}_{rest}"


def spread(devices, parameters, read):
    """Sensitivity times mismatch sigma per device parameter, by central differences."""
    rows = []
    for parameter in parameters:
        for device in devices:
            up = read(f"{device.name}_{parameter}_up")
            down = read(f"{device.name}_{parameter}_down")
            rows.append((up - down) / (2.0 * STEP[parameter]) * device.sigma(parameter))
    return np.array(rows)


def _check_offsets(devices, parameters, points):
    # an offset that moves no margin did not reach its device
    varied = [point for point in points if point.spread is not None]
    if not varied:
        raise MarginError("no supply carries the mismatch offsets")
    terms = [(parameter, device) for parameter in parameters for device in devices]
    for index, (parameter, device) in enumerate(terms):
        moved = max(np.max(np.abs(point.spread[index])) for point in varied) / device.sigma(parameter)
        if moved < 1e-3:
            raise MarginError(f"the {parameter} offset on {device.name} moved no margin")


# Fitted model

@dataclass
class _Fitted:
    means: list
    sigmas: list
    correlation: object
    mean_span: tuple
    sigma_span: tuple
    residual_v: float = field(default=0.0)


class MarginFit:
    """Margins against supply at two temperatures, with mismatch sigmas and failure probability.

    Each side's mismatch-free margin is a cubic in supply, fitted by least squares at each
    temperature; sigmas and the correlation of the two sides are fitted the same way at the sigma
    supplies. Between the two temperatures every quantity is interpolated linearly.
    """

    def __init__(self, process, devices, points, parameters=("threshold",)):
        self.process = process
        self.devices = devices
        self.parameters = parameters
        self.points = points
        self.temperatures = tuple(sorted({point.temp for point in points}))
        self._fitted = {}
        for kind in KINDS:
            for temp in self.temperatures:
                self._fitted[kind, temp] = self._fit(kind, temp)

    def _fit(self, kind, temp):
        chosen = sorted((point for point in self.points if point.kind == kind and point.temp == temp),
                        key=lambda point: point.vdd)
        varied = [point for point in chosen if point.spread is not None]
        if not varied:
            raise MarginError(f"no {kind} sigma at {temp:g} C")
        supplies = [point.vdd for point in chosen]
        sigma_supplies = [point.vdd for point in varied]
        means, residual = [], 0.0
        for side in range(2):
            curve, error = fit_supply(supplies, [point.sides[side] for point in chosen])
            means.append(curve)
            residual = max(residual, error)
        sigmas = [fit_supply(sigma_supplies, [point.side_sigmas[side] for point in varied])[0] for side in range(2)]
        correlation = fit_supply(sigma_supplies, [point.correlation for point in varied])[0]
        return _Fitted(means, sigmas, correlation, (supplies[0], supplies[-1]),
                       (sigma_supplies[0], sigma_supplies[-1]), residual)

    @property
    def residual_v(self):
        """Largest distance of a simulated mean from its fitted curve."""
        return max(fitted.residual_v for fitted in self._fitted.values())

    def _evaluate(self, kind, vdd, temp, pick):
        if kind not in KINDS:
            raise MarginError(f"unknown margin {kind!r}, expected one of {', '.join(KINDS)}")
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low <= temp <= high:
            raise MarginError(f"{temp:g} C is outside the fitted {low:g} C to {high:g} C")
        values = []
        for end in (low, high):
            curves, (first, last) = pick(self._fitted[kind, end])
            if not first - 1e-9 <= vdd <= last + 1e-9:
                raise MarginError(f"{kind} at {vdd:g} V is outside the fitted {first:g} V to {last:g} V")
            values.append(np.array([curve(vdd) for curve in curves]))
        weight = 0.0 if high == low else (temp - low) / (high - low)
        return (1.0 - weight) * values[0] + weight * values[1]

    def side_means(self, kind, vdd, temp):
        """Mismatch-free margins of both sides in volts."""
        return self._evaluate(kind, vdd, temp, lambda fitted: (fitted.means, fitted.mean_span))

    def side_sigmas(self, kind, vdd, temp):
        """Mismatch sigmas of both sides in volts."""
        sigmas = self._evaluate(kind, vdd, temp, lambda fitted: (fitted.sigmas, fitted.sigma_span))
        if np.any(sigmas <= 0):
            raise MarginError(f"{kind} sigma fit is not positive at {vdd:g} V, {temp:g} C")
        return sigmas

    def correlation(self, kind, vdd, temp):
        value = self._evaluate(kind, vdd, temp, lambda fitted: ([fitted.correlation], fitted.sigma_span))[0]
        return float(np.clip(value, -1.0, 1.0))

    def margin(self, kind, vdd, temp):
        """The printed margin, the smaller side, as mean and sigma in mV."""
        mean, sigma = smaller_of_two(self.side_means(kind, vdd, temp), self.side_sigmas(kind, vdd, temp),
                                     self.correlation(kind, vdd, temp))
        return Margin(1000.0 * mean, 1000.0 * sigma)

    def mean(self, kind, vdd, temp):
        return self.margin(kind, vdd, temp).mean_mv

    def sigma(self, kind, vdd, temp):
        return self.margin(kind, vdd, temp).sigma_mv

    def failure_probability(self, vdd, temp, cells=1):
        """Probability that a read, a write or the hold fails on either side, in any of CELLS cells.

        The six side margins are taken as independent Gaussians. The two sides of the read and
        hold margins are anticorrelated, so this understates their joint failure by less than the
        product of the two sides' probabilities. The two write sides are positively correlated,
        and so are read and hold, which share the inverters; there it overstates the failure.
        """
        means = np.concatenate([self.side_means(kind, vdd, temp) for kind in KINDS])
        sigmas = np.concatenate([self.side_sigmas(kind, vdd, temp) for kind in KINDS])
        return failure_probability(means, sigmas, cells)

    def figures(self):
        """Figures of the model bench in mV or plain numbers, m4s and failure at the worse temperature."""
        figures = {}
        for kind, name in (("read", "read_snm"), ("write", "write_trip")):
            for temp in TEMPERATURES:
                margin = self.margin(kind, LOCKED_SUPPLY, temp)
                figures[f"{name}_mean_mv_{label(LOCKED_SUPPLY, temp)}"] = margin.mean_mv
                figures[f"{name}_sigma_mv_{label(LOCKED_SUPPLY, temp)}"] = margin.sigma_mv
            figures[f"{name}_m4s_mv"] = worst_m4s(self.margin(kind, LOCKED_SUPPLY, temp) for temp in TEMPERATURES)
        hold = self.margin("hold", HOLD_SUPPLY, TEMPERATURES[0])
        figures[f"hold_snm_mean_mv_{label(HOLD_SUPPLY, TEMPERATURES[0])}"] = hold.mean_mv
        figures[f"hold_snm_sigma_mv_{label(HOLD_SUPPLY, TEMPERATURES[0])}"] = hold.sigma_mv
        figures["cell_failure_probability_1v08"] = max(
            self.failure_probability(LOCKED_SUPPLY, temp) for temp in TEMPERATURES)
        figures["array_failure_probability_1v08"] = max(
            self.failure_probability(LOCKED_SUPPLY, temp, ARRAY_BITS) for temp in TEMPERATURES)
        figures["margin_fit_residual_mv"] = 1000.0 * self.residual_v
        return figures


def worst_m4s(margins):
    """Smallest mean minus four sigma of several margins."""
    return min(margin.m4s_mv for margin in margins)


def label(vdd, temp):
    """Figure suffix of a supply and temperature, such as 1v08_m40 or 0v6_85."""
    whole, fraction = f"{vdd:.2f}".rstrip("0").split(".")
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{whole}v{fraction or '0'}_{degrees}"


def fit(header, netlist, workdir, process, supplies=SUPPLIES, sigma_supplies=SIGMA_SUPPLIES,
        temperatures=TEMPERATURES, parameters=("threshold",)):
    """Fit the margins of juram_bitcell in NETLIST at the process corner that HEADER selects."""
    _header_check(header, process)
    netlist = Path(netlist).resolve()
    devices = read_cell(netlist)
    needed = {LOCKED_SUPPLY, HOLD_SUPPLY}
    if not needed <= set(sigma_supplies) or not set(sigma_supplies) <= set(supplies):
        raise MarginError(f"sigma supplies {sigma_supplies} must include {sorted(needed)} V "
                          f"and lie among the supplies {supplies}")
    points = simulate(header, f".include {netlist}", CELL, devices, workdir, supplies, sigma_supplies,
                      temperatures, parameters)
    return MarginFit(process, devices, points, parameters)


# Cell at other sizes

def sized_cell(sizing, drawn, name="sized_bitcell"):
    """juram_bitcell's topology with the (W, L) of SIZING in um, role by role.

    Junction areas follow the drawn cell DRAWN per unit width; perimeters keep their drawn length
    along the channel and take the new width at the gate edge.
    """
    template = {device.role: device for device in drawn if device.node == "q"}

    def device(instance, drain, gate, source, bulk, role):
        width, length = sizing[role]
        model = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}[template[role].polarity]
        junctions = dict(template[role].junctions)
        if template[role].storage_is_drain != (role != "access"):
            junctions = {swap: junctions[key] for key, swap in
                         (("as", "ad"), ("ad", "as"), ("ps", "pd"), ("pd", "ps")) if key in junctions}
        drawn_width = template[role].width_um
        scaled = []
        for key in ("as", "ad", "ps", "pd"):
            if key in junctions:
                value = junctions[key]
                value = value * width / drawn_width if key[0] == "a" else value + (width - drawn_width) * 1e-6
                scaled.append(f"{key}={value:.6g}")
        return f"{instance} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u {' '.join(scaled)}"

    return "\n".join([
        f".subckt {name} bl blb wl q qb vdd vss vnw vsub",
        "* pull-up",
        device("xpul", "q", "qb", "vdd", "vnw", "pull_up"),
        device("xpur", "qb", "q", "vdd", "vnw", "pull_up"),
        "* pull-down",
        device("xpdl", "q", "qb", "vss", "vsub", "pull_down"),
        device("xpdr", "qb", "q", "vss", "vsub", "pull_down"),
        "* access",
        device("xatl", "bl", "wl", "q", "vsub", "access"),
        device("xatr", "blb", "wl", "qb", "vsub", "access"),
        ".ends",
        "",
    ])


def _check_sizing(sizing):
    if set(sizing) != set(ROLES):
        raise MarginError(f"sizing needs exactly {', '.join(ROLES)}, got {', '.join(sorted(sizing))}")
    for role, (width, length) in sizing.items():
        if width < MINIMUM["width"] or length < MINIMUM["length"]:
            raise MarginError(f"{role} {width:g} by {length:g} um is below the kit's "
                              f"{MINIMUM['width']:g} by {MINIMUM['length']:g} um")


def margins_for_sizing(header, workdir, process, sizing, vdd, temp, drawn=DRAWN_CELL, parameters=("threshold",)):
    """Read, write and hold margins, as Margin in mV, of a 6T cell sized by SIZING at one point.

    SIZING maps pull_up, pull_down and access to (W, L) in um; the junctions follow DRAWN.
    """
    _check_sizing(sizing)
    _header_check(header, process)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / "sized_bitcell.sp"
    netlist.write_text("* sized bitcell\n" + sized_cell(sizing, read_cell(drawn)))
    devices = read_cell(netlist, "sized_bitcell")
    points = simulate(header, f".include {netlist.resolve()}", "sized_bitcell", devices, workdir,
                      (vdd,), (vdd,), (temp,), parameters)
    return {point.kind: point.margin() for point in points}
