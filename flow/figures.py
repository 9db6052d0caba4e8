import argparse
import json
import math
import re
import sys

LINE = re.compile(r"^corner (\S+) (setup_slack_ns|hold_slack_ns) (\S+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_METRIC = "detailedroute__route__drc_errors"
# a slack past this is OpenSTA's infinity: no constrained path at all
SLACK_BOUND_NS = 1000.0


class FigureError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{what} {path} can't be read: {error.strerror}") from error


def corner_slacks(text, corner, path):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, figure, value = match.groups()
        if name != corner:
            raise FigureError(f"{path} times corner {name}, expected {corner}")
        if figure in found:
            raise FigureError(f"{path} gives {figure} twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FigureError(f"{path}: {figure} = {value} is not a number") from error
        if not math.isfinite(number) or abs(number) > SLACK_BOUND_NS:
            raise FigureError(f"{path}: {figure} = {value}, no constrained path")
        found[figure] = number
    for figure in ("setup_slack_ns", "hold_slack_ns"):
        if figure not in found:
            raise FigureError(f"{path} has no {figure} for corner {corner}")
    return found


def worst_slacks(corners):
    """corners: list of (name, path). Returns the worst setup and hold over all of them."""
    if not corners:
        raise FigureError("no corner to time")
    worst = {}
    for name, path in corners:
        slacks = corner_slacks(read_text(path, "timing of"), name, path)
        for figure, value in slacks.items():
            worst[figure] = min(worst.get(figure, value), value)
    return worst


def route_violations(metrics_path, report_path):
    """The router's own count, which must agree with the entries of its report."""
    try:
        metrics = json.loads(read_text(metrics_path, "route metrics"))
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics {metrics_path} is not JSON: {error}") from error
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"route metrics {metrics_path} has no count {ROUTE_METRIC}")
    listed = len(VIOLATION.findall(read_text(report_path, "route report")))
    if listed != count:
        raise FigureError(f"router counts {count} violations, its report {report_path} lists {listed}")
    return count


def corner_argument(value):
    name, separator, path = value.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=PATH, got {value}")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="worst slack of the timed corners and the router's violations")
    parser.add_argument("--corner", type=corner_argument, action="append", default=[],
                        metavar="NAME=PATH", help="one timing corner's output")
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--route-report", required=True)
    arguments = parser.parse_args(argv)
    try:
        slacks = worst_slacks(arguments.corner)
        violations = route_violations(arguments.route_metrics, arguments.route_report)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
