import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def run(corners, metrics="route.json", report="route_drc.rpt"):
    arguments = []
    for name, file in corners:
        arguments += ["--corner", f"{name}={CASES / file}"]
    arguments += ["--route-metrics", str(CASES / metrics), "--route-report", str(CASES / report)]
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *arguments],
                          capture_output=True, text=True)


def figures_of(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return values


def test_known_answer():
    result = run([("slow", "slow.log"), ("fast", "fast.log")])
    assert result.returncode == 0, result.stderr
    # setup worst at slow, hold worst at fast
    assert figures_of(result.stdout) == {
        "setup_slack_ns": "8.6305",
        "hold_slack_ns": "0.0809",
        "route_violations": "0",
    }


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_corner(order):
    files = {"slow": "slow.log", "fast": "fast_worse.log"}
    slacks = figures.worst_slacks([(name, CASES / files[name]) for name in order])
    assert slacks == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.04}


def test_negative_slack_is_printed_not_clipped():
    result = run([("slow", "slow.log"), ("fast", "fast_worse.log")])
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["setup_slack_ns"] == "-0.2500"
    assert figures_of(result.stdout)["hold_slack_ns"] == "-0.0400"


def test_violations_counted_from_router_and_report():
    result = run([("slow", "slow.log"), ("fast", "fast.log")], "route_two.json", "route_drc_two.rpt")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["route_violations"] == "2"


@pytest.mark.parametrize("corners,metrics,report,says", [
    ([("slow", "slow.log"), ("fast", "fast_garbled.log")], "route.json", "route_drc.rpt", "not a number"),
    ([("slow", "slow.log"), ("fast", "fast_no_hold.log")], "route.json", "route_drc.rpt", "no hold_slack_ns"),
    ([("slow", "slow.log"), ("fast", "fast_unconstrained.log")], "route.json", "route_drc.rpt", "no constrained path"),
    ([("slow", "slow.log"), ("fast", "missing.log")], "route.json", "route_drc.rpt", "can't be read"),
    ([("fast", "slow.log")], "route.json", "route_drc.rpt", "expected fast"),
    ([], "route.json", "route_drc.rpt", "no corner"),
    ([("slow", "slow.log")], "route_no_count.json", "route_drc.rpt", "no count"),
    ([("slow", "slow.log")], "route_cut.json", "route_drc.rpt", "not JSON"),
    ([("slow", "slow.log")], "route.json", "missing.rpt", "can't be read"),
    ([("slow", "slow.log")], "route_two.json", "route_drc.rpt", "lists 0"),
    ([("slow", "slow.log")], "route.json", "route_drc_two.rpt", "lists 2"),
])
def test_bad_input_fails_without_figures(corners, metrics, report, says):
    result = run(corners, metrics, report)
    assert result.returncode != 0
    assert result.stdout == ""
    assert says in result.stderr
