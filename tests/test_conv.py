"""Known answers of the conversion gain and the supply current."""
import math
import subprocess
import sys

import numpy as np
import pytest

from meas import conv
from meas.spectrum import MeasureError, read_record
from tests.conftest import uneven_time

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def conv_record(record, port_peak, if_peak, idd=4e-3, name="conv.txt"):
    t = uneven_time(0.6e-6)
    return record(name, {
        "time": t,
        "port": port_peak * np.cos(2 * np.pi * 2.405e9 * t) + 0.002 * np.cos(2 * np.pi * 2.4e9 * t),
        "vif": if_peak * np.cos(2 * np.pi * 5e6 * t + 1.0) + 0.6,
        "idd": idd + 1e-4 * np.sin(2 * np.pi * 2.4e9 * t),
    })


def test_gain_known_answer(record):
    got = conv.gain_db(read_record(conv_record(record, 0.01, 0.04)))
    assert abs(got - 20 * math.log10(4)) < 0.02  # 12.04 dB; a factor of 2 is 6 dB away


def test_gain_sign(record):
    got = conv.gain_db(read_record(conv_record(record, 0.04, 0.01)))
    assert abs(got + 20 * math.log10(4)) < 0.02  # a loss reads negative


def test_idd_mean(record):
    got = conv.mean_ma(read_record(conv_record(record, 0.01, 0.04, idd=4.5e-3)), "idd")
    assert abs(got - 4.5) < 0.01


def test_post_prints_figures(record, tmp_path):
    conv_record(record, 0.01, 0.03)
    out = subprocess.run([sys.executable, "-m", "meas.conv"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert out.returncode == 0, out.stderr
    figures = dict(line.split(" = ") for line in out.stdout.strip().split("\n"))
    assert abs(float(figures["gain_db"]) - 9.54) < 0.02 and abs(float(figures["idd_ma"]) - 4.0) < 0.01


def test_post_fails_without_record(tmp_path):
    out = subprocess.run([sys.executable, "-m", "meas.conv"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert out.returncode != 0 and "gain_db" not in out.stdout


def test_post_fails_without_run_folder():
    out = subprocess.run([sys.executable, "-m", "meas.conv"], cwd=ROOT, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"})
    assert out.returncode != 0 and out.stdout == ""


def test_gain_fails_without_if_column(record):
    t = uneven_time(0.6e-6)
    path = record("conv.txt", {"time": t, "port": np.cos(2 * np.pi * 2.405e9 * t)})
    with pytest.raises(MeasureError, match="no column"):
        conv.gain_db(read_record(path))
