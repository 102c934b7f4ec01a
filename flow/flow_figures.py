"""JURAM sequencer flow figures."""

import argparse
import json
import sys
from pathlib import Path

SLACK_CORNERS = ("slow", "fast")
DELAY_CORNERS = ("slow", "typical", "fast")
OUTPUTS = ("pc_b", "wl_en", "we", "se", "a", "d", "ready", "slp")
LATE_CHECKS = ("setup", "output", "recovery", "bound")
EARLY_CHECKS = ("hold", "output", "removal", "bound")

# required-time lines of OpenSTA's full path report, and the check each one marks
CHECK_LINES = (
    ("max_delay", "bound"),
    ("min_delay", "bound"),
    ("output external delay", "output"),
    ("library setup time", "setup"),
    ("library hold time", "hold"),
    ("library recovery time", "recovery"),
    ("library removal time", "removal"),
)


class FlowError(Exception):
    pass


def number(token, source):
    try:
        return float(token)
    except ValueError:
        raise FlowError(f"{source}: {token!r} is no number") from None


def parse_paths(text, source="report"):
    """Split an OpenSTA full path report into its paths."""
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise FlowError(f"{source}: no timing paths")
    paths = []
    for block in blocks:
        path = dict.fromkeys(("endpoint", "type", "check", "launch", "arrival", "slack"))
        kind = ""
        lines = [line.strip() for line in block.splitlines()]
        for index, line in enumerate(lines):
            tokens = line.split()
            if line.startswith("Endpoint:") and len(tokens) > 1:
                path["endpoint"] = tokens[1]
                kind = line if "(" in line else lines[min(index + 1, len(lines) - 1)]
            elif line.startswith("Path Type:") and len(tokens) > 2:
                path["type"] = tokens[2]
            elif line.endswith("edge)") and "clock" in tokens[1:] and path["launch"] is None:
                path["launch"] = number(tokens[tokens.index("clock") - 1], source)
            elif line.endswith("data arrival time") and path["arrival"] is None:
                path["arrival"] = number(tokens[0], source)
            elif "slack (" in line:
                path["slack"] = number(tokens[0], source)
            elif path["check"] is None:
                path["check"] = next((name for marker, name in CHECK_LINES if line.endswith(marker)),
                                     None)
        if None in (path["endpoint"], path["type"], path["check"], path["arrival"], path["slack"]):
            raise FlowError(f"{source}: unreadable path to {path['endpoint'] or 'an unnamed endpoint'}")
        path["output"] = "output port" in kind
        paths.append(path)
    return paths


def port_name(endpoint):
    return endpoint.split("[")[0]


def corner_figures(late_text, early_text, corner):
    """Worst slacks and clock-to-output delays at one corner."""
    late = parse_paths(late_text, f"{corner} late paths")
    early = parse_paths(early_text, f"{corner} early paths")
    if any(path["type"] != "max" for path in late) or any(path["type"] != "min" for path in early):
        raise FlowError(f"{corner}: late and early path reports are mixed up")

    figures = {}
    for name, paths, checks in (("late", late, LATE_CHECKS), ("early", early, EARLY_CHECKS)):
        for check in checks:
            slacks = [path["slack"] for path in paths if path["check"] == check]
            if slacks:
                figures[f"{name}_{check}"] = min(slacks)

    delays = {}
    for name, paths in (("late", late), ("early", early)):
        for path in paths:
            if not path["output"]:
                continue
            if path["launch"] is None:
                raise FlowError(f"{corner}: no launching edge on the path to {path['endpoint']}")
            delays.setdefault(path["endpoint"], {})[name] = path["arrival"] - path["launch"]
    missing = set(OUTPUTS) - {port_name(endpoint) for endpoint in delays}
    if missing:
        raise FlowError(f"{corner}: no clock-to-output path to {', '.join(sorted(missing))}")
    for endpoint, pair in delays.items():
        if set(pair) != {"late", "early"}:
            raise FlowError(f"{corner}: {endpoint} lacks a late or an early path")
    figures["delays"] = delays
    return figures


