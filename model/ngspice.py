"""ngspice runs for the model"""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERRORS = ("error", "timestep too small", "singular matrix", "no convergence", "aborted")


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable result."""


def environment():
    """Header, netlist, work folder and corner that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "workdir": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "corner": os.environ.get("SIGNOFF_CORNER", os.environ["SIGNOFF_PROCESS"]),
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def parse_figures(text, source="ngspice output"):
    """Every 'name = number' line, last value wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck_text, workdir, name, timeout=900, expect=()):
    """Write DECK_TEXT as NAME.sp in WORKDIR, run ngspice in batch mode, return its figures.

    Raises SimulationError when ngspice fails, times out, reports an error, or leaves out
    a figure named in EXPECT.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    print(f"ngspice {deck}", flush=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=workdir, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: timed out after {timeout} s") from error
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error

    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ERRORS) and "no error" not in lowered:
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")

    figures = parse_figures(output, str(log))
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SimulationError(f"{deck}: printed no {', '.join(missing)} (see {log})")
    return figures, output
