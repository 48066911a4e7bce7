"""Known answers of the pair's self-test read-out (meas.iq_selftest): each channel's IF
level in the 0 dB and -3 dB steps, found from the attenuator's control edges."""
import numpy as np
import pytest

from meas import iq_selftest
from meas.spectrum import MeasureError, read_record

T_TONE, T_A0, T_A1 = 985e-9, 1225e-9, 1465e-9


def bist_record(record, amp, drop=None, a0_rise=T_A0):
    """amp: {(channel, step): peak volts}; each channel's IF a 20 MHz sine whose amplitude
    steps at the control edges, with a 2.42 GHz residue riding on it."""
    t = np.arange(0.98e-6, 1.97e-6, 20e-12)
    vdd = 1.8
    on = lambda t0, t1=1.0: np.where((t >= t0) & (t < t1), vdd, 0.0)
    cols = {"time": t, "v(vdd)": np.full_like(t, vdd), "v(done)": on(1.95e-6), "v(pass)": on(1.95e-6)}
    for k in range(10):
        cols[f"v(sig{k})"] = on(1.95e-6) * ((0b01110_01110 >> k) & 1)
    cols["tone"] = on(T_TONE, 1.945e-6)
    cols["a0"] = on(a0_rise, T_A1) + on(1.705e-6, 1.945e-6)
    cols["a1"] = on(T_A1, 1.945e-6)
    for ch, phase in (("i", 0.0), ("q", np.pi / 2)):
        a = np.where(t < a0_rise, amp[ch, 0], amp[ch, 3])
        a = np.where(t < T_TONE, 0.0, a)
        cols[f"vif{ch}"] = a * np.sin(2 * np.pi * 20e6 * t + phase) + 0.002 * np.sin(2 * np.pi * 2.42e9 * t)
    if drop:
        del cols[drop]
    return read_record(record("signature.txt", cols))


def figures(rec):
    return iq_selftest.step_levels(rec)


def test_known_levels(record):
    got = figures(bist_record(record, {("i", 0): 0.070, ("i", 3): 0.050, ("q", 0): 0.060, ("q", 3): 0.040}))
    assert got["if0_i_mv"] == pytest.approx(70.0, abs=0.3)
    assert got["if3_i_mv"] == pytest.approx(50.0, abs=0.3)
    assert got["if0_q_mv"] == pytest.approx(60.0, abs=0.3)
    assert got["if3_q_mv"] == pytest.approx(40.0, abs=0.3)


def test_channels_swapped(record):
    # the same levels on the other channel: the figures follow the columns' names
    got = figures(bist_record(record, {("i", 0): 0.060, ("i", 3): 0.040, ("q", 0): 0.070, ("q", 3): 0.050}))
    assert got["if0_i_mv"] == pytest.approx(60.0, abs=0.3) and got["if0_q_mv"] == pytest.approx(70.0, abs=0.3)
    assert got["if3_i_mv"] == pytest.approx(40.0, abs=0.3) and got["if3_q_mv"] == pytest.approx(50.0, abs=0.3)


def test_window_follows_the_edge(record):
    # a0 rising 40 ns later: the 0 dB window moves with it and still reads the 0 dB level
    got = figures(bist_record(record, {("i", 0): 0.070, ("i", 3): 0.035, ("q", 0): 0.070, ("q", 3): 0.035},
                              a0_rise=T_A0 + 40e-9))
    assert got["if0_i_mv"] == pytest.approx(70.0, abs=0.3)


@pytest.mark.parametrize("drop", ["vifq", "a1", "tone"])
def test_missing_column_fails(record, drop):
    with pytest.raises(MeasureError):
        figures(bist_record(record, {("i", 0): 0.07, ("i", 3): 0.05, ("q", 0): 0.07, ("q", 3): 0.05}, drop=drop))


def test_tone_never_on_fails(record):
    rec = bist_record(record, {("i", 0): 0.07, ("i", 3): 0.05, ("q", 0): 0.07, ("q", 3): 0.05})
    rec["tone"] = np.zeros_like(rec["time"])
    with pytest.raises(MeasureError, match="tone never rises"):
        figures(rec)


def test_measure_reads_the_signature_too(record, tmp_path):
    bist_record(record, {("i", 0): 0.07, ("i", 3): 0.05, ("q", 0): 0.07, ("q", 3): 0.05})
    got = iq_selftest.measure(tmp_path)
    assert got["pass"] == 1 and got["sig"] == 0b0111001110 and got["rule_q"] == 1
