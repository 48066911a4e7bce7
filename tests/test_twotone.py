"""Known answers of the two-tone pair: IM2 and IM3 share the 4 MHz bin (design review D1)."""
import math

import numpy as np
import pytest

from meas import twotone
from meas.spectrum import MeasureError, dbm_100, read_record
from tests.conftest import uneven_time

A = 0.025  # port tone peak, about -25 dBm
G = 4.0  # IF tone over port tone


def pair(record, im2, im3_low, im3_high, hd2, invert=True, gain_b=1.0):
    """Runs a and b of a mixer with these IF products (peak volts); b inverts f1 if asked."""
    t = uneven_time(0.75e-6)
    paths = []
    for name, s in (("a", 1.0), ("b", -1.0 if invert else 1.0)):
        w = lambda f, phase=0.0: np.cos(2 * np.pi * f * t + phase)
        port = A * (s * w(2.408e9) + w(2.412e9))
        out = G * A * (s * w(8e6) + w(12e6)) * (gain_b if name == "b" else 1.0)
        out += im3_low * w(4e6, 0.3) + s * im2 * w(4e6, 1.1)  # 2 f1 - f2 even in s, f2 - f1 odd
        out += s * im3_high * w(16e6, -0.4) + hd2 * w(16e6, 0.9)  # 2 f2 - f1 odd in s, 2 f1 even
        paths.append(record(f"twotone_{name}.txt", {"time": t, "port": port, "vif": out + 0.55}))
    return [read_record(p) for p in paths]


def expected_iip3(im3):
    return dbm_100(A) + 20 * math.log10(G * A / im3) / 2


def test_im2_and_im3_in_one_bin(record):
    im2, im3 = 1e-4, 3e-4
    figures = twotone.figures(*pair(record, im2, im3, im3, 2e-5))
    assert abs(figures["pin_dbm"] - dbm_100(A)) < 0.01
    assert abs(figures["iip2_dbm"] - (dbm_100(A) + 20 * math.log10(G * A / im2))) < 0.1
    assert abs(figures["iip3_low_dbm"] - expected_iip3(im3)) < 0.1
    # without the pair, IM3 would read as IM2: about 12 dB lower IIP2
    assert figures["iip2_dbm"] > dbm_100(A) + 20 * math.log10(G * A / (im2 + im3)) + 10
    assert abs(figures["gain_db"] - 20 * math.log10(G)) < 0.02


def test_hd2_and_upper_im3_in_one_bin(record):
    figures = twotone.figures(*pair(record, 1e-5, 2e-4, 2e-4, 5e-4))
    assert abs(figures["iip3_high_dbm"] - expected_iip3(2e-4)) < 0.1
    assert abs(figures["hd2_dbc"] - 20 * math.log10(5e-4 / (G * A))) < 0.1


@pytest.mark.parametrize("low, high", [(4e-4, 1e-4), (1e-4, 4e-4)])
def test_worse_side_in_both_orders(record, low, high):
    figures = twotone.figures(*pair(record, 1e-5, low, high, 1e-5))
    assert abs(figures["iip3_dbm"] - expected_iip3(max(low, high))) < 0.1


def test_pair_without_inversion_fails(record):
    with pytest.raises(MeasureError, match="not inverted"):
        twotone.figures(*pair(record, 1e-5, 1e-4, 1e-4, 1e-5, invert=False))


def test_missing_run(record, tmp_path):
    pair(record, 1e-5, 1e-4, 1e-4, 1e-5)
    (tmp_path / "twotone_b.txt").unlink()
    with pytest.raises(MeasureError, match="no record"):
        twotone.measure(tmp_path)


def test_pair_of_different_circuits_fails(record):
    with pytest.raises(MeasureError, match="not the same circuit"):
        twotone.figures(*pair(record, 1e-5, 1e-4, 1e-4, 1e-5, gain_b=1.05))
