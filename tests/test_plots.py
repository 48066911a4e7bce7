"""Known answers for the datasheet plots' readings (doc/plots.py), on tests/cases/plots."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_figures_from_post_and_run_logs():
    found = plots.figures(CASES / "run_a")
    assert found["if_0db_mv"] == pytest.approx(63.3465)
    assert found["threshold_pins_mv"] == pytest.approx(26.55)


def test_pass_margin_known_answer():
    # docs/selftest.md's tt row: 63.35 mV at 0 dB, -3 dB step error +0.011 dB, 26.55 mV
    assert plots.pass_margin_db(63.3465, 0.011392, 26.55) == pytest.approx(4.5646, abs=1e-3)


def test_pass_margin_follows_the_step_error_sign_and_the_threshold():
    base = plots.pass_margin_db(60.0, 0.0, 30.0)
    assert base == pytest.approx(20 * 0.30103 - 3, abs=1e-3)
    assert plots.pass_margin_db(60.0, 0.5, 30.0) == pytest.approx(base + 0.5)
    assert plots.pass_margin_db(60.0, -0.5, 30.0) == pytest.approx(base - 0.5)
    # a threshold twice as high costs 6 dB, not a gain
    assert plots.pass_margin_db(60.0, 0.0, 60.0) == pytest.approx(base - 6.0206, abs=1e-3)


def test_a_missing_figure_or_run_fails(tmp_path):
    with pytest.raises(plots.RecordError):
        plots.figure(CASES / "run_a", "gain_db")
    with pytest.raises(plots.RecordError):
        plots.figures(tmp_path / "nothing")
    with pytest.raises(plots.RecordError):
        plots.pass_margin_db(0.0, 0.0, 26.0)


def test_a_garbled_number_fails():
    with pytest.raises(plots.RecordError):
        plots.figures(CASES / "run_garbled")


def test_a_bench_folder_with_two_runs_fails():
    with pytest.raises(plots.RecordError):
        plots.the_run(CASES)
