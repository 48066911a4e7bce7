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


# The I/Q pair's record: SIG[9:0] = {SIG_I, SIG_Q}


def pair_record(record, done, passed, bits, drop=None):
    t = np.linspace(0, 2e-6, 201)
    step = lambda v: np.where(t > 1.4e-6, v, 0.0)
    cols = {"time": t, "v(vdd)": np.full_like(t, 1.8), "v(done)": step(done * 1.8), "v(pass)": step(passed * 1.8)}
    for k in range(10):
        cols[f"v(sig{k})"] = step(((bits >> k) & 1) * 1.8)
    if drop is not None:
        del cols[drop]
    return read_record(record("signature.txt", cols))


def test_pair_channels_apart(record):
    # I reads 01111 (passes), Q reads 01000 (fails its rule): each channel's own figures
    got = signature.read_out(pair_record(record, 1, 0, 0b01111_01000))
    assert got["sig"] == 0b0111101000 and got["flagged"] == 1
    assert got["sig_i"] == 0b01111 and got["sig_q"] == 0b01000
    assert got["rule_i"] == 1 and got["rule_q"] == 0


def test_pair_channels_swapped(record):
    # the same bits the other way round: the figures follow the channel, not the order
    got = signature.read_out(pair_record(record, 1, 0, 0b01000_01111))
    assert got["sig_i"] == 0b01000 and got["sig_q"] == 0b01111
    assert got["rule_i"] == 0 and got["rule_q"] == 1


def test_pair_pass_without_lo_reads_flagged(record):
    # both channels keep their rule but PASS is low (lo_ok was low): flagged, rules 1
    got = signature.read_out(pair_record(record, 1, 0, 0b01110_01110))
    assert got["pass"] == 0 and got["flagged"] == 1 and got["rule_i"] == 1 and got["rule_q"] == 1


def test_rule_known_answers():
    assert signature.rule(0b01110) == 1 and signature.rule(0b01111) == 1 and signature.rule(0b01100) == 1
    assert signature.rule(0b00110) == 0  # b0 < b1: not monotonic
    assert signature.rule(0b11110) == 0  # b_off set
    assert signature.rule(0b01000) == 0  # b1 clear
    assert signature.rule(0b01011) == 0  # b2 < b3: not monotonic


def test_pair_missing_pin_fails(record):
    with pytest.raises(MeasureError, match="sig7"):
        signature.read_out(pair_record(record, 1, 1, 0b01110_01110, drop="v(sig7)"))
