"""JURAM cell model"""

import argparse
import functools
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import leakage, ngspice

ROOT = Path(__file__).resolve().parents[1]
STANDBY_DECK = ROOT / "tb" / "standby.sp"
CELL_SCHEMATIC = ROOT / "spice" / "juram_bitcell.sp"
MARGINS = Path(__file__).with_name("margins.py")

# device grid of the fit, in um
GRID_WIDTHS = (0.15, 0.2, 0.25, 0.3, 0.5, 1.0)
GRID_LENGTHS = (0.13, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0)
SWEEP_TEMPS = (-40.0, 27.0, 85.0, 125.0)

# DC sweeps: (start, stop, step) in V
OFF_GATE = (-0.06, 0.06, 0.03)
OFF_DRAIN = (0.84, 1.44, 0.12)
BODY_DRAIN = (1.08, 1.32, 0.12)
BODY_SOURCE = 0.3
ON_GATE = (0.8, 1.45, 0.05)

CELL_PORTS = ("bl", "blb", "wl", "q", "qb", "vdd", "vss", "vnw", "vsub")
DEVICE_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# kit's contacted diffusion when a netlist gives none (one finger)
DIFFUSION_LENGTH = 0.34

# corner libraries, as the sign-off header loads them
PROCESS_LIBRARIES = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss"},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff"},
    "sf": {"mos": "mos_sf", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
    "fs": {"mos": "mos_fs", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
}
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class NetlistError(RuntimeError):
    """A cell netlist that the model cannot read."""


class MissingPart(RuntimeError):
    """A part of the model that is not there, which fails the bench."""


# netlist

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def subcircuit_lines(text, name):
    """Ports and instance lines of subcircuit NAME, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    ports, body = None, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword.startswith(".ends"):
            return ports, body
        if not line.startswith("*"):
            body.append(line)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    raise NetlistError(f"subcircuit {name} has no .ends")


def read_cell(path, name="juram_bitcell"):
    """The 6T cell NAME from the netlist at PATH, with its device sizes and junctions."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from error
    ports, body = subcircuit_lines(text, name)
    if len(ports) != len(CELL_PORTS):
        raise NetlistError(f"{name} has ports {ports}, expected {' '.join(CELL_PORTS)}")
    port_nets = dict(zip(CELL_PORTS, ports))

    transistors = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 6:
            raise NetlistError(f"{name}: cannot read {line!r}")
        model = words[5].lower()
        if model not in DEVICE_MODELS:
            raise NetlistError(f"{name}: {words[0]} is a {words[5]}, not an sg13_lv device")
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise NetlistError(f"{name}: {words[0]} has a stray {word!r}")
            values[key.lower()] = spice_number(value)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{name}: {words[0]} gives no w or l")
        if values.get("m", 1) != 1 or values.get("ng", 1) != 1:
            raise NetlistError(f"{name}: {words[0]} has m or ng other than 1")
        width, length = values["w"] * 1e6, values["l"] * 1e6

        def junction(area_key, perimeter_key):
            if values.get(area_key, 0) > 0:
                return values[area_key] * 1e12, values.get(perimeter_key, 0) * 1e6
            return width * DIFFUSION_LENGTH, 2 * (width + DIFFUSION_LENGTH)

        drain_area, drain_perimeter = junction("ad", "pd")
        source_area, source_perimeter = junction("as", "ps")
        drain, gate, source, bulk = words[1:5]
        transistors.append(leakage.Transistor(
            words[0], DEVICE_MODELS[model], drain, gate, source, bulk, width, length,
            drain_area, drain_perimeter, source_area, source_perimeter))

    cell = leakage.Cell(transistors, port_nets)
    roles = sorted(cell.role(transistor) for transistor in transistors)
    if roles != ["access", "access", "pulldown", "pulldown", "pullup", "pullup"]:
        raise NetlistError(f"{name}: devices {[t.name for t in transistors]} are not a 6T cell")
    return cell


def layout_flag(path, names=("juram_array", "juram_bitcell")):
    """The pre_layout flag of the devices of the first of NAMES that holds devices.

    An extracted array holds its devices flat, each with pre_layout=0; a schematic array holds
    cells, whose devices give no flag and so take the kit's default of 1.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from error
    for name in names:
        _, body = subcircuit_lines(text, name)
        flags = set()
        for line in body:
            words = line.split()
            if words[0][0].lower() == "x" and any(word.lower() in DEVICE_MODELS for word in words):
                value = next((word.split("=", 1)[1] for word in words
                              if word.lower().startswith("pre_layout=")), "1")
                flags.add(int(spice_number(value)))
        if len(flags) > 1:
            raise NetlistError(f"{name}: devices carry pre_layout {sorted(flags)}")
        if flags:
            return flags.pop()
    raise NetlistError(f"no devices in {' or '.join(names)}")


# device sweeps

def sweep_values(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def grid_devices():
    """Name, polarity, width, length, junction area and perimeter of every grid device.

    The diffusion length changes with the length index so that area and perimeter of the
    junctions are not in one fixed ratio across the grid.
    """
    devices = []
    for polarity in ("nmos", "pmos"):
        for i, length in enumerate(GRID_LENGTHS):
            diffusion = 0.2 + 0.1 * i
            for j, width in enumerate(GRID_WIDTHS):
                area = width * diffusion
                perimeter = 2 * (width + diffusion)
                devices.append((f"x{polarity[0]}_{i}_{j}", polarity, width, length, area, perimeter))
    return devices


def vector_name(device, output):
    return f"@n.{device[0]}.nsg13_lv_{device[1]}[{output}]"


def device_deck(header, temps, pre_layout):
    """ngspice deck of the grid devices: per temperature the off, body and on sweeps."""
    devices = grid_devices()
    lines = ["* JURAM model device sweeps", f".include {header}", ""]
    lines.append("* grid devices, NMOS on the n nodes, PMOS mirrored on the p nodes")
    for name, polarity, width, length, area, perimeter in devices:
        nodes = "dn gn 0 bn" if polarity == "nmos" else "dp gp 0 bp"
        lines.append(f"{name} {nodes} sg13_lv_{polarity} w={width}u l={length}u "
                     f"as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u "
                     f"pre_layout={pre_layout}")
    lines += ["vdn dn 0 0", "vgn gn 0 0", "vbn bn 0 0",
              "edp dp 0 dn 0 -1", "egp gp 0 gn 0 -1", "ebp bp 0 bn 0 -1", "", ".control",
              "set num_threads=1", "set filetype=ascii"]
    vectors = [vector_name(device, output) for device in devices for output in leakage.OUTPUTS]
    for start in range(0, len(vectors), 12):
        lines.append("save " + " ".join(vectors[start:start + 12]))
    gate = " ".join(str(value) for value in OFF_GATE)
    for index, temp in enumerate(temps):
        lines += [
            f"option temp={temp:g}",
            "alter vbn dc=0",
            f"dc vgn {gate} vdn {' '.join(str(v) for v in OFF_DRAIN)}",
            f"write off_{index}.raw",
            f"alter vbn dc=-{BODY_SOURCE}",
            f"dc vgn {gate} vdn {' '.join(str(v) for v in BODY_DRAIN)}",
            f"write body_{index}.raw",
            "alter vbn dc=0",
            "alter vdn dc=0",
            f"dc vgn {' '.join(str(v) for v in ON_GATE)}",
            f"write on_{index}.raw",
        ]
    lines += [f"echo sweep_runs = {3 * len(temps)}", ".endc", ""]
    return "\n".join(lines)


def read_raw(path, names, points):
    """Sweep and NAMES of an ASCII ngspice raw file of POINTS points, as arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ngspice.SimulationError(f"{path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        stored = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: no variable or point count") from error
    if count != len(names) + 1 or stored != points:
        raise ngspice.SimulationError(
            f"{path}: {count} variables and {stored} points, expected {len(names) + 1} and {points}")
    variables = [line.split()[1] for line in lines[index + 1:index + 1 + count]]
    if sorted(variables[1:]) != sorted(f"i({name})" for name in names):
        raise ngspice.SimulationError(f"{path}: variables are not the saved device outputs")
    body = lines[index + 1 + count:]
    if not body or body[0].strip() != "Values:":
        raise ngspice.SimulationError(f"{path}: no values")
    numbers = []
    for line in body[1:]:
        words = line.split()
        if words:
            numbers.append(words[-1])
    if len(numbers) != count * points:
        raise ngspice.SimulationError(f"{path}: {len(numbers)} values, expected {count * points}")
    try:
        values = np.array([float(number) for number in numbers]).reshape(points, count)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: garbled value ({error})") from error
    if not np.all(np.isfinite(values)):
        raise ngspice.SimulationError(f"{path}: a value is not finite")
    columns = {name[2:-1]: number for number, name in enumerate(variables) if number}
    return values[:, 0], {name: values[:, columns[name]] for name in names}


def family_sweeps(workdir, temps, family, gate, drain, source):
    """Sweep records of one family from its raw files, one per polarity."""
    devices = grid_devices()
    names = [vector_name(device, output) for device in devices for output in leakage.OUTPUTS]
    gates = sweep_values(*gate)
    drains = sweep_values(*drain) if drain else np.array([0.0])
    points = len(gates) * len(drains)
    records = {polarity: {key: [] for key in ("width", "length", "area", "perimeter", "temp",
                                              "vgs", "vds", "vsb", *leakage.OUTPUTS)}
               for polarity in ("nmos", "pmos")}
    for index, temp in enumerate(temps):
        swept, values = read_raw(Path(workdir) / f"{family}_{index}.raw", names, points)
        if not np.allclose(swept, np.tile(gates, len(drains)), atol=1e-9):
            raise ngspice.SimulationError(f"{family}_{index}.raw: gate sweep is not {gates}")
        for device in devices:
            _, polarity, width, length, area, perimeter = device
            record = records[polarity]
            record["width"].append(np.full(points, width))
            record["length"].append(np.full(points, length))
            record["area"].append(np.full(points, area))
            record["perimeter"].append(np.full(points, perimeter))
            record["temp"].append(np.full(points, temp))
            record["vgs"].append(np.tile(gates, len(drains)))
            record["vds"].append(np.repeat(drains, len(gates)))
            record["vsb"].append(np.full(points, source))
            for output in leakage.OUTPUTS:
                record[output].append(values[vector_name(device, output)])
    sweeps = {}
    for polarity, record in records.items():
        arrays = {key: np.concatenate(parts) for key, parts in record.items()}
        sweeps[polarity] = leakage.Sweep(
            polarity, family,
            **{key: arrays[key] for key in ("width", "length", "area", "perimeter", "temp",
                                            "vgs", "vds", "vsb")},
            currents={output: arrays[output] for output in leakage.OUTPUTS})
    return sweeps


def run_device_sweeps(header, workdir, temps, pre_layout):
    """Simulate the grid devices and return {family: {polarity: Sweep}}."""
    workdir = Path(workdir)
    ngspice.run(device_deck(header, temps, pre_layout), workdir, "devices",
                expect=("sweep_runs",))
    return {
        "off": family_sweeps(workdir, temps, "off", OFF_GATE, OFF_DRAIN, 0.0),
        "body": family_sweeps(workdir, temps, "body", OFF_GATE, BODY_DRAIN, BODY_SOURCE),
        "on": family_sweeps(workdir, temps, "on", ON_GATE, None, 0.0),
    }


def fit_devices(sweeps):
    """Fitted equations of both polarities, each checked against its own sweep."""
    fits, errors = {}, {}
    for polarity in ("nmos", "pmos"):
        off, body, on = (sweeps[family][polarity] for family in ("off", "body", "on"))
        fits[polarity] = leakage.fit_polarity(off, body, on)
        errors[polarity] = leakage.check_fit(fits[polarity], off, on)
    return fits, errors


def sweep_temps(temp):
    return tuple(sorted(set(SWEEP_TEMPS) | {float(temp)}))


def fit_corner(header, workdir, temp, pre_layout):
    """Run the device sweeps through HEADER in WORKDIR and fit both polarities.

    PRE_LAYOUT is the kit's device flag: 1 for a schematic device, 0 for a drawn one, whose
    shorter gate overlap carries less edge tunnelling.
    """
    sweeps = run_device_sweeps(header, Path(workdir) / "devices", sweep_temps(temp), pre_layout)
    return fit_devices(sweeps)


# array in standby

def standby_deck(header, netlist):
    """tb/standby.sp with the sign-off header and netlist in place of its array include."""
    text = STANDBY_DECK.read_text()
    include = re.compile(r"^\.include\s+spice/juram_array\.sp\s*$", re.MULTILINE)
    if len(include.findall(text)) != 1:
        raise NetlistError(f"{STANDBY_DECK} no longer includes spice/juram_array.sp once")
    # The trapezoidal rule rings from point to point on the supply current of the held tail
    # (about 80 uA each way at tt), and the tail average keeps a residue of nanoamperes, so
    # the array runs by gear, which gives its operating-point current. KLU is the quicker solver.
    replacement = f".include {header}\n.include {netlist}\n.options klu method=gear"
    return include.sub(lambda _: replacement, text)


def array_leakage(figures, source):
    """The standby deck's leakage per bit in pA, refused when missing or not positive."""
    value = figures.get("leakage_per_bit_pa")
    if value is None:
        raise ngspice.SimulationError(f"{source}: printed no leakage_per_bit_pa")
    if not value > 0:
        raise ngspice.SimulationError(f"{source}: printed a leakage of {value} pA per bit")
    return value


def run_standby(header, netlist, workdir):
    figures, _ = ngspice.run(standby_deck(header, netlist), workdir, "standby",
                             expect=("leakage_per_bit_pa",))
    return array_leakage(figures, Path(workdir) / "standby.log")


# reports

def print_coefficients(fits, errors):
    for polarity, fit in fits.items():
        print(f"\n{polarity} subthreshold (Vt in V at 27 C, k1 in V/K, k2 in V/K^2)")
        print(f"{'W um':>6} {'L um':>6} {'Vt':>7} {'k1':>10} {'k2':>10} {'n':>6} {'nt 1/K':>10} "
              f"{'eta':>7} {'gamma':>7} {'gt 1/K':>10}")
        for i, length in enumerate(fit.lengths):
            for j, width in enumerate(fit.widths):
                c = fit.subthreshold_table[i][j]
                print(f"{width:6.2f} {length:6.2f} {c['vt']:7.4f} {c['vt_t1']:10.3e} "
                      f"{c['vt_t2']:10.3e} {c['n']:6.3f} {c['n_t']:10.3e} {c['eta']:7.4f} "
                      f"{c['gamma']:7.4f} {c['gamma_t']:10.3e}")
        for title, table, unit in (("gate tunnelling, on", fit.gate_on_table, "A/um^2"),
                                   ("gate tunnelling, drain edge", fit.gate_edge_table, "A/um")):
            print(f"\n{polarity} {title} (J in {unit} at 1.2 V and 27 C, b1 1/V, b2 1/V^2, "
                  f"t1 1/K, t2 1/K^2, t3 1/(K V))")
            print(f"{'W um':>6} {'L um':>6} {'J':>10} {'b1':>7} {'b2':>7} {'t1':>10} {'t2':>10} "
                  f"{'t3':>10}")
            for i, length in enumerate(fit.lengths):
                for j, width in enumerate(fit.widths):
                    c = table[i][j]
                    print(f"{width:6.2f} {length:6.2f} {np.exp(c['log_j']):10.3e} {c['b1']:7.3f} "
                          f"{c['b2']:7.3f} {c['t1']:10.3e} {c['t2']:10.3e} {c['t3']:10.3e}")
        print(f"\n{polarity} GIDL (J in A/um at 1.2 V and 27 C, a, B in V, t1 1/K, t2 1/K^2, "
              f"t3 V/K)")
        print(f"{'W um':>6} {'L um':>6} {'J':>10} {'a':>7} {'B':>7} {'t1':>10} {'t2':>10} {'t3':>10}")
        for i, length in enumerate(fit.lengths):
            for j, width in enumerate(fit.widths):
                c = fit.gidl_table[i][j]
                print(f"{width:6.2f} {length:6.2f} {np.exp(c['log_j']):10.3e} {c['a']:7.3f} "
                      f"{c['b']:7.3f} {c['t1']:10.3e} {c['t2']:10.3e} {c['t3']:10.3e}")
        c = fit.junction_coefficients
        print(f"\n{polarity} junction at 1.2 V and 27 C: bottom {np.exp(c['log_j_area']):.3e} A/um^2 "
              f"(Ea {c['ea_area']:.3f} eV), isolation edge {np.exp(c['log_j_edge']):.3e} A/um "
              f"(Ea {c['ea_edge']:.3f} eV), gate edge {np.exp(c['log_j_gate']):.3e} A/um "
              f"(Ea {c['ea_gate']:.3f} eV), voltage power {c['p']:.3f}")
        print(f"{polarity} fit against its sweep, largest error at the held biases: " + ", ".join(
            f"{name} {100 * error:.2f} %" for name, error in errors[polarity].items()))


def print_cell(cell, fits, vdd, temp):
    """Print the cell's sizes and its leakage by device and mechanism; return pA per bit."""
    print("\ncell devices (um)")
    for transistor in cell.transistors:
        fit = fits[transistor.polarity]
        threshold = fit.threshold(transistor.width, transistor.length, temp)
        print(f"  {transistor.name:6} {cell.role(transistor):9} {transistor.polarity} "
              f"W {transistor.width:.3f} L {transistor.length:.3f}, Vt at {temp:g} C {threshold:.4f} V")
    total, contributions = leakage.held_cell(cell, fits, vdd, temp)
    print(f"\nheld cell at {vdd:g} V and {temp:g} C, mean of both states, pA per bit")
    print(f"{'device':14} " + " ".join(f"{name:>12}" for name in leakage.MECHANISMS) + f" {'sum':>10}")
    labels = sorted({label for label, _, _ in contributions})
    for label in labels:
        row = {mechanism: current for name, mechanism, current in contributions if name == label}
        print(f"{label:14} " + " ".join(f"{1e12 * row[name]:12.3f}" for name in leakage.MECHANISMS)
              + f" {1e12 * sum(row.values()):10.3f}")
    by_mechanism = {name: sum(current for _, mechanism, current in contributions
                              if mechanism == name) for name in leakage.MECHANISMS}
    print(f"{'total':14} " + " ".join(f"{1e12 * by_mechanism[name]:12.3f}"
                                      for name in leakage.MECHANISMS) + f" {1e12 * total:10.3f}")
    return 1e12 * total


# commands

def cpu_seconds():
    """CPU time of this process and of the simulations it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def margin_figures(env):
    """Figures of the margin half of the model, which must be there."""
    if not MARGINS.exists():
        raise MissingPart(f"check margin_model failed: {MARGINS.name} is missing from "
                          f"{MARGINS.parent}, so the bench has no margin or failure figures")
    from model import margins
    margin_fit = margins.fit(env["header"], env["netlist"], env["workdir"] / "margins",
                             env["process"])
    return margin_fit.figures()


def bench():
    """Sign-off command bench: fit at the corner, predict the cell, compare with the array."""
    env = ngspice.environment()
    workdir = env["workdir"]
    print(f"model bench at {env['corner']}: {env['process']}, {env['vdd']:g} V, {env['temp']:g} C")

    start = cpu_seconds()

    # cell sizes from the netlist under test, device flavour from its array
    cell = read_cell(env["netlist"], "juram_bitcell")
    pre_layout = layout_flag(env["netlist"])
    print(f"grid devices with pre_layout={pre_layout}, as the array's devices")

    # device sweeps and fit
    fits, errors = fit_corner(env["header"], workdir, env["temp"], pre_layout)
    print_coefficients(fits, errors)
    model_pa = print_cell(cell, fits, env["vdd"], env["temp"])
    fitted = cpu_seconds()

    # extracted array held as in the standby bench
    array_pa = run_standby(env["header"], env["netlist"], workdir / "standby")
    held = cpu_seconds()
    error_pct = 100.0 * abs(model_pa - array_pa) / array_pa
    print(f"\nmodel_leakage_per_bit_pa = {model_pa:.4g}")
    print(f"array_leakage_per_bit_pa = {array_pa:.4g}")
    print(f"leakage_error_pct = {error_pct:.3g}")
    print(f"CPU time: device sweeps and fit {fitted - start:.1f} s, array standby {held - fitted:.1f} s")

    # margin half of the model
    for name, value in margin_figures(env).items():
        print(f"{name} = {value:.6g}")
    print(f"CPU time: margins {cpu_seconds() - held:.1f} s")
    return 0


def standalone_header(process, vdd, temp, workdir):
    """Header and ngspice start-up file like those of a sign-off run, from the kit's libraries."""
    if process not in PROCESS_LIBRARIES:
        raise SystemExit(f"unknown process {process}; one of {' '.join(PROCESS_LIBRARIES)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for path in [models / "cornerMOSlv.lib"] + [osdi / name for name in OSDI_FILES]:
        if not path.exists():
            raise SystemExit(f"kit file missing: {path}")
    libraries = PROCESS_LIBRARIES[process]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("\n".join([
        f"* {process}",
        f".lib {models}/cornerMOSlv.lib {libraries['mos']}",
        f".lib {models}/cornerMOShv.lib {libraries['mos']}",
        f".lib {models}/cornerRES.lib {libraries['res']}",
        f".lib {models}/cornerCAP.lib {libraries['cap']}",
        f".lib {models}/cornerHBT.lib {libraries['hbt']}",
        f".lib {models}/cornerDIO.lib {libraries['dio']}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        "",
    ]))
    (workdir / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        + [f"osdi {osdi / name}" for name in OSDI_FILES]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(workdir)
    return header


def fit_standalone(process, vdd, temp, workdir, pre_layout=0):
    """Fit at a corner outside sign-off, with the kit's own corner libraries.

    The default is a drawn device (pre_layout=0), since the standby row judges the drawn array.
    """
    header = standalone_header(process, vdd, temp, workdir)
    return fit_corner(header, workdir, temp, pre_layout)


def leakage_model(process="ff", vdd=1.32, temp=85.0, workdir="build/model_fit", pre_layout=0):
    """model_leakage(sizing, vdd, temp) in pA per bit, fitted once at PROCESS (see leakage.sized_cell)."""
    fits, _ = fit_standalone(process, vdd, temp, workdir, pre_layout)
    return functools.partial(leakage.model_leakage, fits=fits)


def command_fit(arguments):
    fits, errors = fit_standalone(arguments.process, arguments.vdd, arguments.temp,
                                  arguments.workdir, arguments.pre_layout)
    print_coefficients(fits, errors)
    cell = read_cell(arguments.cell, "juram_bitcell")
    total = print_cell(cell, fits, arguments.vdd, arguments.temp)
    print(f"\nmodel_leakage_per_bit_pa = {total:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.juram_model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="sign-off command bench, run by signoff at one corner")
    fit = commands.add_parser("fit", help="fit at one corner with the kit's libraries")
    fit.add_argument("--process", default="ff", choices=sorted(PROCESS_LIBRARIES))
    fit.add_argument("--vdd", type=float, default=1.32)
    fit.add_argument("--temp", type=float, default=85.0)
    fit.add_argument("--workdir", default="build/model_fit")
    fit.add_argument("--cell", default=str(CELL_SCHEMATIC))
    fit.add_argument("--pre-layout", type=int, choices=(0, 1), default=0,
                     help="the kit's device flag: 0 drawn (default), 1 schematic")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            return bench()
        return command_fit(arguments)
    except (ngspice.SimulationError, leakage.FitError, NetlistError, MissingPart,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
