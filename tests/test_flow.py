"""Known answers of the flow's figures (flow/figures.py, flow/run.sh) on small reports
in tests/cases/flow: the worst slack over the corners in either order, and a missing
or garbled report that must fail without printing its figure."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def texts(*names):
    return [(name, (CASES / name).read_text()) for name in names]


def cli(route, *reports):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "figures.py"), "--route", str(CASES / route),
         *(str(CASES / r) for r in reports)], capture_output=True, text=True)


def printed(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_known_answer():
    run = cli("route.json", "slow.rpt", "fast.rpt")
    assert run.returncode == 0, run.stderr
    # setup binds at slow, hold at fast: each figure from a different report
    assert printed(run.stdout) == {"setup_slack_ns": "0.6568", "hold_slack_ns": "0.1059",
                                   "violations": "2"}
    assert run.stdout.splitlines()[-3:] == [
        "setup_slack_ns = 0.6568", "hold_slack_ns = 0.1059", "violations = 2"]


@pytest.mark.parametrize("order", [("slow.rpt", "fast.rpt"), ("fast.rpt", "slow.rpt")])
def test_worst_in_both_orders(order):
    assert figures.worst_slack(texts(*order), "max") == 0.6568
    assert figures.worst_slack(texts(*order), "min") == 0.1059


@pytest.mark.parametrize("order", [("slow.rpt", "fast_failing.rpt"),
                                   ("fast_failing.rpt", "slow.rpt")])
def test_negative_slack_wins_in_both_orders(order):
    run = cli("route.json", *order)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == {"setup_slack_ns": "0.6568", "hold_slack_ns": "-0.0420",
                                   "violations": "2"}


def test_missing_corner_report_fails():
    run = cli("route.json", "slow.rpt", "absent.rpt")
    assert run.returncode == 1
    got = printed(run.stdout)
    # never a slack from one corner alone, never a 0 in place of a value
    assert "setup_slack_ns" not in got and "hold_slack_ns" not in got
    assert got == {"violations": "2"}
    assert "absent.rpt" in run.stderr


@pytest.mark.parametrize("bad", ["slow_garbled.rpt", "slow_untimed.rpt"])
def test_garbled_report_fails(bad):
    run = cli("route.json", bad, "fast.rpt")
    assert run.returncode == 1
    got = printed(run.stdout)
    assert "setup_slack_ns" not in got
    if bad == "slow_untimed.rpt":
        assert "hold_slack_ns" not in got


def test_truncated_report_fails_its_figure_only():
    run = cli("route.json", "fast.rpt", "slow_truncated.rpt")
    assert run.returncode == 1
    assert printed(run.stdout) == {"setup_slack_ns": "0.6568", "violations": "2"}


def test_same_corner_twice_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_slack(texts("slow.rpt", "slow.rpt"), "max")


@pytest.mark.parametrize("route", ["route_garbled.json", "route_nocount.json", "absent.json"])
def test_bad_route_metrics_fail(route):
    run = cli(route, "slow.rpt", "fast.rpt")
    assert run.returncode == 1
    assert "violations" not in printed(run.stdout)


FAKE_FLOW = """\
finish:
\t{finish}
run:
\tcp $(CASES)/$(BIELT_CORNER).rpt $(BIELT_STA_REPORT)
"""
ROUTE_METRICS = ("mkdir -p $(WORK_HOME)/logs/sky130hd/sequencer/$(FLOW_VARIANT) && "
                 "cp $(CASES)/route.json $(WORK_HOME)/logs/sky130hd/sequencer/$(FLOW_VARIANT)/5_2_route.json")


def run_script(tmp_path, finish):
    """flow/run.sh against a stand-in for the flow's Makefile."""
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(FAKE_FLOW.format(finish=finish))
    env = dict(os.environ, FLOW_HOME=str(home), PDK_ROOT=str(tmp_path), CASES=str(CASES),
               SIGNOFF_DIR=str(tmp_path / "out"), NUM_CORES="1")
    return subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_prints_the_figures_last(tmp_path):
    run = run_script(tmp_path, ROUTE_METRICS)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-3:] == [
        "setup_slack_ns = 0.6568", "hold_slack_ns = 0.1059", "violations = 2"]


def test_script_fails_with_the_flow(tmp_path):
    run = run_script(tmp_path, "exit 1")
    assert run.returncode != 0
    assert printed(run.stdout) == {}


def test_script_fails_without_reports(tmp_path):
    run = run_script(tmp_path, "true")  # the flow "passes" but leaves no metrics
    assert run.returncode != 0
    assert "violations" not in printed(run.stdout)
