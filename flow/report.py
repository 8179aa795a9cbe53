#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

STAGES = "ihp-sg13g2/sukcco/base"
CORNERS = ("slow", "fast")

# the flow's merged metric and the worse corner agree to within rounding
METRIC_TOLERANCE_NS = 1e-3

# antenna diodes, which the routed netlist leaves out, have no activity, but a
# dump that misses the design's names must fail
LEAST_ANNOTATED = 0.95
INSTANCES = ("frame", "decimator")


class ReportError(Exception):
    pass


def read_metrics(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: '{text}' is not a number") from None
    # OpenSTA gives a huge slack where nothing is constrained
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise ReportError(f"{where}: {text} is no slack of a timed path")
    return value


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} = {value!r} is not a number")
    return value


def corner_slacks(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    slacks = {}
    corner = None
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"corner (\S+)", line)
        if match:
            corner = match.group(1)
            slacks[corner] = {}
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not match or corner is None:
            raise ReportError(f"{path}: unexpected line '{line}'")
        slacks[corner][match.group(1)] = number(match.group(2), f"{path}, corner {corner}")
    for name in CORNERS:
        if name not in slacks:
            raise ReportError(f"{path} has no corner {name}")
        for side in ("max", "min"):
            if side not in slacks[name]:
                raise ReportError(f"{path}: corner {name} has no worst {side} slack")
    return slacks


def positive(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ReportError(f"{path}: {what} {text} is not a positive number")
    return value


def power(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    corner = None
    pins = None
    powers = {}
    area = None
    seen = set()
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        words = line.split()
        key = " ".join(words[:1] if words[0] == "corner" else words[:2])
        if key in seen:
            raise ReportError(f"{path}: '{key}' is given twice")
        seen.add(key)
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
        elif len(words) == 5 and words[:2] == ["pins", "annotated"] and words[3] == "of":
            if not (words[2].isdigit() and words[4].isdigit()):
                raise ReportError(f"{path}: '{line}' does not count pins")
            pins = int(words[2]), int(words[4])
        elif len(words) == 3 and words[0] == "power" and words[1] in INSTANCES + ("design",):
            powers[words[1]] = positive(words[2], f"power of {words[1]}", path)
        elif len(words) == 3 and words[:2] == ["area", "design"]:
            area = positive(words[2], "area", path)
        else:
            raise ReportError(f"{path}: unexpected line '{line}'")

    if corner != "tt":
        raise ReportError(f"{path}: the power is not of the typical corner")
    if pins is None:
        raise ReportError(f"{path} has no count of annotated pins")
    if pins[1] == 0 or pins[0] < LEAST_ANNOTATED * pins[1]:
        raise ReportError(f"{path}: only {pins[0]} of {pins[1]} pins have the bench's activity")
    for name in INSTANCES + ("design",):
        if name not in powers:
            raise ReportError(f"{path} has no power of {name}")
    if area is None:
        raise ReportError(f"{path} has no area")
    if sum(powers[name] for name in INSTANCES) > powers["design"] * (1 + 1e-3):
        raise ReportError(f"{path}: the instances draw more than the design")
    return powers, area


def figures(work):
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    violations = metric(route, "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise ReportError(f"{route_path}: {violations} is no violation count")

    finish_path = logs / "6_report.json"
    if not finish_path.is_file():
        raise ReportError(f"{finish_path} is missing, so the flow did not finish")
    finish = read_metrics(finish_path)
    errors = metric(finish, "finish__flow__errors__count", finish_path)
    if errors != 0:
        raise ReportError(f"{finish_path}: the flow reported {errors} errors")

    slacks = corner_slacks(reports / "6_finish_corners.rpt")
    setup = min(slacks[name]["max"] for name in CORNERS)
    hold = min(slacks[name]["min"] for name in CORNERS)

    for value, key in ((setup, "finish__timing__setup__ws"), (hold, "finish__timing__hold__ws")):
        merged = metric(finish, key, finish_path)
        if abs(merged - value) > METRIC_TOLERANCE_NS:
            raise ReportError(f"{finish_path}: {key} = {merged} disagrees with the worse corner's {value}")

    powers, area = power(reports / "6_power.rpt")

    return {
        "setup_slack_ns": f"{setup:.4f}",
        "hold_slack_ns": f"{hold:.4f}",
        "violations": f"{int(violations)}",
        "logic_area_um2": f"{area:.1f}",
        "frame_power_uw": f"{powers['frame'] * 1e6:.2f}",
        "decimator_power_uw": f"{powers['decimator'] * 1e6:.2f}",
        "logic_power_uw": f"{powers['design'] * 1e6:.2f}",
    }


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent.parent / "build" / "flow"
    try:
        found = figures(work)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