def worst_slack(corners, side, checks):
    found = [corners[name][f"{side}_{check}"] for name in corners for check in checks
             if f"{side}_{check}" in corners[name]]
    if not found:
        raise FlowError(f"no {side} checks were timed")
    return min(found)


def route_violations(metrics):
    """DRC errors and antenna nets left by the detailed router."""
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"route metrics lack {', '.join(missing)}")
    counts = [metrics[key] for key in keys]
    if any(not isinstance(count, int) or count < 0 for count in counts):
        raise FlowError(f"route metrics hold no counts: {counts}")
    return sum(counts)


def delay_lines(corners):
    """Latest clock-to-output delay of each corner as SPICE parameters."""
    values = " ".join(
        f"seq_delay_{name}={max(pair['late'] for pair in corners[name]['delays'].values()):.3f}n"
        for name in DELAY_CORNERS)
    return [
        "* JURAM sequencer clock-to-output delays",
        "* Generated by flow/flow_figures.py from the routed sequencer (flow/run_flow.sh), so do not",
        "* edit. Each is the latest arrival at pc_b, wl_en, we, se, a, d, ready or slp after the clk",
        "* edge that launched it, with extracted wires and the 5 % late derate, on the kit's Liberty",
        "* at 1.08 V and 125 C (slow), 1.2 V and 25 C (typical) and 1.32 V and -40 C (fast).",
        f".param {values}",
    ]


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the flow's run folder")
    parser.add_argument("--write-delays", metavar="INC", help="write the delay parameters here")
    parser.add_argument("--compare-delays", metavar="INC",
                        help="fail unless this file holds the same delay parameters")
    args = parser.parse_args(argv)
    run = Path(args.run)

    try:
        corners = {}
        for name in DELAY_CORNERS:
            setup = read(run / "timing" / f"{name}.setup")
            if setup.strip():
                raise FlowError(f"check_setup at the {name} corner:\n{setup.strip()}")
            corners[name] = corner_figures(read(run / "timing" / f"{name}.max"),
                                           read(run / "timing" / f"{name}.min"), name)
        try:
            metrics = json.loads(read(run / "route.json"))
        except json.JSONDecodeError as error:
            raise FlowError(f"route metrics are no JSON: {error}") from None
        violations = route_violations(metrics)
        slack = {name: corners[name] for name in SLACK_CORNERS}
        figures = {
            "setup_slack_ns": worst_slack(slack, "late", LATE_CHECKS),
            "hold_slack_ns": worst_slack(slack, "early", EARLY_CHECKS),
            "recovery_slack_ns": worst_slack(slack, "late", ("recovery",)),
            "removal_slack_ns": worst_slack(slack, "early", ("removal",)),
        }
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    # clock-to-output of every port, for the log
    for name in DELAY_CORNERS:
        delays = corners[name]["delays"]
        for port in OUTPUTS:
            bits = [pair for endpoint, pair in delays.items() if port_name(endpoint) == port]
            print(f"clock to {port:5s} at {name:7s}: "
                  f"{min(pair['early'] for pair in bits):.3f} to "
                  f"{max(pair['late'] for pair in bits):.3f} ns")

    # setup and hold take in the output budgets, the reset bound, recovery and removal
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    print(f"route_violations = {violations}")
    for name in DELAY_CORNERS:
        delays = corners[name]["delays"].values()
        print(f"clock_to_output_{name}_ns = {max(pair['late'] for pair in delays):.4f}")
        print(f"clock_to_output_{name}_earliest_ns = {min(pair['early'] for pair in delays):.4f}")

    lines = delay_lines(corners)
    if args.write_delays:
        Path(args.write_delays).write_text("\n".join(lines) + "\n")
        print(f"wrote {args.write_delays}")
    if args.compare_delays:
        try:
            committed = read(args.compare_delays).splitlines()
        except FlowError as error:
            print(f"flow figures: {error}", file=sys.stderr)
            return 1
        if committed != lines:
            print(f"flow figures: {args.compare_delays} differs from the routed sequencer's delays "
                  f"({lines[-1]}). Run make flow and commit it.", file=sys.stderr)
            return 1
        print(f"{args.compare_delays} matches the routed sequencer")
    return 0


if __name__ == "__main__":
    sys.exit(main())
