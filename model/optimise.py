"""Least-leaking juram_bitcell within the margin rows"""

import argparse
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from model import juram_model, margins

# the six sizes, as log(um), in this order
VARIABLES = (("pull_up", 0), ("pull_up", 1), ("pull_down", 0), ("pull_down", 1), ("access", 0), ("access", 1))
LOWER = np.log([0.15, 0.13, 0.15, 0.13, 0.15, 0.13])
UPPER = np.log([1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
LEAKAGE_NAMES = {"pull_up": "pullup", "pull_down": "pulldown", "access": "access"}

# margin rows: mean minus four sigma at 1.08 V
READ_BOUND = 60.0
WRITE_BOUND = 100.0
POINTS = [(process, 1.08, temp) for process in ("ss", "ff", "sf", "fs") for temp in (-40.0, 85.0)]

# The thin baseline can't read below about 0.87 mV over the adopted cell's tt read margin, and
# the match row allows 5 mV, so the tt mean may fall by no more than 4.1 mV; 1 mV is kept back.
TYPICAL = ("tt", 1.2, 27.0)
TYPICAL_DROP = 3.1

STEP = 0.1
GRID_UM = 0.01


def sizing_of(x, digits=4):
    sizing = {"pull_up": [0, 0], "pull_down": [0, 0], "access": [0, 0]}
    for (role, index), value in zip(VARIABLES, x):
        sizing[role][index] = math.exp(value) if digits is None else round(math.exp(value), digits)
    return {role: tuple(size) for role, size in sizing.items()}


def snapped(x):
    return np.log(np.round(np.exp(x) / GRID_UM) * GRID_UM)


def describe(sizing):
    return ", ".join(f"{role} {w:g}/{l:g}" for role, (w, l) in sizing.items())


def _point(task):
    workdir, sizing, point = task
    process, vdd, temp = point
    header = Path(workdir).parent.parent / "headers" / process / "header.spice"
    result = margins.margins_for_sizing(header, workdir, process, sizing, vdd, temp)
    return {kind: (margin.mean_mv, margin.sigma_mv) for kind, margin in result.items()}


class Problem:
    def __init__(self, workdir, jobs):
        self.workdir = Path(workdir).resolve()
        self.jobs = jobs
        self.runs = 0
        for process in {point[0] for point in POINTS + [TYPICAL]}:
            juram_model.standalone_header(process, 1.08, 27.0, self.workdir / "headers" / process)
        self.leakage = juram_model.leakage_model("ff", 1.32, 85.0, self.workdir / "leakage_fit")

    def leak(self, x):
        # unrounded, so that the solver's small steps see a gradient
        sizing = {LEAKAGE_NAMES[role]: size for role, size in sizing_of(x, None).items()}
        return self.leakage(sizing, 1.32, 85.0)

    def margins(self, xs):
        """Constraint values (each must be at least 0) for every sizing in XS."""
        tasks = []
        for x in xs:
            self.runs += 1
            for point in POINTS + [TYPICAL]:
                name = f"{point[0]}_{point[2]:g}"
                tasks.append((str(self.workdir / f"run{self.runs}" / name), sizing_of(x), point))
        with ProcessPoolExecutor(self.jobs) as pool:
            results = list(pool.map(_point, tasks))
        rows = []
        per = len(POINTS) + 1
        for start in range(0, len(results), per):
            block = results[start:start + per]
            values = []
            for result in block[:-1]:
                read_mean, read_sigma = result["read"]
                write_mean, write_sigma = result["write"]
                values.append(read_mean - 4 * read_sigma - READ_BOUND)
                values.append(write_mean - 4 * write_sigma - WRITE_BOUND)
            values.append(block[-1]["read"][0])
            rows.append((np.array(values), block))
        return rows


def search(problem, start, radius, iterations, log, typical_drop=TYPICAL_DROP):
    x = np.log(start)
    (values, detail), = problem.margins([x])
    typical_floor = values[-1] - typical_drop
    constraint = np.append(values[:-1], values[-1] - typical_floor)
    leak = problem.leak(x)
    log({"step": "start", "sizing": sizing_of(x), "leakage_pa": leak, "constraints": constraint.tolist(),
         "typical_read_mv": values[-1]})

    for iteration in range(iterations):
        # sensitivity of every constraint to every size
        trials = [x + STEP * np.eye(len(x))[k] for k in range(len(x))]
        jacobian = []
        for trial, (trial_values, _) in zip(trials, problem.margins(trials)):
            trial_constraint = np.append(trial_values[:-1], trial_values[-1] - typical_floor)
            jacobian.append((trial_constraint - constraint) / STEP)
        jacobian = np.array(jacobian).T

        # least leakage within the linearised margins and the trust radius
        bounds = [(max(low, value - radius), min(high, value + radius))
                  for low, high, value in zip(LOWER, UPPER, x)]
        linear = {"type": "ineq", "fun": lambda y: constraint + jacobian @ (y - x)}
        best = minimize(problem.leak, x, method="SLSQP", bounds=bounds, constraints=[linear])
        candidate = snapped(best.x)

        # accept only a simulated gain that keeps every row
        (candidate_values, _), = problem.margins([candidate])
        candidate_constraint = np.append(candidate_values[:-1], candidate_values[-1] - typical_floor)
        candidate_leak = problem.leak(candidate)
        accepted = bool(np.all(candidate_constraint >= 0) and candidate_leak < leak)
        log({"step": iteration + 1, "radius": radius, "optimum": sizing_of(best.x),
             "optimum_leakage_pa": float(best.fun), "solver": best.message, "sizing": sizing_of(candidate),
             "leakage_pa": candidate_leak, "constraints": candidate_constraint.tolist(),
             "typical_read_mv": candidate_values[-1], "accepted": accepted})
        if accepted:
            x, constraint, leak = candidate, candidate_constraint, candidate_leak
        else:
            radius /= 2
    return sizing_of(x), leak


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default="build/attempt3")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--iterations", type=int, default=4)
    parser.add_argument("--radius", type=float, default=0.3)
    parser.add_argument("--typical-drop", type=float, default=TYPICAL_DROP,
                        help="mV that the tt read margin may lose; 1000 leaves the baseline match out")
    parser.add_argument("--start", default="0.3,0.45,0.25,0.13,0.2,0.13",
                        help="pull-up, pull-down and access W,L in um")
    arguments = parser.parse_args(argv)

    start = [float(value) for value in arguments.start.split(",")]
    problem = Problem(arguments.workdir, arguments.jobs)
    record = Path(arguments.workdir) / "search.jsonl"
    record.unlink(missing_ok=True)

    def log(entry):
        print(json.dumps(entry), flush=True)
        with record.open("a") as handle:
            handle.write(json.dumps(entry) + "\n")

    sizing, leak = search(problem, start, arguments.radius, arguments.iterations, log, arguments.typical_drop)
    print(f"least-leaking sizing: {describe(sizing)}, {leak:.1f} pA per bit at ff, 1.32 V, 85 C (model)")
    print(f"margin runs: {problem.runs} sizings, CPU {os.times().children_user:.0f} s in ngspice")


if __name__ == "__main__":
    main()
