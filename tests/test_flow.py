"""Known answers of the flow's figures (flow/figures.py, flow/run.sh) on small reports
in tests/cases/flow: each corner's slack and the worst over the corners in either
order, and a missing or garbled report that must fail without printing its figure."""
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


CORNERS = ("slow_hot.rpt", "slow_cold.rpt", "fast.rpt")
EACH = {"slow_hot_setup_slack_ns": "0.6568", "slow_hot_hold_slack_ns": "0.1868",
        "slow_cold_setup_slack_ns": "0.6034", "slow_cold_hold_slack_ns": "0.3093",
        "fast_setup_slack_ns": "1.1182", "fast_hold_slack_ns": "0.1059"}


def test_known_answer():
    run = cli("route.json", *CORNERS)
    assert run.returncode == 0, run.stderr
    # setup binds at ss -40 C, hold at ff: each figure from a different report, and
    # neither from ss 100 C
    assert printed(run.stdout) == {**EACH, "setup_slack_ns": "0.6034",
                                   "hold_slack_ns": "0.1059", "violations": "2"}
    assert run.stdout.splitlines()[-3:] == [
        "setup_slack_ns = 0.6034", "hold_slack_ns = 0.1059", "violations = 2"]


def test_each_corner_in_the_order_given():
    run = cli("route.json", "fast.rpt", "slow_cold.rpt", "slow_hot.rpt")
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()[:6]] == [
        "fast_setup_slack_ns", "fast_hold_slack_ns", "slow_cold_setup_slack_ns",
        "slow_cold_hold_slack_ns", "slow_hot_setup_slack_ns", "slow_hot_hold_slack_ns"]
    assert printed(run.stdout) == {**EACH, "setup_slack_ns": "0.6034",
                                   "hold_slack_ns": "0.1059", "violations": "2"}


@pytest.mark.parametrize("order", [("slow_hot.rpt", "slow_cold.rpt", "fast.rpt"),
                                   ("slow_cold.rpt", "slow_hot.rpt", "fast.rpt"),
                                   ("fast.rpt", "slow_cold.rpt", "slow_hot.rpt")])
def test_worst_in_both_orders(order):
    assert figures.worst_slack(texts(*order), "max") == 0.6034
    assert figures.worst_slack(texts(*order), "min") == 0.1059


@pytest.mark.parametrize("order", [("slow_hot.rpt", "slow_cold.rpt"),
                                   ("slow_cold.rpt", "slow_hot.rpt")])
def test_slow_corners_in_both_orders(order):
    # the two slow corners alone: the colder's setup, the hotter's hold
    assert figures.worst_slack(texts(*order), "max") == 0.6034
    assert figures.worst_slack(texts(*order), "min") == 0.1868


@pytest.mark.parametrize("order", [("slow_hot.rpt", "slow_cold.rpt", "fast_failing.rpt"),
                                   ("fast_failing.rpt", "slow_cold.rpt", "slow_hot.rpt")])
def test_negative_slack_wins_in_both_orders(order):
    run = cli("route.json", *order)
    assert run.returncode == 0, run.stderr
    got = printed(run.stdout)
    assert got["fast_hold_slack_ns"] == "-0.0420"
    assert (got["setup_slack_ns"], got["hold_slack_ns"]) == ("0.6034", "-0.0420")


@pytest.mark.parametrize("absent", [0, 1, 2])
def test_missing_corner_report_fails(absent):
    reports = list(CORNERS)
    reports[absent] = "absent.rpt"
    run = cli("route.json", *reports)
    assert run.returncode == 1
    got = printed(run.stdout)
    # never a slack from some corners alone, never a 0 in place of a value
    assert got == {"violations": "2"}
    assert "absent.rpt" in run.stderr


@pytest.mark.parametrize("bad", ["slow_hot_garbled.rpt", "slow_hot_untimed.rpt",
                                 "slow_cold_badname.rpt"])
def test_garbled_report_fails(bad):
    run = cli("route.json", bad, "slow_cold.rpt", "fast.rpt")
    assert run.returncode == 1
    got = printed(run.stdout)
    assert "setup_slack_ns" not in got and "hold_slack_ns" not in got
    # no corner's own figure either, once one report is garbled
    assert got == {"violations": "2"}


