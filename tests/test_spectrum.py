"""Known answers of the coherent DFT and the record reader."""
import math

import numpy as np
import pytest

from meas.spectrum import MeasureError, dbm_100, read_record, tone, tones
from tests.conftest import uneven_time, write_record


def test_tone_amplitude_and_phase():
    t = uneven_time(0.3e-6)
    y = 0.3 * np.cos(2 * np.pi * 2.405e9 * t + 0.7) + 0.05 * np.cos(2 * np.pi * 5e6 * t)
    x = tone(t, y, 2.405e9, 0.1e-6, 0.3e-6)
    assert abs(abs(x) - 0.3) < 1e-3  # a factor of 2 (peak against peak-to-peak) is far out
    assert abs(np.angle(x) - 0.7) < 1e-2
    assert abs(abs(tone(t, y, 5e6, 0.1e-6, 0.3e-6)) - 0.05) < 1e-4


def test_inverted_tone_has_opposite_phase():
    t = uneven_time(0.25e-6)
    a = tone(t, 0.2 * np.cos(2 * np.pi * 8e6 * t), 8e6, 0, 0.25e-6)
    b = tone(t, -0.2 * np.cos(2 * np.pi * 8e6 * t), 8e6, 0, 0.25e-6)
    assert abs(a + b) < 1e-4 and abs(a - b) > 0.39


def test_neighbouring_bins_do_not_leak():
    t = uneven_time(0.25e-6)
    y = np.cos(2 * np.pi * 8e6 * t)
    got = tones(t, y, [4e6, 12e6, 16e6], 0, 0.25e-6)
    assert max(abs(x) for x in got) < 1e-5


def test_window_without_whole_periods_fails():
    t = uneven_time(0.3e-6)
    with pytest.raises(MeasureError, match="whole periods"):
        tone(t, np.cos(2 * np.pi * 5e6 * t), 5e6, 0.1e-6, 0.29e-6)


def test_window_outside_record_fails():
    t = uneven_time(0.2e-6)
    with pytest.raises(MeasureError, match="not inside"):
        tone(t, np.cos(2 * np.pi * 5e6 * t), 5e6, 0.1e-6, 0.3e-6)


def test_dbm_100():
    assert abs(dbm_100(math.sqrt(2 * 100 * 1e-6)) - (-30.0)) < 1e-9  # 1 uW in 100 ohm
    assert abs(dbm_100(0.02) - dbm_100(0.01) - 6.0206) < 1e-3
    with pytest.raises(MeasureError):
        dbm_100(0.0)


def test_record_missing(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        read_record(tmp_path / "absent.txt")


def test_record_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time port if\n0 1 2\n1e-12 1 nan-ish\n2e-12 1 2\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_record(path)


def test_record_short_row(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time port if\n0 1 2\n1e-12 1\n2e-12 1 2\n")
    with pytest.raises(MeasureError):
        read_record(path)


def test_record_without_time(tmp_path):
    path = write_record(tmp_path / "r.txt", {"port": np.arange(5.0), "vif": np.arange(5.0)})
    with pytest.raises(MeasureError, match="not time"):
        read_record(path)


def test_record_not_finite(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time port\n0 1\n1e-12 inf\n2e-12 1\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_record(path)


def test_record_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="no data"):
        read_record(path)
