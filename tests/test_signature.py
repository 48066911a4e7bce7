"""Known answers of the signature read-out."""
import numpy as np
import pytest

from meas import signature
from meas.spectrum import MeasureError, read_record


def sig_record(record, done, passed, bits, vdd=1.8, level=None):
    t = np.linspace(0, 2e-6, 201)
    step = lambda v: np.where(t > 1.4e-6, v, 0.0)
    cols = {"time": t, "vdd": np.full_like(t, vdd), "done": step(done * vdd), "pass": step(passed * vdd)}
    for k in range(5):
        cols[f"sig{k}"] = step(((bits >> k) & 1) * vdd)
    if level is not None:
        cols["pass"][-1] = level
    return read_record(record("signature.txt", cols))


def test_pass(record):
    got = signature.read_out(sig_record(record, 1, 1, 0b01110))
    assert got["pass"] == 1 and got["flagged"] == 0 and got["sig"] == 0b01110
    assert abs(got["done_us"] - 1.41) < 0.011


def test_flagged(record):
    got = signature.read_out(sig_record(record, 1, 0, 0b00000, vdd=1.62))
    assert got["pass"] == 0 and got["flagged"] == 1


def test_not_done_is_neither(record):
    got = signature.read_out(sig_record(record, 0, 0, 0))
    assert got["pass"] == 0 and got["flagged"] == 0 and "done_us" not in got


def test_bit_order(record):
    got = signature.read_out(sig_record(record, 1, 0, 0b10000))
    assert got["sig"] == 16  # b_off is sig4, the most significant bit


def test_undecided_level_fails(record):
    with pytest.raises(MeasureError, match="neither"):
        signature.read_out(sig_record(record, 1, 1, 0b01110, level=0.9))