def test_truncated_report_fails_its_figure_only():
    run = cli("route.json", "fast.rpt", "slow_cold.rpt", "slow_hot_truncated.rpt")
    assert run.returncode == 1
    assert printed(run.stdout) == {
        "fast_setup_slack_ns": "1.1182", "fast_hold_slack_ns": "0.1059",
        "slow_cold_setup_slack_ns": "0.6034", "slow_cold_hold_slack_ns": "0.3093",
        "slow_hot_setup_slack_ns": "0.6568", "setup_slack_ns": "0.6034", "violations": "2"}


def test_same_corner_twice_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_slack(texts("slow_hot.rpt", "slow_hot.rpt"), "max")
    run = cli("route.json", "slow_cold.rpt", "slow_cold.rpt", "fast.rpt")
    assert run.returncode == 1
    assert printed(run.stdout) == {"violations": "2"}


@pytest.mark.parametrize("route", ["route_garbled.json", "route_nocount.json", "absent.json"])
def test_bad_route_metrics_fail(route):
    run = cli(route, *CORNERS)
    assert run.returncode == 1
    assert "violations" not in printed(run.stdout)


FAKE_FLOW = """\
finish:
\t{finish}
run:
\tcp $(CASES)/$(BIELT_CORNER).rpt $(BIELT_STA_REPORT)
"""
ROUTE_METRICS = ("mkdir -p $(WORK_HOME)/logs/sky130hd/$(BIELT_SEQUENCER_TOP)/$(FLOW_VARIANT) && "
                 "cp $(CASES)/route.json $(WORK_HOME)/logs/sky130hd/$(BIELT_SEQUENCER_TOP)/$(FLOW_VARIANT)/5_2_route.json")


def run_script(tmp_path, finish, *form):
    """flow/run.sh (in the form given, if any) against a stand-in for the flow's Makefile."""
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(FAKE_FLOW.format(finish=finish))
    env = dict(os.environ, FLOW_HOME=str(home), PDK_ROOT=str(tmp_path), CASES=str(CASES),
               SIGNOFF_DIR=str(tmp_path / "out"), NUM_CORES="1")
    return subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), *form], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_prints_the_figures_last(tmp_path):
    run = run_script(tmp_path, ROUTE_METRICS)
    assert run.returncode == 0, run.stdout + run.stderr
    # every corner of config.mk's CORNERS timed, the slow ones first
    assert run.stdout.splitlines()[-9:] == [
        "slow_hot_setup_slack_ns = 0.6568", "slow_hot_hold_slack_ns = 0.1868",
        "slow_cold_setup_slack_ns = 0.6034", "slow_cold_hold_slack_ns = 0.3093",
        "fast_setup_slack_ns = 1.1182", "fast_hold_slack_ns = 0.1059",
        "setup_slack_ns = 0.6034", "hold_slack_ns = 0.1059", "violations = 2"]


def test_script_times_the_corners_of_the_configuration():
    config = (ROOT / "flow" / "config.mk").read_text()
    corners = next(line.split("=", 1)[1].split() for line in config.splitlines()
                   if line.startswith("export CORNERS "))
    assert corners == ["slow_hot", "slow_cold", "fast"]
    script = (ROOT / "flow" / "run.sh").read_text()
    assert f'corners="{" ".join(corners)}"' in script
    assert "ss_n40C_1v60.lib" in config and "ss_100C_1v60.lib" in config


def test_script_fails_with_the_flow(tmp_path):
    run = run_script(tmp_path, "exit 1")
    assert run.returncode != 0
    assert printed(run.stdout) == {}


def test_script_fails_without_reports(tmp_path):
    run = run_script(tmp_path, "true")  # the flow "passes" but leaves no metrics
    assert run.returncode != 0
    assert "violations" not in printed(run.stdout)


def test_script_routes_the_pairs_form(tmp_path):
    # the pair's form is sequencer_iq, under a variant of its own
    run = run_script(tmp_path, ROUTE_METRICS, "iq")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "flow: sequencer_iq," in run.stdout
    assert (tmp_path / "out" / "logs" / "sky130hd" / "sequencer_iq" / "bielt_iq" / "5_2_route.json").is_file()
    assert run.stdout.splitlines()[-1] == "violations = 2"


def test_script_refuses_an_unknown_form(tmp_path):
    run = run_script(tmp_path, ROUTE_METRICS, "quad")
    assert run.returncode == 2
    assert printed(run.stdout) == {}
