"""Known answers of the attenuator step error."""
import math

import numpy as np
import pytest

from meas import steps
from meas.spectrum import MeasureError
from tests.conftest import uneven_time


def write_steps(record, db):
    t = uneven_time(0.3e-6)
    for k, level in enumerate(db):
        amp = 0.1 * 10 ** (level / 20)
        record(f"atten_{k}.txt", {"time": t, "vif": amp * np.cos(2 * np.pi * 20e6 * t) + 0.6
                                  + 0.01 * np.cos(2 * np.pi * 2.42e9 * t)})


def test_exact_steps(record, tmp_path):
    write_steps(record, [0, -3, -6, -9])
    got = steps.measure(tmp_path)
    assert got["step_error_db"] < 0.01
    assert abs(got["if_0db_mv"] - 100) < 0.5


@pytest.mark.parametrize("db, worst", [([0, -3.5, -6.1, -9.2], 0.5), ([0, -3.1, -6.2, -8.3], 0.7)])
def test_worst_step_in_both_orders(record, tmp_path, db, worst):
    write_steps(record, db)
    assert abs(steps.measure(tmp_path)["step_error_db"] - worst) < 0.01


def test_step_sign():
    err = steps.errors([1.0, 10 ** (-2.0 / 20), 10 ** (-6 / 20), 10 ** (-9 / 20)])
    assert abs(err[0] - 1.0) < 1e-9  # 2 dB down against 3 nominal reads +1, not -1


def test_missing_setting(record, tmp_path):
    write_steps(record, [0, -3, -6])
    with pytest.raises(MeasureError, match="no record"):
        steps.measure(tmp_path)


def test_dead_setting():
    with pytest.raises(MeasureError):
        steps.errors([1.0, 0.0, 0.5, 0.3])
