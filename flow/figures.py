"""The flow's three figures, read from its own reports.

    python3 flow/figures.py --route ROUTE_METRICS CORNER_REPORT [CORNER_REPORT ...]

Each CORNER_REPORT is one corner's timing (flow/corners.tcl): a 'corner NAME' line,
then OpenSTA's 'worst slack max X' and 'worst slack min X'. Each corner's are printed
as NAME_setup_slack_ns and NAME_hold_slack_ns, in the order given, and the least over
the corners as setup_slack_ns and hold_slack_ns. ROUTE_METRICS is the detailed
routing stage's metrics (ORFS logs/.../5_2_route.json), whose
detailedroute__route__drc_errors is the count left when routing ended. A figure whose
report is absent, or lacks or garbles its entry, is not printed, and the exit is 1.
Standard library only.
"""
import json
import math
import re
import sys

CORNER = re.compile(r"^corner (\S+)\s*$", re.M)
# a corner's name becomes part of its figures' names
CORNER_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
# OpenSTA prints a huge number when no path reaches a check; no real slack is near it
UNTIMED_NS = 1e6
DRC_ERRORS = "detailedroute__route__drc_errors"


class FigureError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FigureError(f"{path}: {e.strerror}") from e


def corner_report(text, where="report"):
    """(corner, {'max': setup slack, 'min': hold slack}) of one corner's report, in ns."""
    names = CORNER.findall(text)
    if len(names) != 1:
        raise FigureError(f"{where}: {len(names)} 'corner' lines, not one")
    if not CORNER_NAME.match(names[0]):
        raise FigureError(f"{where}: corner name {names[0]!r} is not a figure's name")
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FigureError(f"{where}: two 'worst slack {side}' lines")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"{where}: 'worst slack {side}' reads {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise FigureError(f"{where}: 'worst slack {side}' is {value}: no path timed")
        found[side] = slack
    return names[0], found


def corner_slacks(texts):
    """[(where, corner, slacks)] of [(where, text)], one report per corner, in order."""
    if not texts:
        raise FigureError("no corner report")
    found, seen = [], set()
    for where, text in texts:
        corner, slacks = corner_report(text, where)
        if corner in seen:
            raise FigureError(f"{where}: corner {corner} again")
        seen.add(corner)
        found.append((where, corner, slacks))
    return found


def worst_slack(texts, side):
    """The least 'worst slack SIDE' over [(where, text)], one report per corner, each
    giving it."""
    worst = None
    for where, corner, slacks in corner_slacks(texts):
        if side not in slacks:
            raise FigureError(f"{where}: no 'worst slack {side}' line")
        worst = slacks[side] if worst is None else min(worst, slacks[side])
    return worst


def violations(text, where="route metrics"):
    """The violations that the detailed router left, from its stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as e:
        raise FigureError(f"{where}: not JSON ({e.msg})") from None
    if not isinstance(metrics, dict) or DRC_ERRORS not in metrics:
        raise FigureError(f"{where}: no {DRC_ERRORS}")
    count = metrics[DRC_ERRORS]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{where}: {DRC_ERRORS} reads {count!r}")
    return count


def figures(route, corners):
    """(lines 'name = value' that could be read, errors)."""
    lines, errors, texts = [], [], []
    for path in corners:
        try:
            texts.append((path, read(path)))
        except FigureError as e:
            errors.append(str(e))
    sides = (("setup_slack_ns", "max"), ("hold_slack_ns", "min"))
    try:
        each = corner_slacks(texts) if len(texts) == len(corners) else []
    except FigureError:
        each = []  # the worst figures below name the fault
    for where, corner, slacks in each:
        for name, side in sides:
            if side in slacks:
                lines.append(f"{corner}_{name} = {slacks[side]:.4f}")
    for name, side in sides:
        try:
            if len(texts) < len(corners):
                raise FigureError("a corner report is missing")
            lines.append(f"{name} = {worst_slack(texts, side):.4f}")
        except FigureError as e:
            errors.append(f"{name}: {e}")
    try:
        lines.append(f"violations = {violations(read(route), route)}")
    except FigureError as e:
        errors.append(f"violations: {e}")
    return lines, errors


def main(argv):
    if len(argv) < 3 or argv[0] != "--route":
        print("usage: figures.py --route ROUTE_METRICS CORNER_REPORT...", file=sys.stderr)
        return 2
    lines, errors = figures(argv[1], argv[2:])
    for error in errors:
        print(f"figures: {error}", file=sys.stderr)
    for line in lines:
        print(line)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
